* ----------------------------------------------------------------------------
* test_switch.spice   Test tone injection into the I integrator
* ----------------------------------------------------------------------------

.subckt test_switch tst_p tst_n sum_p sum_n en enb vdda vssa

* ----------------------------------------------------------------------------
* Input resistors
* ----------------------------------------------------------------------------
* The filter input resistors use the same w and l, so change them together.
XRP tst_p innerp vssa sky130_fd_pr__res_high_po w=1.41 l=85.63   ; 20.0 kOhm at tt
XRN tst_n innern vssa sky130_fd_pr__res_high_po w=1.41 l=85.63

* ----------------------------------------------------------------------------
* Positive side switch
* ----------------------------------------------------------------------------
* Each switch is split in two, and the middle node is pulled up towards
* vdda - vt while open. The NMOS next to sum then has its gate at least
* vdda/2 below both terminals, so the only leakage into sum is its drain
* junction. The PMOS are regular Vt because the LVT PMOS leaks 350 nA/um at
* fast_hot.
XN1P innerp en  midp  vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=20   ; 80 Ohm at slow_cold
+ ad=23.2 as=25.5 pd=166 ps=182
XP1P innerp enb midp  vdda sky130_fd_pr__pfet_01v8 w=20.0 l=0.25 nf=4       ; conducts at tt and fast only
+ ad=2.90 as=4.35 pd=21.2 ps=31.7
XN2P sum_p  en  midp  vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=20
+ ad=23.2 as=25.5 pd=166 ps=182
XP2P sum_p  enb midp  vdda sky130_fd_pr__pfet_01v8 w=20.0 l=0.25 nf=4
+ ad=2.90 as=4.35 pd=21.2 ps=31.7
XHP  vdda   enb midp  vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1      ; holds midp near vdda - vt
+ ad=0.290 as=0.290 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Negative side switch
* ----------------------------------------------------------------------------
XN1N innern en  midn  vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=20
+ ad=23.2 as=25.5 pd=166 ps=182
XP1N innern enb midn  vdda sky130_fd_pr__pfet_01v8 w=20.0 l=0.25 nf=4
+ ad=2.90 as=4.35 pd=21.2 ps=31.7
XN2N sum_n  en  midn  vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=20
+ ad=23.2 as=25.5 pd=166 ps=182
XP2N sum_n  enb midn  vdda sky130_fd_pr__pfet_01v8 w=20.0 l=0.25 nf=4
+ ad=2.90 as=4.35 pd=21.2 ps=31.7
XHN  vdda   enb midn  vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58

.ends test_switch
