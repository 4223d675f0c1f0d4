test_switch_tb  on resistance and off leakage of the test tone switch
* ----------------------------------------------------------------------------
* test_switch_tb.spice   On resistance and leakage of test_switch
* ----------------------------------------------------------------------------

.include build/models/tt.spice
.include spice/test_switch.spice

.param vdda = {vdd}
.param closed = 1
.param tone = 0.5
.param offset = 100m

* ----------------------------------------------------------------------------
* Supplies and drive
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdda}
VSSA  vssa  0 0
VEN   en    0 {closed*vdda}
VENB  enb   0 {(1-closed)*vdda}

* Summing nodes held at the virtual ground level, so their currents are the
* currents into the integrator.
VSUMP sum_p 0 {vdda/2}
VSUMN sum_n 0 {vdda/2}
VTSTP tst_p 0 {tone*vdda + offset}
VTSTN tst_n 0 {tone*vdda - offset}

XDUT tst_p tst_n sum_p sum_n en enb vdda vssa test_switch

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Closed
* ----------------------------------------------------------------------------
op
let ron_p = (v(xdut.innerp) - v(sum_p))/i(vsump)
let ron_n = (v(xdut.innern) - v(sum_n))/i(vsumn)
let res_p = (v(tst_p) - v(xdut.innerp))/i(vsump)
let res_n = (v(tst_n) - v(xdut.innern))/i(vsumn)
echo "ron_p = $&ron_p"
echo "ron_n = $&ron_n"
echo "res_p = $&res_p"
echo "res_n = $&res_n"

* ----------------------------------------------------------------------------
* Open, tst at 0, vdda/2 and vdda
* ----------------------------------------------------------------------------
alterparam closed = 0
alterparam offset = 0
foreach percent 0 50 100
  let level = $percent/100
  alterparam tone = $&level
  reset
  op
  let leak_p = i(vsump)
  let leak_n = i(vsumn)
  let vmid = v(xdut.midp)
  echo "leak_p_tst{$percent} = $&leak_p"
  echo "leak_n_tst{$percent} = $&leak_n"
  echo "vmid_p_tst{$percent} = $&vmid"
end
.endc

.end
