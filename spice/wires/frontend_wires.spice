* frontend estimated loads
.subckt frontend_wires inp inn outp outn vss
* 100 um of wide top metal from the ESD pair to the termination and the input pairs, 0.2 fF/um
cinp inp vss 20f
cinn inn vss 20f
* local routing to the output pins; the run to the ctle is in ctle_wires
coutp outp vss 5f
coutn outn vss 5f
.ends frontend_wires
