Front end: design failures
==========================

These are the things that did not work while the termination and input stage were being
designed, with their cause and the fix. Every figure comes from the schematic unless it is
marked as extracted.

Input pair output conductance
-----------------------------

The first NMOS pair (72 um / 0.2 um, and before that 48 um / 0.18 um) lost about 30% of its gain
at 1.0 V common mode. Its drain sits at the 0.8 V output while its source is near 0.5 V, so it
runs with only 0.25 to 0.3 V across it, and at short length its output conductance (0.6 to
0.8 mS) was comparable with the 600 ohm load. We lengthened the pair to 0.3 um (100 um wide, to
keep it in moderate inversion), which brought the gain at 1.0 V back above 2 at ss_hot.

Fold sinks in triode
--------------------

At 0.2 V common mode the fold sinks carry about 1.1 mA, and with the cascode gate at its first
value the fold node sat near 0.3 V. The sinks were then in triode (0.19 V across them against
0.28 V needed), and their output conductance took about 30% of the PMOS pair's signal current.
We raised the cascode bias by 0.1 V (longer RB1) and made the sinks larger, so the fold node now
sits near 0.4 V.

Common-mode feedback out of range
---------------------------------

The first CMFB amplifier was a five-transistor OTA driving the sink gates. At 1.0 V common mode
the NMOS pair takes most of the load current and the sinks need only about 0.1 mA, so their gate
must go below 0.35 V. The OTA output cannot go below its tail node plus a saturation voltage,
and the output common mode ended 36 mV low. We changed to a symmetric OTA whose output is pulled
down by an NMOS mirror, which reaches below 0.3 V.

Next, at ss_hot the CMFB input pair was squeezed into triode (60 to 90 mV across it) because
its PMOS mirror loads were long (8 um / 1 um) and needed 0.79 V of gate drive, and the output
common mode was 68 mV high at 0.2 V input common mode. Shorter, wider loads (20 um / 0.6 um)
fixed it. The output common mode is now within 0.75 to 0.85 V at every corner from 0.2 to
1.0 V input common mode.

Offset from the length mismatch of short devices
------------------------------------------------

With the PMOS pair at 96 um / 0.13 um the offset at 0.2 V common mode came out at 2.9 mV sigma
for input stage and CTLE together, with the PMOS pair alone giving 1.9 mV. The kit draws an
absolute length error of 2 nm sigma for each device, which is 1.5% of current at 0.13 um and
far more than the threshold term for that area. The PMOS pair is now 128 um / 0.18 um. The fold
sink degeneration resistors (4 um / 1.6 um) and the loads (2 um / 4.35 um) were the next
contributors, at 1.2 mV each, and both were made four times larger in area at the same value.

Termination gates at 11% of their leg
-------------------------------------

The gates were first sized from a single transmission-gate run at 0.6 V common mode. In the
cell the gate took up to 11.2% of its leg at ss, -40 C and 1.14 V, with the worst point a
little away from 0.6 V. We widened every gate by 25%, and the worst share over 0.2 to 1.0 V is
now 9.2%. Tying each PMOS body to its own leg node (its own well) halves the gate resistance
near 0.6 V and so also halves the width needed.

Bandwidth into the CTLE
-----------------------

The output pole is set by the 600 ohm loads and the CTLE's input capacitance (about 220 fF per
side at 1.28 GHz with its 80 um / 0.2 um pair). Without help the front end reached only 1.0 to
1.2 GHz, so we added a capacitor across each degeneration resistor, which places a zero near the
output pole. With the CTLE as instantiated the bandwidth is now 1.45 to 1.73 GHz at tt and 1.26
to 1.58 GHz at ss_hot, lowest near 0.6 V common mode. An intermediate CTLE with about 455 fF per
side brought the front end down to 0.9 GHz, so the CTLE's input capacitance has to stay near its
present value. The ss_hot shortfall is still open. On the present input stage at boost 7, with
the bias cell, code 16 and 0.2 to 1.0 V, the front end reaches 1.32 to 1.64 GHz at tt and 1.16 to
1.56 GHz at ss_hot (-40 and 105 C), and 1.17 to 1.46 GHz and 1.03 to 1.38 GHz extracted with
the devices' own overlap capacitance (``doc/frontend.rst``).

