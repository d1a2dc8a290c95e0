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
pulse run took 81 s and the lane run 17 minutes. With a 20 ps cap the pulse agrees with the
5 ps run within 0.5 mV at every point, the lane's eye height within 2.5 mV, and the error count
is the same, while the lane run takes about 6 minutes. A 40 ps cap saved only a further sixth,
because the error control already sets the step at the edges, so we kept 20 ps.

Start-up word counted as an error
---------------------------------

With the first compared word taken at a fixed 10 ns, the 5 ps run showed one error and the 20 ps
run none. The word at 12 ns still held decisions made before the first bit of the pattern
reached the slicers, during the deserialiser's start-up. The first compared word is now chosen
from the design's latency: the first ck160 edge later than the sampling of bit 4 plus the
deserialiser's 11 ns from a word's first sample to the edge that presents it.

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
