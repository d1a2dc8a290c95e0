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
on the opposite SR output, cancelled it to within 1 mV but cost 15 ps at ss_hot. It is left
out, because clock to q cannot spare the time. This note once said that the data slicer's tap 2
weight absorbs the shift. It cannot, and ``doc/blocks.rst`` (the slicer's section) gives what the
history costs now.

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


Clock to q 292 ps at ss_hot on the first drawn slicer
-----------------------------------------------------

The drawn slicer is timed by its own short deck (``benches/slicer_clkq.sp``), the clock to q part
of the slicer bench on the slicer alone, with copies of clk_buf's devices as the clock driver
and of a summer's tap pairs as the load. The schematic of the last section read 270.2 ps there
at ss_hot (the deck then still held the real clk_buf, summer and demux), and the first layout
292.2 ps. That layout drew the latch PMOS as single fingers, so each output carried four
separate drains. Removing Magic's wiring capacitors from the extracted netlist of a later
layout took 12.4 ps off, and 9.5 ps of that is the wiring on ``om`` and ``op`` alone. Every
attempt below was run on the clock to q deck, with the input changing at every evaluation.
Attempts 1 and 2 were run at ss_hot only. Up to attempt 3 the deck still held the real clk_buf,
summer and demux, and on attempt 3 the copies read within 1.2 ps of them at ss_hot.

=========  ===============================================================  ==========  ==========  ==========
Attempt    Change                                                           tt          ss_hot      ff_cold
=========  ===============================================================  ==========  ==========  ==========
before     10u pairs, 28u tail, 6u/0.2u latch NMOS (schematic)                          270.2 ps
1          X reset 0.3/0.3u, output reset L 0.18u, 12u pairs, 8u latch                  230.9 ps
           NMOS (schematic)
2          14u pairs in four fingers, 36u tail, 8u/0.2u latch NMOS, latch               252.4 ps
           PMOS in two fingers (schematic)
2          the same, drawn (extracted)                                                  264.5 ps
3          16u pairs, 44u tail, 8u/0.15u latch NMOS, inverters 3.5u         179.9 ps    238.8 ps    129.0 ps
           (schematic)
3          the same, drawn (extracted)                                      185.0 ps    248.3 ps    133.8 ps
4          attempt 3 with the drawn summer's own wiring on its tap gates    195.1 ps    260.4 ps    140.3 ps
           (schematic)
4          the same, drawn (extracted)                                      198.9 ps    264.8 ps    143.7 ps
=========  ===============================================================  ==========  ==========  ==========

We measured the decision history of each candidate by bisection: three decisions forced by
50 mV of one sign, then the input at which the fourth decision flips, at ss_hot on the same
deck. The history is half the distance between the two flip points, and it always favours a
change of decision. It was 5.75 mV before the changes (schematic).

Attempt 1 was the fastest, because the reset devices no longer fight the evaluation while the
clock rises slowly (103 ps from 20 to 80% at ss_hot). The X nodes then started each evaluation
79 mV apart, set by the previous decision, and the history reached the 16 mV end of the search.
A 10 mV input that repeats a decision is then decided wrong, so attempt 1 was dropped. Longer
output resets (L 0.25u) failed to reset the outputs at all.

Attempt 2 keeps the resets and buys speed with a larger input pair, which integrates a larger
difference before the latch takes over. The history grows with the pair, because the 0.5u X
reset leaves larger X nodes less equal: 7.4 mV at 14u, 9.7 mV at 16u and 12.8 mV at 18u
(schematic). A 1u X reset cost 20 ps. Attempt 2 missed by 14.5 ps once drawn.

Attempt 3 is kept. A 44u tail and latch NMOS at L 0.15u each took about 3 ps, and the 3.5u
inverters balance the two edges. Into the tap pairs and the route estimates alone, the
extracted slicer met 250 ps at ss_hot by 1.7 ps.

Attempt 4 is the same circuit into the load that the lane really has. The drawn summer carries
13.1 and 16.1 fF of its own wiring on ``fbo_p`` and ``fbs_p`` (12.0 and 15.3 fF on the n side),
which the copies of its tap pairs had left out, and the lane's slicer bench on the extracted
summer agrees (201.6 ps at tt). With it the slicer misses at ss_hot by 14.8 ps, and the rising
edge of ``q`` is the slower one. Larger SR drivers load the StrongARM outputs more than they
gain: pull-ups 10u, pull-downs 9u and inverters 4.5u gave 271.4 ps, and pull-ups 9u alone
263.6 ps (extracted, ss_hot). The row slicer_clock_to_q stays missed at ss_hot. The load on
``q`` is now about 30 fF of route estimate, 29 fF of the summer's own wiring and four tap gates.
Driving the tap 2 pair from a buffered copy of ``q``, which has a UI more to settle, would take
about half of that off the fast output, but it changes the slicer's ports and was not tried.

The larger input pair loads the summer outputs more, so we timed the whole tap 1 loop
(``tap1_loop`` of ``signoff/lane.toml``, the drawn summer and front end extracted) with the
slicer of attempt 4 extracted and with the slicer from before as a schematic. At ss_hot the
margin is 165.9 ps against 164.8 ps, and at ss_hot's corner at -40 C it is 92.6 ps against
69.8 ps, so the change gains the loop 23 ps where it is tightest. Both miss the row's 100 ps at
-40 C, on the falling edge of phase 1, while phase 0 keeps 206 ps there.


No-fill markers hid the drawn slicer's wiring
---------------------------------------------

The first drawn slicer carried the kit's no-fill markers (purpose 23) over its whole outline, in
the block's own cell. Magic reads those layers as obstructions, and the wiring under them nearly
vanished from its extraction, so every extracted figure above was optimistic. The markers now go
in a cell of their own, written by the same script to ``build/layout/slicer_nofill.gds``, as the
front end's are. The layout is otherwise the same, and the extracted wiring went from 20.3 fF to
157.5 fF in all. ``om`` went from 2.5 to 18.2 fF, ``op`` from 2.7 to 20.9 fF, ``q`` and ``qb``
from 1.2 to 13.3 and 13.1 fF, and ``tail`` from 1.6 to 41.9 fF.

On the clock to q deck the slicer then took 250.4 ps at tt and 187.3 ps at ff_cold, against
198.9 and 143.7 ps before. At ss_hot the 10 mV input no longer switched the data slicer at every
evaluation, so the row has no figure there. With 20 mV the slicer took 392.4 ps and with 40 mV
331.4 ps (copies of the deck, outside CI). The wiring is not balanced between the two sides
(``xa`` 22.2 fF against ``xb`` 17.8 fF, ``op`` 20.9 fF against ``om`` 18.2 fF), and at ss_hot the
data slicer decided a 10 mV input once its centre was moved to -6 mV, so part of the failure is
an offset that the layout adds. Every figure in this section is from the extracted
slicer.

We took the wiring capacitors of some nets out of copies of the netlist and ran the deck at
ss_hot with 20 mV. Without any of them the slicer took 245.0 ps, without those on ``om`` and
``op`` 265.9 ps, without those on ``q``, ``qb``, ``dp`` and ``dn`` 287.6 ps and without those on
``clk`` 357.2 ps. Without those on ``xa``, ``xb`` and ``tail`` it no longer decided the input
at every evaluation. The StrongARM outputs and the SR stage's nets therefore set most of the
loss, and they run on Metal4 tracks over four rows and on Metal5 trunks between them.

In the lane's slicer bench (``signoff sim signoff/lane.toml slicer``, the slicer and the summer
extracted) every slicer row was still met at tt. At ss_hot the data slicer took 670.1 ps
without mismatch, and in 5 of the 10 mismatch samples it did not follow the 10 mV input at every
evaluation, so the timing part found no edge and the offset rows got no value at ss_hot. The
whole tap 1 loop (``tap1_loop`` of ``signoff/lane.toml`` at ss_hot, the slicer, the summer and
the front end extracted) kept 127.5 ps of margin against the row's 100 ps, where it had 165.9
ps before, and the rising edge of phase 1 is the tightest.

