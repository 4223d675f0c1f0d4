* ----------------------------------------------------------------------------
* opamp.spice   Two-stage fully differential Miller op-amp with CMFB
* ----------------------------------------------------------------------------

.subckt opamp inp inn outp outn ncm vcm ibt ibf vdda vssa

* ----------------------------------------------------------------------------
* Bias inputs
* ----------------------------------------------------------------------------

* tuned current, 10 uA at N = 10
XMbt   ibt  ibt  vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; 10 uA reference diode, 8 um fingers for tail headroom

* fixed current, 20 uA
XMbf   ibf  ibf  vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; 20 uA reference diode

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* Above the dominant pole the second stage holds xn and xp on vdda, so the
* loads carry the whole Miller current of a supply ripple once the CMFB holds
* the outputs. Their mismatch turned that current differential. Degeneration
* cuts the loads' share of the mismatch by about (1 + gm R)^2.

XM0    tail ibt  vssa vssa sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22    ; 16x, 160 uA, 62 mV above saturation at ss, res and cap low, -40 C, 1.62 V
XM1    xn   inp  tail vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.80 pd=34.3 ps=42.9 ; 4 um fingers at 2.50 uA/um, as the bias core
XM2    xp   inn  tail vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.80 pd=34.3 ps=42.9 ; matched to XM1
XM3    xn   cmfb sn   vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.2 pd=106 ps=111 ; as the CMFB diode, 80 uA, saturated at ff and 125 C
XM4    xp   cmfb sp   vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.2 pd=106 ps=111 ; matched to XM3
XRsn   vdda sn   vssa sky130_fd_pr__res_high_po w=5.73 l=14.0                                      ; 0.86 kOhm, gm R 1.1 at ss, -40 C, load 45 mV over saturation at ff, res high, 125 C, 1.98 V, code 0
XRsp   vdda sp   vssa sky130_fd_pr__res_high_po w=5.73 l=14.0

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------

XM5    outp xn   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.9 as=15.1 pd=103 ps=112 ; 700 uA, narrow for source-gate room over XM3
XM6    outn xp   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.9 as=15.1 pd=103 ps=112 ; matched to XM5
XM7    outp ibf  vssa vssa sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.8 pd=148 ps=159       ; 35x, 700 uA, IM3 at the band edge
XM8    outn ibf  vssa vssa sky130_fd_pr__nfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.8 pd=148 ps=159       ; matched to XM7

XRzp   xn   zp   vssa sky130_fd_pr__res_high_po w=1.41 l=4.00                                      ; 1.19 kOhm, zero lifts the phase margin at code 0 with the banks' plate and vg wiring
XRzn   xp   zn   vssa sky130_fd_pr__res_high_po w=1.41 l=4.00
XCcp   outp zp   sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8                                           ; Cc 0.57 pF, wt near 250 MHz in place
XCcn   outn zn   sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* ncm comes from the sense resistors in the integrator, so the common-mode
* loop closes through the output wire like the differential one.

* The CMFB amplifier runs from the tuned current, so the load current it sets
* scales with the tail at every code. The diode is a replica of each load,
* source resistor included, 1:1, because the pole that the load gates set on
* it came right above the common-mode crossover at half the current.

* The outputs sit close to vcm: held under it, the CMFB tails' drains follow
* ncm toward saturation and the common-mode loop loses phase at ff, res and
* cap low, 125 C, 1.62 V (design failure 1.18). Every tail has 8 um fingers.

* The pair is degenerated rather than narrowed: a narrow pair at this
* current needs more gate drive than vcm leaves, and the outputs then settle
* high. Rdeg carries no current at balance.
XMcta  ctr  ibt  vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.60 pd=66.32 ps=82.90  ; 8x, 80 uA each side, 46 mV above saturation where XM0 has least
XMctb  cts  ibt  vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.60 pd=66.32 ps=82.90
XRdega ctr  dg1  vssa sky130_fd_pr__res_high_po w=1.41 l=14.0                                      ; 7.2 kOhm in two, CM gain margin with the degenerated diode
XRdegb dg1  cts  vssa sky130_fd_pr__res_high_po w=1.41 l=14.0
XMc1   cref vcm  ctr  vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; reference side, 80 uA, wide to lift the tails' drains at ss, -40 C
XMc2   cmfb ncm  cts  vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; sense side; at 24 um ngspice's source stepping no longer found the filter's operating point
XMcr   cref cref sr   vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.2 pd=106 ps=111 ; balances XMcm
XMcm   cmfb cmfb sm   vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.2 pd=106 ps=111 ; 80 uA, as each load, so its pole sits 1.7x higher
XRsr   vdda sr   vssa sky130_fd_pr__res_high_po w=5.73 l=14.0                                      ; as XRsn, so the diode is a replica of each load
XRsm   vdda sm   vssa sky130_fd_pr__res_high_po w=5.73 l=14.0

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* Outputs stuck low leave the input pair off and the CMFB without current.
* The kick devices pull both first-stage outputs down until ncm rises.
XMsd   kick ncm  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; output CM detector
XMsp   kick cref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; about 20 nA pull-up
XMkn   xn   kick vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; overpowers the loads
XMkp   xp   kick vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opamp
