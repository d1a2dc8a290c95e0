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
deskew         ck_p ck_n phase0..phase6 dck_p dck_n vdd vss                                 1.1
clk_buf        ck_p ck_n ck0 ck180 vdd vss                                                  1.5
tspc_div2      ck rst ckdiv ckdivb vdd vss                                                  0.2
rst_sync       rst div_rst ck rst_out vdd vss                                               0.05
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
deskew line, the clock buffer and ``deser`` (``spice/deser.spice``), and its ports are the
lane's: the pads, ``ck640_p``/``ck640_n``, ``iref``, ``rst``, ``div_rst``, every code with the
phase step ``phase0`` to ``phase6`` last, ``data0`` to ``data7``, ``err0`` to ``err7`` and
``ck160``. The forwarded clock passes ``deskew`` (``doc/deskew.rst``) before ``clk_buf``, so both
phases and every divider behind them move with the phase step. Benches that need no clock run ``rx_eq`` alone, because the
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

Slicer timing
-------------

The data slicer's SR outputs carry the tap 1 loop. In the lane, ``d0`` drives the tap 1 pair of
summer 1, the tap 2 pair of summer 0, 35 fF of wire and demux A, and ``d0b`` the same without
the demux. The slicer bench (``benches/slicer.sp``) loads the data slicer that way, with one
summer whose ``fbo`` and ``fbs`` both sit on ``q`` and ``qb`` at full-scale taps, and clocks
every slicer through clk_buf from 50 ohm sources. The 10 mV input changes at every evaluation,
and ``clkq_10mv_ps`` is the worse of the four output edges. ``q`` rises straight from the
StrongARM output, while ``qb`` falls through an inverter and a pull-down.

The slicer is drawn (``layout/slicer.py``), and the row slicer_clock_to_q is held on its
extracted netlist by its own configuration, ``signoff/slicer.toml``. Its deck
(``benches/slicer_clkq.sp``) is the timing part of the slicer bench on the slicer alone, with
clk_buf's devices and a summer's tap pairs copied into the deck as the clock driver and the load.
The load includes the drawn summer's own wiring on its tap gates. Extracted, the slicer takes
226.6 ps at tt, 311.6 ps at ss_hot and 176.3 ps at ff_cold, so the row's 250 ps is missed at
ss_hot (``doc/slicer_layout.rst`` has the schematic beside each figure). The slicer bench centres its data on the decision point
that its search finds from rest, so its edges differ from the clock to q deck's.

The lane's slicer bench on the final drawn slicer at ss_hot (``signoff sim signoff/lane.toml
slicer``, the slicer and the summer extracted, 10 mismatch samples) met every row: offset sigma
9.15 mV, dtrim cover 40.8 mV, dtrim range 67.7 mV and thr range 320.0 mV, with the data
slicer's clock to Q at 308.7 ps. The data slicer draws 280 uA at tt (292 uA at ss_hot, 310 uA
at ff_cold, on an earlier extraction), against 165, 152 and 186 uA on the schematic before its
input pair, tail and latch NMOS were enlarged for slicer_clock_to_q
(``doc/failures/slicer.rst``). The lane's configuration holds the slicer's schematic for now,
so the sign-off's slicer rows are the schematic's (``signoff/pending``,
``lane_slicer_extracted``).

The slicer's decision point depends on its own previous decision. We measured it by bisection
on copies of the clock to q deck, outside CI: the decisions before are forced by 50 mV of one
sign, and then we look for the input at which the next decision flips. At tt the flip points
are +8.8 mV after decisions of 1 and -19.3 mV after decisions of 0, so a change of decision is
favoured by 14.1 mV about a centre of -5.3 mV. At ss_hot they are -11.7 and -16.2 mV, so a change
is favoured by only 2.3 mV, about a centre of -13.9 mV. That centre is what stops the 10 mV
input at ss_hot, and the search from rest does not see it (1.75 mV without mismatch, slicer
bench). Both are figures of the extracted slicer with the lane's load. A decision that repeats
the previous one needs the history's amount more input, and every change of decision gets it
for free. Tap 2 cannot take the history out. It moves the summer output that the data and error
slicers share, while each slicer's shift follows that slicer's own previous decision, and the
error slicer's previous decision is not the data.

Deserialiser resets
-------------------

``deser`` (``spice/deser.spice``) takes the slicer bits, both phase clocks and two resets:

=========  =========  ==========================================================================
Port       Direction  Meaning
=========  =========  ==========================================================================
d0 e0      in         phase 0 data and error bits, sampled at ck0
d1 e1      in         phase 1 data and error bits, sampled at ck180
ck0 ck180  in         the phase clocks from clk_buf
rst        in         chip reset, asynchronous
div_rst    in         the logic's request for a new divider reset, a pulse of one ck160 cycle
data0..7   out        data bits, bit 0 the earliest; err0..7 the error bits
ck160      out        the logic's clock
=========  =========  ==========================================================================

Both resets go through ``rst_sync``, clocked by ``ck0``. ``rst`` is retimed by two flops, and
``rst_out`` follows it. A rising edge of ``div_rst`` is caught by two more flops and makes a
one-shot of three ``ck0`` periods, ORed into the second flop of the ``rst`` path. A one-shot is
needed because ``ck160`` stops while the dividers are held, so the logic cannot end its own
pulse. Either reset is released by the same flop, 150 to 230 ps after a ``ck0`` edge, so the
ck180 divider always toggles first and the word order is the same after every release.

