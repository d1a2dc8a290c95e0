Lane: design failures
=====================

Things that went wrong while the lane and its bench were put together, with the cause and the
fix. Every figure comes from the schematic.

Operating points of the whole lane
----------------------------------

The first ac deck ran the whole ``rx_lane`` with the clocks held, and eight boost codes took
95 s. Every ``ac`` starts with its own operating point, and with the deserialiser's latches in
the circuit each one needed dynamic gmin stepping and about 8 s (the equaliser alone takes
0.6 s, the slicers add 1.4 s). We split the top level into ``rx_eq`` (pads to slicers, with the
DACs and bias) and ``rx_lane`` (``rx_eq`` with the clock buffer and the deserialiser), and the
benches that need no clock now run ``rx_eq`` alone. We also cut the sweep to 20 points a decade.
The ac step now takes about 17 s.

Transient step
--------------

The first decks used ``tran 5p``, which in ngspice also caps the internal step at 5 ps. The
pulse run took 81 s and the lane run 17 minutes. With a 20 ps cap the lane run took about
6 minutes, and nearly every time point sat on the cap (1515 points in 25 ns). A 40 ps cap alone
made it slower, because Newton then failed at the latch edges and the rejected points cost more
than the saved ones.

Run time of the lane bench
--------------------------

A lane run must stay within 5 CPU minutes. On the schematic at tt (cable, 0.2 V common mode)
the bench took 8.8 minutes: ac 41 s, taps 8 s, pulse 31 s, clock delay 29 s and the lane deck
7 minutes. Nearly all of the lane deck is device evaluation, about 14 ms a Newton iteration,
and half of the devices are the deserialiser's latches, which switch at every clock edge.

What we tried, each on the same netlists and back to back:

=============================================  ==========================================
Change                                         Effect
=============================================  ==========================================
KLU in place of the sparse solver              no gain (61 s against 58 s on 10 ns)
``method=gear``                                no gain, more rejected points
``reltol=3e-3 itl4=30 trtol=14``, 60 ps cap    62 s against 95 s on 25 ns
``noopiter``                                   ac 26 s against 33 s, same response
start from zero (``uic``)                      unusable for the lane, see below
=============================================  ==========================================

The operating point of every deck that holds ``rx_eq`` needs gmin stepping, because the plain
Newton start meets a singular matrix at a DAC node that no code drives at zero (ngspice names
``xthr.xrns2``). ``noopiter`` goes straight to gmin stepping and saves a fifth of each operating
point. Starting the lane from zero looked cheaper still, but the bias lines charge their
decoupling capacitors from the 50 uA reference through rppd, and the lane drew its full current
only about 100 ns later. That run counted 49 errors in 127 bits. Setting the bias lines with
``.ic`` did not help, because the charge sits on the capacitor's inner node. Only the clock
delay deck, which needs nothing but the clock buffer, starts from zero (204.9 ps against
204.7 ps from the operating point).

The lane deck now runs with a 60 ps cap and the tolerances above. Against the same deck at 5 ps
with the default tolerances (cable, tt, 0.2 V, a 16-bit prefix and 127 compared bits) it gives:

=====================  ==============  ==============
Figure                 5 ps reference  bench settings
=====================  ==============  ==============
errors in 127 bits     0               0
eye height             417.8 mV        410.9 mV
eye width              0.898 UI        0.897 UI
energy                 8.812 pJ/bit    8.800 pJ/bit
deserialiser latency   10.48 ns        10.52 ns
CPU time of the deck   1193 s          284 s
=====================  ==============  ==============

So the bench settings read the eye height about 2% low and the width within 0.002 UI, and we
hold them to 3% and 0.01 UI of a 5 ps run.

A whole ``lane_cable`` run at tt now takes 6.3 to 6.6 CPU minutes on a busy machine (ac 17 s,
taps 5 s, pulse 28 s, clock delay 15 s, lane deck 5.3 minutes), still above the 5 minutes. The
pulse run goes when the model builds its pulse from S21. The rest is the deserialiser's share of
every time step, which only a cheaper demux cell can remove.

Start-up run before the pattern
-------------------------------

Before the pattern started, the driver held the first bit's level, an endless run that PRBS7
never holds, and the comparison began at bit 4 while the eye skipped 12 bits. On a channel
outside the project's set, the first lone one after that run sat at -39 mV and counted as an
error while the eye over the pattern was 327 mV open. The driver now idles at zero differential
current until the first bit, and the pattern is led by a cyclic prefix, the last P bits of the
PRBS7 period, so the stream is periodic from its first bit. P is the shortest prefix of at least
12 bits after which the pulse tail sums to at most 5% of the main cursor (16 bits on the cable
at tt). The bench compares exactly the 127 bits that the eye covers, and takes the
deserialiser's latency from the same run: it tries every word alignment whose latency lies
within 8 ck0 periods and keeps the one with the fewest errors. Every figure of the lane (errors,
eye, energy, model eye) covers those same bits.

Model eye at ff_cold
--------------------

At ff_cold and 0.2 V common mode the transistor eye was 274 mV against the model's 379 mV, 38%
apart. The model had picked boost 3, which tied with boost 7 on the worst-case eye, and at
boost 3 the summer output reaches 495 mV for the worst pattern while the summer is linear to
about 360 mV. The ones then averaged 235 mV and the zeros -322 mV, and the linear pulse model
could not follow. The model now measures the summer's linear range on a dc sweep (the output at
which its incremental gain has fallen by 10%, 217 to 232 mV over corners) and takes only the
boost codes whose worst-case output stays inside it, breaking ties toward the higher boost.
Where no code fits, as on the cable (317 to 321 mV at boost 7) and on the flex, it takes the
code with the smallest excursion, which is boost 7. At ff_cold and 0.2 V the eyes are now
341 mV (transistors) and 395 mV (model), 16% apart. The summer still compresses the largest
patterns, which is listed under ``budget_summer_range``.
