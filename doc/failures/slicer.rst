Slicer and reference DACs: design failures
==========================================

Every figure here is from the schematic, simulated with junction areas.

Clock to q 325 ps at ss_hot with a NAND SR latch
------------------------------------------------

The first StrongARM (4u input pair, 2u latch devices) drove a NAND SR latch from its outputs
and took 325 ps from clock to q for a 10 mV input at ss_hot. The outputs fall together to about
0.55 V and then regenerate slowly, because at 1.14 V the latch inverters sit with
Vgs + Vsg close to the sum of the thresholds. The NAND then followed the slowly falling output
and fought its own pull-down stack. We scaled the whole core up two times, so the fixed load of
the output stage counts less, and replaced the NAND latch with a driven SR latch: q is pulled up
by a PMOS gated straight from the StrongARM output and pulled down by an NMOS from the other
side's inverter, with a weak keeper holding the state through reset. With 10u pair devices
that gives 222 ps.

Skipping the X node reset left memory
--------------------------------------

Leaving the input pair drains to be charged through the latch NMOS saves about 10 ps. Without
more, a 10 mV decision that followed the opposite decision came out wrong at ss_hot in some
sizings, most likely because the drains were still unequal at the next evaluation. An equalising
switch between them fixed the pattern, but at ss_hot the outputs still started each evaluation
about 3 mV apart: the drains charge through the latch NMOS all through reset, and that current
drops across the output reset devices. The drains are reset to vdd again, by small 0.5u devices
that cost only about 6 ps.

Threshold gain 1.45 with quiet references
-----------------------------------------

With the references on the decoupled DAC and the signal through a 1 kohm source, a 100 mV
threshold tripped at 145 mV. At each evaluation the falling X nodes kick the signal gates down
through the source resistance, while the reference gates stay put, so the signal pair loses gm
against the reference pair. Each slicer now feeds its reference pair through a copy of the
summer output (1 kohm of the same rppd and 30 fF), so both pairs are kicked alike. The threshold
gain at tt came back to 0.98. It still depends on how well the copy matches the real summer node.

Threshold gain 0.76 at ss_cold from the reference common mode
--------------------------------------------------------------

The DAC outputs sit at 0.708 of vdd, which is 808 mV at 1.14 V, while the bench drove the signal
at a fixed 850 mV and the summer output itself sat anywhere from 0.77 to 0.89 V over the corners
and crossings. The reference pair then ran at a lower overdrive than the signal pair, and the
effective threshold fell to 0.80 of refp - refn at ss_hot and 0.76 at ss_cold (a 48 mV
threshold tripped at 36 mV). The summer now holds its output common mode at 0.712 of vdd with a
feedback loop (see its design notes), so the DAC outputs sit within 5 mV of the signal at every
corner, and the slicer bench drives the signal at that common mode. The threshold gain is 0.98 at
tt, 0.98 at ss_hot and 0.97 at ff_cold (slicer bench, schematic).

Decision history shifts the threshold by about 2.5 mV
-----------------------------------------------------

A ramp up and down across the threshold flips about 5 mV apart, in the direction that favours a
change of decision (tt, every mismatch sample). The q pull-up PMOS hangs its gate on the
StrongARM output, and its gate capacitance depends on whether q already sits at vdd, so the
side that won last time is loaded more. A 1.5u PMOS capacitor on each output, with its channel
on the opposite SR output, cancelled it to within 1 mV but cost 15 ps at ss_hot. It is left out
for now: the shift repeats the slicer's own previous decision, which is two UI back, so the
tap 2 weight of the data slicer absorbs it.

dtrim did not cover the data-to-error offset in every part
----------------------------------------------------------

The slicer's offset is about 12 mV sigma (10 mismatch samples at tt, slicer bench), and the
data slicer's offset against its error slicer is 12.3 mV sigma, with differences of -19 to
+26.5 mV in those samples. dtrim reached plus or minus 30 mV (27.9 mV at ss_hot), about 2.3
sigma. Cutting the offset to a quarter of that would take about 16 times the input pair's area,
which the summer's tap 1 settling and this slicer's clock to q cannot pay for, so the dtrim
divider taps are now 39 mV apart instead of 16 mV. dtrim steps 4.8 mV at tt and reaches 71.6 mV
at tt, 67.7 mV at ss_hot and 75.5 mV at ff_cold, which covers 5.5 sigma at ss_hot. The
residual after trim is half a step, 2.4 mV at most.

The threshold DAC fell short of 317 mV at ss_hot
------------------------------------------------

Both ladders are attenuated towards a common mode that follows vdd, so full scale scales with
vdd and was 300 mV at ss_hot (316 mV at tt). The attenuators (RpU, RpD, RnU, RnD) now pass
6.6% more of the ladder, so full scale is 320 mV at ss_hot, 337 mV at tt and 354 mV at ff_cold,
and the step is 2.52, 2.65 and 2.79 mV. The zero code stays within 0.6 mV of zero.

The offset search and the clock to q run
----------------------------------------

The slicer bench first measured its threshold with a 40-clock ramp at a 1 ps step, which cost
3.3 CPU minutes at tt alone. Offsets and the threshold trip are now found by bisection, eight
single evaluations from rest, and the timing run is 9 ns long. At mismatch samples a fixed 10
mV input often sat inside the slicer's own offset and never switched, so the timing run now
centres the data on the decision point that the search found, as dtrim would. Each evaluation
starts the SR latch from its operating point, so the decision history above adds a fixed part
of up to 3 mV to each offset figure (2.75 mV for the error slicer at tt without mismatch).