The deser bench releases ``rst`` at three points over two UI, and in a fourth run raises
``div_rst`` 3.5 ns after the release and holds it for 16 ns. ``order_errors`` counts wrong bits
and releases whose word alignment or latency differs from the first, and
``div_rst_order_errors`` does the same for the ``div_rst`` run, adding one for every reset
other than exactly one.

The figures below are from the deser bench, schematic, ``signoff sim`` at each corner (ss_cold
from ``corners/crossed.toml``). The last two columns are the ``div_rst`` run: its latency less
run 0's, and the width of the dividers' reset it made.

=========  ============  ====================  ========  =======  ==========  =========  =======
Corner     order_errors  div_rst_order_errors  setup_ps  hold_ps  latency_ns  latency    reset
=========  ============  ====================  ========  =======  ==========  =========  =======
tt         0             0                     733.6     642.4    10.539      +1.1 ps    4.66 ns
ss_hot     0             0                     807.7     546.7    10.690      +0.8 ps    4.64 ns
ff_cold    0             0                     681.7     706.0    10.436      +1.2 ps    4.67 ns
ss_cold    0             0                     799.5     555.1    10.672      +0.5 ps    4.64 ns
=========  ============  ====================  ========  =======  ==========  =========  =======

The fourth run adds about 40% to the bench's simulated time. A corner took 134 CPU s at
ss_hot and 128 s at ff_cold, measured around the ``signoff sim`` call.

Tap 1 loop
----------

Phase 0 samples at ``ck0``, its SR latch switches summer 1's tap 1 pair, and summer 1 must have
settled before ``ck180`` one UI later; the same holds from phase 1 to summer 0. The tap 1 loop
bench (``benches/tap1_loop.sp``) times this on the whole ``rx_lane``, so every load is the
lane's own: the other summer's tap 1 pair, the own summer's tap 2 pair, the feedback wires, the
demux, and the clock through the deskew (at step 64) and clk_buf. The pads are held at 0.6 V
through 50 ohm, squelch turns the main pairs off, tap 1 is at code 4 with sign 0 (negative
feedback) and tap 2 at zero.

The two summers share their tap codes, so with tap 2 at zero the loop holds each phase at a
fixed decision and no tap 1 step would ever happen. The bench therefore flips one phase's offset
(code 31) once a period, 250 ps after that phase's own clock edge, which makes that phase
toggle. The other phase then sees only tap 1 and must decide the inverse of the flipped phase's
last decision, which it does only if each tap 1 step has crossed zero by its clock edge. Phase 0
is flipped for the first twelve periods and phase 1 for the last eight. Tap 1 cannot be larger
than the offset's full scale for this to work, hence code 4 (about 20 mV a side). The summer
alone settles a code 4 step and a code 31 step within 11 ps of each other (297 and 286 ps at
ss_cold, summer bench lines on a scratch deck), so the small step stands for the large one.

A post script (``hipvue/tap1_loop.py``) reads the waveforms. For every launching clock edge at
the slicer's pin, the summer is read at the end of each hold, 20 ps before the next launching
edge, which gives the step's start and its settled value. The 90% point is the last crossing
of 90% of that step before the capturing edge at the other slicer's pin, or the first one after
it when the step is late. The margin is the time from the 90% point to that capturing edge.
Periods before the clock is steady and the first two periods of each half are left out, and a
period that breaks the pattern fails the bench.

=============================  ======================================================================
Figure                         Meaning
=============================  ======================================================================
tap1_loop_margin_ps            the worst margin of both phases and both edges (row tap1_loop, at least 100 ps)
tap1_loop_clock_to_90_ps       the longest time from a launching edge to the 90% point
tap1_loop_margin_PHASE_EDGE    the worst margin for each phase and each edge of its decision
tap1_step_mv                   the settled tap 1 step at the summer output, differential
tap1_loop_periods              periods that kept the pattern; tap1_loop_broken, those that did not
tap1_code, ofs_code            the applied tap 1 and offset codes; phase_step the deskew step
=============================  ======================================================================

The figures below are from the tap1_loop bench, schematic, ``signoff sim`` at each corner on the
varactor deskew at step 64. At ss, -40 C, 1.14 V (``corners/crossed.toml``, ss_cold) the whole
lane's operating point does not converge with that deskew (gmin stepping, source stepping and
the transient start all fail), so that row is not measured. The ss_cold line below comes from
the same deck run directly by ngspice with the deskew replaced by two inverters a side, which
at tt gave 438 ps against 444 ps on the real cell (with a 10 ps step and the trapezoidal rule
then).

=========  ========  ===========  ============  =======  =======  =======
Corner     Margin    Worst        Clock to 90%  Step     Periods  CPU
=========  ========  ===========  ============  =======  =======  =======
tt         443.6 ps  phase 0 0-1  331.3 ps      46.3 mV  12       137 s
ss_hot     355.4 ps  phase 0 0-1  420.7 ps      44.2 mV  11       121 s
ff_cold    509.5 ps  phase 0 0-1  273.5 ps      48.8 mV  12       135 s
ss_cold    325.9 ps  phase 0 0-1  450.9 ps      39.2 mV  13       117 s
=========  ========  ===========  ============  =======  =======  =======

"Phase 0 0-1" is phase 0's decision rising; the other edge and the other phase come within
14 ps of it at every corner. Every period kept the pattern. Note that the slicers here decide
about 20 mV from their trip point, while slicer_clock_to_q takes 10 mV. At ss_hot ``d0``
crosses half the supply 235 ps after ``ck0`` in this bench against 270 ps for 10 mV in the
slicer bench, so a 10 mV decision would take about 35 ps more of the margin.