Input capacitance
-----------------

The front end presented 535 to 796 fF per side at 1.28 GHz with code 16 before the current
switch (tt, ss_hot and ff_cold at their own temperatures, 0.2 to 1.0 V), the most at 0.6 V,
where both pairs conducted. It now presents 526 to 686 fF. The PMOS pair is nearly off at
0.6 V, so the worst case fell by 110 fF at ff_cold, while at 1.0 V the load rose by 6 to 7 fF,
about as much as it fell at 0.2 V. At ff_cold with code 9 it was up to about 910 fF in the
first lane. About 320 to 410 fF come from the input pairs, which are sized for offset, 60 to
100 fF from the degeneration capacitors, and 200 to 480 fF from the off trim legs, whose gates
are sized by the 10% rule at ss and -40 C. The figures come from an ac run of
the schematic (front end, CTLE at boost 7 and both summers, 50 ohm sources, no pad) outside the
benches. That was well over the budget, and the section on the load at code 0 below tells
what followed.

A false dc solution after the transient
---------------------------------------

In three of thirty mismatch samples the bench's common-mode gain sweep, run after the
transient, converged to a solution that drew 1.3 A from the pad supply, and the printed gains
were wrong while every other figure was right. A fresh operating point gave the proper
solution. Every dc analysis now runs before the transient.

Twice the swing at the pad
--------------------------

The bench's source amplitude ``amp`` was the open-circuit differential swing, and the 50 ohm
source resistors against the 100 ohm termination halve it, so ``amp=0.2`` put 200 mVppd on the
pads instead of the 100 mVppd that frontend_swing asks for. Every out_mvppd of the first lane
was twice what 100 mVppd gives. The termination at code 16 is also off by up to 12% over the
corners before calibration, so a fixed amplitude would miss 100 mVppd as well. The bench now
measures the pad's share of the source on its first dc sweep and rescales both sources so that
the pads get exactly 100 mVppd, and it prints the opening at the pads (``pad_mvppd``) the same
way as at the output. A divider of rppd segments with a known ratio of one third runs the same
source and measurement lines in the tests and reads 100.0 and 33.3 mVppd.

Gain doubling at mid common mode
--------------------------------

Both pairs had their own tails, so near 0.6 V, where both conduct, the stage had twice the
transconductance of either pair alone. Front end and CTLE at boost 7 ran from 1.36 to 3.19 of
DC gain over common mode and temperature, and the lane's eye doubled between 1.0 V and
0.6 V. The PMOS tails now run through a current switch (MSW), a PMOS whose gate (vsw) sits a
fixed drop below vdd. As the common mode rises, the switch takes the tail current from the
PMOS pair and an NMOS mirror hands it to the NMOS tails, so the total current stays constant.
The switch sits at the centre of the split PMOS degeneration, where the differential signal
has a virtual ground. Two switches on the source nodes were tried first, and they shunted
the PMOS pair's sources.

Constant total current was not enough. With half the current in each pair the stage still
had 1.3 to 1.45 times the gain of one pair at full current, because the pairs are in moderate
inversion and degenerated. A fixed 0.25 mA (five nbias units, MOFF) is now taken from the
switch current before the NMOS mirror, so the NMOS pair only starts once the PMOS pair has
given up part of its current, and the pairs never both run at half current.

With the tail currents corrected (next section) the stage ran short of current where the
pairs hand over at ff_cold and -40 C, and lin_ratio at 0.6 V fell to 0.14. Three changes
brought it to 0.40: five units in MOFF instead of seven, 165 ohm of NMOS degeneration instead
of 119, and a 6 kohm replica resistor instead of 5 kohm, which moves the handover 50 mV lower.
The PMOS degeneration went from 139 to 106 ohm to lift the gain at 0.2 V, where the PMOS pair
works alone and the gain was lowest.

