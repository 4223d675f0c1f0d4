* ----------------------------------------------------------------------------
* trim_driver.spice   Trim code bit to vdda true and complement
* ----------------------------------------------------------------------------

.subckt trim_driver in t tb vdda vssa

* ----------------------------------------------------------------------------
* Level shifting latch
* ----------------------------------------------------------------------------
* in comes from the vccd domain and can sit 0.36 V below vdda when high, so
* it never drives a PMOS gate. XMN2 passes a low in straight to y and is cut
* off by its body effect when in is high.
XMN1 x    in   vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1        ; ratioed against the weak load
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2 y    vdda in   vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 nf=1        ; long to cut leakage into in
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1 x    y    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 nf=1        ; weak load
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 y    x    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* True output buffer
* ----------------------------------------------------------------------------
XNT1 t1   x    vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1        ; light load on the latch
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPT1 t1   x    vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=0.20 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 t2   t1   vssa vssa sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=1        ; fanout 4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT2 t2   t1   vdda vdda sky130_fd_pr__pfet_01v8 w=16.0 l=0.20 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2
XNT3 t    t2   vssa vssa sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=2        ; 2 pF in under 1 ns at slow_cold
+ ad=1.74 as=3.48 pd=12.6 ps=25.2
XPT3 t    t2   vdda vdda sky130_fd_pr__pfet_01v8 w=60.0 l=0.20 nf=4        ; L 0.20 leaks 2000x less than 0.15 hot
+ ad=8.70 as=13.1 pd=61.2 ps=91.7

* ----------------------------------------------------------------------------
* Complement output buffer
* ----------------------------------------------------------------------------
XNB1 b1   y    vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPB1 b1   y    vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=0.20 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2 b2   b1   vssa vssa sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 b2   b1   vdda vdda sky130_fd_pr__pfet_01v8 w=16.0 l=0.20 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2
XNB3 tb   b2   vssa vssa sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.6 ps=25.2
XPB3 tb   b2   vdda vdda sky130_fd_pr__pfet_01v8 w=60.0 l=0.20 nf=4
+ ad=8.70 as=13.1 pd=61.2 ps=91.7

.ends trim_driver
