* ----------------------------------------------------------------------------
* capbank.spice   Trimmed integrating capacitor with code switches
* ----------------------------------------------------------------------------

.subckt capbank plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa cnom=4.94p nfix=30

* ----------------------------------------------------------------------------
* Geometry
* ----------------------------------------------------------------------------
* The bank is an array of equal units of cnom/40, so every bit keeps its
* ratio to the fixed part whatever the edge and corner terms of the MIM. The
* side is drawn from the nominal MIM model (area term only) and snapped to
* 10 nm. It must stay fixed across corners, so the kit parameters
* sw_cap_mim_ca and sw_cap_mim_dw are not used here.
.param careanom = 2.00e-15                      ; F/um2, sw_cap_mim_ca at nom
.param dwnom    = 0.150                         ; um, sw_cap_mim_dw at nom
.param su       = {floor((sqrt(0.025*cnom/careanom)-dwnom)*100+0.5)/100}   ; unit side, bit 0

* The first MIM terminal (c0) is the top plate (capm, reached through via3 on
* metal4) and the second (c1) the metal3 bottom plate. Every bottom plate is
* on plate, behind Rc, so the bottom plate's own capacitance to the substrate
* loads the op-amp output and never the summing node or an inner node.
* The drawn array is ringed by dummy units with both plates on plate, which
* hold no charge and are left out here.

* Switch fingers are binary (2, 4, .. 32) at one finger width, so every
* branch has the same R*C including its junctions.
.param kwidth = 90                              ; um NMOS per pF, 145 ps at slow_cold
.param wfn    = {floor(kwidth*0.025*cnom*1e12/2*100+0.5)/100}   ; NMOS finger
.param wfp    = {floor(wfn/2*100+0.5)/100}      ; PMOS finger, 10 % of the conductance at L 0.35

* An open branch is shorted from its inner node to the plate by a small
* transmission gate on the code lines, so it holds no charge and its inner
* node follows the plate. Left floating, junction leakage pulls the node to
* about 0.3 V at fast_hot, and a full plate swing then turns the code NMOS on
* at the negative peaks. The short must go to the plate and never to vcm,
* because an open MIM from the plate to AC ground multiplies Rc by
* 1 + C_open/C(N). An NMOS alone turns off at the plate's positive peaks, and
* the inner node then couples to vg through the code switches' strips (about
* 4 fF a unit), which put IM3 at -60.3 dBc at tt in the drawn banks. The
* PMOS beside it holds the node over the whole swing.
.param wshort = 8.00                            ; um, IM3 at slow_cold; each um more costs phase margin at code 0 in channel charge
.param lshort = 0.50                            ; um, the drawn gate pitch that keeps the drain and source stubs apart

* ----------------------------------------------------------------------------
* Fixed part
* ----------------------------------------------------------------------------
* nfix is 30 units (0.75 cnom) in the schematic law. The drawn banks have 28:
* their switches' drain and source strips couple vg to each inner node by
* about 4 fF a unit of the bit, which an open branch, its inner node on the
* plate, adds to the fixed part while the closed bits lose it.
XCF  vg   plate sky130_fd_pr__cap_mim_m3_1 w={su} l={su} m={nfix} mult={nfix}

* ----------------------------------------------------------------------------
* Bit 4
* ----------------------------------------------------------------------------
XC4  mid4 plate sky130_fd_pr__cap_mim_m3_1 w={su} l={su} m=16 mult=16   ; 0.4 cnom
XN4  mid4 t4  vg vssa sky130_fd_pr__nfet_01v8_lvt w={32*wfn} l=0.15 nf=32
+ ad={16*wfn*0.29} as={17*wfn*0.29} pd={32*(wfn+0.29)} ps={34*(wfn+0.29)}
XP4  mid4 tb4 vg vdda sky130_fd_pr__pfet_01v8_lvt w={32*wfp} l=0.35 nf=32
+ ad={16*wfp*0.29} as={17*wfp*0.29} pd={32*(wfp+0.29)} ps={34*(wfp+0.29)}
XS4  mid4 tb4 plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}
XQ4  mid4 t4  plate vdda sky130_fd_pr__pfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

