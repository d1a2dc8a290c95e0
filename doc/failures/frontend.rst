Front end: design failures
==========================

These are the things that did not work while the termination and input stage were being
designed, with their cause and the fix. Every figure comes from the schematic.

Input pair output conductance
-----------------------------

The first NMOS pair (72 um / 0.2 um, and before that 48 um / 0.18 um) lost about 30% of its gain
at 1.0 V common mode. Its drain sits at the 0.8 V output while its source is near 0.5 V, so it
runs with only 0.25 to 0.3 V across it, and at short length its output conductance (0.6 to
0.8 mS) was comparable with the 600 ohm load. We lengthened the pair to 0.3 um (100 um wide, to
keep it in moderate inversion), which brought the gain at 1.0 V back above 2 at ss_hot.

Fold sinks in triode
--------------------

At 0.2 V common mode the fold sinks carry about 1.1 mA, and with the cascode gate at its first
value the fold node sat near 0.3 V. The sinks were then in triode (0.19 V across them against
0.28 V needed), and their output conductance took about 30% of the PMOS pair's signal current.
We raised the cascode bias by 0.1 V (longer RB1) and made the sinks larger, so the fold node now
sits near 0.4 V.

Common-mode feedback out of range
---------------------------------

The first CMFB amplifier was a five-transistor OTA driving the sink gates. At 1.0 V common mode
the NMOS pair takes most of the load current and the sinks need only about 0.1 mA, so their gate
must go below 0.35 V. The OTA output cannot go below its tail node plus a saturation voltage,
and the output common mode ended 36 mV low. We changed to a symmetric OTA whose output is pulled
down by an NMOS mirror, which reaches below 0.3 V.

Next, at ss_hot the CMFB input pair was squeezed into triode (60 to 90 mV across it) because
its PMOS mirror loads were long (8 um / 1 um) and needed 0.79 V of gate drive, and the output
common mode was 68 mV high at 0.2 V input common mode. Shorter, wider loads (20 um / 0.6 um)
fixed it. The output common mode is now within 0.75 to 0.85 V at every corner from 0.2 to
1.0 V input common mode.

Offset from the length mismatch of short devices
------------------------------------------------

With the PMOS pair at 96 um / 0.13 um the offset at 0.2 V common mode came out at 2.9 mV sigma
for input stage and CTLE together, with the PMOS pair alone giving 1.9 mV. The kit draws an
absolute length error of 2 nm sigma for each device, which is 1.5% of current at 0.13 um and
far more than the threshold term for that area. The PMOS pair is now 128 um / 0.18 um. The fold
sink degeneration resistors (4 um / 1.6 um) and the loads (2 um / 4.35 um) were the next
contributors, at 1.2 mV each, and both were made four times larger in area at the same value.

Termination gates at 11% of their leg
-------------------------------------

The gates were first sized from a single transmission-gate run at 0.6 V common mode. In the
cell the gate took up to 11.2% of its leg at ss, -40 C and 1.14 V, with the worst point a
little away from 0.6 V. We widened every gate by 25%, and the worst share over 0.2 to 1.0 V is
now 9.2%. Tying each PMOS body to its own leg node (its own well) halves the gate resistance
near 0.6 V and so also halves the width needed.

Bandwidth into the CTLE
-----------------------

The output pole is set by the 600 ohm loads and the CTLE's input capacitance (about 220 fF per
side at 1.28 GHz with its 80 um / 0.2 um pair). Without help the front end reached only 1.0 to
1.2 GHz, so we added a capacitor across each degeneration resistor, which places a zero near the
output pole. With the CTLE as instantiated the bandwidth is now 1.45 to 1.73 GHz at tt and 1.26
to 1.58 GHz at ss_hot, lowest near 0.6 V common mode. An intermediate CTLE with about 455 fF per
side brought the front end down to 0.9 GHz, so the CTLE's input capacitance has to stay near its
present value. The ss_hot shortfall is still open.

Input capacitance
-----------------

The front end presents 580 to 715 fF per side at 1.28 GHz at tt with code 16, and up to about
910 fF at ff_cold with code 9, before the 130 fF of pad and ESD. About 320 to 410 fF come from
the input pairs, which are sized for offset, 60 to 100 fF from the degeneration capacitors, and
200 to 480 fF from the off trim legs, whose gates are sized by the 10% rule at ss and -40 C.
This is well over the 150 fF budget and is still open.

A false dc solution after the transient
---------------------------------------

In three of thirty mismatch samples the bench's common-mode gain sweep, run after the
transient, converged to a solution that drew 1.3 A from the pad supply, and the printed gains
were wrong while every other figure was right. A fresh operating point gave the proper
solution. Every dc analysis now runs before the transient.

Bench run time
--------------

The first bench took 17 CPU seconds. Each dc analysis costs about a second for its own
operating point, so the separate offset, compression and gain sweeps were merged into one sweep
at the bench common mode and two sweeps over common mode. The transient's largest step
went from 25 ps to 50 ps (the opening moved by less than 0.01 mV) and the phase search from 25
to 50 ps steps. A run now takes 9 to 11 CPU seconds.
