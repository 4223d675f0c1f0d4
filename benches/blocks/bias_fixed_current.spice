bias_fixed output currents
* ----------------------------------------------------------------------------
* bias_fixed_current.spice   Output currents of bias_fixed into their diodes
* ----------------------------------------------------------------------------

.include spice/bias_fixed.spice

* ---------------------------------------------------------------------------
* Device under test into the second stages' reference diodes
* ---------------------------------------------------------------------------

Vdd  vdda 0 {vdd}

Xdut ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias_fixed

Vs1 ib1 d1 0
Vs2 ib2 d2 0
Vs3 ib3 d3 0
Vs4 ib4 d4 0
Vs5 ib5 d5 0
Vs6 ib6 d6 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* The operating point also finds the dead state, so the currents are read at
* the end of a start-up from 0 V.
tran 10n 10u 0 20n uic
foreach k 1 2 3 4 5 6
  let ib = i(vs{$k})[length(i(vs{$k})) - 1] * 1e6
  echo "ib_ua = $&ib"
end
let vrs = v(xdut.rs)[length(v(xdut.rs)) - 1]
echo "vrs_v = $&vrs"
.endc

.end
