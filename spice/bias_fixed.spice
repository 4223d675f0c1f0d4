* ----------------------------------------------------------------------------
* bias_fixed.spice   Constant-gm bias for the op-amp second stages
* ----------------------------------------------------------------------------

.subckt bias_fixed ib1 ib2 ib3 ib4 ib5 ib6 vdda vssa

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------

* gm devices
XM1   n1    vbn   vssa  vssa  sky130_fd_pr__nfet_01v8       w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58           ; 10 uA at 5 uA/um, same density as the op-amp mirror input
XM2A  n2    vbn   rs    vssa  sky130_fd_pr__nfet_01v8       w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58           ; K = 4 from unit devices
XM2B  n2    vbn   rs    vssa  sky130_fd_pr__nfet_01v8       w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C  n2    vbn   rs    vssa  sky130_fd_pr__nfet_01v8       w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D  n2    vbn   rs    vssa  sky130_fd_pr__nfet_01v8       w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes
XMC1  vbn   vbnc  n1    vssa  sky130_fd_pr__nfet_01v8_lvt   w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58         ; both gm devices sit at the same drain voltage
XMC2  vbp   vbnc  n2    vssa  sky130_fd_pr__nfet_01v8_lvt   w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS mirror
XM3   p3    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58         ; lvt keeps the stack inside 1.62 V at -40 C
XMC3  vbp   vbpc  p3    vdda  sky130_fd_pr__pfet_01v8_lvt   w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4   p4    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4  vbn   vbpc  p4    vdda  sky130_fd_pr__pfet_01v8_lvt   w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58

* source resistor
XR1   rs    r1    vssa        sky130_fd_pr__res_high_po     w=1.41 l=8.98                                           ; Rs sized for 20.0 uA per output at tt
XR2   r1    r2    vssa        sky130_fd_pr__res_high_po     w=1.41 l=8.98
XR3   r2    r3    vssa        sky130_fd_pr__res_high_po     w=1.41 l=8.98
XR4   r3    vssa  vssa        sky130_fd_pr__res_high_po     w=1.41 l=8.98

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------

XM5   vbnc  vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6   vbnc  vbnc  y     vssa  sky130_fd_pr__nfet_01v8_lvt   w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches the Vgs of XMC1 and XMC2
XM6A  y     vbnc  vssa  vssa  sky130_fd_pr__nfet_01v8_lvt   w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58           ; holds n1 and n2 at 0.25 to 0.5 V over corners
XM7   vbpc  vbn   vssa  vssa  sky130_fd_pr__nfet_01v8       w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8   vbpc  vbpc  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58           ; leaves 0.2 to 0.45 V across the PMOS mirror devices

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* XMS1 pulls vbp low and XMS2 opens the PMOS cascodes until vbnc rises.
* XMD watches vbnc rather than vbn, because vbn can charge up while the NMOS
* cascodes are still off and the core is dead.
XMP   x     vssa  vdda  vdda  sky130_fd_pr__pfet_01v8       w=0.42 l=16   ad=0.122 as=0.122 pd=1.42 ps=1.42         ; about 1 uA at fast_hot
XMD   x     vbnc  vssa  vssa  sky130_fd_pr__nfet_01v8_lvt   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58           ; outruns XMP at the lowest vbnc
XMS1  vbp   x     vssa  vssa  sky130_fd_pr__nfet_01v8       w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2  vbpc  x     vssa  vssa  sky130_fd_pr__nfet_01v8       w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

XO1   o1    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=2    nf=2 ad=2.32 as=4.64 pd=17 ps=33          ; two XM4 fingers, 20.0 uA
XOC1  ib1   vbpc  o1    vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=1    nf=2 ad=2.32 as=4.64 pd=17 ps=33

XO2   o2    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=2    nf=2 ad=2.32 as=4.64 pd=17 ps=33
XOC2  ib2   vbpc  o2    vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=1    nf=2 ad=2.32 as=4.64 pd=17 ps=33

XO3   o3    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=2    nf=2 ad=2.32 as=4.64 pd=17 ps=33
XOC3  ib3   vbpc  o3    vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=1    nf=2 ad=2.32 as=4.64 pd=17 ps=33

XO4   o4    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=2    nf=2 ad=2.32 as=4.64 pd=17 ps=33
XOC4  ib4   vbpc  o4    vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=1    nf=2 ad=2.32 as=4.64 pd=17 ps=33

XO5   o5    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=2    nf=2 ad=2.32 as=4.64 pd=17 ps=33
XOC5  ib5   vbpc  o5    vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=1    nf=2 ad=2.32 as=4.64 pd=17 ps=33

XO6   o6    vbp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=2    nf=2 ad=2.32 as=4.64 pd=17 ps=33
XOC6  ib6   vbpc  o6    vdda  sky130_fd_pr__pfet_01v8_lvt   w=16   l=1    nf=2 ad=2.32 as=4.64 pd=17 ps=33

.ends bias_fixed
