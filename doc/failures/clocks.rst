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

Deserialiser latches set the lane's cost
----------------------------------------

The first demux2 was five static latches (a clocked inverter, an output inverter and a clocked
keeper each) behind a local clock inverter, 54 devices, and rst_sync was four such latches, 42
devices. The twelve demux2 cells alone were about half the devices of the lane, and every time
step of a lane run paid for them although they switch at 320 and 160 MHz. Both cells now use
TSPC flops, which need neither an inverted clock nor a keeper:

==============  ==============================================================  =======
Path            Stages                                                          Devices
==============  ==============================================================  =======
demux2 q1       flop at the rising edge, output inverter                        11
demux2 q0       flop at the falling edge, latch open while ck is high,          17
                output inverter
rst_sync        two flops at the rising edge, two-inverter buffer               22
==============  ==============================================================  =======

The q0 latch passes the earlier bit at the rising edge, so q0 and q1 still change together just
after it. The latch opens half a period after that bit settled. A latch in front of a
rising-edge flop would have given the same order with the same count, but its output would have
changed right after the edge at which the flop samples it. Every output is driven by a static
inverter, so the wires and the logic's pins never see a floating node. The dynamic nodes hold
for half a period at most, 3.1 ns in demux B.

Both stages keep the retiming of q0. Demux B samples demux A at the falling edge of ck320_0,
and the logic samples demux B at the rising edge of ck160, and an unretimed q0 would change at
exactly those edges.

rst_sync now releases the dividers 150 ps (ff_hot_low) to 230 ps (ss_hot) after the ck0 edge,
against 430 ps at ss_hot before, so the ck180 divider has more of its low phase left.

The demux2 cell alone needs at most 75 ps of setup and 50 ps of hold at ss_hot, and 33 and
24 ps at ff_cold, from a sweep of one data edge in 10 ps steps around each clock edge, both
polarities, with a demux2 as load (a one-cell deck outside the project, schematic).

The deser bench with the new cells (``signoff sim``, schematic):

============  ============  ========  =======  ==========  =======  ==========  ========
Corner        order_errors  setup_ps  hold_ps  latency_ns  skew_ps  clk_buf_ma  deser_ma
============  ============  ========  =======  ==========  =======  ==========  ========
tt            0             736.2     643.7    10.543      -1.5     0.438       0.144
ss_hot        0             812.0     548.6    10.694      -1.8     0.396       0.135
ff_cold       0             683.7     706.2    10.438      -1.2     0.477       0.153
ss_cold       0             802.8     557.9    10.675      -1.7     0.392       0.133
ff_hot_low    0             722.5     664.8    10.508      -1.4     0.434       0.142
ss_hot_bcs    0             812.0     548.6    10.694      -1.8     0.396       0.135
ff_cold_wcs   0             683.7     706.2    10.438      -1.2     0.477       0.153
============  ============  ========  =======  ==========  =======  ==========  ========

A corner takes about 2.1 CPU minutes (125 to 137 s with signoff's own work, two corners at a
time), against 3.0 to 3.2 before. Side by side at tt on the same bench and netlists, the old
cells took 222 CPU s and the new 127 s, and the deserialiser's current fell from 0.220 to
0.144 mA, with the same latency to 1 ps.

On a copy of the deck that lane_flex wrote at tt and 0.2 V common mode (124 ns, schematic), run
twice side by side with the old and new cells, ngspice took 287 and 289 CPU s with the old cells and 249 and 252 s with the
new. The transient alone went from 274 to 218 s. The operating point got slower, 2741 Newton
iterations against 687, because the TSPC nodes float while the clocks stand still, and it costs
about 18 s of the gain. The lane compared its 127 bits with no error in both, at a latency of
10.52 ns. The word boundary moved by two bits, because the lane releases ``rst`` before its
clocks start, and the state that rst_sync holds then comes from the operating point, so its
first release came one ck0 edge earlier.

Charge sharing onto c0
----------------------

In the first TSPC demux2 the last stage of the falling-edge flop had its clocked PMOS at the
supply and the data PMOS next to c0. While ck was low the node between them sat at vdd. At the
rising edge b0 is discharged, the data PMOS turns on, and that node shared its charge with c0
while c0 was low and floating. By the end of the high phase of ck160 c0 had risen to 0.23 V at
ff_hot_low. With the clocked PMOS next to c0 the shared node is cut off during the high phase,
and c0 stays at 35 mV (deser bench, run 0, schematic).

Skew read from the wrong edge
-----------------------------

The bench took the first ck0 rise and the first ck180 rise after 1 ns and compared ck180 with
the ck0 edge one period earlier. That holds only while ck180 rises first. Where the first
ck180 rise after 1 ns follows the ck0 rise, ``skew_ps`` comes out a whole period off (about
1560 ps). The bench now takes the first ck180 rise after the measured ck0 rise, so the figure
is the true skew whichever clock rises first.

The dividers' reset from the logic
----------------------------------

