# ctrl_core, switched logic of the channel
current_design ctrl_core

# clock, 20 MHz
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs to the channel and to ctrl_hold, given a fifth of the period
set outputs [get_ports {cal thr_on code_q[*] dac[*] half flag decided valid fault offset_code[*]}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# strobe leaves within the high half of the clock
set_output_delay -clock clk -clock_fall -max 0 [get_ports strobe]
set_output_delay -clock clk -min 0 -add_delay [get_ports strobe]

# strobe gating check
# strobe is the gated clock's low half ANDed with the strobe enables, and
# OpenSTA infers no gating check on the complex gate that synthesis makes of
# it. We find the gate behind the strobe pin, as its name changes with every
# synthesis, and check that each enable changes after the clock rises at the
# gate and settles before it falls. A data check counts from the same edge,
# so the multicycle pair moves the setup check to the next falling edge and
# keeps the hold check on the launching rising edge.
proc strobe_gate_inputs {} {
  set pin [get_pins -of_objects [get_nets strobe] -filter "direction == output"]
  for {set depth 0} {$depth < 8} {incr depth} {
    set inputs [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    if {[llength $inputs] > 1} {
      return $inputs
    }
    set pin [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction == output"]
  }
  error "no gate found behind strobe"
}

set strobe_clock {}
set strobe_enables {}
foreach pin [strobe_gate_inputs] {
  if {[sta::is_clock $pin]} {
    lappend strobe_clock $pin
  } else {
    lappend strobe_enables $pin
  }
}
if {[llength $strobe_clock] != 1 || [llength $strobe_enables] == 0} {
  error "the strobe gate has [llength $strobe_clock] clock inputs and [llength $strobe_enables] enables"
}

# OpenSTA warns that the enable pins are not endpoints, as it takes the data
# checks into its graph later. The exceptions apply all the same, so the
# warning is muted for them.
suppress_message STA 1551
foreach enable $strobe_enables {
  set_data_check -fall_from $strobe_clock -to $enable -setup 0
  set_data_check -rise_from $strobe_clock -to $enable -hold 0
  set_multicycle_path -setup 1 -to $enable
  set_multicycle_path -hold -1 -to $enable
}
unsuppress_message STA 1551

# dec is launched by the rising strobe at its pin and read at the next rising
# clock, half a period later. The preamp and the latch get 15 ns of it.
set_input_delay -clock clk -max 15.0 -reference_pin [get_ports strobe] [get_ports dec]
set_input_delay -clock clk -min 0.0 -reference_pin [get_ports strobe] [get_ports dec]

# code and tmode are held by the SoC from before en rises to the end of the
# poll and are read on the third clock edge after en rises, so hold against
# clk means nothing.
set static [get_ports {code[*] tmode}]
set_input_delay -clock clk -max [expr {0.5 * $period}] $static
set_input_delay -clock clk -min 0 $static
set_false_path -hold -from $static

# en, rst_n and logic_ok are asynchronous clears (en also opens the clock
# gate and is synchronised by two registers) and ib_ok is registered once
# inside, so none has a phase to clk. Each keeps a bound of half a period to
# every pin it reaches, and no hold check.
set asynchronous [get_ports {en rst_n logic_ok ib_ok}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous [expr {0.5 * $period}]
set_false_path -hold -from $asynchronous
