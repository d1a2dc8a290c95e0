Front end layout
================

The front end (``frontend``: the floating termination and the input stage) is the one block of
the lane that is drawn. ``layout/frontend.py`` is a KLayout script that places the kit's PCells
(nmos, pmos, rppd, cmim, ptap1, ntap1) and wires them with explicit rectangles and via arrays.
``make layout`` runs it as ``klayout -b -r layout/frontend.py`` and writes
``build/layout/frontend.gds`` in about 5 s. ``make layout PNG=doc/frontend_layout.png`` also
renews the picture below. The script reads no schematic: the device sizes are the ``SIZE`` table
at its top, copied from ``xschem/frontend.sch``, and LVS holds the two together.

.. image:: frontend_layout.png
   :width: 600

The picture is the drawn layout of ``make layout``, before extraction.

Floorplan
---------

The block is 165 um wide and 182 um tall (0.030 mm²). It has three parts:

* The termination, 90 by 61 um, lies along the bottom left. It is drawn in its own cell and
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
pair_n        NMOS pair, ABBA units with a shorted dummy at each end, over a substrate tie
pair_p        PMOS pair, ABBA units, each in its own well tied to its source, dummies in the end
              wells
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
-----------

Each trim leg is a row: its half resistor on the inp side, the transmission gate in the middle
and the other half on the inn side, the second half placed as the mirror image of the first. The
gate's NMOS and PMOS share their stripes, the leg node a on the left end and b on the right end,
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
------

Every device brings each of its nets to a Metal2 band over its stripes, with the gate on a
Metal2 bar over its poly strap. A Metal3 stub takes each net of a device to that net's Metal4
track over the row, and vertical Metal5 trunks join the tracks of one net across rows. vss
reaches the termination's substrate ties on two Metal5 lines, and vdd reaches the inverters on
TopMetal1. Each capacitor brings its plates out on its right side to Metal4 at the height of a
track of the same net, so the connection is one straight line into the core.

Bands of the input pairs are ordered so that the source, not the drain, lies next to the gate
bar. This took the gate to drain coupling of the NMOS pair from 3.4 and 3.0 fF to 1.9 and 1.7 fF
(inp to outn, inn to outp, extracted layout).

Results
-------

DRC, LVS and extraction are ``signoff run signoff/frontend.toml --only drc,lvs,pex`` on the
drawn layout, at the sizes in the table of the script (the schematic as of the last LVS).

=====================================  =================================================
Check                                  Result
=====================================  =================================================
DRC, the kit's KLayout deck            0 violations (density and antenna rules not run)
LVS, Magic and netgen                  match: 86 devices, 13 ports
Extraction                             1763 fF of wiring capacitance, capacitance only
Area                                   165 um by 182 um, 0.030 mm²
=====================================  =================================================

The wiring capacitance of the nets that matter, from ``signoff extract signoff/frontend.toml
frontend`` (extracted layout). The total is to every other net and to the substrate.

======  =========  ====================================================
Net     Total      Largest parts
======  =========  ====================================================
inp     39.4 fF    vss 21.6, sp1 6.0, sn1 3.3, inn 2.5
inn     40.5 fF    vss 19.5, sp2 6.6, sn2 4.8, inp 2.5
outp    35.3 fF    sn2 8.6, yp 6.3, vss 6.0, outn 3.1
outn    36.8 fF    sn1 7.6, yn 6.3, vss 4.8, outp 3.1
yn      56.9 fF    sp1 16.7, kn 12.8, vcmfb 9.4, outn 6.3
yp      54.2 fF    sp2 15.5, kp 11.9, vcmfb 10.9, outp 6.3
======  =========  ====================================================

Most of the fold nodes' wiring is the Metal2 bands of the PMOS pair and the fold sinks lying
side by side over the devices.

The front end's own row, ``frontend_load`` (the load on one pad at 1.28 GHz, worst of codes 0,
16 and 31), run on the extracted layout by ``signoff run signoff/frontend.toml --only spec``:

=========  ==========  ==========  ==========
Corner     0.2 V       0.6 V       1.0 V
=========  ==========  ==========  ==========
tt         579.7 fF    580.5 fF    584.0 fF
ss_hot     516.3 fF    515.5 fF    525.5 fF
ff_cold    650.6 fF    666.4 fF    651.4 fF
=========  ==========  ==========  ==========

The row asks for at most 550 fF and is missed at tt and ff_cold. These figures are from the
sizes in the table while the front end was still being resized, and the deck also adds the
estimated 20 fF of pad wire (``spice/wires/frontend_wires.spice``) that the extracted netlist
already carries in its own wiring.

CPU time of each step on this machine:

===================================================  ========
Step                                                 CPU
===================================================  ========
``make layout``                                      4.6 s
DRC (three KLayout runs in parallel)                 28.5 s
LVS                                                  6.0 s
Extraction (pex, or ``signoff extract``)             5.9 s
``frontend_load`` on the extracted block, 9 runs     71 s
the planted fault (patch, ``make layout``, LVS)      16 s
===================================================  ========

Changing sizes
--------------

A change of size in the schematic is an edit of ``SIZE``. The trim gates take the fewest fingers
of at most 5 um, and the other arrays have a fixed finger width (``FINGER``) that must divide
each width: the script stops with a message where it does not. The interleaving patterns of the
tail arrays assert their finger counts. After the edit, ``make layout`` and
``signoff extract signoff/frontend.toml frontend`` (a few seconds) show whether LVS still matches.

Planted fault
-------------

``tests/faults/frontend_layout_pair_gates.patch`` crosses the gates of the NMOS pair in the
script's unit table, so that MN1 sits on inn and MN2 on inp. signoff plants it in a copy, runs
``make layout`` and expects LVS to fail. It does: "devices wired differently in the layout".
