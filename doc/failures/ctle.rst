CTLE design failures
====================

Degeneration legs in reverse order
----------------------------------

The first netlist gave boost steps of 1.0, 0.2 and 0.2 dB at the low codes and 5 dB from code 6
to code 7. The leg values had been listed from the largest resistor down, so the leg that switches
in first below code 7 was the smallest resistor. Leg j must carry the conductance difference
between codes j-1 and j, and the legs are now listed by the code below which they switch on.

Fixed Cs switched in for the high codes only
--------------------------------------------

With 2 pF fixed and 1 pF added by ``boost2``, codes 1 to 3 reached only 1.76 of gain at 640 MHz
against 2.07 for codes 4 to 7, and the steps were uneven. At low codes Rs is small, so a small Cs
puts the zero 1/(Rs Cs) near 640 MHz and the stage never reaches its high-frequency gain there.
The fix was the opposite switching: 3 pF is fixed and 1.5 pF more is switched in below code 4,
which holds the 640 MHz gain within 2.1 to 2.25 at every code (schematic, tt).

Operating-point figures lost after the ac sweep
-----------------------------------------------

The testbench printed empty values for the output common mode and the supply current, because
the vectors of the ``op`` plot are out of reach once ``ac`` opens its own plot. The bench now
prints them straight after ``op`` and carries the output offset to the ac part in a string
variable.

Tail mismatch at boost 7
------------------------

With the tails built straight from 30 bias units a side, the input-referred offset at boost 7 was
3.5 to 3.7 mV sigma (40 samples, tt), against 2.1 mV at boost 0. A run with mismatch on the
tails alone gave 2.7 mV. The tail current difference flows through Rs/2 + 1/gm, which at code 7
is about 3.2/gm, and the unit's 2.5 um² of gate area leaves 0.45 mV of threshold sigma per side.
A wider pair raised the peaking along with gm, so the offset stayed, and the width needed for a
useful gain in gm/Id would have doubled the input capacitance. The tails are now 10/1 um devices, the unit's W/L at four times its area, biased
from a local mirror (two bias units into a PMOS mirror and a 10/1 um diode). The tail share fell
to 1.3 mV and the total to about 2.6 mV. A 10/1 um device cannot simply sit on ``nbias``: it
carries 1.6 to 1.8 times the unit's current over the corners, hence the mirror.

Splitting the pair into four 20 um instances cut the modelled offset by another 0.3 mV, because
the kit draws one length error per instance whatever its width. In the model it also added 28 fF
to each input, so the pair stays one 8-finger device.

Cascode on the pair
-------------------

A cascode was tried to cut the Miller part of the input capacitance. With its gate 0.25 V below
vdd, the pair dropped into triode (gain at boost 0 fell from 2.7 to 1.6), because the pair source
sits near 0.27 V, the cascode's own Vgs is about 0.6 V with body effect, and the output common
mode must stay near 0.85 V. There is no room for it at 1.14 V, and it was removed.

Tail out of saturation at ss_hot
--------------------------------

