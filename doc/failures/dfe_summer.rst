DFE summer failures
===================

Output common mode too low without a bleed
------------------------------------------

The first summer ran every current through the 1 kohm loads: 500 uA of main pair, 155 uA for
each tap and 40 uA of offset. The output sat at 0.81 V at tt, which puts ss_hot near 0.75 V. The
main pair needs its tail times the load near 0.7 V to stay linear to about 370 mV, and the
taps and offset add 0.35 V more, so the loads cannot carry it all and still sit 0.35 V below
vdd. A PMOS bleed on a local pbias-unit diode now feeds each output. It grew with the tails to
four 25.4 um two-finger devices, about 500 uA a side, and the output sat at 0.87 V at tt,
0.82 V at ss_hot and 0.91 V at ff_cold with 0.85 V in (summer bench, schematic).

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
offset full scale fell to 36 mV at ss_hot. The DAC reference (MPDAC) was made 13.2 um, which
gave 40.6 mV at ss_hot and a tap step of 4.8 to 5.8 mV over corners.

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
common mode had sagged at large swings and left the bleed room. The bleed was then made 0.25 um long
instead of 0.5 um at the same width, which lowers its saturation voltage, and the range came
back to 228 mV. A CM loop that steered a current sink on the dump node instead of the bleed was
tried too. It leaves the differential path alone, but the sink had to span 0 to about 250 uA
over the corners, and the amplifier's output could not cover that range at both ff_hot_low and
ss_cold.

The shorter bleed has a lower output resistance, so the gain falls by about 3% and the offset
full scale fell to 39.7 mV at ss_hot. The DAC reference MPDAC was made 13.7 um.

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

Fill blockage on the diffusion hid devices from LVS
---------------------------------------------------

The first drawn summer had no-fill boxes on every layer that the kit fills, Activ and GatPoly
included, over the rows of the signal path. LVS then found 4 resistors of 10 and 171 NMOS
against 108, and inp and inn each lacked a gate. Magic reads the kit's purpose 23 as
obstruction layers, and with those on Activ and GatPoly in place it lost the devices under
them. The boxes were then drawn on Metal1 to TopMetal2 only, and LVS matched. The
diffusion and poly under the signal path are therefore open to fill, which a fill run would
have to be told (density rules were not run).

The extracted block stopped on a time step too small
----------------------------------------------------

With the code bits tied straight to ideal sources, every run of the tap 1 deck on the extracted
block stopped at the second edge of fbo_p ("timestep too small", at the low code line), while
the schematic ran. The extracted netlist couples the code lines to the rest of the block, and
with every code line held by an ideal source the solver found no time step at that edge. We did
not trace which loop of capacitors and sources it was. Each bit now comes through 1 kohm, as a
logic driver would, and the runs finish. The schematic's figures were the same to 0.01 ps
before and after.

A feedback line shorted to the output trunk
-------------------------------------------

fbo_p and fbo_n were first taken to the top edge from the ends of their tracks on Metal5. In
the layout of the drawn pairs' test with the main pair rearranged, the outn trunk landed at the
same x and fbo_n shorted to outn, which DRC passes. The clean layout had missed it by chance.
The two lines now go up at the first points along their tracks that lie 1 um or more from
every trunk.

No-fill boxes on the metals hid the output wiring
-------------------------------------------------

Magic reads the metals' purpose 23 as obstructions too, and the wiring under the boxes almost
vanished from the extraction. outp and outn carried 5.4 and 5.2 fF with the boxes in the block
and 78 and 74 fF without them, and the block as a whole 2114 fF against 2690 fF. The row
summer_tap1_settle had read 300, 331 and 276 ps at tt, ss_hot and ff_cold, and on the full
extraction it read 387 to 465 ps (465.4 ps at ss_hot). The boxes are now in a companion cell
(``build/layout/dfe_summer_nofill.gds``), written by the same script, which the chip places
over the block.

The sense resistors were laid flat across the block
---------------------------------------------------

Each output ran an 83 to 86 um Metal4 track from the far head of its flat 157 um sense
resistor (RCP, RCN) to its trunk, and the output trunks spanned nine rows (86 um), because the
tap 1 DAC and its inverters sat between the loads and the tap 1 pairs. RCP and RCN are now
bent in ten stripes (b=9) beside the load resistors. The schematic gives each one the PCell's
stripe length, 15.065 um, so the model's effective length is 157.19 um against 157.2 um
before. The tap 1 DAC and inverters moved below the tails, and the dump and squelch pairs moved
into the main pair's row, so every device on the outputs now sits in the top four rows and the
trunks span 49 um.

