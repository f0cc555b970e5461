* ctrl as RTL in Icarus through d_cosim, for the wake, trip and offset benches
* The switched supply is not modelled here; the kit buffers around ctrl run on it.
.subckt ctrl clk en rst_n code0 code1 code2 code3 tmode dec ib_ok logic_ok pd cal thr_on
+ code_q0 code_q1 code_q2 code_q3 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+ half strobe flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vdd_logic vss

* d_cosim takes the first node of a vector as its MSB
abridge_in [logic_ok ib_ok dec tmode code3 code2 code1 code0 rst_n en clk]
+ [d_logic_ok d_ib_ok d_dec d_tmode d_code3 d_code2 d_code1 d_code0 d_rst_n d_en d_clk] ctrl_in
arun [d_logic_ok d_ib_ok d_dec d_tmode d_code3 d_code2 d_code1 d_code0 d_rst_n d_en d_clk]
+ [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_fault d_valid d_flag d_strobe d_half d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_thr_on d_cal d_pd] ctrl_vvp
abridge_out [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_fault d_valid d_flag d_strobe d_half d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_thr_on d_cal d_pd]
+ [trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fault valid flag strobe half dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code_q3 code_q2 code_q1 code_q0 thr_on cal pd] ctrl_out

* Bridges switch with 10 ps of delay and 100 ps edges; the kit buffers after
* them give the real edges.
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"]
.ends ctrl
