Termination calibration cell
============================

``term_cal`` (``xschem/term_cal.sch``) tells the logic whether a replica of the termination reads
above or below the board's 1000 ohm reference resistor. The replica is the front end's
termination at ten times its resistance. One current from vdd flows through the replica and
then out of pin ``rref`` into the reference resistor, so both carry exactly the same current, and
the replica reads above the reference when the voltage across it exceeds the voltage on ``rref``.
A comparator reads half of the replica's top node against ``rref`` once a ``cal_clk`` period.

Design
------

**Replica.** Every rppd of the front end's termination appears in the replica as ten copies of
itself in series, so the contact resistance and its temperature coefficient scale exactly, not
only the body. Each transmission gate is the front end's at W/10 with the same L, and from ten
fingers up the same finger width. The legs keep the front end's order: top half, gate, bottom
half, with the PMOS body on the top side and one inverter a leg for the gate's complement. The
sizes sit in one ``.param`` block (``replica_sizes``) at the top of the schematic, and
``tests/test_term_cal_bench.py`` fails when they stop matching ``xschem/frontend.sch``.

**Current.** One nbias unit (50 uA) runs through an enable switch into a PMOS diode, and nine
copies of the diode feed the replica. L is 1 um, because at 0.5 um the output's lower drain
voltage cost 8% of the current. About 0.4 mA puts 0.4 V across rref and 0.8 V at the top, so the
replica's centre, where its gates sit, is at 0.6 V like the front end's gates at 0.6 V common
mode. The centre moves from 0.56 V (ss_hot) to 0.64 V (ff_cold) with the reference current, the
mirror and rref_tol, and the tracking figures below include that.

**Reference.** A divider of two 9.8 kohm rppd strings halves the top node. The swap cannot
cancel the divider's mismatch, because the divider stays where it is, so each half is 384 um2
(about 0.08% sigma each, 0.11% on the ratio, which maps one to one onto the trip point). The
rref node reaches the comparator through 4.4 kohm, so that both inputs see 4.9 kohm and 1 pF.
That settles in 5 ns and makes any charge kicked back from the comparator common mode.

**Comparator.** Four NMOS switches hand the two sense nodes to the comparator directly or, with
``cal_swap`` set, crossed. Three PMOS stages with 15 kohm loads (gain 4.5 to 5.7 each) amplify the
difference before a StrongARM latch with a PMOS pair decides it at the rising edge of
``cal_clk``. The StrongARM's outputs drive equal inverters and a NAND latch, and ``cal_out`` is
the latch buffered. It reads 1 while the replica is above the reference (``cal_swap`` low).

The preamplifier is there for two reasons. Straight behind the swap, the StrongARM kicked its own
gates by 280 mV at each clock edge, and with mismatch its answer near the trip point followed the
simulator's time step.
With a gain of 90 to 190 ahead of it, the latch sees a 0.1% difference as 18 to 36 mV. The
inverters keep the NAND latch's state off the StrongARM's outputs, which otherwise moved the
decision point between one decision and the next. ``doc/failures/term_cal.rst`` has the details.

**Enable.** ``cal_en`` switches the nbias unit off and pulls the mirror's gate to vdd, which turns
off the replica's current and the preamplifier's tails together. A NAND of ``cal_clk`` and
``cal_en`` clocks the StrongARM, so it rests in reset while ``cal_en`` is low and the latch keeps
the last answer.

Ports
-----

==========================  ======  ==========================================================
Port                        Dir     Meaning
==========================  ======  ==========================================================
trim0 .. trim4              in      trim code, as on the front end
rref                        inout   to the board's 1000 ohm reference resistor to ground
cal_clk                     in      decision at the rising edge
cal_swap                    in      1 crosses the comparator's inputs, which inverts cal_out
cal_en                      in      1 turns the current and the comparator on
cal_out                     out     1 while the replica is above rref (cal_swap low), CMOS
nbias                       in      the lane's NMOS bias (50 uA unit)
vdd, vss                    inout   supply
==========================  ======  ==========================================================

Sizes
-----

====================  =======================================  ===============================
Devices               Size                                     Reason
====================  =======================================  ===============================
replica rppd          10 x each front-end rppd in series       exact 10 x with contacts
replica gates         front-end W/10, same L                   same share of each leg
MPD, MPO              10/1 um, MPO m=9                         0.4 mA, ratio held at 0.35 V
RDT, RDB              4 x 3.2/30 um each, 9.8 kohm             0.11% sigma on the ratio
RIS                   1/16.8 um, 4.4 kohm                      equal source resistance
CSH, CSM              26 x 26 um cap_cmim, 1 pF                5 ns, common-mode kickback
MA*P, MA*N            16/0.25 um, 4 fingers                    4 um2, gain 5 with 15 kohm
RA*                   1/57 um, 15 kohm                         outputs near 0.35 V
MA*T                  10/1 um from the mirror                  about 45 uA a stage
MC1, MC2              2/0.13 um                                after a gain of 90 or more
====================  =======================================  ===============================

