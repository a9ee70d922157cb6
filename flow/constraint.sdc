set period 31.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set comparators [get_ports {cmp1 cmp2}]
set trim [get_ports {gain_coefficient[*]}]
set lines [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $comparators $trim [get_ports rst_n]]
set_load 0.02 $lines

# The comparators and switch drivers are timed by the lines of this block, not by clk. Every line
# is checked against both clock edges, so it settles within a quarter period of the edge that
# launched it, and a break always leads the make that follows half a tick later. A comparator
# decides within the half period after the edge that raised its strobe. The trim pins are static
# and take the same budget.
set_input_delay -clock clk -max [expr {$period / 2}] [concat $comparators $trim]
set_input_delay -clock clk -min 0 [concat $comparators $trim]

set_output_delay -clock clk -max [expr {$period / 4}] $lines
set_output_delay -clock clk -min 0 $lines
set_output_delay -clock clk -clock_fall -max [expr {$period / 4}] -add_delay $lines
set_output_delay -clock clk -clock_fall -min 0 -add_delay $lines

# rst_n is released through the two-flop synchronizer, so its removal is not timed
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
