Front end
=========

The front end is the 100 ohm termination and the input stage, drawn later as one block. Its
ports are those of ``xschem/frontend.sch``::

    frontend inp inn trim0 trim1 trim2 trim3 trim4 outp outn nbias pbias vdd vss

Every figure on this page comes from the schematic. The run that made it is named beside it.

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

An NMOS pair (50 um / 0.3 um) and a PMOS pair (96 um / 0.18 um) in parallel drive a folded
cascode with 600 ohm loads. The PMOS pair carries the signal at 0.2 V and the NMOS pair at
1.0 V. A current switch hands the PMOS tail current to the NMOS tails as the common mode rises,
so the stage draws the same current at every common mode. The output common mode is held near
0.8 V by a CMFB loop on the fold sinks. ``doc/failures/frontend.rst`` tells how the bias, the
current switch and the degeneration got where they are.

Load on the pad
---------------

The pad node may carry at most 750 fF per side, and pad and ESD take 200 to 215 fF of it, so
the front end with its off trim legs has 550 fF. The ``frontend_load`` bench measures it: the
front end alone, driven from 50 ohm per side at the host common mode, its outputs loaded by
200 fF of cap_cmim each (the CTLE's input at boost 7 with both summers behind it is 188 to
211 fF per side at 1.28 GHz), ac at 1.28 GHz. The figure is the larger side at the worst of
codes 0, 16 and 31.

Most of the load is the input pairs and the off trim legs. An off leg is a gate capacitance
behind half the leg's resistance, and with the gates at 10% of their leg the product of the two
is the same for every leg (omega R C is about 1.2 at 1.28 GHz). The off legs' load therefore
scales with the trim span alone, and halving the gates of a leg only moves its pole. Cutting
the span from 3.53 mS to 2.56 mS (code 0 to code 31 at tt, 0.6 V) took about a quarter off the
off legs (510 to 375 fF at ff_cold, -40 C, 0.6 V, code 0).

The table gives the front end's load per side in fF, least and greatest over -40 and 105 C and
0.2, 0.6 and 1.0 V (``signoff sim signoff/lane.toml frontend_load --corner ...``, schematic).
The first row is the same deck on the previous schematic at 0.6 V and the corner's own
temperature.

=======================  ================  ================  ================
Corner                   Code 0            Code 16           Code 31
=======================  ================  ================  ================
tt, previous schematic   875               639               412
tt                       596 to 635        426 to 457        264 to 283
ss_hot                   544 to 579        391 to 420        244 to 264
ff_cold                  645 to 690        457 to 496        278 to 313
=======================  ================  ================  ================

At code 16 and code 31 the front end is within 550 fF everywhere. At code 0 it is not, by up to
140 fF at ff_cold, and the codes that ff_cold calibrates to (about 5) leave most legs off too.
Code 0 is out of reach while the gates keep 10% of their leg. The input pairs would have to
shrink to about half of what the offset budget allows.

Pair area, offset and capacitance
---------------------------------

The pairs' gate area sets both the offset and most of the input capacitance, so we traded
them directly. The offset budget is 2.5 mV sigma at the pad for input stage and CTLE together.
The table gives the load at code 31 (input stage and wires, no off legs) at ff_cold and -40 C,
and the offset of 30 mismatch samples at tt at each common mode (rms and largest). The first
row's offsets are from the frontend bench before the change, the second's from the frontend
deck run on that schematic outside CI, the third's from ``signoff sim signoff/lane.toml frontend
--corner tt``.

=============  ==============  ==================  ================  ================
NMOS pair      PMOS pair       Load, 0.2/0.6/1.0   Offset, 0.2 V     Offset, 1.0 V
=============  ==============  ==================  ================  ================
100 / 0.3 um   128 / 0.18 um   432, 483, 468 fF    1.9, 5.5 mV       1.8, 3.9 mV
64 / 0.18 um   96 / 0.18 um    307, 301, 280 fF    2.1, 6.1 mV       3.1, 8.8 mV
50 / 0.3 um    96 / 0.18 um    298, 313, 290 fF    2.1, 6.1 mV       2.2, 4.5 mV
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
bandwidth at ss_hot) and, on the previous pairs, 20 fF neutralising capacitors from each input to the
opposite output (nothing at 0.2 V, 25 to 33 fF less at 0.6 and 1.0 V). Neither is in the schematic.

Bandwidth
---------

The bandwidth is the -3 dB frequency of the front end's output over the pad voltage, with the
CTLE at boost 0 and both summers as load, pad_esd on the pads, 50 ohm sources and code 16 (an
ac deck outside CI).

========  =================  =================  =================
Corner    0.2 V              0.6 V              1.0 V
========  =================  =================  =================
tt        2.21 to 2.28 GHz   2.24 to 2.78 GHz   2.81 to 3.13 GHz
ss_hot    1.99 to 2.22 GHz   2.27 to 2.59 GHz   2.67 to 2.90 GHz
ff_cold   2.42 to 2.71 GHz   2.27 to 2.71 GHz   2.91 to 3.36 GHz
========  =================  =================  =================

Each range is over -40 and 105 C. The previous schematic gave 1.85 to 2.89 GHz at ss_hot in the
same deck. This deck takes the pad as its reference, so the pole of the source and the pad
node is not in it.
