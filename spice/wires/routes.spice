* Routes between the lane's blocks, outside every drawn block

* 100 um of top metal from the ESD pair to the front end's ports, 0.2 fF/um
.subckt pad_route pad vss
croute pad vss 20f
.ends pad_route

* Mid metal at 0.2 fF/um around one summer
.subckt summer_routes inp inn fbo_p fbo_n fbs_p fbs_n outp outn vss
* 50 um from the CTLE fan-out
cinp inp vss 10f
cinn inn vss 10f

* 100 um across from the other phase's data slicer
cfbop fbo_p vss 20f
cfbon fbo_n vss 20f

* 50 um back from its own data slicer
cfbsp fbs_p vss 10f
cfbsn fbs_n vss 10f

* 75 um to the data and error slicers
coutp outp vss 15f
coutn outn vss 15f
.ends summer_routes

* Minimum-width metal at 0.15 fF/um around one slicer
.subckt slicer_routes refp refn clk q qb vss
* 40 um reference stub from the DAC trunk
crefp refp vss 6f
crefn refn vss 6f

* 30 um branch off the phase clock spine
cclk clk vss 5f

* 30 um to the demux
cq q vss 5f
cqb qb vss 5f
.ends slicer_routes
