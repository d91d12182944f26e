# ============================================================================
# constraint.sdc  Trim search logic at 1.024 MHz
# ============================================================================

current_design regata_cal

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set control_inputs [get_ports {start rst_n}]
set comparator     [get_ports bit_in]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# bit_in comes from the comparator's SR latch, a few ns after the rising edge
set_input_delay -clock clk -max 10.0 $comparator
set_input_delay -clock clk -min  1.0 $comparator

# start and rst_n come from registers of the chip's control logic
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $control_inputs
set_input_delay  -clock clk -min 0.0                        $control_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0                        [all_outputs]
