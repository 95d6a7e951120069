# Encoder timing at 100 MS/s

current_design pundel_encoder

set period 10.0
create_clock -name CAPCLK -period $period [get_ports CAPCLK]

# 5 % derate, early and late, on cells and nets at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Each T bit comes from its latch's set-reset NAND, of about the strength of
# sg13g2_nand2_1. CAPCLK's driver in pundel_clock is a 2u/4u inverter.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {T[*]}]
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports CAPCLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports RST_N]
set_load 0.010 [get_ports {D[*]}]

# latch bits
# The last latch settles at least 0.67 ns before the capture edge (669 ps at
# fast_hot, 45 % duty), and no latch changes until about 4.5 ns after it.
set_input_delay -clock CAPCLK -max [expr {$period - 0.67}] [get_ports {T[*]}]
set_input_delay -clock CAPCLK -min 4.5 [get_ports {T[*]}]

# output code
# D is read on the rising edge of DCLK, which is CAPCLK inverted, so it is
# timed against CAPCLK's falling edge half a period after launch. The receiver
# is sg13g2_dfrbpq_1 with the slow Liberty's setup (404 ps) and hold (95 ps).
# The delay from CAPCLK to DCLK in pundel_clock is left out. It adds to the
# real setup time and takes as much from a hold margin of about half a period.
set_output_delay -clock CAPCLK -clock_fall -max 0.404 [get_ports {D[*]}]
set_output_delay -clock CAPCLK -clock_fall -min -0.095 [get_ports {D[*]}]

# RST_N is asserted asynchronously and released through the two-flop
# synchronizer on CAPCLK, so it has no clocked timing. A bound of one period
# keeps the reset net from the pin to the synchronizer short, and hold does
# not apply.
set_max_delay $period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
