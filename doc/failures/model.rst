Model failures
==============

The model's pulse came from a transient of the lane
---------------------------------------------------

The first lane built its eye from an ngspice run of rx_eq with the channel ladder, so the row
that compares the model's eye with the transistors compared the transistors with themselves.
The pulse now comes from the line's S21 and the measured ac response of the receiver, and no
model figure is taken from a transient of the path it is compared with.

Every operating point took gmin stepping
----------------------------------------

Each ``op``, ``ac`` and ``noise`` of the equaliser took 3 to 4 s at tt, because Newton never
converges on it from zero and ngspice does not start one analysis from the last one's
solution. Node voltages from a first operating point, given back as ``.nodeset`` cards, bring
an analysis down to 0.2 s. A card that holds a CTLE switch gate at the rail opposite to its new
code sent Newton back to gmin stepping, so the CTLE's rail-valued nodes are left out. Altered
DAC codes had the same trouble, so the DAC and summer tables come from small decks of their
own, where ``option noopiter`` goes to gmin stepping without the failed direct attempt and
halves the run.

On later netlists the cards stopped paying. Each analysis from about 600 cards took 35 to 70
iterations at about 50 ms each, against 5 ms an iteration without cards, so the eight ac runs
cost 20 s at tt. Source stepping (``option noopiter gminsteps=0``) finds the equaliser's
operating point in about 140 iterations at tt and 330 to 490 at ff_cold, and the ac deck took
9.7 s at tt with responses within 0.03% of the runs from cards. The first operating point and
its cards are gone. The summer deck's 40 operating points each went through gmin stepping
(12.8 s at ff_cold); one dc sweep that steps its code and feedback inputs from one setting to
the next lets Newton start from the last solution, and took 4.6 s with the same figures within
10 nV (lane bench, ff_cold, 0.2 V, schematic).

The ramp run stopped at ss_hot
------------------------------

The slicer-offset ramp stopped with "timestep too small" on a pad diode 0.73 ns into the run
at ss_hot, with trapezoidal integration and a 100 ps step limit. Gear integration runs it at
the same cost.

Gear with a looser reltol stopped the same way at ss_hot, 0.6 V, and the cause was the step,
not the method: a slicer near metastability regenerates within one long step, and no retry
after the failed step converges (``doc/failures/lane.rst``, "Time step too small on the pad
diodes"). The ramp is now trapezoidal with a 40 ps step limit, which ran all nine corners and
common modes of the lane's runs without a rejected step.

A bare slicer input read a reference gain of 2.35
-------------------------------------------------

A slicer alone with its references held by sources and its input through a bare 1 kohm moved
its flip point 2.35 times as far as the reference, against 1.00 on the slicer bench. With 30 fF
added at the input it read 1.08 to 1.33. The kickback on the input node depends on what drives
it, so a slicer alone cannot give the lane's weight. A run with the DACs themselves took 38 s,
because the ladders settle in about 50 ns. The model takes a weight of 1 and the question stays
open.

The worst-case summer output left out the taps' share
-----------------------------------------------------

The first lane summed the cursors after the taps to judge compression. The taps steer their
currents into the load, so the main pair carries every cursor, and the sum before the taps
is the one to hold against the linear range. On the cable at tt, 0.6 V, it reads 441 mV
before the taps and 404 mV after them, against a linear range of 262 mV (model bench,
schematic).

The flex's level pins thr at 0.6 V
----------------------------------

At 0.6 V common mode the flex's summer output settles thr at its top code (127, 317.5 mV) at
every corner, and the lock check refuses a pinned code, so the flex never locks (model bench,
schematic). The lowest-gain CTLE codes are already taken, so the CTLE code cannot help. On the
netlists of an earlier run the 15 dB cable pinned thr at ff_cold the same way; on the later
netlists its level is lower and thr settles at code 96. This is the gain plan's open item: the
front end's gain at mid common mode puts the main cursor past the threshold DAC.

The fix was in the CTLE, not the model. Its boost used to lower the DC gain under a fixed
high-frequency gain, so every code gave the flex the full high-frequency gain. The CTLE now
holds a fixed DC gain and boost adds only high-frequency gain, with code 0 flat, and the
chain's gain at boost 7 is 1.47 times lower. The model then gives the flex code 0 or 1, its
worst-case output fits the summer's linear range and thr settles at codes 57 to 69, and
adapt_flex is met at every corner (model bench, schematic, ``doc/model.rst``).

The flex's code for each corner left no headroom
------------------------------------------------

The model took for each channel the CTLE code with the widest eye whose worst-case output fits
the summer's linear range. For the flex that was code 3 at tt and ss_hot and code 2 at
ff_cold, and at tt code 3 used 0.99 of the range (285 against 287 mV). A code that changes with
the corner cannot be set on a chip, and one at the edge of the range leaves nothing for a
corner or common mode between those measured. The flex now runs in the short-channel mode at
code 2 at every corner, 0.79 to 0.86 of the range (model bench, ``doc/model.rst``).

The flex's trained instant read 0.19 UI off the eye centre
----------------------------------------------------------

The first skew sweep judged the trained instant against ``sample_s``, the instant of the
widest vertical opening with both taps zero-forced. On the flex at tt that instant lies 0.24 UI
before the middle of the eye, because sampling early raises the first postcursor, which the
taps cancel, and lowers the precursor, which they cannot. A scan of the error-free steps centres
the horizontal eye, so the one bring-up that locked on the flex read 0.19 UI off while it sat
0.05 UI from the eye's middle. The rows now take the middle of the worst-case opening with the
taps zero-forced there (``blocks.eye_centre``). The cable's two instants are 0.04 UI apart.
That run used a hand-set deskew table (350 ps and 22 ps a step) in a scratch folder.

The deserialiser's latency deck took 75 CPU s
---------------------------------------------

The first latency deck ran 56 ns of the deser alone at 20 ps steps with the default
tolerances, and took 75 CPU s at tt, most of it in loading the PSP devices of 16 demux
stages. It now stops after three words beyond the two stale ones (38 ns) and takes 40 ps steps
with the lane deck's tolerances, which took 13 CPU s and gave the same latency within 6 ps
(10.52 ns at tt).
