.subckt frontend inp inn outp outn vdd vss
.ends
.subckt dfe_summer inp inn outp outn vdd vss
.ends
.subckt slicer inp inn clk q qb vdd vss
.ends