This is a change of the schematic, and the lane's summer rows were run again on the extracted
block (``signoff sim signoff/lane.toml summer``). The output common mode, linear range, squelch
gain and offset full scale equal those of the results table above to the digits printed
(0.813 V, 228 mV with 0.95 V in and 40.7 mV at ss_hot). All seven rows are met at tt, ss_hot
and ff_cold.

Tap 1 settling is not met on the true extraction
------------------------------------------------

With the wiring extracted in full, the row missed by up to 115 ps. The table gives each
attempt's wiring capacitance on outp and outn (merged netlist) and the row at tt, ss_hot and
ff_cold, from ``signoff run signoff/dfe_summer.toml`` or, where a dash stands, from
``signoff sim`` of the configuration's bench at ss_hot alone.

===================================================  ===============  =======================
Layout                                               outp, outn       summer_tap1_settle
===================================================  ===============  =======================
first layout, no-fill boxes moved out                78.0, 74.0 fF    387 to 465 ps
RCP, RCN bent, output rows together                  66.2, 65.3 fF    -, 437.7, - ps
output trunks 3 um clear, output tracks 0.8 um       54.0, 58.5 fF    389.3, 428.0, 355.3 ps
clear at the row edges
Metal2 bands at most 0.8 um tall, tracks in the      46.1, 48.5 fF    367.5, 403.2, 336.4 ps
order of their bars' heights (kept)
===================================================  ===============  =======================

The last layout misses the row at tt and ss_hot. To see what is left we extracted copies of the
layout with the metal of one part removed. The Metal1 and Metal2 inside the output devices carry
28 fF of outp and 27 fF of outn. The bleed alone accounts for 16 and 14 fF, because its 101.6 um
a side puts every drain stripe between two vdd stripes 0.37 um away. Metal3, Metal4 and Metal5
above them add 18 fF to outp and 22 fF to outn.

The schematic takes 322 ps at ss_hot with the slicers' 16 um input pairs as the load, and each
femtofarad on an output costs about 1.7 ps there (10 fF a side added 16.6 ps on the first
drawn version). The 350 ps limit therefore leaves about
17 fF a side for wiring and drawn junctions together, which the devices' own contacts already
exceed. No arrangement of the routing can meet the row with this circuit. The lower bound
without the devices' overlap capacitance is 358 ps at ss_hot.

The summer itself has no slack left to trade. We tried the bleed at half its width (two of the
four devices a side) on the schematic at ss_hot. The row then read 263.6 ps instead of 322.1 ps,
but the linear range with 0.95 V in fell to 200.1 mV against 220 mV, the offset full scale to
39.7 mV against 40 mV and the output common mode to 0.804 V (lane summer bench, schematic). It
was not kept. The load grew too: the slicers' input pairs went from 10 to 14 um (about 20 ps at
ss_hot, on the earlier extraction) and then to 16 um (10 ps, schematic). The
circuit change that met the row is described in the next section.

A shorter bleed with a larger load met tap 1 settling
-----------------------------------------------------

The bleed was the largest part of the output capacitance. Its half-width trial above took 58 ps
off the row at ss_hot on the schematic, which at 1.7 ps per femtofarad puts roughly 34 fF a side
of drain junction and overlap in each half of the bleed, and the drawn bleed added 16 and 14 fF
of Metal1 and Metal2 on top. The common-mode loop sets the bleed's current, so its width only
sets its overdrive. We made it 0.13 um long at the same W/L, four 13.2 um two-finger devices a
side (52.8 um against 101.6 um), which halves its drain, overlap and stripe capacitance and
keeps its overdrive. On its own that cost too much gain, because the short bleed has less than
half the output resistance. The loads were then made 1.2 kohm (1 by 4.35 um of rppd) and the
DAC reference MPDAC 15.4 um.

Each step was run on the schematic at ss_hot with the lane's summer bench:

