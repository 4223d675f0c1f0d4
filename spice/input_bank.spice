* ----------------------------------------------------------------------------
* input_bank.spice   Input resistor of one side in eight switched segments
* ----------------------------------------------------------------------------

* Every segment, the always-connected one included, has a switch of its own
* of one size, so the gain steps are set by the segments whatever the switch
* resistance. The switches sit at the summing-node end, where the
* virtual ground keeps their gate drive fixed and they carry no signal swing.

.subckt input_bank in sum en0 en1 en2 vdda vssa

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* 85.2 um is 19.9 kOhm, so that a segment with its switch reads 20.0 kOhm at
* tt. The added segments are drawn 1.3, 3.4 and 8.1% stronger by group, so
* that each step reads 6.02 dB midway between ss, -40 C and ff, 125 C. With
* equal segments the steps came out 0.06, 0.12 and 0.26 dB short there: the
* mixer's 100 Ohm source, and the op-amp's finite gain a0, which puts a loss
* conductance G/a0 on the I1 summing node that grows with the input
* conductance. The switches stay equal, since they are 0.5% of a branch.
XR0  in n0 vssa sky130_fd_pr__res_high_po w=1.41 l=85.2                    ; always connected, 19.9 kOhm
XR1  in n1 vssa sky130_fd_pr__res_high_po w=1.41 l=84.07                   ; en0, +6 dB, 19.65 kOhm
XR2  in n2 vssa sky130_fd_pr__res_high_po w=1.41 l=82.29                   ; en1, +12 dB, 19.24 kOhm
XR3  in n3 vssa sky130_fd_pr__res_high_po w=1.41 l=82.29
XR4  in n4 vssa sky130_fd_pr__res_high_po w=1.41 l=78.66                   ; en2, +18 dB, 18.40 kOhm
XR5  in n5 vssa sky130_fd_pr__res_high_po w=1.41 l=78.66
XR6  in n6 vssa sky130_fd_pr__res_high_po w=1.41 l=78.66
XR7  in n7 vssa sky130_fd_pr__res_high_po w=1.41 l=78.66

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

.ends input_bank
