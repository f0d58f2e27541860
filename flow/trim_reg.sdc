# ----------------------------------------------------------------------------
# trim_reg.sdc   timing constraints of the trim register
# ----------------------------------------------------------------------------

current_design trim_reg

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name sclk -period 20.0 [get_ports sclk]
set_clock_uncertainty -setup 0.2  [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]

set period [get_property [get_clocks sclk] period]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# drivers, and 10 fF for a level shifter's gate and wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Every port leaves 30% of the period outside the block, and no input changes
# sooner than 10% of the period after the sclk edge. rst_n is timed like the
# others, although the power-on reset releases it while sclk is idle.
set_input_delay  -clock sclk -max [expr {0.3 * $period}] $inputs
set_input_delay  -clock sclk -min [expr {0.1 * $period}] $inputs
set_output_delay -clock sclk -max [expr {0.3 * $period}] $outputs
set_output_delay -clock sclk -min 0.0                    $outputs
