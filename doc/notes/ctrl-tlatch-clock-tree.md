# Clock tree built on the TLATCH logic

The first pass of the controller through the OpenROAD flow routed cleanly and met timing at both
corners, but the block came out at 1668 um2 of cells where synthesis had given 691 um2. Of that,
833 um2 were 41 clock buffers.

## Cause
TLATCH is a clock (it clocks the request flop and, through window_n, clears the precharge flops), and
it is also a level in the shift enable, the load enable and the channel decode. The clock tree
builder follows a clock through combinational logic, so it took the 16 gate inputs on TLATCH, and the
gated nets behind them (window_n among them), for clock sinks and built a tree on each.

## Fix
The flow's CTS_ARGS names TCK as the only clock net (`-clk_nets TCK`). TLATCH stays a clock in the
constraints, so the request flop and the crossings are timed as before, but its net is left as the
port drives it (17 loads, about 60 fF, no slew or capacitance violation at either corner). The TCK
tree is then three clkbuf_16, the block has 985 um2 of cells, and the worst setup and hold slack
moved by less than 0.03 ns (38.53 ns and 0.293 ns).
