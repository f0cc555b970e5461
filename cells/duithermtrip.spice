* duithermtrip channel: analog blocks, ctrl and the kit buffers between them
.subckt duithermtrip vdd vss ib en rst_n clk code0 code1 code2 code3 tmode
+ flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6
xchannel vdd vss ib en rst_n clk code0 code1 code2 code3 tmode
+ flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 qy qx qx channel
.ends duithermtrip

* The offset testbench drives the input switch's qx side (qx_switch) from qy
* through its staircase, so the channel keeps these nodes as ports.
.subckt channel vdd vss ib en rst_n clk code0 code1 code2 code3 tmode
+ flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 qy qx qx_switch

* analog
* The kit draws its mismatch per instance as the netlist is expanded, so a
* sample is one die only where every deck expands the same devices in the
* same order. The model's block runs expand the reference, bias, copies and
* core in this order, so these come first here, ahead of the buffers and logic.
xbias ib pd vbn vbp ibok vdd vss bias
xptat vbp qy qx thr_on pd vdd vss ptat_mirror
xcore qy qx inp inn outp outn vbn thr_on cq0 cq1 cq2 cq3
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 half vdd vss core
xswitch qy qx_switch cal inp inn vdd vss inswitch
xpre outp outn prep pren vbn pd vdd vss preamp
xlatch prep pren strobe dec vdd vss strongarm

* input pins
xin_en en_i en vdd vss sg13g2_buf_1
xin_rst rst_n_i rst_n vdd vss sg13g2_buf_1
xin_code0 code0_i code0 vdd_logic vss sg13g2_buf_1
xin_code1 code1_i code1 vdd_logic vss sg13g2_buf_1
xin_code2 code2_i code2 vdd_logic vss sg13g2_buf_1
xin_code3 code3_i code3 vdd_logic vss sg13g2_buf_1
xin_tmode tmode_i tmode vdd_logic vss sg13g2_buf_1

* control
* ctrl's core, the buffers into it and those into the analog blocks run on
* vdd_logic, which is off in power-down. pd, en, rst_n, the output pins and
* the strobe driver, whose load is the latch's large clock gates, stay on vdd.
xsupply en_i vdd vdd_logic logic_ok vss logic_supply
xctrl clk en_i rst_n_i code0_i code1_i code2_i code3_i tmode_i dec_i ibok_i logic_ok
+ pd_c cal_c thr_on_c cq0_c cq1_c cq2_c cq3_c
+ dac0_c dac1_c dac2_c dac3_c dac4_c dac5_c dac6_c half_c strobe_c
+ flag_c valid_c fault_c tr0_c tr1_c tr2_c tr3_c tr4_c tr5_c tr6_c vdd vdd_logic vss ctrl

* ctrl to analog
xbuf_pd pd pd_c vdd vss sg13g2_buf_1
xbuf_cal cal cal_c vdd_logic vss sg13g2_buf_2
xbuf_thr thr_on thr_on_c vdd_logic vss sg13g2_buf_2
xbuf_cq0 cq0 cq0_c vdd_logic vss sg13g2_buf_1
xbuf_cq1 cq1 cq1_c vdd_logic vss sg13g2_buf_1
xbuf_cq2 cq2 cq2_c vdd_logic vss sg13g2_buf_1
xbuf_cq3 cq3 cq3_c vdd_logic vss sg13g2_buf_1
xbuf_tr0 tr0 dac0_c vdd_logic vss sg13g2_buf_1
xbuf_tr1 tr1 dac1_c vdd_logic vss sg13g2_buf_1
xbuf_tr2 tr2 dac2_c vdd_logic vss sg13g2_buf_1
xbuf_tr3 tr3 dac3_c vdd_logic vss sg13g2_buf_1
xbuf_tr4 tr4 dac4_c vdd_logic vss sg13g2_buf_1
xbuf_tr5 tr5 dac5_c vdd_logic vss sg13g2_buf_1
xbuf_tr6 tr6 dac6_c vdd_logic vss sg13g2_buf_1
xbuf_half half half_c vdd_logic vss sg13g2_buf_1
xbuf_strobe strobe strobe_c vdd vss sg13g2_buf_4

* analog to ctrl
xbuf_dec dec_i dec vdd_logic vss sg13g2_buf_1
xbuf_ibok ibok_i ibok vdd_logic vss sg13g2_buf_1

* output pins
xout_flag flag flag_c vdd vss sg13g2_buf_2
xout_valid valid valid_c vdd vss sg13g2_buf_2
xout_fault fault fault_c vdd vss sg13g2_buf_2
xout_tr0 trim0 tr0_c vdd vss sg13g2_buf_1
xout_tr1 trim1 tr1_c vdd vss sg13g2_buf_1
xout_tr2 trim2 tr2_c vdd vss sg13g2_buf_1
xout_tr3 trim3 tr3_c vdd vss sg13g2_buf_1
xout_tr4 trim4 tr4_c vdd vss sg13g2_buf_1
xout_tr5 trim5 tr5_c vdd vss sg13g2_buf_1
xout_tr6 trim6 tr6_c vdd vss sg13g2_buf_1

* wire estimates, bias lines
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f

* wire estimates, signals
cw_qy qy vss 2f
cw_qx qx vss 2f
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_prep prep vss 2f
cw_pren pren vss 2f
cw_dec dec vss 2f
cw_strobe strobe vss 10f
cw_cal cal vss 10f
cw_thr thr_on vss 10f
cw_pd pd vss 10f
cw_half half vss 2f
cw_cq0 cq0 vss 2f
cw_cq1 cq1 vss 2f
cw_cq2 cq2 vss 2f
cw_cq3 cq3 vss 2f
cw_tr0 tr0 vss 2f
cw_tr1 tr1 vss 2f
cw_tr2 tr2 vss 2f
cw_tr3 tr3 vss 2f
cw_tr4 tr4 vss 2f
cw_tr5 tr5 vss 2f
cw_tr6 tr6 vss 2f
.ends channel
