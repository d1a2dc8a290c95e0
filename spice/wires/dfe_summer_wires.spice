* dfe_summer port wiring, estimated at 0.2 fF/um on mid metal
.subckt dfe_summer_wires inp inn fbo_p fbo_n fbs_p fbs_n outp outn vss
* 50 um from the CTLE fan-out to each summer
cinp inp vss 10f
cinn inn vss 10f
* 100 um across to the other phase's data latch
cfbop fbo_p vss 20f
cfbon fbo_n vss 20f
* 50 um back from this phase's own data latch
cfbsp fbs_p vss 10f
cfbsn fbs_n vss 10f
* 75 um to the data and error slicers
coutp outp vss 15f
coutn outn vss 15f
.ends
