.subckt dfe_summer inp inn outp outn vdd vss
.ends
