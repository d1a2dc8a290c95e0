* thr_dac port wiring, estimated at 0.15 fF/um of minimum-width metal
.subckt thr_dac_wires thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg refp refn vss
* static code lines from the logic edge, about 200 um
Cthr0 thr0 vss 30f
Cthr1 thr1 vss 30f
Cthr2 thr2 vss 30f
Cthr3 thr3 vss 30f
Cthr4 thr4 vss 30f
Cthr5 thr5 vss 30f
Cthr6 thr6 vss 30f
Cneg thr_neg vss 30f
* trunk to both error slicers, about 200 um
Crefp refp vss 30f
Crefn refn vss 30f
.ends