Figures
-------

Every figure is from the schematic, simulated by the ``term_cal`` bench (``benches/term_cal.sp``)
through ``signoff sim signoff/lane.toml term_cal`` at code 16, with the front end at the sizes of
the present ``xschem/frontend.sch`` (fixed leg 4/1.48 um). term_cal itself is not drawn. In the
clean-clone CI run at commit f73d824 the bench's front end is the extracted one, and its rows
read the same: drop 391 to 402 mV, off current 14 nA at most, residual 0.147% at most, tracking
-0.118 to 0.025%, no wrong decision.

===========================================  =========  =========  =========  ==============
Figure                                       tt         ss_hot     ff_cold    tt, 5 samples
===========================================  =========  =========  =========  ==============
rref applied (ohm)                           1000       1010       990        1000
front-end termination at 0.6 V (ohm)         98.6       107.6      90.3       99.0 to 99.9
replica drop (mV)                            396        391        402        398 to 408
replica centre (V)                           0.600      0.563      0.642      0.601 to 0.615
trip point, direct (ohm)                     986.1      1075.9     902.9      980.8 to 1001.5
offset direct (%)                            0.001      -0.003     -0.003     -1.02 to 0.92
offset swapped (%)                           0.001      -0.003     -0.003     -0.92 to 1.02
residual after the swap (%)                  0.001      0.003      0.003      0.0005 to 0.147
tracking at code 16 (%)                      -0.003     -0.015     0.005      -0.77 to 0.24
tracking, worst of codes 0 to 31 (%)         -0.024     -0.118     0.025      -0.96 to 0.26
decision time (ns)                           0.45       0.64       0.33       0.46 to 0.48
current during calibration (uA, average)     625        557        702        626 to 641
current with cal_en low (uA)                 0.006      0.014      0.005      0.006
===========================================  =========  =========  =========  ==============

The residual is the mean of the two trip points over the replica's own resistance, less one. In
the samples it is mostly the divider's mismatch. Tracking is the replica's resistance over ten
times the front end's termination at the same code and corner, less one, and its spread in the
samples is mostly the front end's own fixed leg (5.9 um2), which belongs to the termination's
mismatch budget rather than to this cell. The comparator's raw offset of about 0.7% sigma comes
out of the swap. The three decisions of the sequence run (the first one 50 ns after ``cal_en``
rises, the second after a trim step from 0 to 16, the third after the swap) were right in every
run above, read 99 ns after their clock edge with rref 0.25% beyond the trip point.

Outside CI, the same deck at ss with 1.14 V and -40 C, and at ff with 1.14 V and 105 C (a copy
of the ss_hot run's deck with the corner lines changed, not a signoff run), gave a tracking of
-0.19% and -0.01% at the worst code, a residual of 0.001%, and 0.14 uA with ``cal_en`` low at ff
and 105 C.

The bench
---------

The bench holds the lane's bias cell, the cell, the pad and ESD on ``rref`` with the board's
resistor and 2 pF behind it, and the front end at 0.6 V with 10 mV across its pads for the
termination at the same code. The logic's outputs reach the cell through 1 kohm with 100 ps
edges. It runs in this order:

1. An operating point at the code gives the drop, the centre, the current and the termination.
2. A bisection over the board resistor finds the trip point, once direct and once swapped. Each
   step is one decision from rest (clock edge at 0.5 ns, 2 ns of transient at 20 ps), 12 steps
   within 16% of the replica to 0.005%. A search that never sees the comparator flip fails the run.
3. An operating point with rref at the mean trip point gives the replica's own resistance there,
   and four more give the tracking at codes 0, 8, 24 and 31.
4. A 650 ns transient follows the logic's timing: ``cal_en`` rises at 0, three decisions at 50,
   200 and 350 ns, and ``cal_en`` falls at 450 ns. It gives the decision time, the average
   current and the current 150 to 200 ns after ``cal_en`` falls.

A run takes 20 to 30 CPU seconds a corner, half of it the 24 search steps, and the five samples
at tt about 2.5 CPU minutes. The sequence runs at a 0.5 ns maximum step, and 150 ns of it (one
decision) cost under 1 CPU second with the front end in the deck. Its answers agreed with the
20 ps search to within 0.25% in every run above. Its rows in ``signoff/lane.toml`` are term_cal_drop, term_cal_off_current,
term_cal_residual (5 samples at tt), term_cal_tracking and term_cal_sequence.
