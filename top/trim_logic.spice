* Trim search logic through d_cosim

.subckt trim_logic clk rst_n trim_en cmp code0 code1 code2 code3 code4 code5 dac0 dac1 dac2 dac3 dac4 dac5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 trim_done trim_sat swap

* Sample the logic inputs
Ainputs [clk rst_n trim_en cmp code5 code4 code3 code2 code1 code0]
+ [d_clk d_rst_n d_trim_en d_cmp d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=50p fall_delay=50p

* Run the search in Icarus
* The pins follow the module's port order, inputs first, and each vector is
* listed from its most significant bit down. The output delay stands for the
* gates' clock-to-output time, in place of the 1 ns default.
Asearch [d_clk d_rst_n d_trim_en d_cmp d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_trim_code5 d_trim_code4 d_trim_code3 d_trim_code2 d_trim_code1 d_trim_code0
+ d_trim_done d_trim_sat d_swap] trim_sar_vvp
.model trim_sar_vvp d_cosim delay=300p simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]

* Drive the logic outputs
Aoutputs [d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5
+ d_trim_code0 d_trim_code1 d_trim_code2 d_trim_code3 d_trim_code4 d_trim_code5
+ d_trim_done d_trim_sat d_swap]
+ [dac0 dac1 dac2 dac3 dac4 dac5 trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5
+ trim_done trim_sat swap] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p

.ends trim_logic
