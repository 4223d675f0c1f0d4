* ----------------------------------------------------------------------------
* trim_logic.spice   trim_ctrl in Icarus, bridged to the code and gain pins
* ----------------------------------------------------------------------------

* The including deck supplies .param logic_ohms and the d_cosim model
* trim_ctrl, whose port order is that of rtl/trim_ctrl.sv.

* baseband ports, 1 ns edges set between stop points
Vclk          clk          0 dc 0 pwl(0 0 1 0)
Vrst_n        rst_n        0 dc 0 pwl(0 0 1 0)
Vcal_req      cal_req      0 dc 0 pwl(0 0 1 0)
Vtrim_we      trim_we      0 dc 0 pwl(0 0 1 0)
Vwdata4       trim_wdata4  0 dc 0 pwl(0 0 1 0)
Vwdata3       trim_wdata3  0 dc 0 pwl(0 0 1 0)
Vwdata2       trim_wdata2  0 dc 0 pwl(0 0 1 0)
Vwdata1       trim_wdata1  0 dc 0 pwl(0 0 1 0)
Vwdata0       trim_wdata0  0 dc 0 pwl(0 0 1 0)
Vgain_we      gain_we      0 dc 0 pwl(0 0 1 0)
Vgain_wdata1  gain_wdata1  0 dc 0 pwl(0 0 1 0)
Vgain_wdata0  gain_wdata0  0 dc 0 pwl(0 0 1 0)

Aports [clk rst_n cal_req trim_we trim_wdata4 trim_wdata3 trim_wdata2 trim_wdata1 trim_wdata0
+ gain_we gain_wdata1 gain_wdata0]
+ [d_clk d_rst_n d_cal_req d_trim_we d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_gain_we d_gain_wdata1 d_gain_wdata0] logic_in
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2}

* trim_ctrl
Atrim [d_clk d_rst_n d_cal_req d_trim_we d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_gain_we d_gain_wdata1 d_gain_wdata0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_en
+ d_gain1 d_gain0 d_gain_en2 d_gain_en1 d_gain_en0] trim_ctrl

* outputs on vccd, 1 ns edges
Adrive [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_en]
+ [trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 logic_cal_en] logic_out
Again  [d_gain1 d_gain0 d_gain_en2 d_gain_en1 d_gain_en0]
+ [gain1 gain0 logic_gain_en2 logic_gain_en1 logic_gain_en0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n

* output resistance of the logic
Rcode4 trim_code4   code4  {logic_ohms}
Rcode3 trim_code3   code3  {logic_ohms}
Rcode2 trim_code2   code2  {logic_ohms}
Rcode1 trim_code1   code1  {logic_ohms}
Rcode0 trim_code0   code0  {logic_ohms}
Rcal   logic_cal_en cal_en {logic_ohms}

* The filter has no gain_en pins yet, so these nets end at the resistors.
Rgain_en2 logic_gain_en2 gain_en2 {logic_ohms}
Rgain_en1 logic_gain_en1 gain_en1 {logic_ohms}
Rgain_en0 logic_gain_en0 gain_en0 {logic_ohms}
