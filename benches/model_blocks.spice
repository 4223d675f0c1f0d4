* ----------------------------------------------------------------------------
* model_blocks.spice   Block testbenches that feed the error model
* ----------------------------------------------------------------------------

* Every block sits at its filter operating point, fed by the real biases and
* code drivers. Each testbench has its own AC source, and the error model
* reads each one alone (the others are set to zero in turn).

* ----------------------------------------------------------------------------
* Supplies, code and references
* ----------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vssa   vssa  0 0
Vcode4 code4 0 dc 0
Vcode3 code3 0 dc 0
Vcode2 code2 0 dc 0
Vcode1 code1 0 dc 0
Vcode0 code0 0 dc 0

Xdrv4  code4 t4 tb4 vdda vssa trim_driver
Xdrv3  code3 t3 tb3 vdda vssa trim_driver
Xdrv2  code2 t2 tb2 vdda vssa trim_driver
Xdrv1  code1 t1 tb1 vdda vssa trim_driver
Xdrv0  code0 t0 tb0 vdda vssa trim_driver

Xbiast ibt1 ibt2 ibt3 ibt4 ibt5 ibt6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa bias_tuned
Xbiasf ibf1 ibf2 ibf3 ibf4 ibf5 ibf6 vdda vssa bias_fixed
Xvcm   vcm vdda vssa vcm_gen

* loads and sources return to a buffered copy of vcm, as the mixer does
Eref   ref 0 vcm 0 1

* two pairs of bias outputs feed no op-amp here
Rsp5t  ibt5 vssa 10k
Rsp5f  ibf5 vssa 10k
Rsp6t  ibt6 vssa 10k
Rsp6f  ibf6 vssa 10k

* ----------------------------------------------------------------------------
* Integrators in place
* ----------------------------------------------------------------------------
* Each output carries its filter load: the two ladder resistors that it
* drives (lld, shorter for I2), one of them closing the DC loop, and the cross
* resistor, which end at summing nodes and so at the buffered vcm. The op-amp
* gain is v(oK) over the summing-node voltage.

.subckt model_segment a b vssa w=1 l=1
XRa a m vssa sky130_fd_pr__res_high_po w={w} l={l}
XRb m b vssa sky130_fd_pr__res_high_po w={w} l={l}
.ends model_segment

.subckt model_stage src_p src_n o_p o_n pl_p pl_n s_p s_n vcm ref ibt ibf vdda vssa
+ lrc=1 lx=1 wld=1 lld=1
Xint   s_p s_n o_p o_n pl_p pl_n vcm ibt ibf vdda vssa integrator lrc={lrc}
XRinp  src_p s_p vssa model_segment w={wseg} l={lseg}
XRinn  src_n s_n vssa model_segment w={wseg} l={lseg}
XRfbp  o_p   s_p vssa model_segment w={wld} l={lld}
XRfbn  o_n   s_n vssa model_segment w={wld} l={lld}
XRldp  o_p   ref vssa model_segment w={wld} l={lld}
XRldn  o_n   ref vssa model_segment w={wld} l={lld}
XRxp   o_p   ref vssa sky130_fd_pr__res_high_po w=1.41 l={lx}
XRxn   o_n   ref vssa sky130_fd_pr__res_high_po w=1.41 l={lx}
.ends model_stage

Vs1p   src1p ref dc 0 ac 0.5
Vs1n   src1n ref dc 0 ac 0.5 180
Vs2p   src2p ref dc 0 ac 0.5
Vs2n   src2n ref dc 0 ac 0.5 180
Vs3p   src3p ref dc 0 ac 0.5
Vs3n   src3n ref dc 0 ac 0.5 180

Xst1   src1p src1n o1p o1n pl1p pl1n sm1p sm1n vcm ref ibt1 ibf1 vdda vssa model_stage lrc={lrc1} lx={lx1} wld={wseg} lld={lseg}
Xsb1p  pl1p sm1p t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Xsb1n  pl1n sm1n t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Xst2   src2p src2n o2p o2n pl2p pl2n sm2p sm2n vcm ref ibt2 ibf2 vdda vssa model_stage lrc={lrc2} lx={lx2} wld={wseg2} lld={lseg2}
Xsb2p  pl2p sm2p t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2
Xsb2n  pl2n sm2n t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2
Xst3   src3p src3n o3p o3n pl3p pl3n sm3p sm3n vcm ref ibt3 ibf3 vdda vssa model_stage lrc={lrc3} lx={lx3} wld={wseg} lld={lseg}
Xsb3p  pl3p sm3p t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3
Xsb3n  pl3n sm3n t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3

* I3 also drives the outputs through Riso into the ADC driver
XRisp  o3p  l3p vssa sky130_fd_pr__res_high_po w={wiso} l={liso}
XRisn  o3n  l3n vssa sky130_fd_pr__res_high_po w={wiso} l={liso}
Cl3p   l3p  0 10p
Cl3n   l3n  0 10p
Rl3p   l3p  ref 20k
Rl3n   l3n  ref 20k

