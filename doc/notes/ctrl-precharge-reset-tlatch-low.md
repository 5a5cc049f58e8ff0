# Precharge selects unknown after a reset with TLATCH low

A reset of the controller with every input known from time 0 and TLATCH low left SEL[6:5] and
SELB[6:5] unknown in Icarus, both 20 ns after RST_N fell and 20 ns after its release. Every other
output was known. The reset test's case with TLATCH low (`make ctrl-reset`, RTL at c51083a) found
4 unknown outputs, so the row ctrl_reset failed. The test's first controller had not shown it,
because its inputs start unknown and the first assertion of reset gave the clear an edge from X to
0. Verilator and the d_cosim benches start every flop at 0.

## Cause
The precharge flops were cleared on a falling edge of RST_N & TLATCH. With TLATCH already low that
signal is low before RST_N falls, so the reset brought the flops no event, and a four-state
simulator kept them at their initial X until the first latch window closed. On silicon the clear
is a level, so the part was not affected. A second asynchronous clear in the same process, one for
RST_N and one for TLATCH, does not pass Yosys's SystemVerilog frontend, which reports multiple
asynchronous loads as unsupported.

## Fix
Each precharge is now the difference of two flops. A start flop on TCK is set apart from the end
flop on the loading edge of an E1 or E2 word, and an end flop on TLATCH falling follows the start
flop, so the precharge still ends at TLATCH falling without a TCK edge. RST_N is the only clear of
all four. On the controller at 35ef60e (`signoff sim signoff/sisbar.toml ctrl_tb ctrl_reset
ctrl_flow`) the reset test found no unknown output in 71,043 samples, the testbench made 469,033
checks with no failure, and the routed controller closed with 6.849 ns of setup slack and 0.3053 ns
of hold slack (7.211 ns and 0.2885 ns before), no violations and 1,757.94 um2 of cells. The
whole-circuit bench (`signoff sim signoff/sisbar.toml top --corner tt`) printed the same 52 figures
with the old and the new controller, at 27 C and at 3.6 V and 85 C.