* ----------------------------------------------------------------------------
* Bit 3
* ----------------------------------------------------------------------------
XC3  mid3 plate sky130_fd_pr__cap_mim_m3_1 w={su} l={su} m=8 mult=8
XN3  mid3 t3  vg vssa sky130_fd_pr__nfet_01v8_lvt w={16*wfn} l=0.15 nf=16
+ ad={8*wfn*0.29} as={9*wfn*0.29} pd={16*(wfn+0.29)} ps={18*(wfn+0.29)}
XP3  mid3 tb3 vg vdda sky130_fd_pr__pfet_01v8_lvt w={16*wfp} l=0.35 nf=16
+ ad={8*wfp*0.29} as={9*wfp*0.29} pd={16*(wfp+0.29)} ps={18*(wfp+0.29)}
XS3  mid3 tb3 plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}
XQ3  mid3 t3  plate vdda sky130_fd_pr__pfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

* ----------------------------------------------------------------------------
* Bit 2
* ----------------------------------------------------------------------------
XC2  mid2 plate sky130_fd_pr__cap_mim_m3_1 w={su} l={su} m=4 mult=4
XN2  mid2 t2  vg vssa sky130_fd_pr__nfet_01v8_lvt w={8*wfn} l=0.15 nf=8
+ ad={4*wfn*0.29} as={5*wfn*0.29} pd={8*(wfn+0.29)} ps={10*(wfn+0.29)}
XP2  mid2 tb2 vg vdda sky130_fd_pr__pfet_01v8_lvt w={8*wfp} l=0.35 nf=8
+ ad={4*wfp*0.29} as={5*wfp*0.29} pd={8*(wfp+0.29)} ps={10*(wfp+0.29)}
XS2  mid2 tb2 plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}
XQ2  mid2 t2  plate vdda sky130_fd_pr__pfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

* ----------------------------------------------------------------------------
* Bit 1
* ----------------------------------------------------------------------------
XC1  mid1 plate sky130_fd_pr__cap_mim_m3_1 w={su} l={su} m=2 mult=2
XN1  mid1 t1  vg vssa sky130_fd_pr__nfet_01v8_lvt w={4*wfn} l=0.15 nf=4
+ ad={2*wfn*0.29} as={3*wfn*0.29} pd={4*(wfn+0.29)} ps={6*(wfn+0.29)}
XP1  mid1 tb1 vg vdda sky130_fd_pr__pfet_01v8_lvt w={4*wfp} l=0.35 nf=4
+ ad={2*wfp*0.29} as={3*wfp*0.29} pd={4*(wfp+0.29)} ps={6*(wfp+0.29)}
XS1  mid1 tb1 plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}
XQ1  mid1 t1  plate vdda sky130_fd_pr__pfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

* ----------------------------------------------------------------------------
* Bit 0
* ----------------------------------------------------------------------------
XC0  mid0 plate sky130_fd_pr__cap_mim_m3_1 w={su} l={su}
XN0  mid0 t0  vg vssa sky130_fd_pr__nfet_01v8_lvt w={2*wfn} l=0.15 nf=2
+ ad={1*wfn*0.29} as={2*wfn*0.29} pd={2*(wfn+0.29)} ps={4*(wfn+0.29)}
XP0  mid0 tb0 vg vdda sky130_fd_pr__pfet_01v8_lvt w={2*wfp} l=0.35 nf=2
+ ad={1*wfp*0.29} as={2*wfp*0.29} pd={2*(wfp+0.29)} ps={4*(wfp+0.29)}
XS0  mid0 tb0 plate vssa sky130_fd_pr__nfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}
XQ0  mid0 t0  plate vdda sky130_fd_pr__pfet_01v8_lvt w={wshort} l={lshort} nf=1
+ ad={wshort*0.29} as={wshort*0.29} pd={2*(wshort+0.29)} ps={2*(wshort+0.29)}

.ends capbank

* ----------------------------------------------------------------------------
* Drawn sizes
* ----------------------------------------------------------------------------
* Each stage's bank is a drawn cell of its own, with cnom of its stage and
* the drawn fixed part. The drawn banks read about 2% above cnom at code 10
* with their wiring, so cnom is one code (2.5%) under the design value of
* each stage, which keeps code 0 within reach of RC-high at 125 C.
.subckt capbank_i1 plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa
Xbank plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank cnom=4.59p nfix=28
.ends capbank_i1

.subckt capbank_i2 plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa
Xbank plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank cnom=5.53p nfix=28
.ends capbank_i2

.subckt capbank_i3 plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa
Xbank plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank cnom=4.85p nfix=28
.ends capbank_i3
