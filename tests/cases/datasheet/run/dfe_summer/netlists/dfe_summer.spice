* dfe_summer, extracted
.subckt dfe_summer inp inn outp outn vdd vss
.ends
