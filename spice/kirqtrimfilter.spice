* ----------------------------------------------------------------------------
* kirqtrimfilter.spice   Complex band-pass filter, analog top level
* ----------------------------------------------------------------------------

* Each integrator output is differential (okcp - okcn). A term with a positive
* sign enters a summing node from the source's n side, a negative one from its
* p side. The cross resistors carry -VQ into the I channel and +VI into the Q
* channel, which passes a drive whose Q input lags its I input.

.subckt kirqtrimfilter in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn
+ tst_p tst_n vcm code4 code3 code2 code1 code0 cal_en gain_en2 gain_en1 gain_en0 vdda vssa

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

* The capacitors (and Rs0 in bias_tuned) are drawn 3% under their design
* values, 5.08, 5.85 and 5.11 pF, so that code 0 still reaches the RC-high
* corners at 125 C. The typical corner then trims to code 11.

* I2 swings 1.66 times I3 at the band edges, |1 + j1.33| at 5.4 and 7.4 MHz,
* and set the distortion there. Its output is scaled down by 1.66: C2 is
* 1.66 times the prototype's, and Rx2, Rc2 and the two ladder resistors that
* I2 drives are 1.66 times lower. The currents into every node are unchanged.

* Rc clears the whole s^2 term of each integrator, not only C/wt. The
* summing node's own capacitance (0.6 to 0.8 pF, mostly the op-amp's Miller
* input, 0.3 pF of bank wiring and 0.1 pF a closed branch, and at I1 0.27 to
* 0.57 pF more from the input switches and slices) and the second pole add
* to it, and left alone they tilt the passband up by about 0.7 dB. The
* plate's own capacitance Cp (0.2 pF of bottom plate and 0.1 pF an open
* branch in the drawn banks) makes Rc count (C + Cp)/C times. The model bench
* prints zero_match, Rc over its matched value, from the extracted op-amp and
* banks in place, and Rc is matched at code 11 and tt. I3 needs the most,
* because its output also drives Riso and the pin load.

Xi1i s1ip s1in o1ip o1in p1ip p1in vcm ibt1 ibf1 vdda vssa integrator lrc=1.74 ; Rc 172 Ohm, 4.4% of C1 in the slices
Xi2i s2ip s2in o2ip o2in p2ip p2in vcm ibt2 ibf2 vdda vssa integrator lrc=1.25 ; Rc 144 Ohm, I2 scaled down by 1.66
Xi3i s3ip s3in o3ip o3in p3ip p3in vcm ibt3 ibf3 vdda vssa integrator lrc=2.25 ; Rc 200 Ohm
Xi1q s1qp s1qn o1qp o1qn p1qp p1qn vcm ibt4 ibf4 vdda vssa integrator lrc=1.74
Xi2q s2qp s2qn o2qp o2qn p2qp p2qn vcm ibt5 ibf5 vdda vssa integrator lrc=1.25
Xi3q s3qp s3qn o3qp o3qn p3qp p3qn vcm ibt6 ibf6 vdda vssa integrator lrc=2.25

* one bank between each plate and its summing node
Xb1ip  p1ip s1ip t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1   ; C1, 4.4% more in the slices
Xb1in  p1in s1in t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Xb1qp  p1qp s1qp t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Xb1qn  p1qn s1qn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i1
Xb2ip  p2ip s2ip t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2   ; C2, 1.66 times the prototype's
Xb2in  p2in s2in t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2
Xb2qp  p2qp s2qp t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2
Xb2qn  p2qn s2qn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i2
Xb3ip  p3ip s3ip t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3   ; C3
Xb3in  p3in s3in t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3
Xb3qp  p3qp s3qp t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3
Xb3qn  p3qn s3qn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank_i3

* ----------------------------------------------------------------------------
* I1 and Q1: 2 Vin - V1 - V2 and the cross term
* ----------------------------------------------------------------------------

* Rin is 20.0, 9.94, 4.90 and 2.38 kOhm at 0, +6, +12 and +18 dB, tt
Xini_p   in_in s1ip g0 g1 g2 vdda vssa input_bank
Xini_n   in_ip s1in g0 g1 g2 vdda vssa input_bank
Xinq_p   in_qn s1qp g0 g1 g2 vdda vssa input_bank
Xinq_n   in_qp s1qn g0 g1 g2 vdda vssa input_bank

* the slices of C1 that the lower Rin replaces through Gp/wt
Xsli_p   p1ip s1ip g0 g1 g2 gb0 gb1 gb2 vdda vssa gain_slice
Xsli_n   p1in s1in g0 g1 g2 gb0 gb1 gb2 vdda vssa gain_slice
Xslq_p   p1qp s1qp g0 g1 g2 gb0 gb1 gb2 vdda vssa gain_slice
Xslq_n   p1qn s1qn g0 g1 g2 gb0 gb1 gb2 vdda vssa gain_slice

* 40.0 kOhm is two w = 1.41 um segments of 85.6 um in series

XR11i_pa o1ip  m11ip vssa sky130_fd_pr__res_high_po w=1.41 l=85.6            ; termination 40.0 kOhm
XR11i_pb m11ip s1ip  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR11i_na o1in  m11in vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR11i_nb m11in s1in  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR11q_pa o1qp  m11qp vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR11q_pb m11qp s1qp  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR11q_na o1qn  m11qn vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR11q_nb m11qn s1qn  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6

XR21i_pa o2ip  m21ip vssa sky130_fd_pr__res_high_po w=1.41 l=51.1            ; ladder 24.1 kOhm, 40.0 kOhm over 1.66
XR21i_pb m21ip s1ip  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR21i_na o2in  m21in vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR21i_nb m21in s1in  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR21q_pa o2qp  m21qp vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR21q_pb m21qp s1qp  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR21q_na o2qn  m21qn vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR21q_nb m21qn s1qn  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1

