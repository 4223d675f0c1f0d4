bias_fixed testbench
* ----------------------------------------------------------------------------
* bias_fixed_tb.spice   Currents, gm*Rs and start-up of bias_fixed
* ----------------------------------------------------------------------------

.include build/models/tt.spice
.include spice/bias_fixed.spice

.param tramp=10u

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------

Vdd  vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})

Xdut ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias_fixed

* op-amp mirror diodes
Vsense ib1 d1 0
XL1    d1  d1  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2    ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3    ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4    ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5    ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib6 is held by a source to check the output compliance from 0.5 V to 0.9 V.
Vhold  ib6 0 dc 0.7

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let id2 = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[id]
let rs = v(xdut.rs) / id2
let gmrs = gm * rs
let ib = i(vsense)
let isup = -i(vdd)
let istart = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[id]
let ikick = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
echo "ib1 = $&ib"
echo "rs = $&rs"
echo "gmrs = $&gmrs"
echo "isup = $&isup"
echo "istartup = $&istart"
echo "ikick = $&ikick"

alter vhold dc=0.5
op
let ilow = -i(vhold)
set ilow = $&ilow
alter vhold dc=0.9
op
let ihigh = -i(vhold)
let dout = ihigh / $ilow - 1
echo "dout = $&dout"

alter vhold dc=0.7
alter vdd dc=1.62
op
let ilow = i(vsense)
set ilow = $&ilow
alter vdd dc=1.98
op
let ihigh = i(vsense)
let dsupply = ihigh / $ilow - 1
echo "dsupply = $&dsupply"

* ---------------------------------------------------------------------------
* Start-up from 0 V
* ---------------------------------------------------------------------------

* Settling is taken from the last exit of the 5 % band around the current
* of the DC solution, counted from the time vdda passes 90 %.
foreach ramp 1e-5 1e-7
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
  echo "tsettle_ramp{$ramp} = $&tsettle"
  echo "ibend_ramp{$ramp} = $&iend"
end
.endc

.end
