Lane logic: design failures
===========================

Every figure here is from the logic bench (RTL on Icarus with the lane model in the loop, case
files at tt).

Register writes lost in the word clock's reset
----------------------------------------------

The first bench wrote the time-out register on the first word clock after reset release. The
static-line and pinned-threshold cases then ran to 90 us without a time-out at 80 us, because
the write came while the ck80 synchroniser still held its domain in reset (it releases two word
clocks after ck160's). The bench now waits 8 word clocks before its first access, and the
document gives the window (8 to 160 word clocks, or under CONTROL.hold) for registers that shape
bring-up.

Errors counted after the lane stopped
-------------------------------------

The cable case locked but reported 2 errored words in lock. The bench had stopped driving the
lane before it read ERRORS, and the few words of a held input are a static line, which the
checker rightly flags. Status and error count are now read while the lane still runs.

Flex main cursor beyond the threshold DAC
-----------------------------------------

A flex case with a 330 mV main cursor would pin thr at 127 (317.5 mV), which blocks lock by
design. The flex case file therefore takes 290 mV, the flex at its own CTLE code, which keeps its
main cursor inside the DAC. The 400 mV case (thr_pinned) keeps the pinned behaviour under test.

The flex case file at another CTLE code
---------------------------------------

The flex case (``tests/cases/model_tt_flex.json``) still held the cursors of CTLE code 0, from
a model bench run on an earlier CTLE, while the model bench took code 3 for the flex at tt. The
bit-level lane ignores the boost that the logic drives, so flex_locks passed on a link that the
lane would never see. A case that locks now also wants the mode's CTLE code at lock and a link
made at that same code. The first run with the modes missed flex_locks for that reason alone,
and the case files were renewed from the model bench at tt with the flex at code 2.

A threshold that dithers over three codes never settled
-------------------------------------------------------

In the clean-clone CI run of commit adc73cc the lane bench's training of the cable at ff_cold
and 0.2 V never locked. It adapted in about 17 us and then stayed in adaptation until the
time-out. Its thr sat with the level almost exactly on code 47, so SS-LMS walked it over 46, 47
and 48. The settling window took its reference at the code where the window started, so a
window that began at 46 restarted as soon as thr reached 48, and the next began at 48. No
window of 1024 updates ever completed, although no code had left one LSB of its level. Every
other lane run had its level between two codes, where thr dithers over two.

A code that moves two LSBs from its reference now restarts the window with its reference one
LSB back, midway, and the other codes keep theirs. A code that dithers one LSB either side of a
level settles in the next window, and a code that drifts still restarts every second LSB. On
the same link (the lane bench's link at ff_cold and 0.2 V) the logic now locks at 36.9 us.
The row lane_cable_locked now holds lock in every lane run, because adapt_cable is taken at
0.6 V only and did not see it.
