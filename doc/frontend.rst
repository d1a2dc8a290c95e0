Front end
=========

The front end is the 100 ohm termination and the input stage, drawn later as one block. Its
ports are those of ``xschem/frontend.sch``::

    frontend inp inn trim0 trim1 trim2 trim3 trim4 outp outn nbias pbias vdd vss

Figures come from the schematic unless they are marked as extracted. The run that made each
one is named beside it.

Termination
-----------

The termination floats between the pads, so the host sets the common mode. A fixed rppd leg
carries most of the conductance, and five binary trim legs add the rest. Each trim leg is two
equal rppd halves with a CMOS transmission gate between them. The centre of a leg is a virtual
ground for the differential signal, so the gate sees only the common mode. Every PMOS sits in its
own well, tied to the leg node on the ``inp`` side, which roughly halves its resistance near
0.6 V. A higher code switches in more conductance, and code 16 is the default.

The fixed leg is 0.88 of the conductance of 100 ohm at nominal rppd, so that with the lowest
rppd we allow (0.89 of nominal) code 0 is still just above 100 ohm. The 31 LSBs then cover rppd
up to 1.12 of nominal with the gates at their worst, with about three codes to spare
(scaled from the ss_hot runs below). Every gate is
sized to 10% of its leg at ss, -40 C, 1.14 V and 0.6 V common mode, which keeps the
termination within 3% over 0.2 to 1.0 V.

=========  =================  ========================  ==============================
Leg        rppd halves        Gate, NMOS and PMOS       Leg with its gate, tt
=========  =================  ========================  ==============================
fixed      4 x 1.48 um, one   none                      113.4 ohm
0          1 x 22.63 um       16.4 um, 5 fingers        12.0 kohm (one LSB, 8.3e-5 S)
1          1 x 11.23 um       32.8 um, 10 fingers       half of leg 0
2          1 x 5.46 um        65.6 um, 20 fingers       a quarter
3          1 x 2.6 um         131.2 um, 40 fingers      an eighth
4          2 x 2.59 um        262.4 um, 80 fingers      a sixteenth
=========  =================  ========================  ==============================

The table gives the differential resistance of the front end alone (dc, 10 mV across the pads)
and the code nearest 100 ohm times 1+rref_tol at 0.6 V common mode, with that code's spread over
0.2, 0.6 and 1.0 V (an ad hoc deck of the schematic, outside CI).

==============  =========  ==================  ====  =====================
Corner          Code 16    Code 0 to 31        Code  At that code
==============  =========  ==================  ====  =====================
tt, -40 C       98.8 ohm   113.6 to 88.0 ohm   14    100.1 to 100.4 ohm
tt, 105 C       98.8 ohm   113.6 to 88.0 ohm   15    99.5 to 99.6 ohm
ss_hot, -40 C   108.0 ohm  123.1 to 96.8 ohm   25    99.4 to 100.9 ohm
ss_hot, 105 C   107.6 ohm  123.4 to 96.1 ohm   24    100.6 to 101.1 ohm
ff_cold, -40 C  90.3 ohm   104.1 to 80.2 ohm   5     99.2 to 99.3 ohm
ff_cold, 105 C  90.2 ohm   103.9 to 80.2 ohm   5     99.1 to 99.2 ohm
==============  =========  ==================  ====  =====================

No step is larger than 0.98% of the termination. In the kit's models rppd moves only from
0.916 (bcs) to 1.090 (wcs) of nominal between -40 and 105 C, less than the 0.89 to 1.12 that we
design for, so the codes found stay between 5 and 25. At ss, -40 C and 1.14 V the termination
moves by 1.05% at code 16 and 1.8% at code 31 over 0.2 to 1.0 V in 50 mV steps, most near
0.55 to 0.6 V, where both devices of a gate are weakest.

Input stage
-----------

An NMOS pair (42 um / 0.25 um) and a PMOS pair (80 um / 0.15 um) in parallel drive a folded
cascode with 600 ohm loads. The PMOS pair carries the signal at 0.2 V and the NMOS pair at
1.0 V. A current switch hands the PMOS tail current to the NMOS tails as the common mode rises,
so the stage draws the same current at every common mode. The output common mode is held near
0.8 V by a CMFB loop on the fold sinks. The cascodes' gate comes from a PMOS follower on the
PMOS pair's sources, fed by one pbias unit (MB1). MB1 is in triode at every corner and common
mode, so the gate sits 0 to 0.27 V under vdd, lowest at 0.2 V with fast transistors and 105 C,
where the window between pair and sink is narrowest and the follower is needed.
``doc/failures/frontend.rst`` tells how the bias, the current switch and the degeneration got
where they are.