Buffered outputs for the tap 2 pair and the demux
-------------------------------------------------

``q`` and ``qb`` of a data slicer drive the other summer's tap 1 pair, which has one UI, and also
their own summer's tap 2 pair and a demux input, which have two. We added a buffered copy of the
decision to the slicer (ports ``qd`` and ``qdb`` after ``qb``, inverters of 2u PMOS over 1u NMOS
driven from ``qb`` and ``q``) and moved the tap 2 pair, its summer wiring and route and the demux
onto it. The buffers were drawn at the ends of the SR rows, with their trunks beside the supply
trunks and their ports at the top edge. DRC and LVS passed, and the clock to q deck was changed
to load ``q`` with the tap 1 pair, 13.1 fF of the summer's wiring and its 20 fF route, and the
buffered outputs with the rest:

=========  =============  ===========================
Corner     Before         With the buffered outputs
=========  =============  ===========================
tt         250.4 ps       246.7 ps
ss_hot     no decision    374.9 ps
ff_cold    187.3 ps       385.6 ps
=========  =============  ===========================

Taking about 40 fF off ``q`` gained little, because the StrongARM outputs set the time, and the
buffers' input stubs raised the wiring on ``q`` and ``qb`` from 13.3 to 17.0 and 17.9 fF. At
ff_cold both StrongARM outputs sat near 0.58 V for about 150 ps before they parted, while both
SR inverters switched and the pull-ups and pull-downs fought, and the slicer drew 423 uA
against 309 uA. The buffers added 112 to 118 ps at tt and 153 to 169 ps at ss_hot to the tap 2
pair and the demux (the extracted slicer with the buffers added to its netlist, 10 mV at tt and
20 mV at ss_hot). The change was not kept, and the slicer, its layout and its decks are as before,
apart from the no-fill markers.

