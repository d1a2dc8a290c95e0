DFE summer layout
=================

The DFE summer (``dfe_summer``, about 150 devices) is drawn by ``layout/dfe_summer.py``, a
KLayout script in the manner of the front end's. It places the kit's PCells (nmos, pmos, rppd,
cmim, ptap1, ntap1) in rows and wires them with explicit rectangles and via arrays.
``make build/layout/dfe_summer.gds`` runs it in about 5 s and also writes the no-fill cell
``build/layout/dfe_summer_nofill.gds``. With ``PNG=1`` it renews the picture below. The device
sizes are the ``SIZE`` table at the top of the script, copied from ``xschem/dfe_summer.sch``, and
LVS holds them to the schematic.

.. image:: dfe_summer_layout.png
   :width: 600

The picture is the drawn layout before extraction.

Floorplan
---------

The block is 238.5 um wide and 222.3 um tall (0.053 mm²). It is one column of rows centred on
one axis, with vss on a Metal5 trunk along the left edge and vdd along the right edge. The two
bottom rows hold the flat common-mode divider RCD (236 um) and the reference ladder, and the
tails row (217 um) is nearly as wide, so those two set the width. The five MIM capacitors stand
in two columns just inside the vss trunk, beside the narrow rows.

Every device on outp and outn sits in the four rows at the top, so the output trunks span 49 um
and no output track is longer than 39 um. The rows from the bottom up:

============  ====================================================================================
Row           Contents
============  ====================================================================================
cm_d, ref     common-mode divider RCD, reference ladder RRU, RRD and the dump gate's RDG, all
              laid flat
bias_p        PMOS on vdd in one well: MPREF, MPDAC, MTREF, the common-mode mirror MCM, MCO, the
              tail gate switch MGP and the squelch inverter's PMOS
bias_n        nbias mirrors MNREF, MDG, MCT, the common-mode pair MCS, MCR, the DAC reference
              MNDAC (ten 5 um fingers) and the squelch inverter's NMOS
dac_ofs       offset DAC: each bit's three stacked units in one PCell (leg, stack 1, stack 2,
              vss), its ON and OFF switches, and the inverters' NMOS
inv_ofs       the offset DAC's inverters' PMOS in one well
dac_tap2      tap 2 DAC, as the offset DAC but with single units in place of the stacks of three
inv_tap2      the same for tap 2
inv_tap1      the same for tap 1
dac_tap1      tap 1 DAC and its inverters' NMOS
tails         split tails MTP, MTN and squelch tails MQTP, MQTN with MTD, in two PCells of
              20 um fingers with interleaved drains
switches      degeneration RSP, RSN, split switch, tail gate switches
tap2          offset pair, then the tap 2 pairs and their sign switches
pair          squelch pair and dump pair either side of the main pair
loads         bent sense resistors RCP and RCN outside the load resistors RLP, RLN, with the
              bleed PMOS in one well between them
tap1          tap 1 pairs and sign switches, along the top edge
============  ====================================================================================

RCP and RCN are 157 um of rppd each. They are drawn bent in ten stripes (b=9), so each one is
7.0 um by 17.4 um and fits beside the loads. The schematic gives them the PCell's stripe length
(15.065 um), which keeps the model's resistance within 0.01% of the earlier straight device.

