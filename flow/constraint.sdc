# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of tdc_logic
# ----------------------------------------------------------------------------

current_design tdc_logic

# ---------------------------------------------------------------- clocks
create_clock -name clk   -period 10 [get_ports clk]
create_clock -name start -period 10 [get_ports start]
create_clock -name stop  -period 10 [get_ports stop]

# The start and stop edges lag the clk edge by 0.5 to 5 ns and 0.5 to 6.5 ns.
# As source latency the whole range enters every check, the late edge for
# setup and the early one for hold. OpenSTA adds it to the bank words' input
# delays as well, and keeps it apart from the propagated trees.
set_clock_latency -source -early 0.5 [get_clocks start]
set_clock_latency -source -late  5.0 [get_clocks start]
set_clock_latency -source -early 0.5 [get_clocks stop]
set_clock_latency -source -late  6.5 [get_clocks stop]

# The reset release can race the start and stop edges of its own period,
# which only drops that conversion's valid because the Gray counters move
# one bit from reset. Removal is checked against the edges of the period
# before, recovery against those of the next.
set_multicycle_path -hold 1 -from [get_clocks clk] -to [get_clocks {start stop}]

# ---------------------------------------------------------------- bank words
# Each word changes once a conversion, after its own edge, and holds until the
# same edge of the next. Earliest change, a tap or counter A bit at fast_cold:
# strobe latency 232 ps (README 2.1) and clock to q 68 ps (README 2.3).
# For a comparator that decides away from balance, a word changes at most
# 0.975 ns after its edge (B strobe 771 ps and clock to q 203 ps at
# slow_cold). A comparator that samples its node or count bit while it
# switches resolves later, past 0.975 ns at slow_hot and slow_cold, so the
# maximum input delay below does not bound every word bit.
set_input_delay -clock start -min 0.300 [get_ports {start_word[*]}]
set_input_delay -clock start -max 0.975 [get_ports {start_word[*]}]
set_input_delay -clock stop  -min 0.300 [get_ports {stop_word[*]}]
set_input_delay -clock stop  -max 0.975 [get_ports {stop_word[*]}]

# ---------------------------------------------------------------- clk domain ports
set_input_delay  -clock clk -max 2.0 [get_ports {en rst_n}]
set_input_delay  -clock clk -min 0.1 [get_ports {en rst_n}]
set_output_delay -clock clk -max 2.0 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
