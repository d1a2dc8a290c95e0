DFE summer failures
===================

Output common mode too low without a bleed
------------------------------------------

The first summer ran every current through the 1 kohm loads: 500 uA of main pair, 155 uA for
each tap and 40 uA of offset. The output sat at 0.81 V at tt, which puts ss_hot near 0.75 V. The
main pair needs its tail times the load near 0.7 V to stay linear to about 370 mV, and the
taps and offset add 0.35 V more, so the loads cannot carry it all and still sit 0.35 V below
vdd. A PMOS bleed on a local pbias-unit diode now feeds each output. It has grown with the
tails to four 25.4 um two-finger devices, about 500 uA a side, and the output sits at 0.87 V at
tt, 0.82 V at ss_hot and 0.91 V at ff_cold with 0.85 V in (summer bench, schematic).

Tap full scale fell short because the tap tail ran out of headroom
--------------------------------------------------------------------

With 2 um tap, sign and dump devices, 155 uA needed about 0.8 V of Vgs. The tap tail fell to
0.27 V, the DAC legs to 0.18 V, and the DAC units went into triode, so full scale came out
at 135 mV. The tap pairs are now 4 um, the sign switches 8 um, the bit switches scale with the
bit weight, and the dump pair is 6 um. The DAC legs stay above 0.29 V at ss_hot.

The remaining droop is about 12%: the first LSB is 5.6 mV and the mean step over full scale is
5.0 mV at tt. The tap tail falls as the code rises, and the 0.5 um DAC units have a finite
output resistance. We left it, because sign-sign LMS only needs a monotonic code.

Squelch leaked through the degeneration resistor
------------------------------------------------

Squelch devices from each source node to that side's output took most of the tail current,
but the input still moved the source nodes, and the current through the degeneration resistor
reached the outputs. Squelch gain was 0.10. The resistor was then split by a switch that opens
in squelch, and squelch devices wide enough to hold the source nodes were added with a
switched PMOS bleed to hold the common mode. That left 0.6% at ss_hot and 2% with a 0.95 V
input, where the input pair competes with the squelch devices.

Squelch now turns the main tails off instead. Their gate (tail_gate) is switched from the local
mirror to vss, and a copy of the tails (MQTP, MQTN, on the same mirror) carries the same current
into the outputs through MSP and MSN, so the common mode holds. The split switch stays, because
the 440 um tails leak about 3.5 uA a side at ss_hot with their gate at vss, and through the
resistor the higher input would collect both sides' leakage (2.2% of gain). With the switch open
each side carries only its own. Squelch gain is 0.13% or less at every corner and input common
mode (summer bench, schematic), and the common mode moves by -39 to +18 mV in squelch.

Two labels on one point stop the netlist
----------------------------------------

xschem wrote no netlist and exited with status 10 when an inverter was placed where the labels
of a tap device already sat, because two differently named lab_pin labels met on one point. The
schematic is placed on a grid, and every pin point now carries a single net.

The dump pair compressed the output
-----------------------------------

With every tap and offset code at zero, 350 uA of unused DAC current reaches the outputs
through the dump pair (MDP, MDN), whose gates sat at vdd. That put the dump node at vdd less a
Vgs, about 0.7 V, so at a large swing the device on the low output ran in triode and the split
followed the output. The summer's incremental gain fell 10% below its small-signal value at
217 to 232 mV of output, and the main pair's own currents were linear well past that. The dump
gate now sits 0.2 V below vdd (RDG with an nbias unit) and the pair is 12 um, so it stays in
saturation and the split no longer follows the output.

Tail and bleed headroom set the linear range
--------------------------------------------