======================================  =============  ==============  =========  ==============
Change                                  tap1_settle    linear_mv_cm95  ofs_fs_mv  output_cm_cm95
======================================  =============  ==============  =========  ==============
none (bleed 101.6/0.25 um, 1 kohm)      314.1 ps       227.9 mV        40.7 mV    0.812 V
bleed 52.8/0.13 um                      237.5 ps       242.5 mV        35.7 mV    0.809 V
the same, MPDAC 15.9 um                 233.8 ps       238.0 mV        38.2 mV    0.808 V
the same, MPDAC 18.2 um                 232.5 ps       236.5 mV        38.9 mV    0.808 V
bleed 73.2/0.18 um                      273.0 ps       228.9 mV        38.8 mV    0.811 V
bleed 52.8/0.13 um, loads 1.2 kohm      254.0 ps       230.9 mV        38.5 mV    0.808 V
the same, loads 1.3 kohm                261.8 ps       226.0 mV        39.8 mV    0.807 V
loads 1.2 kohm, MPDAC 15.0 um           251.3 ps       228.3 mV        40.3 mV    0.807 V
loads 1.2 kohm, MPDAC 15.4 um (kept)    250.6 ps       227.6 mV        40.7 mV    0.807 V
======================================  =============  ==============  =========  ==============

A wider DAC reference alone could not bring the offset full scale back. With every code at zero
the DAC currents reach the outputs through the dump pair, and the loop takes the same current
out of the bleed, so a larger reference lowers the bleed's output resistance further. 16% more
MPDAC gave only 7% more offset full scale. The larger load raises the gain directly, although it
shifts current into the bleed too. The loop holds the output common mode, so the load carries
less of the current and the bleed more (580 uA a side at tt against 500 uA before). The tap
steps came back to within 1% of their old values (5.17 mV at tt and 4.86 mV at ss_hot), and the
supply current rose by 46 to 61 uA.

The output common mode sits 2 to 5 mV lower than before (0.851 V at tt, 0.807 V at ss_hot and
0.893 V at ff_cold with 0.95 V in). The bleed gate and the loop's mirror now sit within 7 mV of
each other at ss_hot and 0.2 mV at tt, where the 0.25 um bleed sat 36 to 46 mV above the mirror.

The layout kept its floorplan, with the bleed drawn as before in one PCell of 16 fingers
(drains A B B A A B B A), now 6.6 um each. The outputs carry 42.5 and 45.0 fF of wiring against
46.1 and 48.5 fF, nearly all of the difference in the bleed's coupling to vdd and bias_bleed.
With the bleed's Metal1 and Metal2 removed from a copy, the outputs lose 11.1 and 9.7 fF,
against 16 and 14 fF for the 0.25 um bleed. DRC, LVS and the planted fault pass
(``signoff run signoff/dfe_summer.toml``, SIGNOFF PASS).

==========  =========  =========  ===========
Corner      Schematic  Extracted  Lower bound
==========  =========  =========  ===========
tt          226.8 ps   287.8 ps   256.5 ps
ss_hot      250.6 ps   318.4 ps   285.9 ps
ff_cold     208.5 ps   262.2 ps   231.8 ps
==========  =========  =========  ===========

The table gives summer_tap1_settle from the configuration's bench. The lower bound is the
extracted block without the devices' overlap capacitance. Every summer row of the lane is met at
tt, ss_hot and ff_cold on the extracted block. At ss_hot the lane's summer bench reads 227.6 mV
of linear range with 0.95 V in, 40.7 mV of offset full scale, 0.807 V of output common mode and
0.104% of squelch gain, and its own tap 1 settling is 309.2 ps.

The lane's tap1_loop row at ss_hot (``signoff sim signoff/lane.toml tap1_loop``) reads 127.5 ps
of margin against 100 ps on this extraction. The slicer's extraction had grown since the 164.1 ps
of the earlier run, and with the same slicer the summer's earlier extraction read -25.2 ps, so
the change is worth about 150 ps to the loop.

At the crossed corners (``signoff sim corners/crossed.toml summer``, extracted) the row reads
340.4 ps at ss_cold, 270.2 ps at ff_hot_low, 316.7 ps at ss_hot_bcs and 282.9 ps at ff_cold_wcs.
The figures that fell outside the locked corners' limits in the crossing run on the schematic
recorded above are about where they were. The offset full scale is 37.5 mV at ss_cold and
37.0 mV at ss_hot_bcs (37.1 and 35.8 mV then), the linear range with 0.95 V in is 184.8 mV at
ff_hot_low (188 mV), and the squelch gain there with 0.80 V in is 0.47% (0.51%). The output
common mode is 0.806 to 0.893 V.