The table gives the highest over the lowest DC gain of front end and CTLE at boost 7 over 0.2
to 1.0 V in 0.2 V steps (``gain_spread`` of the frontend bench, schematic), first lane and now.

==========  ===============  ===============
Corner      -40 C            105 C
==========  ===============  ===============
tt          1.86, 1.31       1.81, 1.33
ss_hot      1.59, 1.09       1.70, 1.28
ff_cold     1.91, 1.19       1.62, 1.36
==========  ===============  ===============

Over all six together the gain runs from 1.28 (ff_cold, 105 C, 0.2 V) to 2.33 (tt, -40 C,
0.4 V), against 1.36 to 3.19 before, so the temperature now sets most of the spread. The front
end alone has at least 1.90 (ff_cold, 105 C). The steering costs current: the NMOS pair's
current no longer comes out of the PMOS tails, and the front end draws 2.74 to 2.78 mA at tt
instead of 2.23 to 2.35 mA.

PMOS tail and fold sinks out of saturation at ss_hot
----------------------------------------------------

At ss_hot and 0.6 V the PMOS tails had 75 mV across them against a Vdsat of 267 mV and carried
half their current, and at 0.2 V the fold sinks had 0.225 V against 0.276 V. The tails are now
80/0.5 um devices fed from a local mirror (two nbias units into a PMOS diode at 1:5), an
eighth of the pbias unit's current density, with a Vdsat of 0.16 V. The two nbias units first
sat with 0.64 to 0.92 V on their drains, against the 0.42 V of the bias cell's diode, and the
tails carried 9 to 23% too much current. An NMOS cascode (MX), whose gate is a unit diode plus
a diode at MX's density fed by one pbias unit, now holds their drains at a unit's Vgs, and the
tails are within -4.7% and +4.3% of 0.5 mA over tt, ss_hot and ff_cold at -40 and 105 C
(operating points at 0.2 V, schematic). The switch's gate comes from a replica (MRS, the
switch at its full-current density, under a 6 kohm rppd), so the tails keep the resistor's
drop of about 0.25 V at any common mode.

The cascode bias resistor went from 10.4 to 12 kohm, which lifts the fold node by 80 mV, the
sink degeneration went from 116 to 88 ohm, and the sinks were widened to 144 um to lower their
Vdsat. The bench prints each margin (drain-source voltage over Vdsat at zero input). The
smallest at ss_hot are 93 mV for the PMOS tail (1.0 V, 105 C) and 32 mV for the fold sink
(0.2 V, 105 C).

The sink degeneration is where the offset budget and the headroom meet. With 88 ohm and the
other changes the largest offset of the 60 mismatch samples at tt is 3.8 mV (1.7 mV sigma at
0.2 V and 1.6 mV at 1.0 V), against 4.7 mV in the first lane.

Fold sink in triode with bcs resistors
--------------------------------------

