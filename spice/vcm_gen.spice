* ----------------------------------------------------------------------------
* vcm_gen.spice   Common-mode reference at half of vdda
* ----------------------------------------------------------------------------

.subckt vcm_gen vcm vdda vssa

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Each half is two 22.5 kOhm segments, so the four can be laid out in a
* common centroid.
XRT1 vdda   upper  vssa sky130_fd_pr__res_high_po w=1.41 l=96.49   ; 22.5 kOhm, 20.0 uA at tt
XRT2 upper  vcm    vssa sky130_fd_pr__res_high_po w=1.41 l=96.49
XRB1 vcm    lower  vssa sky130_fd_pr__res_high_po w=1.41 l=96.49
XRB2 lower  vssa   vssa sky130_fd_pr__res_high_po w=1.41 l=96.49

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
XC1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1   ; 5 x 1.60 pF, 0.79 MHz at tt with the pin load
XC2 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC3 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC4 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
XC5 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

.ends vcm_gen
