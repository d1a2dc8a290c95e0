Layout
======

Three blocks of the lane are drawn: the front end, which sets the pad node, and the DFE summer
and the slicer, which make up the tap 1 loop. Each is a short KLayout script in ``layout/`` that
places the kit's PCells and wires them with explicit rectangles and via arrays. ``make layout``
draws all three into ``build/layout/``, and ``make extracted`` extracts each with Magic through
``signoff extract`` and merges the fingers back onto the schematic's devices (Extracted netlist,
below). Each block has its own configuration with one row on the block alone. Every bench of
the lane simulates the front end and the summer extracted. The slicer's extraction is held by
its own configuration, while the lane simulates its schematic: with the drawn slicer extracted
in every lane bench (the clean-clone CI run of commit 821391f), its decisions at ss_hot
alternated across about 25 mV of the slow ramp, each leaning on the one before, and the offsets that the lane and model benches read from a
ramp contradicted themselves there, so those runs gave no figures (``signoff/pending``,
``lane_slicer_extracted``).

==========  ======================  ======================  ===========================================
Block       Script, configuration   Size                    Row on the extracted block
==========  ======================  ======================  ===========================================
frontend    ``frontend.py``,        148.9 by 183.4 um,      ``frontend_load``, the load on one pad
            ``frontend.toml``       0.027 mm²
dfe_summer  ``dfe_summer.py``,      238.5 by 222.3 um,      ``summer_tap1_settle``, 90% of a full-scale
            ``dfe_summer.toml``     0.053 mm²               tap 1 step
slicer      ``slicer.py``,          44.2 by 53.7 um,        ``slicer_clock_to_q``, clock to the SR
            ``slicer.toml``         0.0024 mm²              output on the worse edge into the lane's load
==========  ======================  ======================  ===========================================

The summer's and the slicer's own documents are "DFE summer layout" and "Slicer layout". This one
describes the front end, the merge that all three share, both bounds of the devices'
capacitance and the tap 1 loop on the extracted blocks.

The tap 1 loop on the extracted blocks
--------------------------------------

The row ``tap1_loop`` times the whole loop in ``rx_lane`` (``benches/tap1_loop.sp``, described
in ``doc/blocks.rst``): a slicer's decision steers the other summer's tap 1 pair, and that
summer must reach 90% of its step before the other phase's clock edge. The drawn summer and
slicer add their wiring to the nodes that set this time, the summer's outputs (about 45 fF a
side) and the slicer's regeneration nodes (about 15 fF each). Each figure below is the margin
before the capturing edge (at least 100 ps), with the clock to the 90% point in brackets:

=========================  ====================  ====================
Corner                     Schematic             Extracted
=========================  ====================  ====================
tt                         474.0 (307.7) ps      335.4 (449.8) ps
ss_hot                     386.9 (398.0) ps      210.9 (576.4) ps
ff_cold                    542.3 (240.8) ps      419.0 (365.3) ps
ss, -40 C, 1.14 V          387.1 (391.9) ps      217.3 (569.4) ps
=========================  ====================  ====================

The schematic column is ``signoff sim signoff/lane.toml tap1_loop --schematic`` at each corner
and ``corners/crossed.toml``'s ss_cold for the last line. The extracted column at tt, ss_hot
and ff_cold is ``signoff sim signoff/lane.toml tap1_loop`` with the front end, the summer and
the slicer extracted, run while the lane's configuration still held the slicer's extraction, and
the ss, -40 C line is from ``make crossed`` (``doc/crossed_corners.rst``), whose configuration
holds all three.
The schematic column and the extracted tt, ss_hot and ff_cold ran on commit 6b1ed2c, the ss, -40 C
line on commit 821391f, whose slicer layout is 18 ps faster at ss_hot. The extraction costs the
loop 123 to 176 ps, and
the loop keeps 210.9 ps of margin where it is tightest (ss_hot). The slicer's own share, clock to
Q on the worse edge, is missed at ss_hot (311.6 ps against 250 ps, ``doc/slicer_layout.rst``),
while the summer's, tap 1 settling, is met (318.4 ps against 350 ps, ``doc/dfe_summer_layout.rst``).

Both bounds of the devices' capacitance
---------------------------------------