* ----------------------------------------------------------------------------
* Op-amp noise and input admittance, open loop with the I1 load
* ----------------------------------------------------------------------------
* Noise is referred to Vnzp alone, which the op-amp sees as a differential
* input. The banks' summing side sits at the buffered vcm, as the virtual
* ground does, and both inputs are driven in antiphase for the admittance.
Vnzp   nzp ref dc 0 ac 0
Vnzn   nzn ref dc 0 ac 0 180
Xnz    nzn nzp nzop nzon nzcm vcm ibt4 ibf4 vdda vssa opamp
XRnzcp nzop nzcm vssa sky130_fd_pr__res_high_po w=0.35 l=38.0
XRnzcn nzon nzcm vssa sky130_fd_pr__res_high_po w=0.35 l=38.0
XCnzcp nzop nzcm sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
XCnzcn nzon nzcm sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
XRnzp  nzop nzpl vssa sky130_fd_pr__res_high_po w={wrc} l={lrc1}
XRnzn  nzon nznl vssa sky130_fd_pr__res_high_po w={wrc} l={lrc1}
Xnzbp  nzpl ref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Xnzbn  nznl ref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
XRnlp  nzop ref vssa model_segment w={wseg} l={lseg}
XRnln  nzon ref vssa model_segment w={wseg} l={lseg}

* ----------------------------------------------------------------------------
* Capacitor banks
* ----------------------------------------------------------------------------
* With vg driven and the plate held at AC ground, i(Vpl) is the transfer
* admittance; with the plate driven and vg held, what Vpl gives beyond it is
* the plate's own admittance to ground.
Vvg1   vg1  0 dc {vdd/2} ac 0
Vpl1   pl1  0 dc {vdd/2} ac 0
Xcb1   pl1  vg1 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Vvg2   vg2  0 dc {vdd/2} ac 0
Vpl2   pl2  0 dc {vdd/2} ac 0
Xcb2   pl2  vg2 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2
Vvg3   vg3  0 dc {vdd/2} ac 0
Vpl3   pl3  0 dc {vdd/2} ac 0
Xcb3   pl3  vg3 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3

* ----------------------------------------------------------------------------
* Input banks and gain slices at each gain step
* ----------------------------------------------------------------------------
* Each bank sits between two zero-volt sources at the buffered vcm, as between
* the mixer and the virtual ground. Vgain drives every summing side, so that
* i(Vin) is the transfer admittance and i(Vsum) the whole admittance there.
.subckt model_bank drive ref en0 en1 en2 vdda vssa
Vin    in    ref 0
Vsum   drive sum 0
Xbank  in sum en0 en1 en2 vdda vssa input_bank
.ends model_bank

Vgain  gdrive ref dc 0 ac 0
Xib0   gdrive ref vssa vssa vssa vdda vssa model_bank                               ; 0 dB
Xib1   gdrive ref vdda vssa vssa vdda vssa model_bank                               ; +6 dB
Xib2   gdrive ref vdda vdda vssa vdda vssa model_bank                               ; +12 dB
Xib3   gdrive ref vdda vdda vdda vdda vssa model_bank                               ; +18 dB

* slices of I1, the plate held at AC ground as for the capacitor banks
.subckt model_slices drive ref g0 g1 g2 gb0 gb1 gb2 vdda vssa
Vpl    plate ref 0
Vvg    drive vg  0
Xsl    plate vg g0 g1 g2 gb0 gb1 gb2 vdda vssa gain_slice
.ends model_slices

Xsl0   gdrive ref vssa vssa vssa vdda vdda vdda vdda vssa model_slices                ; 0 dB
Xsl1   gdrive ref vdda vssa vssa vssa vdda vdda vdda vssa model_slices                ; +6 dB
Xsl2   gdrive ref vdda vdda vssa vssa vssa vdda vdda vssa model_slices                ; +12 dB
Xsl3   gdrive ref vdda vdda vdda vssa vssa vssa vdda vssa model_slices                ; +18 dB

* ----------------------------------------------------------------------------
* Resistors at the common-mode level
* ----------------------------------------------------------------------------
* 100 mV across each one, centred on vdd/2
.subckt model_resistor vssa w=1 l=1
Va  a 0 {vdd/2 + 0.05}
Vb  b 0 {vdd/2 - 0.05}
XR  a b vssa sky130_fd_pr__res_high_po w={w} l={l}
.ends model_resistor

Xrseg  vssa model_resistor w={wseg} l={lseg}
Xrseg2 vssa model_resistor w={wseg2} l={lseg2}
Xrtst  vssa model_resistor w={wtst} l={ltst}
Xrx1   vssa model_resistor w={wseg} l={lx1}
Xrx2   vssa model_resistor w={wseg} l={lx2}
Xrx3   vssa model_resistor w={wseg} l={lx3}
Xriso  vssa model_resistor w={wiso} l={liso}
Xrc1   vssa model_resistor w={wrc} l={lrc1}
Xrc2   vssa model_resistor w={wrc} l={lrc2}
Xrc3   vssa model_resistor w={wrc} l={lrc3}
