Channel failures
================

Ladder with the per-metre values scaled down
--------------------------------------------

The first cable ladder took each section's R, skin branches and dielectric branches straight
from the per-metre model and took the delay out by scaling L and C down by the same factor.
It gave 10.5 dB at 640 MHz instead of 15 dB. Once a section is electrically short, a lumped
series resistance loses 1/(1 + R/2Z0) instead of exp(-R/2Z0), and the sections no longer look
like 50 ohm at low frequency. We now balance every section: its shunt arm is the dual of its
series arm (Y = Z/Z0^2), so it stays at 50 ohm and the loss is split evenly between the skin
branches and their duals to vss.

Free fit drifted to a mismatched ladder
---------------------------------------

A least-squares fit of every section value to the model's S21 matched the pulse to 1.3%, but
it settled on 0.32 nH and 0.85 pF a section, a 19 ohm ladder that would have reflected
against the receiver's termination. The fit now keeps the balanced structure and moves only
the skin branch resistances, so the match is built in.

Acausal dielectric
------------------

With a constant C and G proportional to f, the flex pulse had a precursor of 1.5% of the main
cursor one UI early and its peak came 41 ps before the edge it belongs to. Constant tan(delta)
requires C to fall slowly with frequency (Kramers-Kronig). The model now uses the
constant-loss-angle admittance, and the precursor is below 0.1%.

L-sections reflected
--------------------

Six L-sections (series arm, then shunt arm) for the cable gave S11 of -20 dB at 640 MHz,
because the chain is terminated in 50 ohm at its shunt end and not in its image impedance.
Symmetric T-sections, with half a series arm at each end, bring it to -42 dB at the same cost.

One connector capacitance gives no echo
---------------------------------------

A single shunt capacitance in a line that is matched at both ends reflects only towards the
source, where the wave is absorbed, so the receiver saw a 25 ps low-pass and no echo. An echo
needs a second reflector. The flex therefore also carries the capacitance of its landing on
the receiver board, 0.10 m after the connector, and the echo is the double bounce between
them. Note that it stays small (1.5% to 3% of the main cursor, about 60 ps wide), because it
is the product of two small reflections.

ngspice ignored a broken card
-----------------------------

An unreadable card in a ladder file is skipped by ngspice with only a warning, and the run
still exits with status 0 and writes its output. The runner in ``hipvue.channel`` now fails
on any error or ignored-card message in the ngspice output.