Magic's deck for the kit gives the wiring but no gate-to-contact or overlap capacitance, and the
kit's PSP cards drop their own when ``pre_layout=0``, which Magic writes on every finger. The
merge therefore keeps the model's ``pre_layout=1`` on every transistor of every drawn block, so
the netlists that the benches simulate hold both the model's overlap capacitance and Magic's
wiring. Magic's metal-to-poly coupling may count part of it twice, so this view is the upper
bound, and ``python3 -m hipvue.extracted ... --pre-layout 0`` writes the lower bound, with the
wiring alone. Each block's row at its worst corner (ff_cold for the front end's load, ss_hot for
the two timing rows) on both bounds:

==========  ======================  =========  ===========  ===========
Block       Row                     Schematic  Lower bound  Upper bound
==========  ======================  =========  ===========  ===========
frontend    ``frontend_load``       534.4 fF   488.9 fF     535.9 fF
dfe_summer  ``summer_tap1_settle``  250.6 ps   285.9 ps     318.4 ps
slicer      ``slicer_clock_to_q``   260.4 ps   251.7 ps     311.6 ps
==========  ======================  =========  ===========  ===========

The rows are judged on the upper bound. The front end's bounds at every corner, with its pad
node and return loss, are in its section below, the summer's and the slicer's in their own
documents.

Front end
---------

The front end (``frontend``: the floating termination and the input stage) is drawn by
``layout/frontend.py``, a KLayout script that places the kit's PCells (nmos, pmos, rppd, cmim,
ptap1, ntap1) and wires them with explicit rectangles and via arrays.
``make build/layout/frontend.gds`` runs it as ``klayout -b -r layout/frontend.py`` in about 5 s
and writes ``build/layout/frontend.gds`` and the block's no-fill cell
(``build/layout/frontend_nofill.gds``, see No fill below). With ``PNG=1`` it also renews the
picture below. The script reads no schematic. The device sizes are the ``SIZE`` table
at its top, copied from ``xschem/frontend.sch``, the finger widths are the ``FINGER`` table, and
LVS holds the sizes to the schematic.

.. image:: frontend_layout.png
   :width: 600

The picture is the drawn layout, before extraction.

Floorplan
~~~~~~~~~

The block is 149 um wide and 183 um tall (0.027 mm²). It has three parts:

* The termination, 81 by 61 um, lies along the bottom left. It is drawn in its own cell and
  turned by 90 degrees, so that its fixed leg ends up at its right end, next to the input pairs,
  and the trim inverters at its far left end.
* The input stage is a column of rows, 52 um wide, along the right edge.
* The eight MIM capacitors stand in three columns above the termination, each at the height of
  the core tracks that its plates join.

The rows of the input stage, from the bottom up:

============  ====================================================================================
Row           Contents
============  ====================================================================================
ntail_a, _b   NMOS tails MTN1, MTN2 and their mirror MND in two PCells with shared sources,
              10 um fingers, drains interleaved (A, B and C spread evenly over both rows)
pair_n        NMOS pair, ABBA units over a substrate tie, with a shorted dummy of two fingers
              between every two units and at both ends (five in all). Each device has 7
              fingers, so its units have 4 and 3 fingers (A4 B4 B3 A3), and the two centroids
              lie 1.3 um apart (2.0 um in the order A4 B3 B4 A3)
pair_p        PMOS pair, ABBA units, each in its own well tied to its source with a shorted
              dummy of two fingers on both sides inside that well
fold          fold sinks MK1, MK2 as ABBA units, cascodes MC1, MC2
loads         load resistors RLP, RLN, sink resistors RK1, RK2, degeneration RDN, RDP, RDP2
ladder1 to 3  CMFB reference ladder RR1, RR2, RR3, laid flat
sense, shift  output sense resistors RSP, RSN, and RSH
bias_n        nbias mirrors (MOFF, MF5, MPB, MNS in one PCell), the ptail stack MX, MY, MZ, the
              CMFB pair MF1, MF2 and mirror MF8, MF9 (ABBA)
wells         PMOS in wells of their own: MSW (on spm), MPF (on vcas), MRS (on swa)
bias_p        MB1 and MPY, CMFB loads MF3, MF4 and MF6, MF7 (ABBA)
ptail_a, _b   PMOS tails MTP1, MTP2 and their mirror MPD, 20 um fingers, in two rows whose A and B
              are swapped so that the pair is common-centroid in two dimensions
============  ====================================================================================

Termination
~~~~~~~~~~~

