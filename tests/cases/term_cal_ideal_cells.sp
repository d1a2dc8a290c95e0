* Ideal stand-ins for the cells of the term_cal bench, with known answers.
* The replica falls by 1% a code from rbase at code 16, and 0.4 mA flows into it while cal_en
* is high. The comparator sees half of the top node against the rref node, carries voff at its
* own input (so the swap turns it round), and is sampled at the rising edge of cal_clk into an
* RC of tau. The front end is the replica over ten, divided by 1 + track at each code.
.param rbase=1000 voff=2m ratio=0.5 tau=1n trim_tau=1p leak=0
.param track0=0.001 track8=0.001 track16=0.001 track24=0.001 track31=0.001

.subckt term_cal trim0 trim1 trim2 trim3 trim4 rref cal_clk cal_swap cal_en cal_out nbias vdd vss
* code from the trim lines, through trim_tau
bcode coderaw vss v = {u(v(trim0)-0.6) + 2*u(v(trim1)-0.6) + 4*u(v(trim2)-0.6) + 8*u(v(trim3)-0.6) + 16*u(v(trim4)-0.6)}
rcode coderaw code 1k
ccode code vss {trim_tau/1k}

* current source and replica
bsource vdd rtop i = {0.4m*u(v(cal_en)-0.6) + leak}
brep rtop rref i = {v(rtop,rref)/(rbase*(1 - 0.01*(v(code)-16)))}
rkeep rtop vss 1e12
bhalf half vss v = {ratio*v(rtop)}
bsense sensem vss v = {v(rref)}

* comparator after the swap: 1 when its + input is above its - input by voff
bcompare compare vss v = {u(v(cal_swap)-0.6) > 0.5 ? u(v(sensem) - v(half) - voff) : u(v(half) - v(sensem) - voff)}

* master follows while cal_clk is low (its control is turned round), slave while it is high
smaster compare master vss cal_clk track_low
cmaster master vss 1p
rmaster master vss 1e12
bbuffer buffered vss v = {v(master)}
sslave buffered slave cal_clk vss track_high
cslave slave vss 1p
rslave slave vss 1e12
bout outraw vss v = {1.2*u(v(slave)-0.5)}
rout outraw cal_out 1k
cout cal_out vss {tau/1k}
.model track_low sw vt=-0.6 vh=0.01 ron=10 roff=1e12
.model track_high sw vt=0.6 vh=0.01 ron=10 roff=1e12
.ends

.subckt frontend inp inn trim0 trim1 trim2 trim3 trim4 outp outn nbias pbias vdd vss
bcode code vss v = {u(v(trim0)-0.6) + 2*u(v(trim1)-0.6) + 4*u(v(trim2)-0.6) + 8*u(v(trim3)-0.6) + 16*u(v(trim4)-0.6)}
btrack track vss v = {v(code) < 4 ? track0 : v(code) < 12 ? track8 : v(code) < 20 ? track16 : v(code) < 28 ? track24 : track31}
bterm inp inn i = {v(inp,inn)*10*(1 + v(track))/(rbase*(1 - 0.01*(v(code)-16)))}
routp outp vss 1k
routn outn vss 1k
.ends

.subckt bias iref nbias pbias vdd vss
riref iref vss 16k
rnbias nbias vss 1meg
rpbias pbias vss 1meg
.ends

.subckt pad_esd pad vdd vss
rpad pad vss 1e12
.ends

.subckt bias_wires nbias pbias vss
cwn nbias vss 1f
cwp pbias vss 1f
.ends

.subckt pad_esd_wires pad vss
cpad pad vss 1f
.ends