The CTLE's input common mode is the front end's output, 0.75 to 0.77 V at ss_hot, and with the
pair's Vgs the tails sat at 0.23 to 0.245 V against a Vdsat of 0.227 V, a margin of 4 to
18 mV that went to -4 mV at 105 C with a 1.0 V host. The tails and their diode are now 20/1 um
devices (twice the unit's W/L, eight times its area) at the same 13.5 ratio, which brings Vdsat
to 0.19 V and the margin at ss_hot to 38 to 68 mV (frontend bench, schematic, -40 and 105 C,
0.2 to 1.0 V). Peaking at boost 7 stays at 9.7 to 9.9 dB (ctle bench at the three corners,
against 9.8 to 10.1 dB before).

Tail current off its ratio
--------------------------

The tails should carry 27 times the reference current. They carried +4.6% at tt, -0.8% at
ss_hot and +12.3% at ff_cold (``tail_error_pct`` of the ctle bench, input at 0.80 V). Nearly
all of it came from the two nbias units (MBR) that feed the local PMOS mirror. They are copies
of the 5/0.5 um unit, whose drain sat at the PMOS diode's gate (0.52 to 0.69 V) while the bias
cell's own diode sits at its Vgs (about 0.42 V), and at 0.5 um the unit's current rises by
about 8% for each 0.1 V of drain voltage.

A resistor that dropped MBR's drain by 0.19 V gave -7.6% at ss_hot and +5.0% at ff_cold, and a
narrower PMOS diode that lowered the same drain gave -11.9% and +1.8%. Both only shifted a
spread of 12 to 13%, because the PMOS diode's gate follows vdd and the reference diode does
not. MBR's drain now sits under an NMOS cascode (MX) whose gate is a unit diode (MZ) plus a
diode at MX's current density (MY), so the drain stays at a unit's Vgs at every corner. The
stack's current comes from a copy of the PMOS diode (MPY), which closes a loop with a
zero-current state, so a supply ramp from zero was run at tt and at ss with -40 C, and the
tails came up both times. A resistor in place of MPY avoids the loop but gave -5.0% and +6.9%. The
PMOS mirror was made four times wider to leave MX room at ss_hot. The error is now -0.2% at
tt, -2.2% at ss_hot and +3.0% at ff_cold. At the crossed temperatures of the frontend bench
(ss at -40 C, ff at 105 C) the tails sit 0.2 to 0.3 V below their diode's drain, which is
worth -12% and +10% (operating points of the schematic outside the benches), and this is
still open.

The accurate current moved the output common mode at ff_cold from 0.932 to 0.953 V, past the
0.95 V that the summer takes, so the loads went from 235 to 240 ohm. The output common mode was
then 0.805 V at ss_hot, 0.877 V at tt and 0.947 V at ff_cold (ctle bench), which filled the
summer's window of 0.80 to 0.95 V within 3 to 5 mV. The first lane kept 14 to 18 mV only
because its ff_cold tail current was 12% high. Both points are mended below.

Boost law that kept the high-frequency gain
-------------------------------------------

Boost used to set the degeneration resistor, with 3 pF across it. Every code then had about
2.2 of gain at 640 MHz and the low codes only added DC gain, so a flat channel saw the full
high-frequency gain whatever the code. On the 4 dB flex the worst-case summer output was 888 to
974 mV against a linear range of 245 to 305 mV, the main cursor sat above the threshold DAC's
full scale, thr pinned at code 127 and the flex never locked (model bench at tt, ss_hot and
ff_cold, 0.6 V). The 15 dB cable was 306 to 402 mV worst case at every code, also outside.

Rs is now a fixed 514 ohm and boost switches the degeneration capacitance, so code 0 is flat
at the DC gain and code 7 peaks by about 10 dB near 640 MHz. A 1 kohm resistor across the
outputs (RSH) cuts the gain by 1.46 at every frequency without moving the common mode or the
input-referred offset. Boost 7 now gives 0.50 DC and 1.54 at 640 MHz at tt, against 0.73 and
2.26 before (ctle bench, schematic). The gain was cut in the CTLE and not in the front end
because a front-end cut would raise the CTLE's share of the input-referred offset.

With this law the model takes boost 7 for the 15 dB cable and boost 0 or 1 for the flex.
At 0.6 V common mode the cable's worst-case summer output is 239, 226 and 274 mV against
linear ranges of 287, 318 and 304 mV at tt, ss_hot and ff_cold, the flex's is 227, 295 and
261 mV, and the flex locks with thr at code 57 to 69 (``signoff sim signoff/lane.toml model``
at each corner, schematic). The cable's main cursor at ss_hot is 162 mV. At 0.2 and 1.0 V the
cable's worst case is 217 to 243 mV and the flex's 230 to 301 mV, each inside its corner's
range (the model bench's block measurements and code choice at those common modes, run from
a script outside CI).

Binary Cs legs
--------------

Three binary legs of 0.43, 0.86 and 1.71 pF gave steps of 3.1, 2.5, 1.7, 1.0, 0.7, 0.4 and
0.3 dB at 640 MHz (kit devices, ad hoc ac runs at tt outside CI). The gain at 640 MHz
saturates as Cs grows, so equal steps in dB need a Cs that grows faster than the code, which a
binary sum cannot follow (code 3 is always code 1 plus code 2). The legs are now
thermometer-coded, seven legs from 0.18 to 0.89 pF, leg j on from code j up, and the steps are
1.28 to 1.34 dB at tt (ctle bench). The old decoder already gave en_j = code below j, so an
inverter after each output gives on_j.

Each leg is two halves, one from sp with its switch to sn and one from sn with its switch to
sp, so both sources see the same load. The switches' Ron is 0.053 of the half leg's reactance
at 640 MHz at ss_hot (0.038 at tt).

Tail current at the crossed temperatures
----------------------------------------

The tails sit at the pair's source (0.21 to 0.35 V over the corners) while their diode sat at
its own Vgs (0.26 to 0.41 V). At ss with -40 C that is 0.18 V lower, at ff with 105 C 0.08 V
higher, and the tails in weak inversion were -10.0% and +8.5% off their ratio to the
reference (schematic, input at 0.80 V, operating points outside the benches). The diode (MND)
now has its drain set by a replica of the input pair (MNC, 12/0.2 um at the diode's current
density) whose gate is the input common mode, taken through two 30 kohm resistors.

A replica alone left MNC in triode at ff, 105 C, because the tails' gate (0.26 V) is below
their drain (0.35 V) there. A 23 um rppd (RG) between MNC's drain and the tails' gate, with a
half unit (MNB) pulling the gate side down, lifts MNC's drain. MNB sits with its drain at the
tails' gate and carries 19 to 23 uA, not the 25 uA of a half unit on a diode, and RG drops
0.23 to 0.26 V over the corners. That is still not enough for MNC at ff and 105 C, where it is
54 mV in triode at 1.26 V and 64 mV at 1.14 V (0.80 V input, 95 to 105 mV at 0.85 V). It does
not cost the ratio, because MND's drain still sits 15 to 26 mV above the tails' drain at every
corner, so RG stays at 23 um. We tried 30 um. It gave MNC only 7 mV at ff_cold and 105 C and
left it 5 mV in triode at ff_hot_low (48 mV at 0.85 V input), while the higher top took current
from RV. The tails fell by about 5%, and the output common mode at ff_cold and -40 C rose from
0.925 to 0.941 V, close to the 0.95 V of ``ctle_output_cm``. The tails carry 13.5 times their
diode's current within -1.6% to -0.3% at tt, ss_hot and ff_cold at -40 and 105 C, and within
-1.6% to -0.9% at the four crossings (``ctle_tail_ratio`` of the frontend bench). The other
figures here come from operating points of the bias cell and the CTLE at boost 7 with both
summers as load, schematic, outside CI.

Output common mode following the supply
----------------------------------------

With resistive loads the output common mode follows vdd one for one, so the supply range
alone (120 mV) nearly fills the summer's 150 mV window. Part of the tail current now comes
from a resistor to vdd (RV, 40 uA of the diode's 95 uA at tt, 30 to 53 uA over the corners)
and the rest from the reference through a 3/4 PMOS mirror. RV and the loads are both rppd, so
that share scales the load drop with vdd and not with the resistor corner. The output common
mode moves by about 0.76 of a supply step (0.831 and 0.921 V at 1.14 and 1.26 V, tt, 27 C,
the input common mode following the front end's 0.66 of vdd), and reads 0.825 V at ss_hot,
0.876 V at tt and 0.925 V at ff_cold (ctle bench), 25 mV inside the window at both ends. Behind the front end (``ctle_output_cm`` of
the frontend bench) it is 0.826 to 0.924 V over the three corners at -40 and 105 C, and 0.819
to 0.895 V at the four crossings. The tail current is no longer a fixed ratio of
the reference and runs from 1.11 mA (ss_hot) to 1.48 mA (ff_cold) a side.

Start-up of the cascode loop
----------------------------

MBR's cascode gate comes from a copy of the PMOS diode (MPY), which has a state with no current.
A supply and reference ramp from zero (1 us and 10 ns) was run on the bias cell and the CTLE,
inputs at two thirds of the supply, at tt, at ss with -40 C and 1.14 V and at ff with 105 C and
1.26 V. The tails came up to 1.27, 1.08 and 1.50 mA every time (schematic, ad hoc runs outside
CI), so no start-up device was added.
