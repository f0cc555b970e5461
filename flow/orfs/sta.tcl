# sign-off timing of the routed ctrl_core at one corner
# env: STA_LIBERTY, STA_ODB, STA_SPEF, STA_SDC, STA_CORNER
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# 5% on-chip variation, whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraint check: an unclocked register or an unconstrained endpoint is an error
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "sta electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta electrical end"

# figures, in ns
puts "sta corner = $::env(STA_CORNER)"
puts "sta setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