The tap 1 pairs form the top row, so fbo_p and fbo_n enter from the top edge on Metal5 and run
about 4 um down to their tracks. The route from the other phase's data slicer should therefore
arrive at the top edge (ports at x = -13.0 and -8.2 um from the block's axis).

Matched sets
------------

Every matched set has a shorted dummy at each end.

============  =============================================================================
Set           Arrangement
============  =============================================================================
main pair     A B B A, two 6 um fingers a unit with the drain in the middle, so MMP and MMN
              share their centroid
tap pairs     A1P A1N B1P B1N B1N B1P A1N A1P (and the same for tap 2), one 2 um finger a
              unit, so all four devices share their centroid
offset pair   MOSP, MOSN side by side, one 0.5 um finger each. A split would need fingers of
              0.25 um, under the kit's 0.3 um, so their centroids lie 3.5 um apart
tails         drains interleaved as a palindrome with one pair in its middle, because each
              device has an odd number of drain stripes (11). The split tails' centroids lie
              0.43 um apart and the squelch tails' 0.87 um, with MTD's stripe in their middle
bleed         one PCell of 16 fingers, drains A B B A A B B A
============  =============================================================================

The binary-weighted DAC legs are drawn in a loop, bit k with 2^k unit fingers. The tap DACs'
switches grow with the bit (0.5, 0.5, 1, 2, 4 um), and the offset DAC's are all 0.5 um.

Wiring
------

The wiring follows the front end's. Every device brings each of its nets to a Metal2 band over
its stripes, or on fingers under about 1 um to a Metal2 pad past the diffusion. A Metal3 stub
takes each net of a device to that net's Metal4 track over the row, and vertical Metal5 trunks
join the tracks of one net across rows. Each trunk is placed at the mean position of the parts
that carry its net, 1 um from the trunks whose rows it shares and clear of the capacitors.
Several details keep the outputs light:

* The Metal2 bands are at most 0.8 um tall and spread over the finger. Full-height bands
  overlapped every stripe of the other nets, and in the bleed alone they put about 4 fF more on
  each output.
* The output trunks keep 3 um from every other trunk, and each output track keeps 0.8 um more
  than the usual space from its neighbours in the row.
* In the output rows the tracks are stacked in the order of their bars' heights, so the output
  stubs stay short. In the loads row the outputs take the two lowest tracks, next to the
  resistors' heads.

Two details come from the summer's narrow devices:

* A device of up to four fingers has a gate strap 0.6 um longer than its diffusion at each end,
  and the bands of its outer stripes reach 0.45 um outwards. Without that, 0.29 um stubs at a
  gate pitch of 0.51 um break M3.e (0.24 um of space beside a line wider than 0.195 um).
* fbo_p and fbo_n are taken up to the top edge at points at least 1 um from every trunk. When
  they were placed at the ends of their tracks, one variant of the floorplan shorted fbo_n to
  the outn trunk, which DRC does not see.

No fill
-------

No-fill boxes (purpose 23) on Metal1 to Metal5, TopMetal1 and TopMetal2 cover the rows from
the switches row to the top edge, across the whole width. They are drawn in the companion cell
``dfe_summer_nofill`` (``build/layout/dfe_summer_nofill.gds``), which the chip places over the
block. They must stay out of the block's own cell, because Magic reads every purpose 23 layer as
an obstruction. On Activ and GatPoly LVS then lost the devices under them, and on the metals
the extracted wiring of the outputs fell from 78 fF to 5 fF a side. Density rules were not run.

Results
-------

DRC, LVS and extraction are ``signoff run signoff/dfe_summer.toml`` on the drawn layout; the
wide-line space rules, which the kit's deck does not judge between two wide lines, are the own
check of ``tests/test_wide_space.py`` (``doc/layout.rst``).

=====================================  =================================================
Check                                  Result
=====================================  =================================================
DRC, the kit's KLayout deck            0 violations (density and antenna rules not run)
Wide-line space, own check             0 markers of M1.e, M1.f, Mn.e and Mn.f
LVS, Magic and netgen                  match
Extraction                             2433 fF of wiring capacitance, capacitance only
Area                                   238.5 um by 222.3 um, 0.053 mm²
=====================================  =================================================

Wiring capacitance of the ports and of some inner nets, summed from the coupling capacitors of
the merged netlist:

===============  =========  ====================================================
Net              Total      Largest parts
===============  =========  ====================================================
outp             42.5 fF    vdd 9.3, vss 8.9, source_n 4.1, outn 3.6, dump 3.3
outn             45.0 fF    vss 12.0, vdd 9.3, source_p 4.0, outp 3.6, bias_bleed 2.2
fbo_p            13.1 fF    tail_tap1_swap 3.8, vss 3.7, fbo_n 2.3, tail_tap1_plain 2.3
fbo_n            12.0 fF    vss 4.0, fbo_p 2.3, tail_tap1_swap 2.3, tail_tap1_plain 1.4
inp              6.8 fF     vss 2.1, source_p 2.0, source_n 0.9, inn 0.6
inn              5.9 fF     vss 2.0, source_n 1.9, inp 0.6, dump_gate 0.5
tail_tap1        39.2 fF    vss 7.1, dump 7.1, tail_tap2 4.2
source_p         62.1 fF    tail_gate 25.7, vss 19.9, source_n 6.5
source_n         76.0 fF    tail_gate 41.2, vss 18.1, source_p 6.5
===============  =========  ====================================================

Much of what is left on the outputs belongs to the devices themselves. We measured it by
extracting copies of the layout with the metal of one part removed. The bleed's Metal1 and
Metal2 carry 11.1 fF of outp and 9.7 fF of outn, because each drain stripe runs between two vdd
stripes 0.25 um away, over 52.8 um a side. The other output devices and the routing above them
were measured with the earlier 0.25 um bleed. Their Metal1 and Metal2 carried 12 fF of outp and
13 fF of outn, and the routing 18 fF of outp and 22 fF of outn (Metal3 stubs 5 and 9 fF, Metal4
tracks 10 fF each and the Metal5 trunks 3 fF each). With the bleed's new share these parts add
up to within 1.4 fF of the totals above.

The source nodes differ by 14 fF, nearly all of it toward tail_gate in the tail PCells. They are
not on the tap 1 path, but with the 490 ohm degeneration they set a zero of the main path.

The extracted netlist is merged onto the schematic's devices as for the front end
(``make build/layout/dfe_summer_pex.spice``): 399 fingers into 135 transistors, 16 shorted
dummies dropped. The tails and some bias devices are drawn in other fingers than the schematic
(MTP, MTN, MQTP, MQTN 22 against 11, MTD, MPREF, MPDAC, MTREF, MCS, MCR 2 against 1), and the
merge keeps the schematic's ng with the drawn junctions.

Tap 1 settling
--------------

The configuration's one row, ``summer_tap1_settle`` (at most 350 ps), is the time from fbo_p
crossing half of vdd at the summer's port to 90% of the differential output step, for a
full-scale tap 1 (code 31, sign 0) and both edges. Its deck, ``benches/summer_tap1.sp``, is
the configuration's bench ``summer``, so the figure keeps the name ``summer.tap1_settle_ps``
that the lane's row uses. It measures with the same lines as the lane's summer bench and holds
the summer alone. nbias comes from 50 uA into one nbias unit with the bias cell's decoupling,
the code bits come through 1 kohm, the routes are ``summer_routes`` of
``spice/wires/routes.spice``, and the data and error slicers' input pairs (16/0.13 um in four
fingers, as ``xschem/slicer.sch`` has them now) load the outputs, held on. The window ends
before the slicers' next clock edge in the lane.

