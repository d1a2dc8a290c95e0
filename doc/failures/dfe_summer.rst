DFE summer failures
===================

Output common mode too low without a bleed
------------------------------------------

The first summer ran every current through the 1 kohm loads: 500 uA of main pair, 155 uA for
each tap and 40 uA of offset. The output sat at 0.81 V at tt, which puts ss_hot near 0.75 V. The
main pair needs its tail times the load near 0.7 V to stay linear to about 370 mV, and the
taps and offset add 0.35 V more, so the loads cannot carry it all and still sit 0.35 V below
vdd. A PMOS bleed (four 11.5 um devices on a local pbias-unit diode, 230 uA a side) now
feeds each output, and the output is at 0.87 V at tt, 0.81 V at ss_hot and 0.92 V at ff_cold.

Tap full scale fell short because the tap tail ran out of headroom
--------------------------------------------------------------------

With 2 um tap, sign and dump devices, 155 uA needed about 0.8 V of Vgs. The tap tail fell to
0.27 V, the DAC legs to 0.18 V, and the DAC units went into triode, so full scale came out
at 135 mV. The tap pairs are now 4 um, the sign switches 8 um, the bit switches scale with the
bit weight, and the dump pair is 6 um. The DAC legs stay above 0.29 V at ss_hot.

The remaining droop is about 12%: the first LSB is 5.6 mV and the mean step over full scale is
5.0 mV at tt. The tap tail falls as the code rises, and the 0.5 um DAC units have a finite
output resistance. We left it, because sign-sign LMS only needs a monotonic code.

Squelch leaked through the degeneration resistor
------------------------------------------------

Squelch devices from each source node to that side's output took most of the tail current,
but the input still moved the source nodes, and the current through the degeneration resistor
reached the outputs. Squelch gain was 0.10. The resistor is now split by a switch that opens in
squelch, so each half carries only its own tail and the input pair's share no longer matters.

What is left comes from the tails' output resistance. It needs squelch devices wide enough to
hold the source nodes, and those raise the tails' drain voltage and draw 20 to 35 uA more a
side, which moved the output common mode down by as much as 35 mV. A switched PMOS bleed of
40 uA a side is added in squelch to cancel it. Squelch gain is now 0.6% at ss_hot and the
common mode moves by less than 10 mV at an input common mode of 0.85 V. At ss_hot with a
0.95 V input it is still 2% and 18 mV, because the input pair then competes with the squelch
devices.

Two labels on one point stop the netlist
----------------------------------------

xschem wrote no netlist and exited with status 10 when an inverter was placed where the labels
of a tap device already sat, because two differently named lab_pin labels met on one point. The
schematic is placed on a grid, and every pin point now carries a single net.