Balanced tracks and trunks
--------------------------

The layout was then rearranged in the same wiring style so that each net and its twin have the
same neighbours: ``om`` and ``op`` run on trunks beside their drains at 1.5 um from the axis,
``xa``, ``xb``, ``dp``, ``dn``, ``q``, ``qb`` and ``gn``, ``gp`` in pairs further out, vdd and
vss on trunks at both sides, the reference pair's units swapped so that ``xa`` and ``xb`` each
take one row of outer and one of inner units, and ``tail``, ``xa`` and ``xb`` each on one
Metal2 line across their row. The block grew from 39.2 to 44.2 um wide. The wiring fell from
157.5 to 143.7 fF, and the twins now match (``xa`` and ``xb`` 16.6 fF each, ``om`` 14.3 and
``op`` 15.1 fF, ``q`` and ``qb`` 15.3 fF each, ``tail`` 32.9 fF):

=========  =========  =====================  ==========
Corner     Schematic  Unbalanced, extracted  Balanced
=========  =========  =====================  ==========
tt         195.1 ps   250.4 ps               228.6 ps
ss_hot     260.4 ps   no decision            330.0 ps
ff_cold    140.3 ps   187.3 ps               174.3 ps
=========  =========  =====================  ==========

With the layout's offset gone, every mismatch sample of the lane's slicer bench decides at
ss_hot again, and its rows are met there (offset sigma 9.03 mV, dtrim cover 41.8 mV). The row
``slicer_clock_to_q`` is still missed at ss_hot by 80 ps. With every routing shape removed and
only the PCells left, Magic still finds 56 fF on the block (``tail`` to vss about 17 fF), and
without the wiring on ``om`` and ``op`` the slicer took 269 ps, so the Metal4 tracks and Metal5
trunks of this style cost most of the gap, which the next section goes after.

The regeneration nodes off the tracks
-------------------------------------

``om`` and ``op`` were then taken off the Metal4 tracks and Metal5 trunks altogether: a Metal3
column joins each latch NMOS drain band to the latch PMOS drain above it, a Metal2 line in the
gap between the two rows crosses the axis to the other side's gates, and the reset drain and
the SR stage's gates hang on short Metal2 and Metal3 pieces, all mirrored about the axis. The
Metal5 trunks were narrowed to 0.3 um. ``om`` and ``op`` fell to 12.4 and 12.5 fF and the block
to 136.5 fF of wiring, and the clock to Q reads 226.6, 311.6 and 176.3 ps at tt, ss_hot and
ff_cold (251.7 ps at ss_hot on the lower bound). The same treatment of ``dp`` and ``dn`` doubled
their coupling to ``om`` and made ss_hot slower (323.9 ps), and Metal3 columns for ``xa`` and
``xb`` gained 1.2 ps and left them 0.8 fF apart, so neither was kept. Most of what is left on
``om`` sits at the devices (3.75 fF to vdd between the latch PMOS's stripes, 2.8 fF to ``op``
beside a gate bar), so the row's 62 ps at ss_hot needs another finger count and device order of
the latch, which has not been tried.

Planted faults that raced each other
------------------------------------

Both of the slicer's planted layout faults run tests/test_slicer_layout.py, and signoff runs
them at the same time. pytest's temporary folders are numbered per user and the oldest are
removed, so one fault's run could delete the folder that the other's klayout was writing to.
In one clean-clone CI run the no-fill fault then ended in six test errors instead of its own
message. Each fault's pytest now takes its own folder inside its copy of the tree
(``--basetemp build/pytest``), as does the summer's.
