Block interfaces
================

Every leaf cell is an xschem schematic in ``xschem/CELL.sch``, netlisted by ``make netlists`` into
``build/xschem/CELL.spice``. Levels above are plain SPICE in ``spice/``. Ports are listed in the
order of the subcircuit. Buses are written out bit by bit with bit 0 as the LSB (``trim0`` to
``trim4``), and every cell ends with ``vdd vss``.

Supply, bias and levels
-----------------------

The lane runs from one ``vdd`` (1.2 V, 1.14 to 1.26 V over corners) and ``vss``. The bench sinks
50 uA (times ``iref_scale``) out of ``vdd`` into the ``iref`` pin of ``bias``, which hands out two
gate voltages:

========  ==========================================================  ======================
Net       Meaning                                                      Unit device
========  ==========================================================  ======================
nbias     gate of an NMOS unit that sinks 50 uA                        sg13_lv_nmos w=5u l=0.5u
pbias     gate of a PMOS unit (source at vdd) that sources 50 uA       sg13_lv_pmos w=10u l=0.5u
========  ==========================================================  ======================

A tail is ``m`` copies of the unit, so its current is m times 50 uA. A block that needs another
bias (a cascode gate, a replica) derives it locally from these units and decouples it with
cap_cmim.

=====================  ================================  ===================================
Node                   Common mode at tt                 Range over corners
=====================  ================================  ===================================
pad (inp, inn)         set by the host                   0.2 to 1.0 V
frontend out           0.80 V                            0.75 to 0.85 V
ctle out               0.88 V                            0.83 to 0.92 V
summer out             0.854 V (0.712 of vdd)            0.81 to 0.90 V
refp, refn             0.708 of vdd                      within 5 mV of summer out
clocks, codes, data    CMOS, 0 and vdd                   rail to rail
=====================  ================================  ===================================

Cells
-----

=============  ===========================================================================  =====
Cell           Ports                                                                        mA
=============  ===========================================================================  =====
pad_esd        pad vdd vss                                                                  0
frontend       inp inn trim0..trim4 outp outn nbias pbias vdd vss                           2.8
ctle           inp inn boost0..boost2 outp outn nbias vdd vss                               2.8
dfe_summer     inp inn squelch fbo_p fbo_n fbs_p fbs_n tap1_0..tap1_5 tap2_0..tap2_5        2.0
               ofs0..ofs5 outp outn nbias vdd vss
slicer         inp inn refp refn clk q qb vdd vss                                           0.12
thr_dac        thr0..thr6 thr_neg refp refn vdd vss                                         0.07
dtrim_dac      dtrim0..dtrim4 refp refn vdd vss                                             0.1
clk_buf        ck_p ck_n ck0 ck180 vdd vss                                                  1.5
tspc_div2      ck rst ckdiv ckdivb vdd vss                                                  0.2
rst_sync       rst ck rst_out vdd vss                                                       0.05
demux2         d ck q0 q1 vdd vss                                                           0.1
bias           iref nbias pbias vdd vss                                                     0.1
term_cal       trim0..trim4 rref cal_clk cal_swap cal_en cal_out nbias vdd vss              0.63
=============  ===========================================================================  =====

The pad and the core input are one net, so ``pad_esd`` has the single signal port ``pad``.

``term_cal`` draws its 0.63 mA only while the logic holds ``cal_en`` high during the
termination calibration (about 1.6 us), and only leakage otherwise. Its ``rref`` pin
takes the board's 1000 ohm reference resistor to ``vss`` (``doc/term_cal.rst``). The front end
is the one drawn cell (``layout/frontend.py``, ``doc/layout.rst``).

Codes
-----

Signed codes are sign and magnitude, with the sign in the top bit.

==========  ======  =======================================================================
Code        Bits    Meaning
==========  ======  =======================================================================
trim        5       termination trim legs; default 16
boost       3       CTLE peaking at 640 MHz over a fixed DC gain, 0.6 dB at code 0 to 9.8 dB
                    at code 7 in steps of about 1.3 dB (tt)
tap1, tap2  6       sign 0 subtracts the decision on ``fbo``/``fbs``: with ``fbo_p`` high,
                    ``outp - outn`` moves down by the magnitude times the tap step (5.2 mV a
                    step, 160 mV full scale at tt)
ofs         6       sign 0 moves ``outp - outn`` up; 1.4 mV a step, 43 mV full scale at tt
thr         7       ``refp - refn`` of the error slicers, 2.65 mV a step to 337 mV at tt
                    (2.52 mV and 320 mV at ss_hot)
thr_neg     1       1 makes ``refp - refn`` negative
dtrim       5       data slicer reference, 4.8 mV a step, plus or minus 72 mV at tt (68 mV at
                    ss_hot)
squelch     1       1 turns the summer's main pair off
==========  ======  =======================================================================

The slicer's ``q`` is high when ``inp - inn`` exceeds ``refp - refn`` at the rising edge of
``clk``, and holds through the reset phase. Phase 0 samples at the rising edge of ``ck0``, phase
1 at the rising edge of ``ck180``.

Wire loads
----------

Estimated wire capacitance at a cell's ports is kept out of the schematic, in
``spice/wires/CELL_wires.spice`` as ``.subckt CELL_wires NETS... vss``, and the level above
instantiates it beside the cell. A drawn block drops its wire-load instance and brings its
extracted netlist instead.

Levels above
------------

``spice/rx_lane.spice`` holds two levels. ``rx_eq`` runs from the pads to the slicers, with the
slicer references and the bias, and takes ``ck0`` and ``ck180`` as ports. ``rx_lane`` adds the
clock buffer and ``deser`` (``spice/deser.spice``), and its ports are the lane's: the pads,
``ck640_p``/``ck640_n``, ``iref``, ``rst``, every code, ``data0`` to ``data7``, ``err0`` to
``err7`` and ``ck160``. Benches that need no clock run ``rx_eq`` alone, because the
deserialiser's latches make every operating point of the whole lane several times slower.

The words change at the falling edge of ``ck160`` and are captured at its rising edge, where
they are stable for about 3 ns either side (a transient of the deserialiser at tt, schematic).
``data0`` is the earliest bit of a word, the even bits come from one phase and the odd bits from
the other, and the order never depends on when ``rst`` is released, because ``rst_sync``
releases all three dividers on a ``ck0`` edge. A bit sampled at a ``ck0`` edge reaches the
``ck160`` edge that presents it 10.4 to 10.7 ns later (``deser`` bench over corners, schematic).

The CTLE's tails are not plain copies of the nbias unit. Two units feed a cascoded local mirror
into 20/1 um tails, because the unit-sized tails alone gave 3.5 mV sigma of CTLE offset
(``ctle`` bench, mismatch samples at tt, schematic). A replica holds the mirror's diode at the
tails' drain voltage, so the tails stay within 2% of their ratio at every corner and crossing,
and a resistor from vdd adds part of the diode's current, so the tail current follows vdd on
purpose (1.1 to 1.5 mA a side) and the CTLE's output common mode stays at 0.83 to 0.92 V.
The front end's PMOS tails no longer hang on ``pbias``; it feeds only the front end's cascode
bias.