The cascode bias is one NMOS diode plus a pbias unit's current through RB1, so the fold node
follows RB1's corner while the sink's Vdsat follows the transistors. Slow transistors with bcs
resistors at 105 C and 1.14 V put the fold node at 0.32 V at 0.2 V common mode, and the sink
had -20.6 mV of margin (frontend bench at the ss_hot_bcs crossing). RB1 went from 23 to 34 um
(about 12 to 18 kohm), which lifts the fold node by 45 mV there and leaves the sink 20.5 mV.
The price is paid by the PMOS pair at 0.2 V, whose drains are the fold nodes. Its margin
(drain-source voltage over Vdsat, zero input) at tt and 105 C fell from 65 to 21 mV, and at
ff transistors with bcs resistors and 105 C the pair, already 14 mV into triode with the old
RB1, is now 81 mV into it (ad hoc operating points of the frontend bench's decks, outside CI).
The output there fell from 87 to 70 mVppd, still above the 50 mV that frontend_swing asks.

PMOS pair in triode at 0.2 V
----------------------------

At 0.2 V common mode the fold node has two limits. It must sit at least the sink's Vdsat above
the sink's degeneration, and at least the PMOS pair's Vdsat below the pair's sources, which are
the input plus a PMOS Vsg. With fast transistors at 105 C the window between the two is only 65
to 80 mV wide. A fixed cascode bias (RB1 above a diode) cannot hold the fold node inside it,
because the node follows the resistor corner while the pair's sources follow the PMOS
threshold. With RB1 at 34 um the pair was 81 mV into triode at ff_cold, 105 C, 0.2 V, and the
output there was 70.5 mVppd.

RB1 and its diode MB2 are replaced by a PMOS source follower (MPF, 32 um / 0.18 um, body on its
source), fed by the pbias unit MB1. Its gate is spm, the centre of the PMOS degeneration, so it
sees the pair's common mode and no differential signal. The cascode gate is then spm plus a
PMOS Vsg, and the fold node is that less the cascode's Vgs, which keeps it about 0.25 V under
the pair's sources. The two gate voltages move together with process and temperature. MPF's
width sets where the fold node sits in the narrow window at ff and 105 C. At 40 um the sink had
24 mV there (ff_hot_low), at 32 um both sides have at least 25 mV.

Note that MB1 is in triode at every corner and common mode, because spm plus MPF's Vsg lies
near or above the supply. The cascode gate sits 0 to 0.27 V under vdd, and MB1 comes to the
edge of saturation (49 uA, 0.27 V across it) only at ff, 1.26 V, 105 C and 0.2 V, where the
window is narrowest and the follower is needed. At 0.2 V the fold node sits 0.25 V under the
pair's sources there and up to 0.39 V under at ss and -40 C. At ss and -40 C MB1 passes almost
nothing and the cascode gate sits at the 1.14 V supply, which still leaves the sink about
170 mV. At 1.0 V the follower is off at every corner, the fold node rises to 0.50 to 0.72 V and
the cascodes (MC1, MC2) are up to 77 mV in triode at 105 C (45 mV at tt, 74 mV at ff_cold and
77 mV at ff_hot_low). The PMOS path carries no signal there, and a scratch deck that forced the
cascode gate 0.2 V under vdd moved the front end's DC gain at 1.0 V by less than 0.5% at tt,
ff_cold and ff_hot_low, so we left the bias as it is. These figures are operating points of
the front end with the bias cell, the CTLE at boost 7 and both summers, outside CI.

The bench now prints the pair's margin (``pmos_pair_margin_mv``, drain-source voltage over
Vdsat at zero input), and frontend_pmos_pair_margin asks for at least 0 mV. The table gives
the margins at 0.2 V in mV, where both are least, as pair and then sink, with RB1 at 34 um and
with the follower. The figures come from the frontend bench on the schematic, the earlier ones
from the bench's deck run outside signoff, the present ones from signoff sim of the lane and
the crossed corners.

==================  ===============  ===============
Condition           RB1 34 um        Follower
==================  ===============  ===============
tt, 105 C           21, 111          56, 73
ss_hot, 105 C       132, 65          104, 94
ff_cold, 105 C      -81, 159         39, 25
ff_hot_low          -18, 101         42, 35
ss_hot_bcs          168, 21          123, 69
ss_cold             288, 108         235, 164
ff_cold_wcs         33, 247          73, 203
==================  ===============  ===============

The DC gain of front end and CTLE at 0.2 V came back where the pair had been in or near triode
(0.72 to 0.93 at ff_cold and 105 C, 0.85 to 0.91 at ff_hot_low, 1.38 to 1.43 at ff_cold_wcs).
Elsewhere it moved by less than 3% in every run compared (ss_hot at -40 C was not). The
highest gain at ff_cold (-40 C, 0.6 V) went from 1.446 to 1.433, and the highest of all
(ff_cold_wcs, 0.4 V) from 1.864 to 1.855.

