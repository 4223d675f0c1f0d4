* ----------------------------------------------------------------------------
* integrator.spice   Op-amp, Rc and common-mode sense of an integrator
* ----------------------------------------------------------------------------

* A current into sum_p drives out_p negative. Rc sits between the op-amp
* output and the capacitor bank, so the code switches stay at virtual ground.
* The banks are placed by the caller between plate and sum, because each
* stage has a drawn bank of its own size, and the first stages hang the gain
* slices beside them.

.subckt integrator sum_p sum_n out_p out_n plate_p plate_n vcm ibt ibf
+ vdda vssa lrc=1.36

Xamp   sum_n sum_p amp_p amp_n ncm vcm ibt ibf vdda vssa opamp

* The whole output current crosses the wire resistance, so the loop testbench
* injects across it.
Rwop   amp_p out_p 1.00                                                       ; met3, 5 um wide, 100 um to the loads
Rwon   amp_n out_n 1.00

XRcp   out_p plate_p vssa sky130_fd_pr__res_high_po w=5.73 l={lrc}                ; Rc clears the s^2 term, set by the caller
XRcn   out_n plate_n vssa sky130_fd_pr__res_high_po w=5.73 l={lrc}

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------

XRcmp  out_p ncm vssa sky130_fd_pr__res_high_po w=0.35 l=38.0                  ; 40 kOhm, light load on the output
XRcmn  out_n ncm vssa sky130_fd_pr__res_high_po w=0.35 l=38.0
XCcmp  out_p ncm sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0                      ; 210 fF, lead in the common-mode loop, 50 deg at ff, 125 C, 1.62 V
XCcmn  out_n ncm sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cwsp   sum_p   vssa 25f                                                        ; summing node, about 250 um of metal
Cwsn   sum_n   vssa 25f
Cwop   out_p   vssa 40f                                                        ; output, runs to three other integrators
Cwon   out_n   vssa 40f
Cwpp   plate_p vssa 10f                                                        ; Rc to bank, short
Cwpn   plate_n vssa 10f

.ends integrator
