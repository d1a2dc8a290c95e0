* dtrim_dac port wiring, estimated at 0.15 fF/um of minimum-width metal
.subckt dtrim_dac_wires dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 refp refn vss
* static code lines from the logic edge, about 200 um
Cd0 dtrim0 vss 30f
Cd1 dtrim1 vss 30f
Cd2 dtrim2 vss 30f
Cd3 dtrim3 vss 30f
Cd4 dtrim4 vss 30f
* placed beside its data slicer, about 50 um
Crefp refp vss 8f
Crefn refn vss 8f
.ends
