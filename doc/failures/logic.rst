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
