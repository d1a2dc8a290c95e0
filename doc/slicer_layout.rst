Slicer layout
=============

The slicer (``slicer``: the StrongARM latch with its reference pair and replica, and the driven
SR latch) is drawn by ``layout/slicer.py``, a KLayout script in the manner of the front end's. It
places the kit's PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and wires them with explicit
rectangles and via arrays. ``make build/layout/slicer.gds`` writes the GDS in about 2 s, and
``PNG=1`` also renews ``doc/slicer_layout.png``. The sizes are the ``SIZE`` table at the top of
the script, copied from ``xschem/slicer.sch`` with each device's finger count, and LVS holds
them to the schematic.

.. image:: slicer_layout.png
   :width: 400

Floorplan
---------

The block is 44.2 um wide and 53.7 um tall (2375 um² by LVS's measure, the capacitors' corners
included). It is a column of rows centred on one axis, with the inputs at the bottom and ``q``,
``qb`` at the top. The top edge faces the other phase's summer, so the tap 1 feedback leaves
the block next to the tap 1 pair that it drives. Every row except the two pairs is the mirror
image of itself about the axis, with the left half on ``xa``, ``om``, ``dp``, ``q`` and the right
half on their twins. The pairs are common-centroid instead.

=========  ===========================================================================
Row        Contents
=========  ===========================================================================
refs       replica resistors R1, R2 laid flat, with the MIM capacitors C1 and C2 out at
           the left and right corners
pair_ref   reference pair M3, M4 as units B A A B, every unit between shorted dummies
tail       tail M0, 22 fingers of 2 um, sources tied straight to the row's substrate tie
pair_in    input pair M1, M2 as units A B B A
latch_n    latch NMOS M5, M6 side by side, each the mirror of the other, between dummies
latch_p    X node resets M11, M12, output resets M9, M10 and latch PMOS M7, M8 in one
           well
sr_n       SR stage NMOS, from the axis out: pull-downs M18, M20, inverters M14, M16,
           keepers M22, M24
sr_p       SR stage PMOS in one well, from the axis out: pull-ups M17, M19, inverters
           M13, M15, keepers M21, M23
=========  ===========================================================================

Each pair device has four fingers of 4 um, so a unit holds two fingers and the centroids of A
and B coincide in both pairs. The dummies at both ends of every unit are shared between
neighbours (D A D B D B D A D). In the reference pair the units on ``xa`` (gate ``gn``) are the
inner two, and in the input pair they are the outer two, so ``xa`` and ``xb`` each collect one
row of outer units and one of inner units. ``tests/test_slicer_layout.py`` runs the script with
``-rd placement=FILE``, which records every transistor as drawn, and checks that the input
pair and the reference pair share their centroids. It also checks that every transistor of the
latch and the SR stage has a twin of the same kind and finger count at the mirrored place, on
the twin nets, which LVS cannot see.

Wiring
------

Most nets follow the front end's scheme. Every device brings its nets to Metal2 bands or pads,
a Metal3 stub takes each net to its Metal4 track over the row, and Metal5 trunks join the
tracks of one net across rows. Sources on vss and vdd run on Metal1 straight into the row's
substrate tie or the well's tie, which leaves room for the other stubs beside short fingers.

The latch outputs ``om`` and ``op`` are the exception. They set the clock to q, so they are
wired by hand on Metal2 and Metal3 right at the devices and never go above Metal3. For ``om``
(``op`` is its mirror image):

* One Metal3 column at x = -1.42 um joins the drain band of M5 in ``latch_n`` to the drain of M7
  in ``latch_p`` straight above it.
* A Metal2 line in the 1.4 um gap between ``latch_n`` and ``latch_p`` crosses the axis to a
  second Metal3 column at x = +0.90 um, which joins the gate bars of M6 and M8. The ``om``
  line lies 0.32 um above ``latch_n`` and the ``op`` line 1.25 um above it, so the two
  crossings are 0.6 um apart.
* A Metal2 line in ``latch_p`` joins the drain of the output reset M9 to that of M7.
* A Metal3 column from the drain of M9 runs up past the inverter gate in ``sr_n`` to a Metal2
  jog above that row, from which two short Metal3 risers reach the inverter and pull-up gates
  in ``sr_p``.

The stubs of the other nets are placed clear of these columns. Three further rules keep the
twins equal:

* The trunks of ``xa`` and ``xb`` lie at -2.7 and +2.7 um, next to the latch, and the SR stage
  keeps its pull-ups and pull-downs next to the axis, the inverters beside them and the weak
  keepers at the outer ends.