ngspice stopped at the end of the timing run
--------------------------------------------

A transient to 8.6 ns or 8.7 ns ended with "Timestep too small" at its stop time, on the dtrim
supply's branch. 9 ns runs through, so the timing run stops there.

Clock to q 286 ps at ss_cold
----------------------------

At ss, -40 C and 1.14 V the data slicer took 286 ps from clock to q for a 10 mV input, against
163 ps at tt. The decision itself was slow, not the SR latch. Both outputs fell together to
about 0.58 V, where the latch PMOS only starts to conduct, and then sat there while the
difference grew with a time constant of about 65 ps (29 ps at tt), so ``op`` took 160 ps to
get from 0.57 to 0.2 V. At that level the cold thresholds leave the latch NMOS and PMOS both
close to cut-off. Wider latch devices made it worse (305 ps with 12 um NMOS), because they
load the outputs as much as they add gain, and so did raising the reference common mode to
850 mV (289 ps). These figures come from the timing part of the slicer bench, run alone at
ss_cold on the schematic.

sg13_lv_nmos has a strong reverse short-channel effect. At ss_cold with 0.6 V on gate and
drain, a 4/0.13 um device carries 34 uA, a 4/0.2 um device 64 uA and a 4/0.25 um device 91
uA, while the PMOS barely changes with length. The latch NMOS (M5, M6) are now 6/0.2 um,
which with 4 um latch PMOS took the time to 252 ps. The rest came from less drain area and a faster
SR stage: the latch PMOS (M7, M8) are 4 um in four fingers, the output reset devices 2 um in
two, the tail 28 um, the SR pull-ups (M17, M19) 7 um in four fingers, the pull-downs 4 um, and
the keepers 0.3/0.5 um, so that they give way sooner. The input and reference pairs are
unchanged, so the offset and the load on the summer stay as they were.

The slicer now takes 131.5 ps at tt, 188.8 ps at ss_hot and 92.6 ps at ff_cold, and 117 uA at
tt (109 uA before). The data-to-error offset is 11.8 mV sigma over 10 mismatch samples at tt,
with differences of -16 to +27 mV (slicer bench, schematic). In the crossed-corner runs of the
same bench (``signoff sim corners/crossed.toml slicer``, schematic) it takes 236 ps at ss_cold,
101 ps at ff_hot_low, 189 ps at ss_hot_bcs and 92 ps at ff_cold_wcs, and the threshold gain is
1.02, 0.94, 0.96 and 1.00.


Clock to q 347 ps at ss_hot into the lane's load
------------------------------------------------

The slicer bench loaded q and qb with 5 fF, clocked the slicers from an ideal 40 ps edge
through 100 ohm, and read only the rising edges. In the lane, d0 also drives the other
summer's tap 1 pair, its own summer's tap 2 pair, 35 fF of wire and a demux input. The bench
now loads the data slicer with one summer whose fbo and fbs both sit on q and qb, both taps at
full scale, with the summer's wire load and a demux2 on q, and clocks every slicer through
clk_buf from 50 ohm sources, with two idle slicers on ck180. It reads all four edges. At
ss_hot with 10 mV the data slicer then rose in 254 ps and fell in 347 ps, and the clock at its
pin rose in 103 ps (20 to 80%). q falls through the small inverter on the other output and
the 4u pull-down, one stage more than its rise.

The StrongARM sets the floor. Both outputs fall together to about 0.5 V within 120 ps of the
clock and regenerate slowly from there, so the losing output passes 0.25 V only about 220 ps
after the clock, and every SR stage waits for that. Three changes of the SR stage's drive were
tried, each in the timing part of the slicer bench at ss_hot with the data centred on zero
(schematic):

=========  =======================================================  ======  ======
Attempt    Change                                                   Rise    Fall
=========  =======================================================  ======  ======
before                                                              254 ps  347 ps
1          inverters (M13, M15) 2u, pull-downs (M18, M20) 8u        265 ps  288 ps
2          inverters 3u over a 0.3u NMOS, pull-downs 6u             270 ps  268 ps
3          as 2, with the pull-ups (M17, M19) cut from 7u to 5u     286 ps  263 ps
=========  =======================================================  ======  ======

A larger pull-up does not help either: 10u pull-ups with attempt 1 gave 255 and 299 ps. Every
gate that hangs on the StrongARM outputs slows their regeneration, so what one edge gains the
other loses. Attempt 2 is kept, with the worse edge at 270 ps against 347 ps. Its inverters
switch above the outputs' shared dip, so dp and dn stay below 30 mV while both outputs sit
there, and an output that holds its state through an evaluation moves by 56 mV at most (from
vdd) and 0.14 V (from ground), against 11 mV and 0.19 V before. The row slicer_clock_to_q
(250 ps) stays missed at ss_hot, and three attempts are recorded here.

With the lane's load the decision history is larger than the 2.5 mV noted above. At ss_hot
the old SR stage no longer followed a 6 mV input that changed every evaluation, and the kept
one still did. In three of ten mismatch samples at tt, a 10 mV input held for a second
evaluation flipped back, with either SR stage (sample 2: the input 10 mV above the searched
decision point gave 1, then 0). The bench's data therefore changes at every evaluation, which
is also how the figures above were taken.

At ss_cold (``corners/crossed.toml``, the whole slicer bench) the kept stage rises in 305 ps and
falls in 311 ps into the lane's load, against 236 ps for the rising edge into 5 fF before.
The last measured edge then comes as late as 8.8 ns, so the timing run now stops at 9.5 ns,
which ran through at tt (with its ten mismatch samples), ss_hot, ff_cold and ss_cold.
