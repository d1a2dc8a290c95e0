Deskew line: failures met
=========================

A tapped line lost edges
------------------------

The first line was nine cross-coupled cells with a tap after each, transmission-gate trees that
picked an even and an odd tap, and an interpolator of tristate units whose weight followed the
low bits of a Gray code. The code was latched on a pulse after each rise of dck_p. Held still,
its codes gave rising delays at tt, but stepping the code lost ck0 edges (six in 256 steps) and
left steps from -229 to +258 ps. Earlier versions of it starved the interpolator's inputs (the
even input swung 0.27 to 0.59 V), stuck a DCVSL select tree at ff_cold and ss_hot, and gave
steps of -83 to +126 ps with source-switched legs whose shared nodes held charge. The tapped
line was dropped for the varactor line, which has no select path at all.

A carry shortened a clock pulse
-------------------------------

The varactor line's first code filters matched every bit's time constant at about 0.35 ns. In a
carry such as 63 to 64, 63 units leave the odd stages while 64 arrive on the even ones, and a
varactor leaves its inverted state faster than it enters it, so the delay dipped and a pulse of
dck_n fell to 39.4% of the period (tt, the code stepped every 0.53 periods). Tripling the
resistors did not help (39.2% to 40.7%), because the dip keeps its depth. Each bit now turns on
through its own NMOS pull-down, about three times faster than it turns off through the resistor,
so the new bits lead and the delay bumps up. A pull-down 0.35 of the first size (bit 6 at
0.88 um) gave the widest narrowest pulse, 43.5% at ss_hot, 43.8% at tt and 44.6% at ff_cold
(the full-size pull-downs gave 40.4%, half of them 43.0%, a quarter 42.5%).

The delay table held too short
------------------------------

With every code held three periods, codes 64 and 96 read up to 50 ps short, because the line
takes up to 5.1 ns to pass an edge at ss_hot and the filters must settle before the edge enters.
An edge now counts for a code only when the code stood still from 10.5 ns before it (7.5 ns in
the model's run, which turns bits on but once off) until ck180 has followed it.

Blamed for the lane's start at ss, -40 C
----------------------------------------

When the varactor line came, the whole lane's operating point stopped converging at ss, -40 C
and 1.14 V, and it converged again with the line replaced by two inverters a side. The line was
not the cause. Its rails are driven complementary from the clock sources at every stage, so its
own operating point is unique. Source stepping fails at ss, -40 C on the equaliser alone, and
on the whole lane whether it got through depended on the netlist's node order, with the
slicers, the SR latches and the deserialiser's TSPC nodes standing still
(``doc/failures/clocks.rst``). The tap 1 loop bench now takes its operating point from a
power-up transient and converges with this cell unchanged.

Skew in mismatch, not met
-------------------------

The skew row of five mismatch samples at tt is missed. The rising edges of ck_p and ck_n cross
every stage through different devices, so trip-point mismatch becomes skew, more so as the
varactors slow the edges at high codes (sample 2 read 40 ps at code 63 and 34 ps at code 127
at dck_p and dck_n, before clk_buf). The attempts, each on the same five seeds:

1. Keepers of 0.15 um, as designed: 4.6 to 41.3 ps (sigma 13 ps).
2. Keepers of 0.4 um, to hold the rails together harder: 6.6 to 34.8 ps, and 0.6 um: 9.8 to
   36.7 ps. The keepers set where the two rails cross, not when each stage's trip point is
   reached, so they cannot help much.
3. Line inverters at twice the width and twice the length (1.2/2.4 um at 0.26 um), which halves
   the trip-point mismatch: 5.5 to 23.4 ps, but the extra gate load cut the range at ff_cold to
   1.62 UI and made a step at ff_cold negative (-2.7 ps). At four times each (2.4/4.8 um at
   0.52 um) the skew grew to 141 ps, because the slower edges outweigh the smaller mismatch.

The cell keeps the first sizes, which meet every row without mismatch. A line with larger
devices and its varactors rescaled to restore the range, or a duty-cycle corrector behind it,
is what the row needs.
