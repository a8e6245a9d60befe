# Zibel timed path constraints: Zibel specification, section 4.6.
# No wire parasitics, no timing derate (set_timing_derate is not used).
set_input_transition 0.05 [get_ports in]
set_load 0.02 [get_ports out]
