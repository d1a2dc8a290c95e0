Front end layout: design failures
=================================

These are the DRC and LVS failures met while the front end was being drawn by
``layout/frontend.py``, with their cause and the fix. Every check is the one of
``signoff run signoff/frontend.toml --only drc,lvs,pex`` (the kit's KLayout deck, Magic and netgen),
except where the note names another.

DRC
---

Gate bar against the top band (M2.b, M2.e)
   The Metal2 bar over each gate strap sat 0.19 um from the Metal2 band of the top stripes. Both
   are wider than 0.195 um and run side by side for more than 1 um, so the kit asks 0.24 um. The
   bands now stop 0.05 um inside the active area and stand 0.24 um apart from each other.

Short stubs and tracks (M3.c1, V3.c1, M3.d, M4.d)
   A Metal3 stub that ended at the centre of its via gave no endcap, and a stub or track that
   joined only one via was below the minimum area of 0.144 um². Stubs now run past their vias by
   their half width plus 0.1 um and are at least 0.6 um long, and so are tracks.

Via cuts that are not 0.19 um square (V2.a, V3.a, V2.b)
   Two via stacks over one spot (a strap and the bus under it) laid two arrays of cuts that merged
   into larger ones. The drawing helper now leaves out a cut that lands within the spacing of one
   already placed. A second cause was snapping each edge of a cut to the 5 nm grid on its own,
   which made some cuts 0.185 um wide. The corner is snapped and the size kept.

Generated buried layer between wells (NBL.b)
   The kit's deck generates nBuLay under every NWell more than about 3 um wide, 1 um inside its
   edge. The nBuLay that each ntap1 draws at the top of one vdd well stood 1.16 um from the
   generated layer of the next vdd well, against 1.5 um. Rows of vdd wells are now 1.4 um apart.

Tail PMOS far from their well tie (LU.a)
   The PMOS tail rows are 41 um wide with 20 um fingers, and the far corners of their P+ active
   were more than 20 um from the single well tie along the top. Wells taller than 12 um now get a
   tie along both long sides.

Capacitor plate taps and trim lines (TM1.b, M5.b, M3.b)
   The TopMetal1 tab of a capacitor's top plate came 0.85 um from the next column's plate,
   against 1.64 um, so the columns are 6.5 um apart. The Metal5 lines of trim0 and trimb0 stood
   0.2 um apart at plus and minus 0.3 um, so they moved out to 0.35 um. The two gate drops of one
   leg sat at the same x 0.16 um apart on Metal3, so their pads are now 0.3 um tall.

Bands closer than 0.24 um after snapping (M2.e)
   Each edge of a band was snapped to the 5 nm grid on its own, so three pairs of bands 2.3 to
   4.8 um wide, along the block's centre line, stood 0.235 um apart against 0.24 um. The kit's
   deck measures a metal's space to its own wide part, which gives no marker where both lines are
   wide, so signoff's DRC passed it. Each band now ends 0.24 um below the next once both are
   snapped, and the own check of the wide-line space rules (``hipvue.wide_space``,
   ``tests/test_wide_space.py``) runs on every drawn block.

LVS
---

Capacitor plates touching (short of sn2 to vss)
   In a column of capacitors, each one was placed 0.6 um above the one below. Metal5 encloses the
   MIM by 0.6 um, so the bottom plates of CDN1 (sn2) and CF1 (vss) touched. Magic joined the two
   nets, and LVS reported vss with an extra capacitor plate, resistor end and tail drain. We found
   the spot by tracing the net of the vss trunk through each via4 in a small KLayout script. The
   capacitors now stand 2 um apart.

Tracks with no stub were never drawn (floating top plate)
   A track added to a row only to meet a capacitor (sn1 in ladder1, ptail in bias_p) had no
   stub in that row, and the routine that drew tracks only drew those with stubs. The top plate
   of CDN1 floated. A track is now drawn wherever a stub or a capacitor asks for it.

Leg node stub on the trim drop (trimb shorted to leg b)
   With an even finger count in the trim gates, the stub of leg b falls on the last b stripe near
   the middle of the narrow legs, where the Metal5 line of trimb came down to the PMOS gate. After
   the resize to 4 um fingers this shorted trimb0 and trimb1 to their leg nodes. Each gate drop
   now stands at least 0.65 um from both leg stubs and reaches its line on a Metal4 jog.

Schematic changed under the layout
   While the front end was being resized the trim legs, the fixed leg and both input pairs
   changed. LVS then reported each size as "W=16.4 in the schematic and W=22.5 in the layout";
   the wiring still matched. The size table at the top of the script was updated and LVS passed
   again. Any later change of size is an edit of that table and, where an array's finger width no
   longer divides a device, of ``FINGER``.

Script
------

Degeneration capacitors too small for their tracks
   When CDP went from 36 to 16 um square, the script stopped with "CDP cannot reach sp1 in
   ptail_b and sp2 in ptail_a". Those two tracks lie 18.9 um apart, more than a 16 um plate can
   span with its 1.5 um margins. Both CDP now take their sp1 and sp2 tracks in ptail_a, and CF1
   and CSW take theirs in bias_n, the lowest pair of tracks that each column leaves free.

Extraction
----------

Trim gates drawn in other fingers than the schematic
   The script split each trim gate into the fewest fingers of at most 5 um, so after the resize
   the 16.4 um gate of leg 0 was drawn as 4 fingers of 4.1 um, where the schematic has 5 of
   3.28 um. LVS still passed, because it compares the total width of devices in parallel, but
   the extracted netlist carried other junctions than the schematic simulates. The trim gates
   now take their finger width from ``FINGER`` like the other arrays, set to the schematic's
   3.28 um, and the extracted gates read w=3.28u.

Magic's netlist simulated finger by finger
   Magic writes a transistor for every finger, 617 where the schematic has 54, with names of its
   own. The frontend bench took 47 s of CPU a run instead of 18 s, and its probes on named
   devices (``@n.xfe.xmtp1.nsg13_lv_pmos[vds]``) found nothing, so every frontend run was void.
   ``make extracted`` now merges the fingers back into the schematic's devices
   (``hipvue/extracted.py``), and the configurations simulate that netlist.

signoff extract copied the merged netlist back
   Once a configuration names the project's netlist as ``extracted``, ``signoff extract`` writes
   that file, not Magic's, so the merge would have read its own output. ``signoff/frontend.toml``
   takes the path from ``[vars]``, and ``make extracted`` clears it with ``-D extracted=``.

A net that Magic leaves unnamed
   The middle of the reference ladder (``vrefm``) joins only resistors, and Magic names it after
   its position (``net_n20_43_75_55``). Taking the resistors from the schematic would have left
   the wiring capacitors of that net on a node of their own. The merge finds the schematic's
   name through the resistors and capacitors on the net and renames it, and it stops on any
   net of a device that it cannot name.
