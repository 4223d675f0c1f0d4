* test_switch off leakage into the summing nodes
* ----------------------------------------------------------------------------
* test_switch_leak.spice   Off leakage of test_switch into sum_p and sum_n
* ----------------------------------------------------------------------------

.include spice/test_switch.spice

.param tone = 0

* ----------------------------------------------------------------------------
* Supplies and drive
* ----------------------------------------------------------------------------
* The switches are open and the summing nodes are held at the virtual ground
* level, so the currents of their sources are the leakage into the
* integrator.
VDDA  vdda  0 {vdd}
VEN   en    0 0
VENB  enb   0 {vdd}
VSUMP sum_p 0 {vdd/2}
VSUMN sum_n 0 {vdd/2}
VTSTP tst_p 0 {tone*vdd}
VTSTN tst_n 0 {tone*vdd}

XDUT tst_p tst_n sum_p sum_n en enb vdda 0 test_switch

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Test pins at 0, vdd/2 and vdd
* ----------------------------------------------------------------------------
foreach percent 0 50 100
  let level = $percent / 100
  alterparam tone = $&level
  reset
  op
  let leak_p = abs(i(vsump)) * 1e9
  let leak_n = abs(i(vsumn)) * 1e9
  echo "leak_na = $&leak_p"
  echo "leak_na = $&leak_n"
end
.endc

.end
