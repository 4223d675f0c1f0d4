bias_tuned testbench
* ----------------------------------------------------------------------------
* bias_tuned_tb.spice   Currents, gm*Rs and start-up of bias_tuned
* ----------------------------------------------------------------------------

.include build/models/tt.spice
.include spice/bias_tuned.spice

.param code=10 tramp=10u
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)}

* ---------------------------------------------------------------------------
* Supply and code
* ---------------------------------------------------------------------------

* The code bits follow vdda, as the inverters that drive them would.
Vdd  vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Bt0  t0   0 v={b0*v(vdda)}
Bt1  t1   0 v={b1*v(vdda)}
Bt2  t2   0 v={b2*v(vdda)}
Bt3  t3   0 v={b3*v(vdda)}
Bt4  t4   0 v={b4*v(vdda)}
Btb0 tb0  0 v={(1-b0)*v(vdda)}
Btb1 tb1  0 v={(1-b1)*v(vdda)}
Btb2 tb2  0 v={(1-b2)*v(vdda)}
Btb3 tb3  0 v={(1-b3)*v(vdda)}
Btb4 tb4  0 v={(1-b4)*v(vdda)}

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------

Xdut ib1 ib2 ib3 ib4 ib5 ib6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda 0 bias_tuned

* op-amp input diodes
Vsense ib1 d1 0
XL1    d1  d1  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2    ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3    ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4    ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5    ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ib6 is held by a source to check the output compliance from 0.5 V to 0.9 V.
Vhold  ib6 0 dc 0.7

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point at three codes
* ---------------------------------------------------------------------------

foreach n 0 10 31
  alterparam code=$n
  reset
  op
  let gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id2 = 0
  foreach unit a b c d e f g h i j k l m n o p
    let id2 = id2 + @m.xdut.xm2{$unit}.msky130_fd_pr__nfet_01v8_lvt[id]
  end
  let rs = v(xdut.rs) / id2
  let gmrs = gm * rs
  let ib = i(vsense)
  let isup = -i(vdd)
  let istart = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[id]
  let ikick = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
  echo "ib1_n$n = $&ib"
  echo "rs_n$n = $&rs"
  echo "gmrs_n$n = $&gmrs"
  echo "isup_n$n = $&isup"
  echo "istartup_n$n = $&istart"
  echo "ikick_n$n = $&ikick"

  alter vhold dc=0.5
  op
  let ilow = -i(vhold)
  set ilow = $&ilow
  alter vhold dc=0.9
  op
  let ihigh = -i(vhold)
  let dout = ihigh / $ilow - 1
  echo "dout_n$n = $&dout"

  alter vhold dc=0.7
  alter vdd dc=1.62
  op
  let ilow = i(vsense)
  set ilow = $&ilow
  alter vdd dc=1.98
  op
  let ihigh = i(vsense)
  let dsupply = ihigh / $ilow - 1
  echo "dsupply_n$n = $&dsupply"
end

* ---------------------------------------------------------------------------
* Start-up from 0 V at both end codes
* ---------------------------------------------------------------------------

* Settling is taken from the last exit of the 5 % band around the current
* of the DC solution, counted from the time vdda passes 90 %.
foreach n 0 31
  foreach ramp 1e-5 1e-7
    alterparam code=$n
    alterparam tramp=$ramp
    reset
    op
    let ifinal = i(vsense)
    let v90 = 0.9 * v(vdda)
    let tstop = $ramp + 10e-6
    set ifinal = $&ifinal
    set v90 = $&v90
    option reltol=1e-4
    tran 2n $&tstop 0 5n uic
    let err = abs(i(vsense) / $ifinal - 1)
    meas tran t90 when v(vdda)=$v90 cross=1
    meas tran tband when err=0.05 cross=last
    let tsettle = tband - t90
    let iend = i(vsense)[length(i(vsense)) - 1]
    echo "tsettle_n{$n}_ramp{$ramp} = $&tsettle"
    echo "ibend_n{$n}_ramp{$ramp} = $&iend"
  end
end
.endc

.end