* In the pair rows, ``tail``, ``xa`` and ``xb`` each run on one Metal2 lane across the row, at
  the same height in every unit. The bands are 0.5 um tall rather than the full finger, so they
  cross fewer stripes of the other nets.
* The supplies have a Metal5 trunk on both sides (``vdd`` at ±9.5 um, ``vss`` at ±12.0 um), and
  the tracks of each row are ordered so that twins have matching neighbours. In ``latch_p`` the
  order is ``xa``, ``clk``, ``xb``, ``vdd``, and the clock's coupling into ``om`` and ``op`` is
  0.56 and 0.60 fF.

The trunks are 0.3 um wide. On the previous version, narrowing them from 0.6 um took about
0.5 fF off every latch net and 5 ps off the clock to q at ss_hot. ``clk`` runs on one trunk at
-6.3 um. A second trunk at +6.3 um was tried on an earlier version and added 2.6 fF to ``clk``
and 7 ps at ss_hot, so it was not kept.

We also drew ``dp`` and ``dn`` by hand in the same way (a Metal2 line across ``sr_n`` to the
other side's pull-down gate and a Metal3 riser to the pull-up drain). That version passed DRC
and LVS and took ``dp`` from 5.7 to 5.2 fF. Its column runs beside the ``om`` column, though,
and the coupling of ``dp`` into ``om`` rose from 0.62 to 1.26 fF. Since ``dp`` swings against
``om``, that coupling counts twice, and the clock to q at ss_hot went from 312.6 to 323.9 ps,
so we kept the tracks for ``dp`` and ``dn``. A Metal3 column for each of ``xa`` and ``xb`` through both pair rows
gained 1.2 ps and left ``xb`` 0.8 fF above ``xa``, so it was not kept either.

Ports are labelled on metal in the top cell: ``vss``, ``vdd``, ``clk``, ``q`` and ``qb`` on
their Metal5 trunks, and ``inp``, ``inn``, ``refp``, ``refn`` on their Metal4 tracks. The
``q`` and ``qb`` trunks run on to the top edge.

No fill
-------

Every net of the block is on the signal path, so the whole outline plus 1 um carries the kit's
no-fill markers (purpose 23) on GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2. The markers
are written by the same script into a cell of their own, ``slicer_nofill`` in
``build/layout/slicer_nofill.gds``, at the block's origin. They must stay out of the block's
cell, because Magic reads them as obstructions and then leaves out most of the wiring under
them. ``tests/test_slicer_layout.py`` checks that the block holds no marker and that the
companion covers the block on every one of those layers. Activ.nofill (1/23) is left out on
purpose: Magic reads it as active area, and with it every device under the marker was shorted
in LVS. The kit's fill may therefore place Activ filler next to the block.

Results
-------

``signoff run signoff/slicer.toml -j 1`` on the drawn layout passed DRC, LVS, extraction and
both planted faults, and left the clock to q row open (see Clock to q). The wide-line space rules,
which the kit's deck does not judge between two wide lines, are the own check of
``tests/test_wide_space.py`` (``doc/layout.rst``).

=====================================  =================================================
Check                                  Result
=====================================  =================================================
DRC, the kit's KLayout deck            0 violations (density and antenna rules not run)
Wide-line space, own check             0 markers of M1.e, M1.f, Mn.e and Mn.f
LVS, Magic and netgen                  match: 25 devices, 2 resistors, 2 capacitors
Extraction                             136.5 fF of wiring capacitance, capacitance only
Area                                   44.2 um by 53.7 um
=====================================  =================================================

The wiring capacitance of the main nets is summed from the coupling capacitors of the merged
netlist (``build/layout/slicer_pex.spice``). The previous version of this layout, with ``om``
and ``op`` on tracks and trunks like every other net, is given for comparison.

======  =========  =========  ====================================================
Net     Previous   Now        Largest parts now
======  =========  =========  ====================================================
inp     4.08 fF    4.01 fF    vss 2.11, inn 0.62, tail 0.50, xa 0.49
inn     3.39 fF    3.34 fF    vss 1.45, xb 0.76, inp 0.62, tail 0.38
tail    32.86 fF   32.58 fF   vss 16.89, xa 6.13, xb 6.13, clk 1.48
xa      16.56 fF   15.25 fF   tail 6.13, vss 3.80, om 1.19, xb 1.02
xb      16.58 fF   15.74 fF   tail 6.13, vss 4.13, op 1.39, xa 1.02
om      14.30 fF   12.42 fF   vdd 3.75, op 2.81, vss 2.41, xa 1.19
op      15.05 fF   12.52 fF   vdd 3.80, om 2.81, vss 2.31, xb 1.39
clk     14.27 fF   13.29 fF   vss 6.68, vdd 2.39, tail 1.48, xa 0.96
dp      6.75 fF    5.68 fF    q 1.60, vss 1.21, vdd 1.17, om 0.62
dn      7.09 fF    6.01 fF    qb 1.67, vdd 1.44, vss 1.24, q 0.63
q       15.27 fF   14.12 fF   vss 4.82, vdd 4.67, qb 1.71, dp 1.60
qb      15.32 fF   13.70 fF   vdd 4.85, vss 4.10, q 1.71, dn 1.67
======  =========  =========  ====================================================

Note that much of this is not routing. With every routing shape taken out of the GDS and only
the PCells left, Magic still finds 56 fF in the block, mostly between the Metal1 stripes of
neighbouring source and drain fingers. Most of ``tail`` to ``vss`` (the 22 fingers of M0) and
of ``tail`` to ``xa`` and ``xb`` (the pair fingers) is of that kind, so no routing can take it
away. The same holds for much of what is left on ``om`` and ``op``: ``om`` to ``vdd`` sits
mostly between the Metal1 stripes of M7 and M9, and ``om`` to ``op`` is in part the gate bar of
M6 beside the drain band of M5. Getting ``om`` and ``op`` well under 10 fF would need other
finger counts or another device order in ``latch_n`` and ``latch_p``, which this version does
not change.

The merge (``python3 -m hipvue.extracted``) puts Magic's 74 fingers back onto the schematic's
25 transistors and drops 24 shorted dummies. The merged netlist keeps the model's own overlap
capacitance (``pre_layout=1``).

Clock to q
----------

The row ``slicer_clock_to_q`` runs ``benches/slicer_clkq.sp``, the clock to q part of the
slicer bench on the slicer alone, into the lane's load. All figures are from
``signoff run signoff/slicer.toml`` or from ``signoff sim`` on the same deck.

=============  ==========  ===================  ===================  ===================
Corner         Schematic   Extracted, previous  Extracted, now       Clock rise, now
=============  ==========  ===================  ===================  ===================
tt             195.1 ps    228.6 ps             226.6 ps             119 ps
ss_hot         260.4 ps    330.0 ps             311.6 ps             159 ps
ff_cold        140.3 ps    174.3 ps             176.3 ps             87 ps
=============  ==========  ===================  ===================  ===================

The input is 10 mV each way at the source, and the bench prints 10.4 to 11.2 mV at the pins.
The row asks for at most 250 ps at every corner, so it is met at tt and ff_cold and missed at
ss_hot by 62 ps. Note that ff_cold is 2 ps slower than before, while tt and ss_hot are faster.

The extracted figures are the upper bound, because the merged netlist keeps the model's own
overlap and fringe capacitance beside Magic's wiring, which includes the Metal1 on every finger,
so part of the load near the gates may be counted twice. The same extraction merged with
``--pre-layout 0`` (the lower bound) reads 251.7 ps at ss_hot, against 258.0 ps for the
previous version.

We found the sensitivity by taking groups of wiring capacitors out of the extracted netlist at
ss_hot, on an earlier version of this layout that read 375 ps as drawn. Without the wiring on
``om`` and ``op`` the slicer took 269 ps, and without the wiring on ``q``, ``qb``, ``dp`` and
``dn`` it took 280 ps. The wiring on ``tail`` and ``clk`` makes the slicer faster, because a
slower tail lets the input pair integrate for longer before the latch regenerates.

In the lane's slicer bench at ss_hot (``signoff sim signoff/lane.toml slicer``, the slicer
extracted, the DACs, clock buffer, bias and demux on their schematics), every one of the 10
mismatch samples decides, and the nominal clock to q is 308.7 ps (321.6 ps for the previous
version):

=====================  ==========  =================
Row                    Limit       Extracted slicer
=====================  ==========  =================
slicer_offset_sigma    16 mV       9.15 mV
slicer_dtrim_cover     0 mV        40.8 mV (sample 4)
slicer_dtrim_range     64 mV       67.7 mV
slicer_thr_range       317 mV      320.0 mV
=====================  ==========  =================

Planted faults
--------------

``tests/faults/slicer_layout_pair_centroid.patch`` draws the units of both pairs A B A B
instead of A B B A. LVS still matches, since every unit keeps its nets and size, and the
placement test fails with the centroids 5.6 um apart.
``tests/faults/slicer_layout_nofill_inside.patch`` puts the no-fill markers back into the
block's cell. DRC and LVS pass, and the layout test fails on the markers.
