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
