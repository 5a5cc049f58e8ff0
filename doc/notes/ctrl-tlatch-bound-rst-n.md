# RST_N against the 50 ns bound into TLATCH

With the trim added, the channel request flop on TLATCH takes the word's type from the shift
register. Its last shift edge can come half a TCK period (50 ns) before TLATCH rises, so the
bound on paths from TCK into TLATCH was cut from 500 ns to 50 ns. The next pass of the flow
(`bash flow/ctrl_flow.sh /tmp/ctrl_flow_run`, routed layout) then missed setup by 10.2 ns at both
corners.

## Cause
RST_N is an input constrained against TCK with a 60 ns input delay. The 50 ns bound therefore
covered RST_N's recovery at the three TLATCH flops (request, channel request and unlock), and the
input delay alone is above it.

## Fix
RST_N keeps its own bound of 500 ns into TLATCH, as before, because it is released at least that
long before TLATCH rises again. The flow then closed with 38.52 ns of setup slack and 0.309 ns of
hold slack (worst of the slow and fast corners with the 5 % derate), no violations, and 1610 um2
of cells.
