Slicer and reference DACs: design failures
==========================================

Every figure here is from the schematic, simulated with junction areas.

Clock to q 325 ps at ss_hot with a NAND SR latch
------------------------------------------------

The first StrongARM (4u input pair, 2u latch devices) drove a NAND SR latch from its outputs
and took 325 ps from clock to q for a 10 mV input at ss_hot. The outputs fall together to about
0.55 V and then regenerate slowly, because at 1.14 V the latch inverters sit with
Vgs + Vsg close to the sum of the thresholds. The NAND then followed the slowly falling output
and fought its own pull-down stack. We scaled the whole core up two times, so the fixed load of
the output stage counts less, and replaced the NAND latch with a driven SR latch: q is pulled up
by a PMOS gated straight from the StrongARM output and pulled down by an NMOS from the other
side's inverter, with a weak keeper holding the state through reset. With 10u pair devices
that gives 222 ps.

Skipping the X node reset left memory
--------------------------------------

Leaving the input pair drains to be charged through the latch NMOS saves about 10 ps. Without
more, a 10 mV decision that followed the opposite decision came out wrong at ss_hot in some
sizings, most likely because the drains were still unequal at the next evaluation. An equalising
switch between them fixed the pattern, but at ss_hot the outputs still started each evaluation
about 3 mV apart: the drains charge through the latch NMOS all through reset, and that current
drops across the output reset devices. The drains are reset to vdd again, by small 0.5u devices
that cost only about 6 ps.

Threshold gain 1.45 with quiet references
-----------------------------------------

With the references on the decoupled DAC and the signal through a 1 kohm source, a 100 mV
threshold tripped at 145 mV. At each evaluation the falling X nodes kick the signal gates down
through the source resistance, while the reference gates stay put, so the signal pair loses gm
against the reference pair. Each slicer now feeds its reference pair through a copy of the
summer output (1 kohm of the same rppd and 30 fF), so both pairs are kicked alike. The threshold
gain at tt came back to 0.98. It still depends on how well the copy matches the real summer node.

Threshold gain 0.80 at ss_hot from the reference common mode
------------------------------------------------------------

The DAC outputs sit at 0.708 of vdd, which is 808 mV at ss_hot, while the bench drives the
signal at 850 mV. The reference pair then runs at lower overdrive than the signal pair, and the
effective threshold falls to 0.80 of refp - refn. This is not fixed: it is a gain error that the
adaptation absorbs, and the summer output common mode at each corner decides its size in the lane.

Decision history shifts the threshold by about 2.5 mV
-----------------------------------------------------

A ramp up and down across the threshold flips about 5 mV apart, in the direction that favours a
change of decision (tt, every mismatch sample). The q pull-up PMOS hangs its gate on the
StrongARM output, and its gate capacitance depends on whether q already sits at vdd, so the
side that won last time is loaded more. A 1.5u PMOS capacitor on each output, with its channel
on the opposite SR output, cancelled it to within 1 mV but cost 15 ps at ss_hot. It is left out
for now: the shift repeats the slicer's own previous decision, which is two UI back, so the
tap 2 weight of the data slicer absorbs it.

dtrim did not cover the data-to-error offset in every part
----------------------------------------------------------

The slicer's offset is about 12 mV sigma (10 mismatch samples at tt, slicer bench), and the
data slicer's offset against its error slicer is 12.3 mV sigma, with differences of -19 to
+26.5 mV in those samples. dtrim reached plus or minus 30 mV (27.9 mV at ss_hot), about 2.3
sigma. Cutting the offset to a quarter of that would take about 16 times the input pair's area,
which the summer's tap 1 settling and this slicer's clock to q cannot pay for, so the dtrim
divider taps are now 39 mV apart instead of 16 mV. dtrim steps 4.8 mV at tt and reaches 71.6 mV
at tt, 67.7 mV at ss_hot and 75.5 mV at ff_cold, which covers 5.5 sigma at ss_hot. The
residual after trim is half a step, 2.4 mV at most.

The threshold DAC fell short of 317 mV at ss_hot
------------------------------------------------

Both ladders are attenuated towards a common mode that follows vdd, so full scale scales with
vdd and was 300 mV at ss_hot (316 mV at tt). The attenuators (RpU, RpD, RnU, RnD) now pass
6.6% more of the ladder, so full scale is 320 mV at ss_hot, 337 mV at tt and 354 mV at ff_cold,
and the step is 2.52, 2.65 and 2.79 mV. The zero code stays within 0.6 mV of zero.

The offset search and the clock to q run
----------------------------------------

The slicer bench first measured its threshold with a 40-clock ramp at a 1 ps step, which cost
3.3 CPU minutes at tt alone. Offsets and the threshold trip are now found by bisection, eight
single evaluations from rest, and the timing run is 9 ns long. At mismatch samples a fixed 10
mV input often sat inside the slicer's own offset and never switched, so the timing run now
centres the data on the decision point that the search found, as dtrim would. Each evaluation
starts the SR latch from its operating point, so the decision history above adds a fixed part
of up to 3 mV to each offset figure (2.75 mV for the error slicer at tt without mismatch).

ngspice stopped at the end of the timing run
--------------------------------------------

A transient to 8.6 ns or 8.7 ns ended with "Timestep too small" at its stop time, on the dtrim
supply's branch. 9 ns runs through, so the timing run stops there.