The logic asks for a new divider reset (``div_rst``) when a phase scan finds no usable step,
because a lost clock edge can leave the two dividers one UI apart. ORing its pulse into the
dividers' reset does not work: the logic runs on ck160, which stops as soon as the dividers are
held, so the logic never gets the clock edge that would end its own pulse. rst_sync now takes
``div_rst`` through two flops on ck0, which keeps running, and makes a one-shot of three ck0
periods from its rising edge (the second flop's output and the inverse of the fifth). The
one-shot is ORed with the first flop of the ``rst`` path, and the second flop of that path
releases both, so a release from ``div_rst`` falls on a ck0 edge exactly as one from ``rst``
does, and the ck180 divider still toggles first. A ``div_rst`` that stays high makes no second
reset, and its falling edge makes none either. rst_sync grew from 22 to 75 devices.

The deser bench has a fourth run for it. It releases ``rst`` as run 0 does, raises ``div_rst``
3.5 ns later and holds it for 16 ns, well past the dividers' restart, then reads two words at
the third and fourth ck160 edges after the second release. ``div_rst_order_errors`` counts the
wrong bits, a word alignment or latency that differs from run 0, and every reset other than
exactly one.

A tap 1 loop that holds still
-----------------------------

The first tap 1 loop bench squelched both main pairs and set tap 1 to full scale with negative
feedback and tap 2 to zero, expecting each phase to decide the inverse of the other's last
decision and so toggle every clock. It does not toggle. Summer 1 makes d1 the inverse of d0, and
summer 0 then makes d0 the inverse of d1, which is d0 again, so the two slicers form a latch and
hold their decisions while the serial bits alternate. No tap 1 step ever happens. Because both
summers take the same tap codes, no sign of tap 1 or tap 2 changes that, and with tap 2 above
tap 1 the slicers toggle but a late tap 1 step only helps the decision, so nothing would show
it. The bench now flips one phase's offset (code 31, about 40 mV) once a period and leaves the
other phase to tap 1 alone, at code 4, below the offset's full scale. That phase then fails as
soon as a tap 1 step has not crossed zero by its clock edge, and every period has a tap 1
step on both edges. The slicers then decide about 20 mV from their trip point, against 10 mV
in slicer_clock_to_q.

The deskew's delay at start-up
------------------------------

With the first deskew cell (a tapped line with select trees), the first ck0 edges after the
operating point came 1374, 1454 and 1536 ps apart at tt before the spacing settled at 1562.5 ps
about 6 ns in, and at ss_hot ck0 did not start within 10 ns. The bench therefore takes the edge
that times the offset flips after 6.5 ns, and its post script leaves out every period before
the last uneven spacing of the launching clock. The varactor line that replaced that cell
settles within two periods (1556, 1558, then 1562 to 1563 ps at tt), and ck0 runs at every
corner. At ss, -40 C and 1.14 V, though, the whole lane's operating point did not converge
with it: gmin stepping, source stepping, the transient start and a 10 Gohm shunt on every node
all failed, while the same deck with the deskew replaced by two inverters a side converged.
The line was not the cause (next section).

The lane's operating point at ss, -40 C
---------------------------------------

At ss, -40 C source stepping fails on the equaliser alone. The model bench's equaliser deck gets
its operating point there only from ngspice's last resort, a transient from zero with the
sources at their start values (ngspice calls it optran, by default in steps of up to 100 ns for
10 us). In the whole lane that transient, with its default steps, stopped on a time step too
small. The clocks stand still during the operating point, so the slicers that evaluate, the SR
latches that hold and the TSPC nodes of the dividers and rst_sync have nothing but the start to
place them, and at the cold corner nothing leaks enough to do it either. Whether source stepping
got through came down to the netlist's node order.
The deck with the summer and slicer wire loads in their own subcircuits failed, and the same
deck with those capacitors moved into the route subcircuits, which leaves the DC circuit
unchanged, converged. With the deskew line, the deserialiser and the slicers taken out, source
stepping still failed on both decks, so the line is not what defeats it.

We tried start-up help on three decks at ss_cold: the deck with the wire loads (A), the route
deck (B) and the route deck with the summer and slicer extracted (C). All are operating points
only, on the schematic except where extracted:

=========================================================  =========  =========  =========
Start-up help                                              A          B          C
=========================================================  =========  =========  =========
none                                                       fails      converges  not run
.nodeset on the dividers' and rst_sync's TSPC nodes        converges  fails      not run
.nodeset on the slicers' SR outputs                        fails      not run    not run
both nodesets                                              fails      not run    not run
.ic on the TSPC nodes                                      converges  converges  not run
.ic on the TSPC nodes and the SR outputs                   converges  converges  fails
the same and the slicers' latch nodes                      fails      fails      converges
optran with steps of up to 1 ns for 300 ns                 converges  converges  converges
=========================================================  =========  =========  =========

Every form of nodeset or ``.ic`` only moved the chance. The bench now runs ngspice's transient
operating point directly (``optran 0 0 0 1n 300n 0``), which is a power-up with the clocks
stopped and ``rst`` asserted. It took 14 to 15 s on each deck, about what source stepping takes
where it passes (11 to 23 s), and left the bias within 0.1 mV of the DC solution (nbias 0.5019 V, pbias
0.4860 V). Shorter runs leave the bias short, because its filter takes tens of ns (nbias at
0.313 V after 20 ns with steps of 20 ps). With 1 ns steps the evaluating slicer of phase 1 can
end the power-up on its balance (d1 and d1b at 8 to 9 mV), which its first clock edge resolves.
The start does not move the figure. On the decks of one ``make crossed`` run (schematic, the
front end extracted) the margin went from 329.7 to 330.4 ps at ss_cold and from 378.5 to
378.7 ps at ss_hot_bcs between the ``.ic`` start and the transient operating point, and the
lucky start of deck B gave 330.0 ps at ss_cold.

Time step too small at ff_cold
------------------------------

With the first deskew cell, the tap 1 loop deck at ff_cold stopped on a time step too small at
31.2 ns, first on the phase code's source and, with the code driven through 1 kohm, on the
supply of the zero codes. With gear integration it ran through. At tt the margin moved from
394.6 to 394.2 ps and the CPU time rose by about 15%, so the deck uses gear at every corner. A
step of 20 ps against 10 ps moved the margin by 0.3 ps and saved a third of the time.
