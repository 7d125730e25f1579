current_design ldo_ctrl

# VIRTUAL CLOCK
# EN and TM are static pins, each held for microseconds, and the test block
# ramps its load over 1 us, so a 100 ns clock that no pin carries is far
# shorter than any real need. Inputs arrive 10 ns after its edge (the pins'
# 10 ns edges behind 1 kohm), and half the period is left to the level
# shifters that the outputs drive.
create_clock -name vclk -period 100
set_input_delay 10 -clock vclk [all_inputs]
set_output_delay 50 -clock vclk [all_outputs]

# PIN LOADS
# The pins' edges take 10 ns, beyond the Liberty tables, so the tables'
# slowest edge stands in. Each output drives a 10 kohm rppd in the test block,
# behind which about 600 fF and a level shifter slow the edge to 12 to 19 ns,
# so the cell sees the resistor's own capacitance and its wire.
set_input_transition 2.5 [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