The largest offset of the 60 mismatch samples at tt is now 5.5 mV (1.9 mV rms at 0.2 V and 1.8
mV at 1.0 V). The follower itself adds none, since both cascodes share its output. Removing RB1
and MB2 shifts the random draws of every later device, so each sample is a different circuit.
With the draws held in their old order (the follower placed last in the netlist, outside the
benches) every offset at 0.2 V was within 0.03 mV of the resistor bias's, the largest 3.5 mV.

Bench run time
--------------

The first bench took 17 CPU seconds. Each dc analysis costs about a second for its own
operating point, so the separate offset, compression and gain sweeps were merged into one sweep
at the bench common mode and two sweeps over common mode. The transient's largest step
went from 25 ps to 50 ps (the opening moved by less than 0.01 mV) and the phase search from 25
to 50 ps steps. A run now takes 9 to 11 CPU seconds. The two sweeps over common mode are now
one nested sweep. On a shared machine, where the first lane's bench took 24 CPU seconds at
ff_cold, -40 C and 0.6 V, the present one took 14.5 s in the same conditions.

Load on the pad at code 0
-------------------------

With the gates sized to 10% of their leg and the trim span at 3.53 mS, the front end alone took
875 fF per side at tt and code 0 (``frontend_load`` deck, 0.6 V) against its 550 fF, and up to
982 fF at ff_cold with the CTLE and summers behind it. Halving every gate took only 130 fF off,
because each off leg is its gate capacitance behind half the leg's resistance, and at 1.28 GHz
omega R C is about 1.2, so a smaller gate mostly moves the pole. What does scale is the span,
since resistance and gate scale together. The fixed leg is now 0.88 of 100 ohm's conductance
and the span 2.56 mS, which took about a quarter off the off legs. The input pairs were made
smaller (next section). Code 16 and code 31 are now within 550 fF at every corner, and code 0 is
still up to 690 fF at ff_cold (``frontend_load`` bench, schematic). That case remains open.

NMOS pair at 0.18 um
--------------------

The first smaller NMOS pair was 64 um / 0.18 um, which took 61 to 155 fF off the input at
ff_cold. Its offset at 1.0 V common mode grew from 1.8 to 3.1 mV rms, with one sample of 30 at
8.8 mV (frontend deck at tt, mismatch samples, outside CI), because the kit's length error is a
larger share of a short device. The pair is now 50 um / 0.3 um, with the same capacitance
within 12 fF and 2.2 mV rms at 1.0 V (largest 4.5 mV).

Pad node over 750 fF at ff_cold's calibrated code
-------------------------------------------------

With the 50 / 0.3 um and 96 / 0.18 um pairs the termination bench calibrated ff_cold to code 5
and found 808 to 809 fF per side on the pad node (return loss 15.69 dB at 0.6 V and 1.28 GHz),
against 750 fF. The off trim legs could not give more, so the input stage had to. Two things
that looked cheap did little. The same gate area at a lower W/L (64 / 0.27 um PMOS, 36 / 0.42 um
NMOS) took only 4 to 6 fF off, because the intrinsic gate capacitance follows the area. The
degeneration capacitors alone, even removed, took 38 fF off. The pairs are now 42 / 0.25 um and
80 / 0.15 um, at their old W/L, with 16 um square degeneration capacitors, and the pad node is
724 fF at ff_cold (``doc/frontend.rst`` has the trade).

Every smaller pair deepened the gain dip where the pairs hand over at ss_hot and -40 C. At
0.4 V front end and CTLE went from 0.83 to 0.65 of DC gain, against about 1.0 at 0.2, 0.6 and
1.0 V. No row covers 0.4 V, and the dip is still open.

