set clk_period 6.25

# CLOCK
# clk is phase_gen's clk_buf, which switches with the buffered clock of the edge gates. Its driver,
# a 2/1 um inverter, is about a sg13g2_inv_2.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]   ;# jitter, on top of the derate
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# run and hold come from a register on the same clock, so they change just after a rising edge.
# Their hazards on the lo enables must end before the falling edge.
set synchronous_inputs [get_ports {run hold[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n run hold[*]}]
set_input_delay -clock clk -max 1.0 $synchronous_inputs
set_input_delay -clock clk -min 0.1 $synchronous_inputs

# rst_n is asserted at any time and released after a falling edge, so recovery has half a cycle.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports rst_n]

# ENABLES TO PHASE_GEN
# Each line is lo while clk is low and hi while it is high. A lo enable is launched at a rising edge
# and must settle before the falling edge, a hi enable leaves the latch after a falling edge and must
# settle before the rising edge. The 0.5 ns covers the edge gates' clock running up to two inverters
# ahead of clk_buf, and their own setup.
set lo_enables [get_ports {phb_lo[*] phi_lo[*] rd_lo[*] rst_lo}]
set hi_enables [get_ports {phb_hi[*] phi_hi[*] rd_hi[*] rst_hi}]
set_output_delay -clock clk -clock_fall -max 0.5 $lo_enables
set_output_delay -clock clk -max 0.5 $hi_enables

# An enable must not move before the clock edge that masks it has reached its edge gate, or the line
# glitches (a falling phb_lo ahead of the clock would move a sampling instant). The gates' clock runs
# no later than clk_buf, so 0.1 ns after the edge at this pin is enough.
set_output_delay -clock clk -min -0.1 $lo_enables -add_delay
set_output_delay -clock clk -clock_fall -min -0.1 $hi_enables -add_delay

set_load 0.01 [concat $lo_enables $hi_enables]   ;# edge-gate inputs and their wire

# READER OUTPUTS
# bin and valid are sampled by the reader at a rising edge.
set reader_outputs [get_ports {bin[*] valid}]
set_output_delay -clock clk -max 1.0 $reader_outputs
set_output_delay -clock clk -min 0.0 $reader_outputs
set_load 0.05 $reader_outputs
