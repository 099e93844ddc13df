#============================================================================
# orcgain_sequencer.sdc  timing constraints of the wake-up sequencer
#============================================================================
current_design orcgain_sequencer

#----------------------------------------------------------------------------
# Clock
#----------------------------------------------------------------------------
# 2 MHz at full bias is the fastest clk
set period 500.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

#----------------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------------
set inputs  [get_ports {rst_n en gain[*] fast}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.5                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs

#----------------------------------------------------------------------------
# Derates
#----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
