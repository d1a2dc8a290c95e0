Bias: design failures
=====================

The bias cell turns the reference current into nbias, a 5/0.5 um NMOS unit as a diode at
50 uA, and pbias, a 10/0.5 um PMOS unit as a diode fed by a copy of the NMOS unit. Every tail
and DAC of the lane mirrors nbias. Only the front end's cascode bias uses pbias.

pbias high at fast corners
--------------------------

The NMOS copy (MN2) that feeds the PMOS diode had its drain at the PMOS diode's gate, 0.67 to
0.70 V at ff, while the reference diode sits at its Vgs, 0.38 to 0.42 V. At 0.5 um length that
gave MN2 +11.6% at ff_cold and +11.8% at ff with 105 C, against +5.9% at tt (MN2 over the
reference, schematic, ad hoc operating points outside CI).

The reference now climbs a 20/0.5 um device (MNY) onto the unit diode (MN1), and a copy of
MNY (MNX) cascodes MN2 from the same gate. At tt and ff MN2's drain then sits within 12 mV of
MN1's Vgs. At ss the PMOS diode's gate (0.51 V at 105 C, 0.49 V at -40 C) leaves MNX about
0.1 V in triode, and MN2's drain sits 33 and 49 mV below MN1's, so the cascode helps only where
the error was largest. The error is now -0.5% at tt, -1.3% at ss_hot, -0.2% at ff_cold, -2.3%
at ss with -40 C, and +0.1% and -0.2% at ff with 105 C and 1.26 or 1.14 V (operating points of
the bias cell alone on its schematic, outside CI).

The cascode costs headroom at the iref pin, which now sits at 0.66 to 0.95 V (0.95 V at ss
with -40 C and 1.14 V), so whatever supplies iref must work with 0.19 V across it. Its gate
needs no loop of its own, so there is no zero-current state to start from.
