# HALIS controller constraints
set clk_period 1000
set step_period 1000
set outputs [get_ports {rst inv[*] swap half ref_en sel pre smp b[*] code[*] done}]

# A 2 ns edge (10 to 90%) is 1.5 ns between the library's 20 and 80% thresholds.
set edge_ns 1.5

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name step -period $step_period [get_ports step]
set_input_transition $edge_ns [all_inputs]

# Divided clock and propagated latency
# The divided clock is created on the divider's register only after the tree is built, because the tree builder crashes on a generated clock at a register output.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk8 -source [get_ports clk] -divide_by 8 \
    [get_pins -of_objects [get_nets {count[2]}] -filter "direction == output"]
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# D changes on a phase edge, at least 25 ns after STEP rises and at least 400 ns before the next STEP.
set_input_delay -max [expr {$step_period - 400}] -clock step [get_ports d]
set_input_delay -min 25 -clock step [get_ports d]

# Switch controls and code
# The clock generator starts the next phase 10 ns after STEP rises, so every output must settle within that.
set_output_delay -max [expr {$step_period - 10}] -clock step $outputs
set_output_delay -min 0 -clock step $outputs
set_load 0.01 [all_outputs]

# Asynchronous inputs
# MODE and RST_N reach only synchronisers and reset pins. Their input delay only anchors them, and the bound below replaces it, with no hold check.
set_input_delay 0 -clock clk [get_ports {mode rst_n}]
set_max_delay 10 -from [get_ports {mode rst_n}]
set_false_path -hold -from [get_ports {mode rst_n}]

# Mode acknowledge into the CLK domain
# The acknowledge crosses into a two-flop synchroniser, so it keeps a bound and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_clocks step] -to [get_clocks clk]
set_false_path -hold -from [get_clocks step] -to [get_clocks clk]