XRx1i_p  o1qp  s1ip vssa sky130_fd_pr__res_high_po w=1.41 l=19.2             ; Rx1 4.70 kOhm, -V1q
XRx1i_n  o1qn  s1in vssa sky130_fd_pr__res_high_po w=1.41 l=19.2
XRx1q_p  o1in  s1qp vssa sky130_fd_pr__res_high_po w=1.41 l=19.2             ; +V1i
XRx1q_n  o1ip  s1qn vssa sky130_fd_pr__res_high_po w=1.41 l=19.2

* ----------------------------------------------------------------------------
* I2 and Q2: V1 - V3 and the cross term
* ----------------------------------------------------------------------------

XR12i_pa o1in  m12ip vssa sky130_fd_pr__res_high_po w=1.41 l=85.6            ; ladder 40.0 kOhm, +V1
XR12i_pb m12ip s2ip  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR12i_na o1ip  m12in vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR12i_nb m12in s2in  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR12q_pa o1qn  m12qp vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR12q_pb m12qp s2qp  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR12q_na o1qp  m12qn vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR12q_nb m12qn s2qn  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6

XR32i_pa o3ip  m32ip vssa sky130_fd_pr__res_high_po w=1.41 l=85.6            ; ladder 40.0 kOhm, -V3
XR32i_pb m32ip s2ip  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR32i_na o3in  m32in vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR32i_nb m32in s2in  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR32q_pa o3qp  m32qp vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR32q_pb m32qp s2qp  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR32q_na o3qn  m32qn vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR32q_nb m32qn s2qn  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6

XRx2i_p  o2qp  s2ip vssa sky130_fd_pr__res_high_po w=1.41 l=16.68           ; Rx2 4.12 kOhm, -V2q
XRx2i_n  o2qn  s2in vssa sky130_fd_pr__res_high_po w=1.41 l=16.68
XRx2q_p  o2in  s2qp vssa sky130_fd_pr__res_high_po w=1.41 l=16.68           ; +V2i
XRx2q_n  o2ip  s2qn vssa sky130_fd_pr__res_high_po w=1.41 l=16.68

* ----------------------------------------------------------------------------
* I3 and Q3: V2 - V3 and the cross term
* ----------------------------------------------------------------------------

XR23i_pa o2in  m23ip vssa sky130_fd_pr__res_high_po w=1.41 l=51.1            ; ladder 24.1 kOhm, +V2
XR23i_pb m23ip s3ip  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR23i_na o2ip  m23in vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR23i_nb m23in s3in  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR23q_pa o2qn  m23qp vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR23q_pb m23qp s3qp  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR23q_na o2qp  m23qn vssa sky130_fd_pr__res_high_po w=1.41 l=51.1
XR23q_nb m23qn s3qn  vssa sky130_fd_pr__res_high_po w=1.41 l=51.1

XR33i_pa o3ip  m33ip vssa sky130_fd_pr__res_high_po w=1.41 l=85.6            ; termination 40.0 kOhm
XR33i_pb m33ip s3ip  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR33i_na o3in  m33in vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR33i_nb m33in s3in  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR33q_pa o3qp  m33qp vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR33q_pb m33qp s3qp  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR33q_na o3qn  m33qn vssa sky130_fd_pr__res_high_po w=1.41 l=85.6
XR33q_nb m33qn s3qn  vssa sky130_fd_pr__res_high_po w=1.41 l=85.6

XRx3i_p  o3qp  s3ip vssa sky130_fd_pr__res_high_po w=1.41 l=19.2             ; Rx3 4.70 kOhm, -V3q
XRx3i_n  o3qn  s3in vssa sky130_fd_pr__res_high_po w=1.41 l=19.2
XRx3q_p  o3in  s3qp vssa sky130_fd_pr__res_high_po w=1.41 l=19.2             ; +V3i
XRx3q_n  o3ip  s3qn vssa sky130_fd_pr__res_high_po w=1.41 l=19.2

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* Riso keeps the 10 pF of the ADC driver out of the I3 loops
XRisoip  o3ip  out_ip vssa sky130_fd_pr__res_high_po w=5.73 l=3.13            ; 250 Ohm, pole at 64 MHz
XRisoin  o3in  out_in vssa sky130_fd_pr__res_high_po w=5.73 l=3.13
XRisoqp  o3qp  out_qp vssa sky130_fd_pr__res_high_po w=5.73 l=3.13
XRisoqn  o3qn  out_qn vssa sky130_fd_pr__res_high_po w=5.73 l=3.13

* ----------------------------------------------------------------------------
* Test tones, bias, reference, code and gain drivers
* ----------------------------------------------------------------------------

Xtst   tst_n tst_p s1ip s1in en enb vdda vssa test_switch

Xbiast ibt1 ibt2 ibt3 ibt4 ibt5 ibt6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa bias_tuned
Xbiasf ibf1 ibf2 ibf3 ibf4 ibf5 ibf6 vdda vssa bias_fixed
Xvcm   vcm vdda vssa vcm_gen

Xdrv4  code4  t4 tb4 vdda vssa trim_driver
Xdrv3  code3  t3 tb3 vdda vssa trim_driver
Xdrv2  code2  t2 tb2 vdda vssa trim_driver
Xdrv1  code1  t1 tb1 vdda vssa trim_driver
Xdrv0  code0  t0 tb0 vdda vssa trim_driver
Xdrvc  cal_en en enb vdda vssa trim_driver
Xdrvg2 gain_en2 g2 gb2 vdda vssa trim_driver
Xdrvg1 gain_en1 g1 gb1 vdda vssa trim_driver
Xdrvg0 gain_en0 g0 gb0 vdda vssa trim_driver

.ends kirqtrimfilter
