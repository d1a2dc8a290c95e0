Clocks and deserialiser: failures met
=====================================

Word order set by the reset release
-----------------------------------

With both dividers reset straight from ``rst``, the order of the bits inside a word depended on
when reset was released. A release while ck0 was high let the ck180 divider toggle first, and
the words were right. A release while ck0 was low let the ck0 divider toggle first, and each
pair of bits came out swapped. In the deser bench at tt, releases from 690 to 1280 ps after a
ck0 edge gave 7 wrong bits out of 32 in every run, and releases at 300 and 495 ps gave none.
The reset is now released through rst_sync, clocked by ck0, so the dividers always leave reset
just after a ck0 edge. The same bench then gives no wrong bit at any release time, at tt, ss_hot
and ff_cold.

Reset released close to the ck180 edge
--------------------------------------

The first rst_sync had two static flops behind a local two-inverter clock buffer, and an OR
gate (NOR and inverter) after them so that reset would assert without a clock. At ss_hot its
output fell 430 ps after the ck0 edge, which left the ck180 divider 350 ps of its low phase to
charge its first node before ck180 rose. It still worked, but a slower release would have let
the ck180 divider miss that edge and swap the pairs again. The slaves now open on ck itself,
the OR gate is gone (the dividers need a running clock to reset anyway), and the last latch
drives ``rst_out`` directly.

A larger clock buffer did not sharpen the edge
----------------------------------------------

When the slicer grew, ck0 rose in 53 ps (20 to 80%) at tt and 71 ps at ss_hot. Making the
last stage 12/32 um and the stage before it 6/15 um took the rise time only to 51 and 72 ps, and
the crossing of ck0 and ck180 moved from 1 ps to 17 ps (27 ps at ss_hot), because the fall
sped up and the rise did not. The rising edge is held back by the charge that the slicers' clock
transistors take as they turn on. We went back to 8/16 um, which keeps the phases crossing
within 5 ps at less current.

Bench too slow at a 2 ps step
-----------------------------

A 30 ns transient of clk_buf and deser took 3.5 minutes with ``tran 2p``, which would have made
the reset sweep last most of an hour. With a 10 ps maximum step the clock and divider edges
moved by at most 1 ps and the run took a third of the time, so the decks use ``tran 10p``.

Control vectors lost between runs
---------------------------------

In the first version of the deser bench the loop counter and the running results were made with
``let`` inside the loop. Every ``tran`` opens a new plot, so those vectors vanished and the loop
repeated its first run forever. Arrays that must survive are now made before the first
transient, in the constants plot, and are written by index only. Fixed scalars (the half supply,
the first ck0 edge) are kept as shell variables.

Each release judged on its own alignment
----------------------------------------

The deser bench searched the best word alignment for every reset release apart, so a release
that left the words one ck0 period later than the others would still have passed with no wrong
bit. The bench now also takes, for every release, the latency from the ck0 edge that sampled
data0's bit to the ck160 edge that presents it, and the alignment as the whole ck0 periods in
that latency. ``order_errors`` counts every release whose alignment differs from the first
release's, or whose latency differs by more than a quarter period, beside the wrong bits, and
the bench prints ``alignment_spread`` (bits) and ``latency_spread_ps``. At tt the three releases
give 10.538 ns within 2 ps and one alignment.

Deser bench too slow for CI
---------------------------

The deser bench took about 14 CPU minutes a corner against 3, with eight releases of 26 ns each
at a 10 ps step. It now steps the release three times over two UI (300, 821 and 1342 ps after
ck0), which still places one release inside the 690 to 1280 ps band that swapped the pairs
before rst_sync, and alternates the data delay between 100 ps (hold) and 250 ps (setup). Each
run starts from zero (``uic``), since no bias is involved and the clock buffer settles within
the first clock edge, and runs with a 30 ps cap and ``reltol=3e-3 itl4=30 trtol=14``. Edges are
counted from the release, because the dividers can swing while the supply comes up.

Taking the words at the second and third ck160 edges would have saved little (225 s against
232 s for four releases) and read a stale bit when the run started from the operating point, so
the words stay at the third and fourth edges.

Against the same three releases at a 10 ps step with the default tolerances, starting from the
operating point (schematic, tt, back to back on the same netlists):

======================  =============  ==============
Figure                  10 ps run      bench settings
======================  =============  ==============
order_errors            0              0
setup_ps                708.9          713.8
hold_ps                 665.5          661.3
latency_ns              10.533         10.538
skew_ps                 -1.8           -2.0
clk_buf_ma              0.400          0.405
CPU time                341 s          167 s
======================  =============  ==============

The bench settings move setup and hold by 5 ps at most, against limits of 300 ps. A corner now
takes 3.0 to 3.2 CPU minutes on a busy machine (181 s at ss_hot, 190 s at tt and ff_cold), at the
limit of 3 minutes rather than safely inside it.