Each trim leg is a row: its half resistor on the inp side, the transmission gate in the middle
and the other half on the inn side, the second half placed as the mirror image of the first. The
gates are drawn in the schematic's 3.28 um fingers, 5 in leg 0 and 80 in leg 4. The gate's NMOS
and PMOS share their stripes, the leg node a on the left end and b on the right end,
and the PMOS sits in its own well tied to node a. Leg 4, which carries the most current, is
nearest the fixed leg. The rows sit between two Metal5 buses, inp below and inn above in the
picture, 1.5 um wide. At code 31 the trim legs carry about a fifth of the termination's current,
at most 0.8 mA of the host's 4 mA, which is under half of the bus's rating (2 mA/um).

The fixed leg carries the rest, so it is placed at the ports. The ports inp and inn are the
Metal3 pads on its two heads, 3.4 by 4 um, each with 56 vias a level down to Metal1. Those vias
add about 0.3 ohm a side (9 ohm a via, the kit's typical value), which the extraction does not
carry because it takes capacitance only.

The five trim inverters sit at the far end. Their outputs and inputs reach the gates on Metal5
lines down the middle of the legs, trim on one side of the axis and trimb on the other.

Wiring
~~~~~~

Every device brings each of its nets to a Metal2 band over its stripes, with the gate on a
Metal2 bar over its poly strap. A Metal3 stub takes each net of a device to that net's Metal4
track over the row, and vertical Metal5 trunks join the tracks of one net across rows. vss
reaches the termination's substrate ties on two Metal5 lines, and vdd reaches the inverters on
TopMetal1. Each capacitor brings its plates out on its right side to Metal4 at the height of a
track of the same net, so the connection is one straight line into the core. The ``COLUMNS`` table
names the row of each of those tracks, and the capacitor is centred on the two where its column
leaves room.

Bands of the input pairs are ordered so that the source, not the drain, lies next to the gate
bar. This took the gate to drain coupling of the NMOS pair from 3.4 and 3.0 fF to 1.9 and 1.7 fF
(inp to outn, inn to outp, extracted layout, at the pair's earlier size of 50/0.3 um). At the
present size it is 1.4 and 1.3 fF.

Results
~~~~~~~

DRC, LVS and extraction are ``signoff run signoff/frontend.toml`` on the
drawn layout, at the sizes of ``xschem/frontend.sch`` with the input pairs at 42/0.25 um (NMOS)
and 80/0.15 um (PMOS) and the degeneration capacitors at 16 um square.

=====================================  =================================================
Check                                  Result
=====================================  =================================================
DRC, the kit's KLayout deck            0 violations (density and antenna rules not run)
Wide-line space, own check             0 markers of M1.e, M1.f, Mn.e and Mn.f
LVS, Magic and netgen                  match: 86 devices, 13 ports
Extraction                             1720 fF of wiring capacitance, capacitance only
Area                                   148.9 um by 183.4 um, 0.027 mm²
=====================================  =================================================

The kit's deck judges the wide-line space rules (M1.e and Mn.e: 0.22 and 0.24 um beside a line
wider than 0.3 and 0.39 um over a run of more than 1 um; M1.f and Mn.f: 0.6 um beside a line
wider than 10 um over more than 10 um) as the space from a metal to its own wide part, and gives
no marker where both lines are wide, nor in a notch of one wide shape. The own check
``hipvue.wide_space`` stands in for these rules: it takes every space under the rule's value over
a run longer than the rule's and keeps each pair with an edge on a wide line, with the values
read from the kit's rule table. ``tests/test_wide_space.py`` holds it to known answers and runs
it on each drawn block, and none gives a marker. In ``signoff/frontend.toml`` the planted
``frontend_layout_band_space.patch`` (each band's edges snapped to the grid on their own) is
caught by it with three M2.e markers.

The wiring capacitance of the port nets and the fold nodes, summed from the coupling
capacitors of the extracted netlist of ``signoff run signoff/frontend.toml``. The total is to
every other net and to the substrate.

======  =========  ====================================================
Net     Total      Largest parts
======  =========  ====================================================
inp     35.5 fF    vss 20.1, sp1 4.6, sn1 2.6, inn 2.3
inn     34.4 fF    vss 18.3, sp2 5.7, sn2 2.5, inp 2.3
outp    34.1 fF    sn2 7.9, vss 6.3, yp 6.3, outn 2.9
outn    36.1 fF    sn1 7.3, yn 6.3, vss 5.1, outp 2.9
trim0   9.4 fF     trimb0 4.1, vss 1.4, trim1 1.3, leg0a 1.0
trim1   11.5 fF    trimb1 2.7, trim2 2.1, leg1a 2.0, vss 1.7
trim2   17.9 fF    trimb2 3.9, leg2a 3.6, trim3 2.9, vss 2.8
trim3   29.6 fF    leg3a 6.9, trimb3 6.4, vss 5.1, trim4 4.2
trim4   47.8 fF    leg4a 13.6, trimb4 11.4, vss 11.2, leg4b 4.8
nbias   8.8 fF     vss 6.5, nsw 0.9, vsw 0.5, pbd 0.4
pbias   4.4 fF     vdd 3.1, pby 0.4, vcas 0.3, vss 0.2
yn      58.3 fF    sp1 17.2, kn 12.8, vcmfb 9.4, outn 6.3
yp      54.4 fF    sp2 15.9, kp 11.9, vcmfb 10.9, outp 6.3
======  =========  ====================================================

Most of the fold nodes' wiring is the Metal2 bands of the PMOS pair and the fold sinks lying
side by side over the devices. A trim line carries its leg's gate strap and Metal5 line, so it
grows with the leg.

The front end's own row, ``frontend_load``, is the load on one pad at 1.28 GHz at the code that
the block calibrates to and at one code below, off trim legs included (``doc/frontend.rst``).
Each pad node of the bench carries the route from the ESD pair (``pad_route`` in
``spice/wires/routes.spice``, 20 fF a side), and the figure is read from the current into the
front end's own inputs, so the route stays out of it. The bench prints the route beside the
load as ``route_ff``. The figures of ``signoff run signoff/frontend.toml`` on the merged netlist
of the next section (extracted layout, 27 C at tt):

=========  =====  ==========  ==========  ==========
Corner     Code   0.2 V       0.6 V       1.0 V
=========  =====  ==========  ==========  ==========
tt         14     384.8 fF    380.5 fF    379.5 fF
ss_hot     24     267.6 fF    262.9 fF    266.7 fF
ff_cold    5      532.8 fF    535.9 fF    518.7 fF
=========  =====  ==========  ==========  ==========

The row asks for at most 550 fF and is met at every corner, with 14 fF to spare at ff_cold.
These figures keep the devices' own overlap capacitance, which the earlier merge took away
(488.6 fF at ff_cold and 0.6 V before, see Device capacitance below).

CPU time of each step on this machine (user and system time of each command):

===================================================  ========
Step                                                 CPU
===================================================  ========
``make build/layout/frontend.gds``                   4.9 s
DRC (three KLayout runs in parallel)                 23.1 s
LVS                                                  5.4 s
Extraction (``signoff extract``)                     4.7 s
The merge (``python3 -m hipvue.extracted``)          0.2 s
``frontend_load`` on the merged netlist, 9 runs      12.3 s
the planted fault (patch, layout, LVS)               18.0 s
===================================================  ========

Extracted netlist
~~~~~~~~~~~~~~~~~

Magic writes one transistor for every finger it finds, so its netlist of the front end holds
635 transistors where the schematic has 54 (the trim gates alone have 5 to 80 fingers each).
Every bench that simulates it pays for that. The frontend bench took 47 s of CPU a run on it
against 18 s on the merged netlist, and the frontend bench's probes on named devices (for
example ``@n.xfe.xmtp1.nsg13_lv_pmos[vds]``) found no device, which voided every run.

``make build/layout/frontend_pex.spice`` (or ``make extracted`` for every drawn block) therefore
runs ``signoff extract`` for Magic's netlist and then
``python3 -m hipvue.extracted``, which merges the fingers back into the schematic's devices
and writes ``build/layout/frontend_pex.spice``. Every configuration names that file as the front
end's ``extracted`` netlist, and signoff holds it to the schematic by LVS and to Magic's
wiring capacitance before any bench sees it. Because the configuration names the merged file,
``signoff extract`` would only copy it back, so the target runs it with ``-D extracted=``,
which leaves the key empty.

The merge groups Magic's transistors as LVS sees them in parallel: by model, length, gate,
bulk and the unordered pair of source and drain nets. Each group must meet exactly one
schematic device with the same key, or several identical ones, and its total width must agree
within 1%. Shorted dummies (drain, gate and source on one net) are dropped as LVS drops them.
Anything left over on either side stops the merge with the names of the devices. What the
merged netlist holds:

=============================  ====================================================
Part                           Taken from
=============================  ====================================================
subcircuit line, port order    the schematic
transistor names, w, l, ng, m  the schematic, so probes and bench decks need no change
as, ad, ps, pd                 Magic's fingers, summed onto the schematic's source and
                               drain nets, divided by m (and among identical parallel
                               devices), with the model's own ``pre_layout=1``
resistors, MIM capacitors      the schematic's lines, after a count against Magic's
wiring capacitors, ``Rfloat``  Magic's lines, with the one net that Magic leaves
                               unnamed (``vrefm`` of the reference ladder) renamed
=============================  ====================================================

The junction areas add up to exactly those of Magic's fingers, 1799 um² in all. The 26
dummy fingers carry 800 um² more, but each one sits in a well or substrate tied to its own net
(sp1 or vss), so those junctions are never biased and dropping them changes nothing.

Some bias devices are drawn in other fingers than the schematic's, and the merge lists them:
the PMOS tails MTP1 and MTP2 (40 drawn against 80) and the mirror MPD (8 against 16), and the
CMFB devices MF1 to MF4 and MF6 to MF9 (2 or 4 drawn against 1). The merged netlist keeps the schematic's ng
with the drawn junctions. None of them is on the signal path.

The two netlists do not simulate alike at the pads. The kit scales the outer fringe
capacitance of a transistor by one over its finger count (``cfrw`` of the kit's PSP model card
is 2e-16/ng for the NMOS and 1e-16/ng for the PMOS). Magic's netlist gives every finger ng=1,
so each finger is charged the fringe of a whole single-finger device. An AC run of one
42/0.25 um NMOS with ng=7 (one device of the input pair) against seven separate 6 um fingers with
the same junctions read 40.4 fF and 54.8 fF at the gate (ff, -40 C). The difference, 14.4 fF,
is the 2e-16 F a micrometre of fringe on both edges of 42 um, less its seventh. The merged netlist charges the fringe as the kit does for the drawn multi-finger
device. The figures, each from the lane configuration (``signoff/lane.toml``) on the drawn
front end, at tt unless stated, once with the merged netlist and once with a copy of the
configuration that takes Magic's own. They were taken on an earlier layout, with fewer dummies,
while the merge still wrote ``pre_layout=0`` as Magic does, so both columns lack the devices'
overlap capacitance:

=================================================  =================  =================
Figure (bench, condition)                          Magic's fingers    Merged
=================================================  =================  =================
frontend, CPU of one run (tt, -40 C, 0.2 V)        47.0 s             18.2 s
frontend, out_mvppd (tt, -40 / 105 C, 0.2 V)       111.6 / 87.4 mV    111.9 / 87.5 mV
frontend, lin_ratio (tt, -40 / 105 C, 0.2 V)       0.721 / 0.738      0.723 / 0.738
termination, pad_node_ff (ff_cold, -40 / 105 C)    686.1 / 684.3 fF   667.0 / 665.9 fF
termination, rl_db (ff_cold, -40 / 105 C)          16.34 / 16.31 dB   16.71 / 16.67 dB
termination, pads_cpu_s (ff_cold, -40 / 105 C)     25.6 / 21.4 s      4.2 / 4.3 s
frontend_load, load_ff (tt, -40 and 105 C, 3 CMs)  344.0 to 369.8 fF  322.2 to 346.3 fF
=================================================  =================  =================

On the schematic the frontend bench takes about 17 s a run, a figure from an earlier run that
was not repeated here. The frontend bench's probes read on the merged netlist: with it every frontend run
at tt finished, and its headroom rows were met (``signoff sim signoff/lane.toml frontend
--corner tt --samples 0``). On Magic's netlist the same two runs at 0.2 V gave no headroom
figure.

Device capacitance
~~~~~~~~~~~~~~~~~~

Magic's IHP deck gives the wiring but no contact-to-gate capacitance, and the kit's PSP cards
drop their own overlap and contact capacitance when ``pre_layout=0``, which Magic writes on
every finger. The merge therefore leaves every transistor at the model's ``pre_layout=1``, so
the merged netlist that the benches simulate (the corrected view) has both the model's overlap
and fringe capacitance and Magic's wiring. Magic's metal-to-poly coupling may cover part of the
model's contact capacitance and count it twice, so we take the corrected view as the upper
bound. ``python3 -m hipvue.extracted ... --pre-layout 0`` writes the lower bound,
which has the wiring alone.

The table gives both bounds beside the schematic, all with the route on the pads. The load is
``frontend_load``, the largest over 0.2, 0.6 and 1.0 V (``signoff sim signoff/frontend.toml
frontend_load``, at each corner's own temperature). The pad node and the return loss come from
the termination bench, the largest node and the least return loss over -40 and 105 C
(``signoff sim signoff/lane.toml termination --samples 0``). The lower bound ran with
``-D extracted=`` set to its netlist in the first command and through a copy of the lane's
configuration that names it in the second, and the schematic with ``--schematic``.

=========  ===========================  ==========================  ==========================
Corner     Front end load, fF           Pad node, fF                Return loss, dB
           (schematic, lower, upper)    (schematic, lower, upper)   (schematic, lower, upper)
=========  ===========================  ==========================  ==========================
tt         382.0, 343.0, 384.8          592.5, 556.6, 599.7         18.35, 18.62, 17.99
ss_hot     249.4, 228.7, 267.6          465.4, 447.0, 487.5         20.61, 20.92, 20.18
ff_cold    534.4, 488.9, 535.9          724.9, 688.3, 726.1         16.49, 16.49, 15.99
=========  ===========================  ==========================  ==========================

The corrected view is the heaviest of the three at every corner, and it is the one that the
rows judge (``frontend_load`` at most 550 fF, ``termination_pad_node`` at most 750 fF,
``return_loss`` at least 15 dB, all met). It is 38 to 47 fF heavier than the lower bound,
which is what the earlier merge lost, and the lower bound is 18 to 46 fF lighter than the
schematic.

Of the nine single points of ``frontend_load`` (each corner at each common mode), one reads
lighter on the corrected view than on the schematic: ff_cold, -40 C, 0.2 V gives 532.8 fF
against 534.4 fF. The wiring on the inner nodes causes it. The fold nodes and the pair's sources carry 54 to 186 fF of wiring each, which lowers the
pair's gain at 1.28 GHz and with it the Miller share of its gate-drain capacitance. A copy of
the merged netlist without the wiring on inp and inn reads 497.1 fF at that point, so the inner
wiring takes about 37 fF off the load and the pads' own wiring adds about 36 fF back. The drawn
junctions play no part, since the model's estimate of as, ad, ps and pd in their place also
gives 532.8 fF.

No fill
~~~~~~~

The kit's fill scripts keep metal fill out of each metal's no-fill layer (purpose 23 on Metal1
to Metal5, TopMetal1 and TopMetal2, for example Metal1.nofill is 8/23). The script marks the
termination, the rows from the NMOS pair up to the output sense resistors with the pad routes
beside them, and the four degeneration capacitors, six boxes and 10079 um² in all. Active and
GatPoly fill is left to the kit's own spacing from the devices.

The markers go in a cell of their own, ``frontend_nofill`` in ``build/layout/frontend_nofill.gds``,
at the block's origin, so that the chip's assembly can place it over the block. They are kept
out of ``frontend.gds`` because Magic reads the no-fill layers as obstructions, and an
obstruction hides the wiring beside it from the capacitance extraction. With the markers in the
block, LVS still matched but Magic found 1023 fF of wiring instead of 1720 fF, and 8.2 fF on
inp instead of 35.5 fF. The Active and GatPoly no-fill layers (1/23 and 5/23) also broke LVS
there, because Magic paints them over the devices. The block with the marker cell placed over
it passes the kit's DRC deck (``run_drc.py --no_density``, run outside CI). Density rules were
not run.

Changing sizes
~~~~~~~~~~~~~~

A change of size in the schematic is an edit of ``SIZE``. Every array, the trim gates included,
has a fixed finger width in ``FINGER`` that must divide each width in it, and the script stops
with a message where it does not. The trim gates, the input pairs, the fold and the NMOS tails
are drawn in the schematic's fingers. LVS compares total widths only, so an array in other
fingers still matches, and its extracted junctions then differ from those that the schematic
simulates. The PMOS tails, for example, are drawn in 20 um fingers against the schematic's
10 um. The interleaving patterns of the tail arrays and the
nbias array assert their finger counts, and a capacitor that no longer reaches its two tracks
stops the script with its name. After the edit, ``make extracted`` (about 8 s) shows whether LVS
still matches, since ``signoff extract`` refuses a layout that does not, and the merge then
lists any device whose drawn fingers differ from the schematic's.

Planted fault
~~~~~~~~~~~~~

``tests/faults/frontend_layout_pair_gates.patch`` crosses the gates of the NMOS pair in the
script's unit table for that pair, so that MN1 sits on inn and MN2 on inp. signoff plants it in a
copy, runs ``make build/layout/frontend.gds`` and expects LVS to fail. It does: "devices wired
differently in the layout". The fault's build draws the front end alone and leaves out the
merge, because the merge refuses a layout that fails LVS, and a build that fails catches
nothing. LVS judges Magic's own extraction
in any case (``signoff run signoff/frontend.toml --only lvs,faults``).
