* Estimated wire loads at the ctle ports
.subckt ctle_wires inp inn outp outn vss
* 60 um from the front end outputs at about 0.2 fF/um
Cinp inp vss 12f
Cinn inn vss 12f
* 120 um fan-out to the two summers at about 0.2 fF/um
Coutp outp vss 24f
Coutn outn vss 24f
.ends ctle_wires
