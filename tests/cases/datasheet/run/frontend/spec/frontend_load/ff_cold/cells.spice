.subckt frontend inp inn outp outn vdd vss
.ends
