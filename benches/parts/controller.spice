* controller in co-simulation

* input pins, straight into the bridges
Vrst_n rst_n_source 0 pwl(0 0 120n 0 220n {vdd})
Rrst_n rst_n_source rst_n 50
Vstart start_source 0 pwl(0 0 220n 0 220.1n {vdd} 330n {vdd} 330.1n 0)
Rstart start_source start 50
Rload load 0 50
Rcode_in0 code_in0 0 50
Rcode_in1 code_in1 0 50
Rcode_in2 code_in2 0 50
Rcode_in3 code_in3 0 50
Rcode_in4 code_in4 0 50

* bridges and the synthesizable controller, whose d_cosim model a bench
* includes from controller_frame.spice or controller_short_frame.spice
abridge_in [code_in4 code_in3 code_in2 code_in1 code_in0 load decision start rst_n clk]
+ [d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_load d_decision d_start d_rst_n d_clk] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

acontroller [d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_load d_decision d_start d_rst_n d_clk]
+ [d_trim_done d_sample d_expose d_compare d_win_en d_rst_ref
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0
+ d_code4 d_code3 d_code2 d_code1 d_code0] controller

abridge_out [d_trim_done d_sample d_expose d_compare d_win_en d_rst_ref
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0
+ d_code4 d_code3 d_code2 d_code1 d_code0]
+ [trim_done sample expose compare win_en rst_ref
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
