Termination: design failures
============================

Figures are from the termination bench (``doc/termination.rst``), on the schematic where the
front end was not yet drawn.

Comparator read one word early
------------------------------

The termination calibration drove ``cal_clk`` high for 4 words and low for 4 and took its
decision on the edge that ended the low half. ``rx_logic`` registers every output, so
``cal_clk`` reached the pin one word after the search raised it, and the decision fell 87.5 ns
after the rising edge at the pin instead of the 100 ns after which ``cal_out`` is valid. The logic
bench never saw it, because its model answers at the rising edge. The termination bench holds
``cal_out`` at X until one period after the edge, and with the old RTL the search picked up the
X and left trim unknown at the first decision (stand-in comparator at tt). The low half now lasts
one word longer, so a decision takes 13 words and both passes 1.64 us.

Return loss at ff_cold
----------------------

At ff_cold the calibration sets trim 9 (rppd at its lowest), so 22 of the 31 weighted trim
units are off and their transmission gates hang on the pads. The pad node reaches 1006 to
1019 fF per side at 1.28 GHz against the 750 fF budget, and the return loss is 13.93 dB at
-40 C and 14.00 dB at 105 C against 15 dB, worst at 0.6 V common mode and 1.28 GHz. At tt the
node is 838 to 856 fF and the return loss 15.41 to 15.57 dB. The termination itself is right
(99.43 to 99.58 ohm). These figures are from the schematic front end of commit 7e5f038.

The fix was in the front end (``doc/frontend.rst``): a trim span just over the rppd range,
shorter input pairs at the same W/L and smaller degeneration capacitors. ff_cold now calibrates
to code 5, the pad node is 666 to 667 fF per side and the return loss 16.67 to 16.71 dB (front
end extracted, clean-clone CI run at commit f73d824).
