* slicer port wiring, estimated at 0.15 fF/um of minimum-width metal
.subckt slicer_wires inp inn refp refn clk q qb vss
* local stub at the slicer pair; the run from the summer is in its own wire load
Cinp inp vss 2f
Cinn inn vss 2f
* reference stub from the shared DAC trunk, about 40 um
Crefp refp vss 6f
Crefn refn vss 6f
* branch off the phase clock spine, about 30 um
Cclk clk vss 5f
* to the demux, about 30 um; the run to the summer taps is in its own wire load
Cq q vss 5f
Cqb qb vss 5f
.ends
