# akeclk_top timing, in ps and fF

set clock_port ref_clk
set period 4000.0

create_clock -name ref -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports $clock_port]
set_clock_uncertainty -setup 10 [get_clocks ref]
set_clock_uncertainty -hold 5 [get_clocks ref]

# Same derate as the flow bench applies at sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc ports_except {ports pattern} {
  set names [list]
  foreach port $ports {
    set name [get_full_name $port]
    if {![regexp $pattern $name]} {
      lappend names $name
    }
  }
  return [get_ports $names]
}

# Sampled words from the tdc and sampler
# They are valid from REF rising + 0.7 ns to the next REF rising edge and are
# captured on the falling edge.
set sampled [get_ports {tdc_q[*] div_r[*] div_f[*]}]
set_input_delay -clock ref -max 700 $sampled
set_input_delay -clock ref -min 0 $sampled

# Register port and reset
# The SoC drives them from REF rising-edge flops, and rst_n is released on a
# REF rising edge. The register block takes a write on the falling edge.
set host_inputs [ports_except [all_inputs -no_clocks] {^(tdc_q|div_r|div_f)\[}]
set_input_delay -clock ref -max 400 $host_inputs
set_input_delay -clock ref -min 0 $host_inputs

# Oscillator codes and enables
# The codes are written on the REF falling edge and the enables on REF rising.
# They must settle 0.5 ns before the next REF rising edge, so the oscillator
# and the TDC run the whole reference on them.
set codes [get_ports {coarse[*] fine[*] dco_en tdc_en}]
set_output_delay -clock ref -max 500 $codes
set_output_delay -clock ref -min 0 $codes

# Divider controls, read data and status
# The divider latches p at its cycle end, which may lead REF rising by a few
# DCO periods, so p and the rest get 1 ns before that edge. The SoC takes
# reg_rdata on REF rising, so a read completes in the reference that carries
# its address.
set others [ports_except [all_outputs] {^(coarse\[|fine\[|dco_en$|tdc_en$)}]
set_output_delay -clock ref -max 1000 $others
set_output_delay -clock ref -min 0 $others

# Port electrical
set_input_transition 30 [all_inputs]
set_load 4.0 [all_outputs]
