# ----------------------------------------------------------------------
# constraint.sdc  Clocks and crossings of the prescaler logic
# ----------------------------------------------------------------------

set ref_period   10.4167
set ring_period  1.4286
set port_share   0.2

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------

# The RTL port is the escaped identifier \ref, which the netlist reader
# stores as plain ref.
create_clock -name ref      -period $ref_period  [get_ports ref]
create_clock -name clk_ring -period $ring_period [get_ports clk_ring]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# The gated ring clock and the upper counter's clock are created only
# once the tree is built, to keep generated clocks away from the tree
# builder.
if {$tree_built} {
  set gate_output [get_pins -of_objects [get_nets ring_counter.gate.gated_clock] \
                     -filter "direction == output"]
  set upper_clock [get_pins {ring_counter.upper[*]*/CLK}]
  if {[llength $gate_output] != 1 || [llength $upper_clock] != 8} {
    error "constraint.sdc: clock gate or upper counter registers not found"
  }

  # The gate output is made the divider's master, so that the divided
  # clock's latency is traced through the gate's clock input only and
  # never through the enable latch.
  create_generated_clock -name ring_gated -combinational \
    -source [get_ports clk_ring] $gate_output

  # The divided clock sits on the upper counter's clock pins and not on
  # phase[1] itself, so that the Johnson loop through phase[1] stays a
  # path of ring_gated.
  create_generated_clock -name ring_quarter -divide_by 4 \
    -source $gate_output -master_clock ring_gated $upper_clock

  set_propagated_clock [all_clocks]
  set ring_clocks [get_clocks {clk_ring ring_gated ring_quarter}]
} else {
  set ring_clocks [get_clocks clk_ring]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set inputs  [get_ports {rst_n target[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock ref -max [expr {$ref_period * $port_share}] $inputs
set_input_delay  -clock ref -min 0 $inputs
set_output_delay -clock ref -max [expr {$ref_period * $port_share}] $outputs
set_output_delay -clock ref -min 0 $outputs

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

# count_enable enters a two-flop synchroniser and count_clear is released
# only while count_enable is low, so both are bounded to one ring period
# instead of being timed against the nearest ring edge.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to $ring_clocks $ring_period
set_false_path -hold -from [get_clocks ref] -to $ring_clocks

# The ring count is read two reference cycles after counting stops, so
# one reference period bounds it.
set_max_delay -ignore_clock_latency -from $ring_clocks -to [get_clocks ref] $ref_period
set_false_path -hold -from $ring_clocks -to [get_clocks ref]
