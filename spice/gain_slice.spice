* ----------------------------------------------------------------------------
* gain_slice.spice   Part of C1 switched off with the gain step
* ----------------------------------------------------------------------------

* A lower input resistance adds Gp/wt of capacitance at the I1 and Q1 summing
* nodes, where Rc cannot clear it, and lowers the centre by 0.8% at +18 dB.
* Each enable that adds input segments opens a slice of C1 in the same ratio.
* The slices are fixed, sized at code 10, and sit behind Rc as the bank does.

.subckt gain_slice plate vg g0 g1 g2 gb0 gb1 gb2 vdda vssa cnom=4.93p

* ----------------------------------------------------------------------------
* Sizes
* ----------------------------------------------------------------------------
* The slices are 1, 2 and 4 equal MIM units, with their bottom plates (c1,
* metal3) on plate as in the bank, ringed by dummy units in the layout.
.param careanom = 2.00e-15                      ; F/um2, sw_cap_mim_ca at nom
.param dwnom    = 0.150                         ; um, sw_cap_mim_dw at nom

* 0.35 mS over wt of 250 MHz is 4.4% of C1 at +18 dB, in segments of 1, 2 and 4
.param share = 0.0063

* A unit this small carries a fringe of its top-plate edge over the bottom
* plate, 0.2 fF a um of edge in the extraction (10% of the unit), which the
* side is solved to include.
.param fedge = 0.20e-15                         ; F/um
.param bside = {2*careanom*dwnom + 4*fedge}
.param sa    = {floor((sqrt(pow(bside,2) - 4*careanom*(careanom*pow(dwnom,2) - share*cnom)) - bside)/(2*careanom)*100+0.5)/100}   ; unit side, slice a

* switches at the bank's 90 um of NMOS per pF, so a slice has the R*C of a
* code branch; the PMOS is drawn in 1.4 um fingers
.param kwidth = 90
.param wna    = {floor(kwidth*1*share*cnom*1e12*100+0.5)/100}
.param wnb    = {2*wna}
.param wnc    = {4*wna}
.param wshort = 1.00                            ; um, as in capbank
.param lshort = 0.50                            ; um, as in capbank

* ----------------------------------------------------------------------------
* Slice a, opened at +6 dB and above
* ----------------------------------------------------------------------------
XCA  mida plate sky130_fd_pr__cap_mim_m3_1 w={sa} l={sa}
XNA  mida gb0 vg vssa sky130_fd_pr__nfet_01v8_lvt w={wna} l=0.15 nf=1
+ ad={wna*0.29} as={wna*0.29} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
XPA  mida g0  vg vdda sky130_fd_pr__pfet_01v8_lvt w={wna/2} l=0.35 nf=1
+ ad={wna/2*0.29} as={wna/2*0.29} pd={2*(wna/2+0.29)} ps={2*(wna/2+0.29)}
XSA  mida g0  plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

* ----------------------------------------------------------------------------
* Slice b, opened at +12 dB and above
* ----------------------------------------------------------------------------
XCB  midb plate sky130_fd_pr__cap_mim_m3_1 w={sa} l={sa} m=2 mult=2
XNB  midb gb1 vg vssa sky130_fd_pr__nfet_01v8_lvt w={wnb} l=0.15 nf=2
+ ad={wnb/2*0.29} as={wnb*0.29} pd={wnb/2+2*0.29} ps={wnb+4*0.29}
XPB  midb g1  vg vdda sky130_fd_pr__pfet_01v8_lvt w={wnb/2} l=0.35 nf=2
+ ad={wnb/4*0.29} as={wnb/2*0.29} pd={wnb/4+2*0.29} ps={wnb/2+4*0.29}
XSB  midb g1  plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

* ----------------------------------------------------------------------------
* Slice c, opened at +18 dB
* ----------------------------------------------------------------------------
XCC  midc plate sky130_fd_pr__cap_mim_m3_1 w={sa} l={sa} m=4 mult=4
XNC  midc gb2 vg vssa sky130_fd_pr__nfet_01v8_lvt w={wnc} l=0.15 nf=4
+ ad={wnc/2*0.29} as={wnc*3/4*0.29} pd={wnc/2+4*0.29} ps={wnc*3/4+6*0.29}
XPC  midc g2  vg vdda sky130_fd_pr__pfet_01v8_lvt w={wnc/2} l=0.35 nf=4
+ ad={wnc/4*0.29} as={wnc*3/8*0.29} pd={wnc/4+4*0.29} ps={wnc*3/8+6*0.29}
XSC  midc g2  plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

.ends gain_slice