The extracted figures keep the devices' own overlap and fringe capacitance (``pre_layout=1``),
which is what signoff judges. The lower bound drops it
(``python3 -m hipvue.extracted --pre-layout 0``).

=========  ==========  =========  ===========  ===========
Corner     Schematic   Extracted  Lower bound  Step
=========  ==========  =========  ===========  ===========
tt         226.8 ps    287.8 ps   256.5 ps     319.9 mV
ss_hot     250.6 ps    318.4 ps   285.9 ps     301.1 mV
ff_cold    208.5 ps    262.2 ps   231.8 ps     341.5 mV
=========  ==========  =========  ===========  ===========

The row is met at every corner, with 31.6 ps to spare at ss_hot. The wiring and drawn
junctions add 61 to 68 ps to the schematic's figure. The row was first missed by up to 53 ps
with a bleed of 101.6/0.25 um a side and 1 kohm loads, and no arrangement of the routing could
meet it. The bleed is now 52.8/0.13 um a side and the loads are 1.2 kohm. The attempts are
recorded in "DFE summer failures", sections "Tap 1 settling is not met on the true extraction"
and "A shorter bleed with a larger load met tap 1 settling".

The lane's summer bench (``benches/summer.sp``, with the bias cell and two real slicers) on the
same extracted block:

=========  ====================  ====================
Corner     tap1_settle_ps        gain_640m
=========  ====================  ====================
tt         272.9 ps              0.996
ss_hot     309.2 ps              1.018
ff_cold    252.9 ps              0.999
=========  ====================  ====================

Its DC figures (output common mode, linear range, offset full scale, squelch) equal the
schematic's figures in "DFE summer failures" to the digits printed there, as they should, and
every summer row of the lane is met at the three corners.

The lane's tap1_loop row, which holds the whole loop with a real slicer, was run on this
extraction at ss_hot (``signoff sim signoff/lane.toml tap1_loop``) and is met with 127.5 ps of
margin against 100 ps. The slicer's own extraction had grown in the meantime. With the same
slicer and the summer's earlier extraction (bleed 101.6/0.25 um, 1 kohm loads) the row read
-25.2 ps.

The row sees the output nodes and little else. At ss_hot on the first drawn version of the
block, with 10 um stand-ins, 10 fF more on each output added 16.6 ps, and 30 fF more on the tap
1 tail nodes took 1 to 2 ps away. 50 fF more on each fbo port made the row 8 ps shorter,
because the row starts at the port's own, later edge. The feedback wire's load therefore
belongs to the slicer's clock-to-q and to the lane's tap1_loop row, not to this one.

CPU time of each step on this machine (user and system time of each command):

===================================================  ========
Step                                                 CPU
===================================================  ========
``make build/layout/dfe_summer.gds``                 5 s
``make build/layout/dfe_summer_pex.spice``           6 s
``signoff run signoff/dfe_summer.toml -j 2``         73 s in all
===================================================  ========

Planted fault
-------------

``tests/faults/dfe_summer_layout_pair_abab.patch`` draws the main pair's units A B A B instead
of A B B A. The devices and their nets are unchanged, so LVS still matches, and the two
centroids lie a unit pitch (4.0 um) apart. It is caught by the drawn pairs' test in
``tests/test_summer_bench.py``, which draws the layout into a scratch folder, extracts its
transistors with KLayout and groups the fingers by their labelled gate and output nets. For the
main pair and both tap pairs every device must be there at its width, and the centroids must
agree within 0.05 um. The test also runs in ``make test``.
