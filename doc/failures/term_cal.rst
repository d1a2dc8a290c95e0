Termination calibration cell: design failures
=============================================

Every figure here is from the schematic, simulated with junction areas, in ad-hoc runs of the
cell with the bias cell and the front end beside it, or in the ``term_cal`` bench where named.

Replica current 8% short with L 0.5 um
--------------------------------------

The first mirror (10/0.5 um devices, eight output copies of one nbias unit) gave 370 uA at tt
instead of 400, because its output sits at 0.46 V from vdd against 0.62 V on the diode. The
replica's centre fell to 0.555 V at tt and 0.525 V at ss_hot, below the 0.6 V at which the front
end's gates are sized. With L 1 um and nine copies the centre reads 0.56 to 0.64 V over the
corners. Tracking barely moved (within 0.2% at code 16 either way), but the centre is where the
gates are meant to be compared.

The off current read 47 uA
--------------------------

An operating point with ``cal_en`` low gave 47 uA at tt. The cell was off, but the operating
point had left the SR latch at its metastable point (both outputs at 0.65 V), where it conducts
from vdd to ground. After any decision the latch sits at a rail, so the bench now reads the off
current in a transient, 150 ns after ``cal_en`` falls behind three decisions: 6 nA at tt.

StrongARM straight on the sense nodes
-------------------------------------

The first comparator was a StrongARM with a 8/0.5 um PMOS pair on the swap switches. At each
clock edge its gates jumped from 0.40 to 0.68 V, a common-mode kick that the switches'
resistance kept off the 1 pF sense capacitors only in part. Worse, the same decision at 2.3 mV
of input came out 1 with a 10 ps maximum time step and 0 with 0.5 ns. A preamplifier stage (gain
2 at first, 3.5 with a 16/0.25 um pair) took the kick off the inputs and made the nominal
answers agree at both steps.

Decision history through the SR latch
-------------------------------------

With the StrongARM's outputs driving a NOR latch directly, a decision 0.15% from the trip point
went either way depending on the state that the latch started in. The latch's input
capacitance on each StrongARM output changes with the latch's state, which unbalances the
regeneration. Equal inverters now take the StrongARM's outputs, and a NAND latch follows them.

A mismatch sample decided wrong in the sequence run
---------------------------------------------------

With one preamplifier stage (gain 3.5), sample 1 of the bench at ff_cold found a direct trip
point of 937.5 ohm in its 20 ps search, and then answered 1 in the sequence run at 939.8 ohm,
where it had to answer 0. The same deck at a 20 ps maximum step answered 0. In that sample the
preamplifier's 9 mV output offset was balanced against the latch's own offset, and at 0.5 ns
steps the integration error of the large common-mode swing at the clock edge turned into a
differential error of more than the 1.8 mV that the latch had to resolve. Three stages (gain 90 to
190) give the latch 18 mV or more for 0.1% of the termination, and every sequence decision since
has been right at 0.5 ns, in all five samples at tt and at ff_cold.

Tracking 8.2% off after the front end changed
---------------------------------------------

While the front end's trim legs were resized (fixed leg 4/1.48 um, leg 0 of 1/22.63 um with
16.4 um gates), the replica kept the old sizes, and the bench at ss_hot read a tracking of 8.2%
at the worst code. With the replica's sizes block updated it reads -0.12%. The sizes now live in
one block, and ``tests/test_term_cal_bench.py`` compares them with ``xschem/frontend.sch``.
