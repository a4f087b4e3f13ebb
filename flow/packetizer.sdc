# ----------------------------------------------------------------------------
# packetizer.sdc   Packetizer constraints for the stock flow
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# The ring is timed at the short end of its 0.75 to 1.35 us period window.
create_clock -name clk   -period 750.0   [get_ports clk]

# start is the one-shot's reset pulse, once a conversion. 22.9 us is the
# shortest conversion period (5 nA at 8.75 kHz/nA), and the pulse is high
# for at least the 200 ns extension.
create_clock -name start -period 22900.0 -waveform {0.0 200.0} [get_ports start]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# data drives the modulator's first inverter and ring_en the ring's gating
# NAND, each about 3 fF of gate behind 6 to 8 fF of wire.
set_load 0.015 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# tx_en must be steady 1 us before an event and may change at the event.
set_input_delay  -clock start -max 21900.0 [get_ports tx_en]
set_input_delay  -clock start -min 0.0     [get_ports tx_en]

# addr and frame are straps sampled at the first ring edge, and rst_n is
# released while the ring is stopped, so all get the usual fifth of the
# ring period.
set_input_delay  -clock clk -max 150.0   [get_ports {addr[*] frame rst_n}]
set_input_delay  -clock clk -min 0.0     [get_ports {addr[*] frame rst_n}]

set_output_delay -clock clk -max 150.0   [get_ports {data ring_en}]
set_output_delay -clock clk -min 0.0     [get_ports {data ring_en}]

# ----------------------------------------------------------------------------
# Handshake crossings
# ----------------------------------------------------------------------------

# A new request must reach the packet register, and ring_en its pin, before
# the ring's first rising edge. That edge comes at least 0.36 us after the
# enable over the corners and the mismatch samples, so 0.3 us leaves 60 ns
# beyond the clock tree's 0.52 ns of latency, which this bound does not count.
set_max_delay 300.0 -ignore_clock_latency -from [get_clocks start] -to [get_clocks clk]

# acknowledge toggles on the eleventh ring edge of an FM0 packet, the
# longer code, and busy must settle before the next event. Events are
# 22.9 us apart at least and an FM0 packet lasts at most 11 x 1.35 us
# from its enable to the ring's stop, which leaves 8.05 us.
set_max_delay 8050.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks start]

# The handshake never lets both ends change together. The ring is stopped
# when request toggles, and request is held by busy while acknowledge
# toggles, so a hold check between the two clocks has no meaning. rst_n,
# budgeted on the ring clock, rises while the one-shot holds start high,
# far from any rising edge of start.
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]   -to [get_clocks start]

# ----------------------------------------------------------------------------
# Built tree
# ----------------------------------------------------------------------------

# The repair after the tree and the final timing read this file again, and
# must time the clocks through the tree, not as ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
