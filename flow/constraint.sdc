# Lescad sequencer timing

source /opt/signoff/sdc.tcl

set period 125.0
set half [expr {$period / 2}]

# Clock of 8 MHz from the chip
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.15 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads at the analog interface
# Each control line drives up to four of the blocks' switch drivers, whose
# first gate is an nfet of L = 9 um (about 30 fF each), plus its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.12 [all_outputs]
set_max_transition 0.3 [all_outputs]

# Budgets count from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Comparator decision
# The comparator latches at the falling edge that raises cmp_lat, and its SR
# latch holds cmp until the next strobe. 20 ns covers the control line, the
# strobe driver and a slow decision on a small difference at the slow corner.
set_input_delay {*}$outside -clock_fall -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 1.0 [get_ports cmp]

# Reset, released on a rising edge by the chip's reset synchroniser
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.3 [get_ports rst_n]

# Control lines and code
# A control moves on either edge and must settle within 3 ns of it, so
# that the blocks' drivers order the switch classes from that edge.
set settle 3.0
set_output_delay {*}$outside -max [expr {$half - $settle}] [all_outputs]
set_output_delay {*}$outside -clock_fall -max [expr {$half - $settle}] -add_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 -add_delay [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay [all_outputs]