Each source node follows its gate, so with 0.80 V in the tails see 0.19 V at ss_hot at rest
and less at full swing, and the 5/0.5 um units left saturation. The tails now run at a quarter
of the unit's current density (11 devices of 40/2 um on a local 40/2 um diode fed by a pbias
unit) and carry 550 uA a side. At the top of the swing the PMOS bleed loses current once it
has less than about 0.25 V across it at ss_hot, and the output common mode cannot come down to
make room, because it must stay at or above 0.80 V with 0.95 V in (it moves by about 30 mV
with the input common mode through the tails' output resistance). Between the two, the summer
is linear to 227 to 228 mV at ss_hot, 261 to 289 mV at tt and 304 to 320 mV at ff_cold (summer
bench at each corner, 0.80 and 0.95 V in, schematic). A wider main pair (48 um) raised ss_hot at
0.80 V in to 283 mV but not at 0.95 V in, and cost 55 ps of tap 1 settling. A bleed at half
the current density gained about 10 mV for 38 ps. Neither was kept.

The tap 1 step read settled too early
-------------------------------------

The bench took the settled value 569 ps after the tap 1 edge, so a first-order output with a
170 ps time constant read 345 ps against a true 391 ps. The settled value is now the output at
the end of each two-period hold, taken at the same phase of the slicer clock as the value before
the edge, and the 90% crossing is looked for up to just before the next slicer clock edge.
tests/test_summer_bench.py runs the same lines on an rppd and cap_cmim stand-in and checks
ln(10) time constants within 3%. With the new measure the first summer settled in 230 ps at tt
(it had read 217 ps).

A slicer kickback counted as settling
-------------------------------------

With the crossing looked for over a whole UI, the data slicer's kickback at its own clock edge
600 ps after the tap 1 edge crossed the 90% level at ff_cold and read 653 ps. That edge is the
sampling event, not part of the settling, so the window ends just before it.

Offset full scale after the load changed
----------------------------------------

The saturated dump pair and the wider bleed lower the output resistance a little, and the
offset full scale fell to 36 mV at ss_hot. The DAC reference (MPDAC) is now 13.2 um, which
gives 40.6 mV at ss_hot and a tap step of 4.8 to 5.8 mV over corners.

Output common mode 0.767 V at ff_hot_low
----------------------------------------

At ff, 105 C and 1.14 V the output sat at 0.767 V with 0.85 V in and 0.753 V with 0.95 V in,
below the 0.80 V that the slicers and the tap pairs of the other phase expect. The output is vdd
less the load times the tail and dump currents less the bleed, so it follows vdd one to one. The
supply range alone takes 120 mV of the 150 mV between 0.80 and 0.95 V, and the input common
mode moves the output by about 25 mV more through the tails. At ff and 105 C the tail mirror
also runs 13% high, because its pbias unit (MTREF) has 0.92 V across it against 0.56 V on the
diode that sets pbias, and the loads carried 400 uA against 322 uA at tt. No fixed bias fits
ff_hot_low (1.14 V) and ff_cold (1.26 V) at the same time. These figures come from the summer
deck before the change, run at ff_hot_low and tt with the load and tail currents probed, on the
schematic.

The bleed gates are now driven by a common-mode loop. Two 80 kohm rppd resistors sense the
output common mode, and a third resistor to vss scales it by 0.75, so that the error pair's
gates sit near 0.6 V and its drains keep their headroom. A five-transistor amplifier (10/0.5 um
pair on an nbias unit, 5/0.5 um PMOS mirror) compares it against 0.534 of vdd from an rppd
divider and drives the bleed gates, with 1 pF of cap_cmim there as the dominant pole. The mirror
runs at the bleed's current density, so that both sit at the same gate voltage and the loop
has no systematic offset. The output then sits at 0.712 of vdd, which is within 5 mV of the
slicer reference DACs at every corner. The DACs keep their own reference pair on the bleed's
old diode (MPREF), so the tap and offset steps do not move with the loop.

We checked the loop's stability only in transient. With the input common mode stepped from 0.80
to 0.95 V and back, the bleed gate moved to its new level in about 3 ns without overshoot at
ss_hot and ff_cold (the summer deck with a stepped input, schematic).

A loop on the bleed costs linear range
--------------------------------------

With the common mode held, the bleed on the high output loses current near triode at the top
of the swing, and the loop answers by opening both bleeds, so the low output rises too. The
linear range with 0.95 V in fell from 227 mV to 191 mV at ss_hot. Without the loop the output
common mode had sagged at large swings and left the bleed room. The bleed is now 0.25 um long
instead of 0.5 um at the same width, which lowers its saturation voltage, and the range came
back to 228 mV. A CM loop that steered a current sink on the dump node instead of the bleed was
tried too. It leaves the differential path alone, but the sink had to span 0 to about 250 uA
over the corners, and the amplifier's output could not cover that range at both ff_hot_low and
ss_cold.

The shorter bleed has a lower output resistance, so the gain falls by about 3% and the offset
full scale fell to 39.7 mV at ss_hot. The DAC reference MPDAC is now 13.7 um.

Results
~~~~~~~

Summer bench at each locked corner, schematic (``signoff sim signoff/lane.toml summer``):

==============================  =========  =========  =========
Figure                          tt         ss_hot     ff_cold
==============================  =========  =========  =========
output_cm_cm80 (V)              0.854      0.813      0.895
output_cm_cm95 (V)              0.854      0.812      0.895
linear_mv_cm80 (mV)             379        317        412
linear_mv_cm95 (mV)             266        228        300
tap1_settle_ps (ps)             261        280        253
ofs_fs_mv (mV)                  43.1       40.7       44.9
squelch_leak_pct_cm95 (%)       0.018      0.111      0.002
supply_ma (mA)                  2.00       1.79       2.28
==============================  =========  =========  =========

The supply current at tt rose from 1.92 mA to 2.00 mA, the loop's 50 uA and the larger DAC
reference included.

At the crossings (``signoff sim corners/crossed.toml summer``, schematic) the output sits at
0.810 to 0.811 V at ss_cold, 0.812 to 0.813 V at ff_hot_low, 0.814 V at ss_hot_bcs and 0.894 V
at ff_cold_wcs, and tap 1 settles in 287, 236, 246 and 283 ps. Three figures there fall outside
the limits that the locked corners hold, and no row of the crossings judges them yet: the
offset full scale is 37.1 mV at ss_cold and 35.8 mV at ss_hot_bcs (the bcs loads are 18% lower),
the linear range with 0.95 V in is 188 mV at ff_hot_low, and the squelch gain is 0.51% there
with 0.80 V in (0.55% before the loop).

