* ctrl as kit cells: the core on the switched supply, the hold part on vdd
.subckt ctrl clk en rst_n code0 code1 code2 code3 tmode dec ib_ok logic_ok pd cal thr_on
+ code_q0 code_q1 code_q2 code_q3 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+ half strobe flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vdd_logic vss
xcore clk en rst_n logic_ok code0 code1 code2 code3 tmode dec ib_ok cal thr_on
+ code_q0 code_q1 code_q2 code_q3 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+ half strobe flag_core decided valid_core fault_core
+ offset_code0 offset_code1 offset_code2 offset_code3 offset_code4 offset_code5 offset_code6
+ vdd_logic vss ctrl_core
xhold en rst_n logic_ok decided valid_core flag_core fault_core
+ offset_code0 offset_code1 offset_code2 offset_code3 offset_code4 offset_code5 offset_code6
+ pd valid flag fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss ctrl_hold
cwire_decided decided vss 2f
cwire_valid_core valid_core vss 2f
cwire_flag_core flag_core vss 2f
cwire_fault_core fault_core vss 2f
cwire_offset_code0 offset_code0 vss 2f
cwire_offset_code1 offset_code1 vss 2f
cwire_offset_code2 offset_code2 vss 2f
cwire_offset_code3 offset_code3 vss 2f
cwire_offset_code4 offset_code4 vss 2f
cwire_offset_code5 offset_code5 vss 2f
cwire_offset_code6 offset_code6 vss 2f
.ends ctrl
