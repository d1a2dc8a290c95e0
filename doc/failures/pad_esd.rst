Pad and ESD: design failures
============================

Each pad carries the kit's 2 kV diode pair (``diodevdd_2kv`` to vdd, ``diodevss_2kv`` to vss)
and the estimated load of the pad metal in ``spice/wires/pad_esd_wires.spice``. The kit's
bondpad model is empty, so the pad's plate capacitance is an estimate that we size. Figures
below come from the schematic and the ``pad_esd`` bench (ac at 1.28 GHz, one side).

Pad below the specified capacitance
-----------------------------------

The first estimate of the pad metal was 80 fF. With the two diodes (about 25 fF each, nearly
flat with common mode because one diode's reverse bias grows as the other's shrinks) the pad
came to 129 to 136 fF per side over 0.2 to 1.0 V and the three corners, against the 200 fF
that the specification gives for pad and ESD. Every lane figure and the front end's
bandwidth were therefore optimistic. The estimate is now 152 fF, sized so that the smallest
case (ff_cold at 0.6 V) reaches 200 fF.

==========  ==========  ==========  ==========
Corner      0.2 V       0.6 V       1.0 V
==========  ==========  ==========  ==========
tt          205.0 fF    203.9 fF    205.0 fF
ss_hot      207.8 fF    206.3 fF    208.4 fF
ff_cold     202.1 fF    201.1 fF    201.8 fF
==========  ==========  ==========  ==========

The spread over corners comes from the diodes alone, so the pad stays within 201 to 209 fF.
The return-loss budget counts 200 fF for pad and ESD, which is why the row on this bench
also has an upper bound.
