Lane logic: design failures
===========================

Every figure here is from the logic bench (RTL on Icarus with the lane model in the loop, case
files at tt), unless its section names another testbench.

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

A failed lock check went straight back into the check
-----------------------------------------------------

The sequencer sent a failed check back to adaptation with a registered ``window_restart``, so
the LMS block cleared ``settled`` one word after the state had changed. In that first word of
``adapt`` the flag still read set, and the sequencer went back into ``check`` on the same frozen
codes. On the 25 dB link it alternated between a check and one word of adaptation, so a lane
that could not adapt never showed it. ``window_restart`` is now decoded from the state change
itself and reaches the LMS block on the edge that enters ``adapt``, so ``settled`` clears on
that edge and a whole window of adaptation follows every failed check. In the small Icarus
testbench with a toy lane that was written for the phase training (not kept in the project),
the lane now stays 13 us in
``adapt`` after each failed check.

Drift tracking walked on the pattern
------------------------------------

Found in the same toy-lane testbench. The first drift tracking moved to a neighbour whenever it
counted fewer inside decisions, however few. With the eye moved ten steps away, the present step
and both neighbours counted every upper-level bit inside the scaled threshold, and the counts
differed only by the share of ones in each 64-word window of PRBS7 (515, 517 and 499, for
example). The step walked the wrong way, from 60 to 56 within 100 us, while the eye's centre
sat at 70. A neighbour now wins only when it counts fewer by more than an eighth of the best
count so far. With that rule and the eye moved one step every 25 us, the step followed it to
within about nine steps, where the scaled eye at the step is clean again.

Four settle words smeared the eye's lower edge
----------------------------------------------

Also found in the toy-lane testbench, with the lane's latency swept. With four settle words and
seven counted words, the first counted word of a step still held bits sampled at the step
below once the first bits at a new step reached the data pins more than about 22 ns after the
phase pins changed, and the lower edge of the error-free run moved up by a step. The lane's own
path (the deskew's code filters, the slicers, the deserialiser's 10.5 ns and the 1:2 stage) comes
close to that. The reset values are now five settle words and six counted words, which keeps a
step at 11 words and a scan at 17.6 us, and which kept the counts exact up to about 28 ns.

A scan stepped over the flex's crossing
---------------------------------------

Found in a model bench run at tt on a hand-set deskew table (22 ps a step), with the first scan
counting only the words that the PRBS checker flags. The flex locked at only one of four
skews. Its eye is so open that its errors sit in a zone of one or two steps around each
crossing, and at the skew of 500.6 ps the scan saw errors only at steps 40 and 111. It had
stepped over the crossing between them, took the centre of a run two UI wide, step 75, and sat
on the crossing. A scan now also counts a word whose error decision falls inside k times thr,
so every crossing is as wide as the zone where the eye's margin is below that threshold. The
fallback for a scan without an error-free run still counts the checker's flags alone, since a
threshold above a shut eye flags every word everywhere.

The scan after a divider reset trusted the old taps
---------------------------------------------------

Found by the logic bench's divider-slip case. After ``div_rst`` the sequencer scanned once more
and went straight to adaptation and the lock check. That scan ran with taps adapted to the data
of the slipped divider and chose step 21 where a normal bring-up chose 24, so the lane locked
0.101 UI from the eye's centre. The scan after the reset is now a first scan, followed by
adaptation and the repeat scan with the taps held, and the pulse comes at most once a training.
On the model's measured pulses at tt (with a hand-set deskew table) the recovery then took
119 us and the lane locked at 199.8 us, 0.2 us inside the time-out, because adaptation started
from codes that fitted the slipped data. The reset now also loads the starting codes again. On
the bench's own cable link the case then locks at 156.9 us with div_rst at 74.4 us. It has not
been run again on the measured pulses.

The scan's threshold pulled the flex off centre
-----------------------------------------------

With the scan testing each decision against k times thr, as the lock check does, the flex at
ss_hot trained 0.11 to 0.14 UI from the eye's middle at all four skews of the model bench (0.136
UI at worst, against 0.1), and the lane's flex runs there read 0.114 and 0.131 UI (clean-clone
CI run of commit f81675b, stopped before its end). The flex's upper level falls slowly on one
side of the eye, so at k times thr that flank closed about three steps early and the run's
centre moved towards the steep flank; at the end of bring-up the noise-free levels put the
middle of the run at k times thr 0.07 UI early and at half of thr within 0.01 UI. A scan now
tests at half of thr, which still widens a crossing to several steps. The model bench at ss_hot
then read 0.069 UI, with the logic bench's 28 cases still passing.
