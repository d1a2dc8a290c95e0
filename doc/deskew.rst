Deskew line
===========

``deskew`` (``xschem/deskew.sch``) delays the forwarded 640 MHz clock by one of 128 phase steps
before ``clk_buf``, so the logic can move the sampling instant across the eye. Both clock phases
run through one line of cross-coupled stages, and the code sets how much varactor load hangs on
the line's nodes. There is no multiplexer in the clock path, so a code change can only move the
edges, never cut one.

Ports
-----

=================== ========= ===============================================================
Port                Direction Meaning
=================== ========= ===============================================================
ck_p, ck_n          in        forwarded clock from the pads
phase0 .. phase6    in        phase step n = 0..127, binary; the delay rises with n
dck_p, dck_n        out       delayed clock to ``clk_buf``
vdd, vss            supply
=================== ========= ===============================================================

Design
------

**Line.** Sixteen stages, each of two inverters of 0.6/1.2 um. Node p(k) is driven from n(k-1)
and n(k) from p(k-1), and a weak cross-coupled pair at every stage holds p(k) and n(k)
complementary. The rising edge of ck_p and the rising edge of ck_n therefore travel the same
stages, so ck0 and ck180 share one delay. Two input inverters of the same size give the first
stage a line edge, and two output inverters of 1/2 um drive clk_buf and 12 fF of wire.

**Varactors.** Every node carries NMOS varactors of 1 um length whose gate is the node and whose
source and drain are a control net ``ctl``. With ctl low the channel inverts as the node rises,
which loads the node and adds delay; with ctl high it stays off. The 127 varactor units (0.9 um
wide each) are shared out in binary: bit 6 puts four units on both nodes of the eight even
stages, bit 5 two units and bit 4 one unit on the eight odd stages, and bits 3 to 0 one unit (or
half a unit for bit 0) on a few odd stages. No node carries more than four units, which keeps
its edge within half a period at ss_hot. Bit 6 is trimmed 1% below its nominal width and bit 5
0.5% above it, so the steps into them land near one step at every corner.

**Code filters.** Each code bit drives its ctl net through an inverter and a resistor, with a
MIM capacitor on the small bits. The resistor falls as the bit's varactor load rises (2.1 kohm
for bit 6 to 10.8 kohm for bit 3), so every bit turns off with about 1 ns. A bit turns on
through its own NMOS pull-down about three times faster. A carry (63 to 64, say) swaps 64 units
between the even and the odd stages, and if the old bits left before the new ones arrived the
delay would dip for a nanosecond and shorten a clock pulse. With the new bits leading, the delay
bumps up instead and the clock stretches. The filters also spread each change over several
periods, so a step moves the edges by a fraction of a step a period.

**Why not a tapped line.** A tapped line with a multiplexer and an interpolator was tried first
(``doc/failures/deskew.rst``). It needed retiming flops and a decoder to keep the multiplexer
from cutting an edge, and it lost edges while the code stepped. The varactor line has no select
path at all, so its code needs no retiming and can be plain binary.

The cell holds 232 devices (16 stages of 8 transistors, 64 varactors, 4 input and output
inverters, 7 code inverters, 7 pull-downs, 7 resistors and 4 capacitors), against the 150 first
planned. It draws about 1.0 to 1.1 mA at tt, depending on the code.

Results
-------

Schematic with estimated wire loads, from the deskew benches in the signoff run of the
clean-clone CI run of commit 7892d93 (the glitch row at tt from a run while the cell was
designed, since the row runs at ss_hot and ff_cold only). ``deskew`` holds the codes
0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64 and 127, each for nine periods, and reads the delay from
the clock source to ck0, the skew and the duty cycle at each. ``deskew_skew`` holds 0, 63, 64 and
127. ``deskew_glitch`` steps the code from 0 to 127 and back every 0.53 periods, so that its
changes fall at every phase of the clock.

================================ ============ ========= ========= =========
Figure                           Limit        tt        ss_hot    ff_cold
================================ ============ ========= ========= =========
delay at step 0                               1.47 ns   2.09 ns   1.06 ns
range (step 127 less step 0)     >= 2 UI      2.90 UI   3.81 UI   2.21 UI
largest step                     <= 49 ps     17.9 ps   28.0 ps   14.0 ps
smallest step                    >= 0.5 ps    14.5 ps   19.6 ps   7.2 ps
skew, ck180 less ck0 less T/2    <= 10 ps     0.00 ps   0.33 ps   0.00 ps
duty cycle of ck0                47 to 53%    49.6-49.9 49.3-49.8 49.7-50.0
lost or added edges, runts       0            0         0         0
================================ ============ ========= ========= =========

The largest and smallest steps are read at each bit alone and at the step into every bit, where a
binary line is least even. Every other step is a sum of the same bit weights, but the bits do not
add exactly: code 127 reads 16 to 77 ps more than the seven bits measured alone, because the
units on a node do not load it linearly and bit 6 on the even stages slows the edges that the
odd stages' bits load. The weights of single bits would therefore misplace codes by tens of ps,
so the model reads every sixteenth code off the line (0, 16, 32 and so on to 112, and 127) and
joins them by straight lines (``hipvue/deskew.py``, ``measure_delays``). Within sixteen codes the
line is even to a few ps, and the table's steps run from 12.5 to 14.9 ps at ff_cold, 16.6 to
19.5 ps at tt and 22.2 to 24.6 ps at ss_hot. The run takes about 40 CPU seconds at each lane and
model run.

Skew in mismatch
----------------

The skew between ck0 and ck180 is met without mismatch, but not in every mismatch sample.
``deskew_skew`` at tt with five fixed seeds read 4.6 to 41.3 ps (sigma 13 ps) against 10 ps. The
rising edge of ck_p and the rising edge of ck_n cross each stage through different devices (the
PMOS of one rail and the NMOS of the other, then the reverse), so each inverter's trip-point
mismatch turns into a time offset that grows as the varactors slow the edges. Three attempts are
recorded in ``doc/failures/deskew.rst``. The row stands in ``signoff/pending`` with its best
figure.
