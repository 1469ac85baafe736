# spodex_ctrl timing constraints
current_design spodex_ctrl

set word_period 8.0
set ser_period 4.0
set io_fraction 0.2

# clocks, rising edges aligned
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_ser -period $ser_period [get_ports clk_ser]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set word_inputs [get_ports {rst_n reg_address* reg_write reg_write_data* tx_user* rx_word*}]
set word_outputs [get_ports {reg_read_data* rx_user* dly_code* dcc_hold vref_code*}]
set ser_outputs [get_ports {tx_ser*}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built, because the
# blocks on the other side of these ports are clocked from the same tree.
source /opt/signoff/sdc.tcl
set word_outside [at_mean_arrival clk_word]
set ser_outside [at_mean_arrival clk_ser]

set_input_delay {*}$word_outside -max [expr {$word_period * $io_fraction}] $word_inputs
set_input_delay {*}$word_outside -min 0.0 $word_inputs
set_output_delay {*}$word_outside -max [expr {$word_period * $io_fraction}] $word_outputs
set_output_delay {*}$word_outside -min 0.0 $word_outputs
set_output_delay {*}$ser_outside -max [expr {$ser_period * $io_fraction}] $ser_outputs
set_output_delay {*}$ser_outside -min 0.0 $ser_outputs