Load on the pad
---------------

The pad node may carry at most 750 fF per side at every corner and calibrated code
(``termination_pad_node``), which gives 16 dB of return loss with the termination 8% off. Pad
and ESD take 200 to 215 fF of it, the route from the ESD pair to the block (``pad_route``, an
estimate of 20 fF a side outside every drawn block) comes on top, and the front end with its off
trim legs has 550 fF (``frontend_load``). The termination bench measures the whole node at the
code that the logic calibrates to, with the front end extracted and the route on both pads. The
table gives the capacitance at 1.28 GHz at the common mode where the return loss is least
(``signoff sim signoff/lane.toml termination --samples 0``, every corner).

=======  ======  ====  ==================  ===========  ===========
Corner   Temp    Code  Termination         Pad node     Return loss
=======  ======  ====  ==================  ===========  ===========
tt       -40 C   14    100.1 to 100.4 ohm  599.7 fF     17.99 dB
tt       105 C   14    100.3 to 100.5 ohm  599.6 fF     17.99 dB
ss_hot   -40 C   24    100.2 to 101.7 ohm  485.3 fF     20.20 dB
ss_hot   105 C   24    100.6 to 101.1 ohm  487.5 fF     20.18 dB
ff_cold  -40 C   5     99.2 to 99.3 ohm    723.9 fF     16.02 dB
ff_cold  105 C   5     99.1 to 99.2 ohm    726.1 fF     15.99 dB
=======  ======  ====  ==================  ===========  ===========

The node keeps 24 fF of its budget at ff_cold, and the return loss 0.99 dB. Pad, ESD pair and
route together read 221 to 228 fF (``signoff sim signoff/lane.toml pad_esd``), so the two shares
add up to more than the node's 750 fF at ff_cold. They are judged apart, because the front end's
load is taken at the worse of two codes and into a stand-in for the CTLE, while the node is
measured at the calibrated code with the CTLE itself. ``doc/layout.rst`` gives the same figures
on the schematic and with the devices' overlap capacitance left out.

The ``frontend_load`` bench measures the front end alone, driven from 50 ohm per side at the
host common mode, its outputs loaded by 200 fF of cap_cmim each (the CTLE's input at boost 7 with
both summers behind it is 188 to 211 fF per side at 1.28 GHz), ac at 1.28 GHz. Each pad node
carries the route, as in the lane, and the front end hangs behind a 0 V source on each side.
The load of a side is the current through that source over the pad voltage, so the route stays
out of it, and the bench prints the route that it drove beside the load (``route_ff``). The
figure of a code is the larger side.

The bench first finds the code that calibration would reach on the block itself. At the
replica's 0.6 V common mode, with 10 mV either side of it, it steps the code from 0 to 31 in
one dc sweep and takes the code whose termination lies nearest 100 ohm times 1+rref_tol (the
board's 1000 ohm reference over the replica's ratio of ten). It then puts the common mode back
at the host's and measures the load at that code and at the code below, which has more legs off
and which the calibration's residual error can reach. ``load_ff`` is the worse of the two. The
bench prints the code (``code_applied``), the termination found there (``rdiff_cal_ohm``), the
target (``rdiff_target_ohm``) and the pad common mode (``vcm_applied``) beside the loads.

The table gives these figures for the extracted block, least and greatest over 0.2, 0.6 and
1.0 V (``signoff sim signoff/lane.toml frontend_load --samples 0``, every corner). The codes and
terminations do not depend on the host common mode, because the code is found at 0.6 V.

=======  ======  ====  ===============  ==================  ==================
Corner   Temp    Code  Termination      Load at the code    Load one code below
=======  ======  ====  ===============  ==================  ==================
tt       -40 C   14    100.40 ohm       371 to 380 fF       382 to 391 fF
tt       105 C   15    99.61 ohm        356 to 363 fF       365 to 371 fF
ss_hot   -40 C   25    100.94 ohm       257 to 259 fF       265 to 267 fF
ss_hot   105 C   24    101.14 ohm       254 to 260 fF       263 to 268 fF
ff_cold  -40 C   5     99.29 ohm        508 to 525 fF       519 to 536 fF
ff_cold  105 C   5     99.15 ohm        496 to 520 fF       506 to 530 fF
=======  ======  ====  ===============  ==================  ==================

