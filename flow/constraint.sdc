# th_sequencer, for the flow and for the timing at each Liberty corner
set clk_period 6.25
create_clock -name clk -period $clk_period [get_ports clk]

# 100 ps of cycle jitter from the clock source in setup. Hold compares one edge with itself, so
# 50 ps is margin only.
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation on every cell and wire
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05

# Inputs
# rst_n and the rate pins come from registers of the microcontroller's logic, so a buffer of
# that logic drives them, and 1.5 ns of its clock-to-output and route come before our pins.
# The rate pins are every input other than clk and rst_n, however many the rate select has.
set reset_pin [get_ports rst_n]
set rate_pins {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "rst_n"} {
        lappend rate_pins $port
    }
}
set asynchronous_pins [concat $reset_pin $rate_pins]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 1.5 $asynchronous_pins
set_input_delay -clock clk -min 0.0 $asynchronous_pins

# rst_n is released through a two-flop synchroniser and each rate pin has its own, so no path
# from them is hold-timed. A bound of one period keeps each pin within a cycle of its first flop,
# so the bits of a multi-bit rate select are taken in the same or the next cycle.
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous_pins
set_false_path -hold -from $asynchronous_pins

# Outputs
# Each phase drives the first inverter of a th_drivers chain (1 um NMOS and 2 um PMOS, about
# 7 fF) and its route. sample, which goes to the SAR, is given the same load.
set_load 0.010 [all_outputs]

# A phase launched on one edge of clk must settle 1 ns before the opposite edge, which keeps at
# least 1 ns of each half-cycle gap between the phases for the drivers' own skew. The delay is
# therefore set against both edges, and the nearer one binds. Nothing outside registers the
# phases, so the minimum is zero.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 1.0 -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
