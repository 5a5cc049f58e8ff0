# SISBAR controller constraints

current_design sisbar_ctrl
source /opt/signoff/sdc.tcl

# Clocks
# TLATCH clocks the request, channel request and unlock flops on its rising edge and the precharge
# end flops on its falling edge. Its period is a stand-in for the tester's window of at least 1 us
# high and a whole 8-bit shift low.
create_clock -name TCK -period 100 [get_ports TCK]
create_clock -name TLATCH -period 2000 -waveform {0 1000} [get_ports TLATCH]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester drive and pin loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Tester ports against TCK
# The tester drives TDI at the falling TCK edge, within 10 ns, and strobes TDO 20 ns ahead of the
# next rising edge with no hold time. RST_N is released in the same window as TDI, so that the
# recovery and removal of every clear are timed against TCK.
set tck [at_mean_arrival TCK]
set_input_delay {*}$tck -max 60 [get_ports {TDI RST_N}]
set_input_delay {*}$tck -min 40 [get_ports {TDI RST_N}]
set_output_delay {*}$tck -max 20 [get_ports TDO]
set_output_delay {*}$tck -min 0 [get_ports TDO]

# Selects and trim into the level shifters
# The tmux and trim level shifters take their inputs with no clock, so they get half a TCK period.
set_output_delay {*}$tck -max 50 [get_ports {SEL[*] SELB[*]}]
set_output_delay {*}$tck -min 0 [get_ports {SEL[*] SELB[*]}]
set_output_delay {*}$tck -max 50 [get_ports {TRIM[*] TRIMB[*]}]
set_output_delay {*}$tck -min 0 [get_ports {TRIM[*] TRIMB[*]}]

# Power-down into its level shifter
# PD and PDB change at loading edges and TLATCH edges, and the power-down shifter takes them with no
# clock, so they get half a TCK period like the selects.
set_output_delay {*}$tck -max 50 [get_ports {PD PDB}]
set_output_delay {*}$tck -min 0 [get_ports {PD PDB}]
# PD_IN comes from the chip's logic with no relation to TCK, and RST_N moves PD only by releasing or
# holding it, so neither path is timed against a TCK edge. Each is bounded at 10 ns beyond its port
# delays (50 ns out, and 60 ns in for RST_N), which is negligible beside a wake-up of microseconds.
set_max_delay 60 -from [get_ports PD_IN] -to [get_ports {PD PDB}]
set_max_delay 120 -from [get_ports RST_N] -to [get_ports {PD PDB}]

# Crossings between TLATCH and TCK
# The tester gives the first TCK edge at least 200 ns after TLATCH rises and moves TLATCH only
# between TCK pulses, so every path from TLATCH into the TCK domain (request, the enables and the
# precharge end flops) is bounded at 200 ns and has no hold check.
set_max_delay 200 -ignore_clock_latency -from [get_clocks TLATCH] -to [get_clocks TCK]
set_false_path -hold -from [get_clocks TLATCH] -to [get_clocks TCK]
# The channel request flop takes the word's type from the shift register, whose last shift edge
# can come half a TCK period (50 ns) before TLATCH rises, so the way back is bounded at 50 ns.
# RST_N is released at least 500 ns before TLATCH rises again (TLATCH stays high that long after
# the loading edge, then low for a whole shift), so its bound stays at 500 ns.
set_max_delay 50 -ignore_clock_latency -from [get_clocks TCK] -to [get_clocks TLATCH]
set_max_delay 500 -ignore_clock_latency -from [get_ports RST_N] -to [get_clocks TLATCH]
set_false_path -hold -from [get_clocks TCK] -to [get_clocks TLATCH]
