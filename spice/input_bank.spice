* ----------------------------------------------------------------------------
* input_bank.spice   Input resistor of one side in eight switched segments
* ----------------------------------------------------------------------------

* Every segment, the always-connected one included, is a resistor and a switch
* of the same size, so the gain steps are ratios of equal branches whatever the
* switch resistance. The switches sit at the summing-node end, where the
* virtual ground keeps their gate drive fixed and they carry no signal swing.

.subckt input_bank in sum en0 en1 en2 vdda vssa

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* 85.2 um is 19.9 kOhm, so that a segment with its switch reads 20.0 kOhm at tt
XR0  in n0 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2                    ; always connected
XR1  in n1 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2                    ; en0, +6 dB
XR2  in n2 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2                    ; en1, +12 dB
XR3  in n3 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2
XR4  in n4 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2                    ; en2, +18 dB
XR5  in n5 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2
XR6  in n6 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2
XR7  in n7 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* 100 Ohm at tt and 430 Ohm at ss, -40 C and 1.62 V. The switch carries the
* whole input current, and at a quarter of this width its resistance, which
* moves with the drain voltage, set -55 dBc of IM3 at ss and -40 C. Wider
* switches load the summing node, where a capacitance is not cleared by Rc,
* so the drains face it and the sources face the segments.
XS0  sum vdda n0 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ; always on
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS1  sum en0  n1 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS2  sum en1  n2 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS3  sum en1  n3 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS4  sum en2  n4 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS5  sum en2  n5 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS6  sum en2  n6 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9
XS7  sum en2  n7 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.80 pd=34.3 ps=42.9

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwin  in   vssa 20f                                                         ; input track along the eight segments
Cwsum sum  vssa 10f                                                         ; switch sources to the summing node

.ends input_bank
