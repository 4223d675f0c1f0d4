* ----------------------------------------------------------------------------
* filter_load.spice   Filter under test with the ADC driver load
* ----------------------------------------------------------------------------

* ADC driver, 10 pF and 20 kOhm per side
Vadc   adccm 0 {vdd/2}
Cip    out_ip 0 10p
Cin    out_in 0 10p
Cqp    out_qp 0 10p
Cqn    out_qn 0 10p
Rlip   out_ip adccm 20k
Rlin   out_in adccm 20k
Rlqp   out_qp adccm 20k
Rlqn   out_qn adccm 20k

Xf in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn tst_p tst_n vcm
+ code4 code3 code2 code1 code0 cal_en gain_en2 gain_en1 gain_en0 vdda vssa kirqtrimfilter