The ``frontend_load`` row therefore holds at every corner, with 14 fF to spare at ff_cold and
-40 C. ``signoff/frontend.toml`` runs the same bench at each corner's own temperature, and its
figures are the rows at -40 C for ff_cold, 105 C for ss_hot and between the two for tt (385 fF
at 27 C).

Most of the load is the input pairs and the off trim legs. An off leg is a gate capacitance
behind half the leg's resistance, and with the gates at 10% of their leg the product of the two
is the same for every leg (omega R C is about 1.2 at 1.28 GHz). The off legs' load therefore
scales with the trim span alone, and halving the gates of a leg only moves its pole. Cutting
the span from 3.53 mS to 2.56 mS (code 0 to code 31 at tt, 0.6 V) took about a quarter off the
off legs (510 to 375 fF at ff_cold, -40 C, 0.6 V, code 0). Code 0 still put 526 to 605 fF on a
pad at tt and ff_cold in an earlier run on the schematic with estimated wire loads, but no
corner calibrates to it (the kit's rppd gives codes 5 to 25), and it stays out of reach while
the gates keep 10% of their leg.

Pair area, offset and capacitance
---------------------------------

The pairs' gate area sets both the offset and most of the input capacitance, so we traded
them directly. The offset budget is 2.5 mV sigma at the pad for input stage and CTLE together.
The table gives the load at code 31 (input stage and wires, no off legs) at ff_cold and -40 C,
and the offset of 30 mismatch samples at tt at each common mode (rms and largest). The first
row's offsets are from the frontend bench before the change, the second's from the frontend
deck run on that schematic outside CI, the third's and fourth's from ``signoff sim
signoff/lane.toml frontend --corner tt``. The third row's offsets were taken again once the
follower bias was in, and the fourth row is the present input stage.

=============  ==============  ==================  ================  ================
NMOS pair      PMOS pair       Load, 0.2/0.6/1.0   Offset, 0.2 V     Offset, 1.0 V
=============  ==============  ==================  ================  ================
100 / 0.3 um   128 / 0.18 um   432, 483, 468 fF    1.9, 5.5 mV       1.8, 3.9 mV
64 / 0.18 um   96 / 0.18 um    307, 301, 280 fF    2.1, 6.1 mV       3.1, 8.8 mV
50 / 0.3 um    96 / 0.18 um    298, 313, 290 fF    2.1, 6.1 mV       2.2, 4.5 mV
42 / 0.25 um   80 / 0.15 um    213, 224, 209 fF    2.4, 6.3 mV       2.2, 5.2 mV
=============  ==============  ==================  ================  ================

The short NMOS pair broke the budget because the kit's length error (2 nm sigma a device) is a
larger share of 0.18 um than of 0.3 um. At 0.3 um the same capacitance comes from a narrower
pair, and the offset stays within budget. The NMOS pair's capacitance counts at every common
mode, because its drains are the outputs and its gate-drain overlap is multiplied by the
stage's gain, so it gave more than its area alone suggests. At 0.2 V it is off, and the offsets
there are the PMOS pair's alone.

The narrower NMOS pair runs further from weak inversion, so the front end's own DC gain (the
frontend bench's ``frontend_gain_min``, least over 0.2 to 1.0 V) fell from 2.15 to 1.54 at
ss_hot and -40 C, from 1.95 to 1.71 at ss_hot and 105 C and from 1.88 to 1.65 at ff_cold and
105 C. Front end and CTLE together spread by 1.18 to 1.35 over common mode (1.09 to 1.36 before), and
every row of the frontend bench holds at tt, ss_hot and ff_cold.

We also tried halving the degeneration capacitors (9 to 12 fF less, 0.06 to 0.12 GHz less
bandwidth at ss_hot) and, on an earlier pair, 20 fF neutralising capacitors from each input to the
opposite output (nothing at 0.2 V, 25 to 33 fF less at 0.6 and 1.0 V). The neutralising
capacitors are not in the schematic.

The pad node at ff_cold and code 5 was still 809 fF with the 50 / 0.3 um and 96 / 0.18 um
pairs, so we took about 85 fF more off the input stage. At 0.6 V and ff_cold, -40 C, each pair
put about 140 fF on the pad, and about half of the PMOS pair's share was gate overlap. The
degeneration capacitors (32 and 36 um squares) put the zero of each pair near 0.3 to 0.4 GHz, so
at 1.28 GHz the sources were held still and the whole Cgs showed at the pads. We tried the
following, each on the pad deck of the termination bench at ff_cold, -40 C, code 5, worst common
mode (runs outside CI).

=====================================================  =========  ===================
Change from 50 / 0.3, 96 / 0.18 and 32 and 36 um caps  Pad node   Note
=====================================================  =========  ===================
none                                                   808 fF
no degeneration capacitors                             770 fF     removes a device
all four capacitors 16 um square                       786 fF
PMOS pair 72 / 0.18 um                                 773 fF
PMOS pair 64 / 0.27 um, same area                      804 fF
NMOS pair 40 / 0.3 um                                  786 fF
NMOS pair 36 / 0.42 um, same area                      802 fF
64 / 0.18, 40 / 0.3, 16 um caps                        722 fF     0.4 V gain 0.66
42 / 0.25, 80 / 0.15, 16 um caps (chosen)              719 fF     0.4 V gain 0.65
=====================================================  =========  ===================

Capacitance follows the gate area, and moving W/L at the same area did nothing, so the only
choice was which area to give up. A smaller area at the same W/L keeps each pair's inversion
level, so the gain at 0.2, 0.6 and 1.0 V and the headroom stay where they were, and the price is
offset. A narrower pair at the same length costs gain at 0.2 V instead (with the PMOS pair at
64 / 0.18 um the front end lost 1.5 dB of DC gain at ss_hot, 105 C). We kept W/L and shortened both pairs, and the
capacitors went to 16 um squares, which puts the NMOS pair's zero near 1.3 GHz. Below 16 um the
capacitors gave only 4 fF more for each 0.1 to 0.3 GHz of bandwidth.

The offset of the 60 samples rose from 6.1 to 6.3 mV at worst, and the rms at 0.2 V from 2.1 to
2.4 mV, close to the 2.5 mV budget. The DC gain of front end and CTLE at boost 7 fell by 0 to 4%
at 0.2, 0.6 and 1.0 V on every corner. The dip where the pairs hand over at ss_hot and -40 C
deepened, from 0.83 to 0.65 at 0.4 V, so ``gain_spread`` there went from 1.35 to 1.69 and the
front end's own least gain from 1.54 to 1.19. At 1.14 V and -40 C neither pair has its full
current there, and every smaller pair tried needed more gate drive and made it worse. The row
frontend_swing_handover holds the output at 0.4 V and -40 C to the same 50 mVppd as
frontend_swing. The frontend bench gave 64.3 mVppd there at ss_hot, 121 at tt and 123 at
ff_cold (100 mVppd at the pads, front end extracted, runs of ``signoff sim`` outside CI), and
81 and 87 mVppd at 0.3 and 0.5 V at ss_hot.

Bandwidth
---------

The bandwidth is the -3 dB frequency of the front end's output over the pad voltage, with the
CTLE and both summers as load, pad_esd on the pads, 50 ohm sources, the bias cell and code 16
(ac decks outside CI). Each range covers -40 and 105 C and 0.2, 0.4, 0.6, 0.8 and 1.0 V. The
extracted block keeps the devices' own overlap capacitance.

========  ===================  ===================  ===================
Corner    Boost 0, schematic   Boost 0, extracted   Boost 7, extracted
========  ===================  ===================  ===================
tt        1.94 to 2.77 GHz     1.58 to 2.31 GHz     1.17 to 1.46 GHz
ss_hot    1.75 to 2.62 GHz     1.43 to 2.20 GHz     1.03 to 1.38 GHz
ff_cold   2.09 to 2.88 GHz     1.69 to 2.40 GHz     1.27 to 1.53 GHz
========  ===================  ===================  ===================

The CTLE's input capacitance grows with its peaking, so boost 7, where the cable runs, gives
the lowest figures, and the least of all is 1.03 GHz at ss, -40 C and 0.4 V, in the handover
dip. The extraction takes 0.3 to 0.5 GHz off at boost 0. The front end's own DC gain in the
same decks is 1.6 to 2.4 over the corners and common modes, and 1.19 in the handover dip. The
input stage before the present one gave 1.99 to 3.36 GHz on the schematic at boost 0 (over
0.2, 0.6 and 1.0 V), and the first lane's 1.85 to 2.89 GHz at ss_hot. This deck takes the pad
as its reference, so the pole of the source and the pad node is not in it.
