# ingate controller constraints

# 20 MHz bench clock
create_clock -name clk -period 50 [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ripple counter stages. count[0] toggles on the fall of clk, and each upper
# stage is clocked through the inverter after the stage below, whose output
# carries that stage's clock. A generated clock on a divider's own output
# stops the tree builder, so the inverter holds it.
set pin [get_pins {ripple\[1\].clock_inverter.inverter/Y}]
create_generated_clock -name count_clock1 -source [get_ports clk] -master_clock clk \
  -edges {2 4 6} $pin
for {set stage 2} {$stage < 8} {incr stage} {
  set source $pin
  set pin [get_pins [format {ripple\[%d\].clock_inverter.inverter/Y} $stage]]
  create_generated_clock -name count_clock$stage -source $source \
    -master_clock count_clock[expr {$stage - 1}] -divide_by 2 $pin
}

# count_hold clears the counter from the restart edge to the next rising
# edge. Every stage clock moves on a fall of clk, so the release has half a
# clock of recovery and of removal against the stages' ripple latency, and
# needs no exception.

# The tester's inputs are asynchronous. rst_n, start and load go to the
# synchronisers. code_in is read when load leaves them, two to three clocks
# after load rises, and the tester holds it from before load until trim_done.
# Bound each path to 10 ns and check no hold.
set tester [get_ports {rst_n start load code_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay 0 -clock clk $tester
set_max_delay 10 -ignore_clock_latency -from $tester
set_false_path -hold -from $tester

# comparator decision, latched after the compare pulse
set_input_delay -max 20 -clock clk [get_ports decision]
set_input_delay -min 2 -clock clk [get_ports decision]

# Outputs settle before the window opens at clk's fall and hold through the
# 1.5 ns window. The buffers and lines to the pixels take the 5 ns margin.
set_load 0.01 [all_outputs]
set_output_delay -max 5 -clock clk -clock_fall [all_outputs]
set_output_delay -min -1.5 -clock clk -clock_fall [all_outputs]

# derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
