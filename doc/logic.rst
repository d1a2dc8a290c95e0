Lane logic
==========

The logic takes the analog deserialiser's 8 data and 8 error bits at 160 MHz, builds the 16-bit
word and brings the lane up: it calibrates the termination and the slicers, applies the CTLE
code, finds the sampling instant by scanning the deskew line's phase, adapts the DFE taps, the
offsets and the error slicer's threshold with one sign-sign LMS loop, and declares lock only when
the eye has margin. While locked it follows the eye's drift one phase step at a time. Two
channel modes, one for the short panel flex and one for the long cable, each keep their own
CTLE code and their own adapted codes. It is synthesisable SystemVerilog in ``rtl/``, one
module a file, and is simulated under cocotb on Icarus with the lane model in the loop
(``hipvue/logicbench.py``).

========================  ===================================================================
Module                    Contents
========================  ===================================================================
``rx_logic``              top level, code override and output registers
``rx_reset_sync``         reset synchroniser, used once in each clock domain
``rx_deser``              RTL 1:2 stage and the divide-by-two word clock
``rx_sequencer``          bring-up states, bias and CTLE waits, order of the scans, lock
                          check, time-out
``rx_phase_train``        phase scans, choice of step, walk to the chosen step, drift tracking
``rx_term_cal``           binary search of the termination trim, direct and swapped
``rx_slicer_cal``         offset and data slicer trim search with the summer squelched
``rx_lms``                sign-sign products over a word, the settling window, one bank of
                          adapted codes for each mode
``rx_lms_code``           accumulator and code of one adapted value
``rx_prbs_check``         self-synchronising PRBS7 checker and error count
``rx_regs``               register block
========================  ===================================================================

Ports
-----

Signed codes are sign and magnitude, the sign in the top bit.

===================================  =========  ==================================================
Port                                 Direction  Meaning
===================================  =========  ==================================================
ck160                                in         160 MHz clock from the analog divider
rst_n                                in         reset, active low, asynchronous assertion
data[7:0], err[7:0]                  in         data and error decisions, bit 0 the earliest, even bits phase 0
cal_out                              in         termination comparator, valid one cal_clk period after its rising edge
trim[4:0]                            out        termination trim, default 16
boost[2:0]                           out        CTLE code, 0 until the ctle state, then the code of the mode
tap1[5:0], tap2[5:0]                 out        DFE taps; sign 0 subtracts the decision
ofs0[5:0], ofs1[5:0]                 out        summer offsets; sign 0 raises the output
dtrim0[4:0], dtrim1[4:0]             out        data slicer trims; sign 0 raises the decision point
thr[6:0], thr_neg                    out        error slicer reference magnitude and its sign
phase[6:0]                           out        deskew phase step n, binary
squelch                              out        summer main pair off, set until slicer calibration ends
cal_clk, cal_swap                    out        termination comparator clock and input swap
cal_en                               out        termination replica current and comparator on, high through the calibration
div_rst                              out        one ck160 cycle high to ask for a reset of the analog dividers
ck80                                 out        80 MHz word clock
rx_word[15:0]                        out        received word on ck80, bit 0 the earliest
reg_addr[4:0], reg_write,            in         register bus on ck80
reg_wdata[15:0]
reg_rdata[15:0]                      out        read data, registered
locked, timeout, cal_fail            out        bring-up status
===================================  =========  ==================================================

Clocks and reset
----------------

``ck160`` clocks only the 1:2 stage. It keeps the first 8-bit word and, on the next edge, loads
both halves into the 16-bit word register. The word clock ``ck80`` is a ck160 register that
toggles every edge, and the word register loads on the edge where ck80 falls, so it is steady
for a whole ck160 period either side of ck80's rising edge. Everything else runs on ck80,
except the register that drives ``div_rst``. The sequencer asks for the dividers' reset with a
one-word pulse, and a ck160 register turns its first ck160 cycle into ``div_rst``. The analog
makes the dividers' own reset pulse from that rising edge, so the logic need not hold div_rst
while ck160 stops and restarts.

``rst_n`` resets every register asynchronously. It is released through a two-flop synchroniser
in the ck160 domain, which starts the divider, and then through a second synchroniser on ck80.
The word-clock logic therefore leaves reset about two word clocks after the ck160 logic, and a
register written before that is lost. Every output comes straight from a register with a reset
value, so no output is unknown while reset is held, clock or no clock.

Sequencer
---------

The sequencer's state is in STATUS[6:3].

=====  ============  ===================================================================  ==================
Code   State         Action                                                               Leaves when
=====  ============  ===================================================================  ==================
0      reset         codes at reset values, squelch set                                   next word
1      bias          waits for the bias                                                   after 160 words (2 us)
2      term_cal      termination calibration                                              search done
3      slicer_cal    slicer calibration, thr at zero                                      search done
4      ctle          squelch cleared, the mode's CTLE code applied, codes loaded          after 64 words
5      scan          LMS frozen, thr at half its value, phase scan, walk to the step      step reached
6      adapt         LMS running, thr_neg alternating                                     codes settled
7      check         LMS frozen, thr at k times its adapted value                         1024 clean words, or back to adapt
8      locked        codes held, drift tracking                                           reset, hold, restart, mode switch or scan on demand
=====  ============  ===================================================================  ==================

The scans come in a fixed order. The first scan follows ``ctle`` and runs with the taps as
loaded (zero after reset). Adaptation follows, and when the codes have settled the sequencer
scans again with the taps held, adapts once more and only then checks lock. The repeat scan runs
in every case, because the eye that the first scan saw without the taps may be far from the
one the DFE opens. A repeat scan that finds no usable step pulses ``div_rst``, loads the
starting codes again (the mode's bank, or the calibration's codes with the taps at zero), waits
16 words for the dividers to restart and trains again from a first scan, because codes adapted
on the data of a slipped divider are no guide. The pulse comes at most once a training (a
bring-up, a mode switch or a scan on demand). A repeat scan that misses again is followed by adaptation and
the lock check as usual, and a lane that cannot lock runs into the time-out.

A failed lock check returns to ``adapt`` with a new settling window, and the window restarts on
the same clock edge that enters ``adapt``. The window's ``settled`` flag therefore clears on that
edge too, and adaptation runs a whole window (at least 1024 updates, 12.8 us) before the next
check (``doc/failures/logic.rst``).

A write of 1 to CONTROL.hold keeps the sequencer in ``reset`` and the time-out at zero, and a
write of 1 to CONTROL.restart starts a new bring-up. The time-out counts microseconds from the
start of bring-up, from the last mode switch or from the last scan on demand (80 words a
microsecond). When it reaches TIMEOUT before lock, ``timeout`` is raised and stays set, while the
sequencer goes on trying.

Termination calibration
-----------------------

The replica's resistance falls as trim rises, and the comparator answers 1 while the replica
reads above the reference. A binary search tries each bit from the MSB down: trim is set, the
search waits 4 words, drives cal_clk high for 4 words and low for 5 words, and reads cal_out at
the end. The output register delays cal_clk by a word, so the read falls exactly one cal_clk
period (100 ns) after the rising edge at the pin. The bit is kept when the replica is still
high. The search is then repeated with cal_swap set, where a 0 keeps the bit. The comparator's
offset moves the two results in opposite directions, so their mean (rounded up) is the code. A
result of 0 or 31 in either pass means the search never crossed: ``cal_fail`` is raised, trim
stays at 16 and the sequencer goes on. Both passes take 10 decisions of 13 words, 1.64 us in
all. The two raw results can be read in TERM_CODES.

``cal_en`` rises with the first code, 4 words before the first cal_clk edge, and falls when the
code is set, so the replica and the comparator draw current only during the search. A hold or
restart that takes the sequencer out of ``term_cal`` ends the search at once, with ``cal_en``
low and trim back at 16.

Slicer calibration
------------------

With squelch set and thr at zero, the summer output is its squelched offset plus ofs. Each
phase's ofs starts at -31 and steps up by one until at least 4 of that phase's 8 error bits in a
word read 1, which leaves the summer output at the error slicer's decision point. Then dtrim
starts at +15 (the data slicer's decision point at its highest) and steps down until at least 4
of the phase's data bits read 1, so the data slicer flips at the same point as the error slicer.
Each step waits 3 words for the code to reach the analog and judges the fourth. The phases are
searched together and stop on their own. A phase stops at its first step that reads high or at
the end of the range, and each half ends one judgement after both phases have stopped, so the
search takes at most 64 judgements for ofs and 32 for dtrim, 384 words (4.8 us). The ofs
it finds is the LMS loop's starting point, and dtrim is kept from then on, because the LMS loop
centres the eye on the error slicer and cannot see the data slicer's own offset.

Phase training
--------------

The forwarded clock reaches the slicers through the deskew line, whose delay rises with the
phase step n (0 to 127). The logic holds n in a register and drives ``phase[6:0]`` from an
output register. n moves by at most one step a word in every case (scans, the walk to a chosen
step, drift tracking and an override), so the line never has to make a jump; the line filters
each code bit, so a carry that flips several bits moves the delay by one step. After reset n is 0.

A scan first walks n down to 0 and then visits every step in turn. At each step it lets the
settle words of SCAN_WORDS pass and then counts the errored words among the counted words. A
word is errored when the PRBS7 checker flags it or when one of its error decisions falls
inside the threshold, which the scan sets to half its value. The
count of each step is kept, saturating at 15, and SCAN_COUNT reads it at the step written to
SCAN_INDEX, so the last scan can be read out as a horizontal eye. The taps, offsets and thr
are held during a scan, because the LMS loop runs only in ``adapt``.

The threshold test is there because the data slicers alone see errors only where some pattern
crosses zero. On an open eye such as the flex's that zone can be narrower than one step, so a
scan can step over a crossing and see one error-free run two UI wide, whose centre is the
crossing. The zone where the eye's margin falls below half of thr is several steps wide, so
every crossing shows. The test stays below the lock check's k times thr, because the eye's two
flanks are not alike. On the flex at ss_hot the upper level falls slowly on one side of the eye,
and at k times thr that flank closed several steps early and the run's centre sat 0.13 UI from
the eye's middle (model bench, four skews), where half of thr leaves it within a step or two. The
first scan after reset tests at half of thr's starting value (code 40, about 105 mV at tt), and
later scans use the adapted thr. As in the lock check, thr_neg is 0, so the upper level is tested.

===============================  ==========================================================
Scan figure                      Value with the reset values
===============================  ==========================================================
settle words a step              5
counted words a step             6 (96 bits)
one step                         11 words, 137.5 ns
one scan                         1408 words, 17.6 us, plus the walks (at most 127 words
                                 each way)
bring-up, both scans             35.2 us, plus at most 254 words (3.2 us) of walks
===============================  ==========================================================

The settle words cover the phase output register, the deskew's code filters (a few ns), the
deserialiser's latency (about 10.5 ns), the 1:2 stage and the checker's register, so every
counted flag comes from bits sampled at the step being counted. In a small Icarus testbench with
a toy lane, written while the phase training was designed and not kept in the project, five
settle words kept every count of the PRBS checker exact while the first bits sampled at a new
step reached the data pins up to about 28 ns after the phase pins changed, and four settle
words up to about 22 ns. A lane with more latency would smear the lower edge of the eye by a
step and needs more settle words.

At the end of the scan the logic takes the centre of the lowest error-free run that touches
neither step 0 nor step 127 and is at least three steps wide. The line covers at least 2 UI, so
it can hold a whole eye and parts of its neighbours, and the widest run can be a far copy of
the eye or a piece cut by either end. The three steps keep a single clean step at the edge of a
noisy eye from being taken for a run. The centre of a run of even width is rounded down. For
example, a scan on a line of about 12 ps a step could read:

=============  =====  =====================================================
Steps          Count  Reading
=============  =====  =====================================================
0 to 5         0      error-free, but the run touches step 0
6 to 27        6      eye crossing
28             2      edge of the eye
29 to 70       0      the lowest run that touches neither end
71             1      edge of the eye
72 to 93       6      eye crossing
94 to 127      0      the next copy, touching step 127
=============  =====  =====================================================

The scan then takes step 49, the centre of 29 to 70, and walks back to it one step a word.

A link that needs the DFE to open its eye can show errors at every step while the taps are at
zero. The scan then takes the centre of the lowest run of steps that share the fewest words
flagged by the PRBS checker, the loop adapts there, and the repeat scan with the taps held finds
the open eye. The fallback leaves the threshold test out, because a threshold above a shut eye
flags every word at every step and would leave all steps equal. SCAN[8]
tells whether the last scan found an error-free run, and STATUS[15] is set when it found none.
A repeat scan that finds none asks for the dividers' reset (``div_rst``, see Sequencer), because
a divider that lost or gained an edge leaves phase 1 one UI away from phase 0, so that no step
of the line can be error-free.

While locked, with TRACK[0] set, the logic follows the eye's drift. Every 256 words it counts,
over TRACK[15:8] words, the error decisions that fall inside the scaled threshold (the lock
check's inside-eye test) at the present step, then at the step above and at the step below,
each after the same settle words as a scan. It moves to a neighbour only when that neighbour
counts fewer by more than an eighth of the best count so far, and otherwise returns to the
present step, so ties keep the present step. The margin is there because the share of ones in
a PRBS7 window alone moves a count by a few bits, which would walk the step where every
position counts many. With the reset value of 64 words a trial and the wait before it take
about 470 words (5.9 us), so the step can follow about one step every 6 us. thr_neg stays 0 in
``locked``, so only the upper level is tested. Note that tracking keeps the step where the
scaled eye is clean, which can lie a few steps from the eye's centre, and does not centre it
again. A scan on demand does.

A write of 1 to SCAN bit 0 starts a scan on demand in ``scan``, ``adapt``, ``check`` or
``locked``. It clears ``locked``, restarts the time-out as a mode switch does, and counts as the
repeat scan, because the taps are already adapted: after it the sequencer adapts and checks lock,
and if it found no usable step it pulses ``div_rst`` and trains again from a first scan. A write
during the calibrations or in ``ctle`` is ignored, since a scan follows anyway. A mode switch
also scans again from ``ctle``, because the phase does not depend on the mode but the eye does.

Writing PHASE sets OVERRIDE[8], and n then walks to the written step one step a word and stays
there. While the phase is overridden every scan ends at once and counts as usable, and drift
tracking stops. Clearing OVERRIDE[8] leaves n where it is until the next scan or trial.

LMS loop
--------

Let :math:`s_n` be the summer output of bit n, :math:`d_n` its data decision and :math:`e_n` its
error decision, both as :math:`\pm 1`. The error slicer compares :math:`s_n` with
:math:`+\mathrm{thr}` when thr_neg is 0 and with :math:`-\mathrm{thr}` when it is 1. A bit is
counted only when :math:`d_n` equals the sign of the reference, so that :math:`e_n` is the sign of
:math:`s_n - d_n\,\mathrm{thr}`. Over the counted bits of a word the gradients are

.. math::

   g_{\mathrm{tap1}} = \sum e_n d_{n-1}, \quad
   g_{\mathrm{tap2}} = \sum e_n d_{n-2}, \quad
   g_{\mathrm{ofs},p} = -\sum_{n \in p} e_n, \quad
   g_{\mathrm{thr}} = \sum e_n d_n

where :math:`d_{n-1}` and :math:`d_{n-2}` of the word's first bits come from the previous word.
A positive tap code subtracts the decision, so a residual correlated with :math:`d_{n-1}` raises
tap 1. A high offset makes both levels read high, so it lowers ofs. A level above thr raises thr.
Each value has an accumulator :math:`a \leftarrow a + g` once a word. The sums are counted
in adder trees and registered, so a word's products reach the accumulators one word later,
which keeps the path within the word clock at the slow corner. When
:math:`a \ge 2^{S}` the code steps up by one LSB and :math:`a` is cleared, and likewise down at
:math:`a \le -2^{S}`. S is a field of STEP (7 for the taps and the offsets, 6 for thr by
default). A code at either end of its range (taps and ofs at -31 or +31, thr at 0 or 127) stays
there and is flagged in STATUS.

thr_neg alternates every 256 words, and the 4 words after each change are not counted, because
the words still in the pipeline were sampled with the old sign. With one level only, the loop
could not tell an offset from a wrong threshold. Seeing both, the offset moves the two levels
the same way and thr moves them apart. Tap codes and offsets start at zero and at the calibrated
values, thr at 40 (about 105 mV with the 2.63 mV step at tt), unless the mode's bank holds
trained codes (below).

For example, the logic bench's cable case is the model bench's 15 dB cable at tt with CTLE
code 7, a 127 mV main cursor and a first postcursor of -5.9 mV, with taps of 5.85 mV and thr of
2.63 mV a step. There the loop settles at tap1 -1, tap2 0 and thr 47 (124 mV), and the lock
check runs at thr 31. On the hand-made DFE case (a 200 mV main cursor with postcursors of
100 and 60 mV, taps of 4.5 mV and thr of 2.5 mV a step) it settles at tap1 22, tap2 13 and
thr 79.

Lock check
----------

The codes count as settled when none has moved more than one LSB from its reference over a
window of 1024 updates and none is at either end of its range. A window starts with each code
as its reference. A code that moves two LSBs from its reference starts a new window with its
reference one LSB back, midway, so a thr that dithers over 46, 47 and 48 settles on 47, while a
code that drifts keeps restarting. A saturated code starts a new window too. The sequencer then freezes the loop and sets thr to
:math:`\lfloor \mathrm{thr} \cdot K / 256 \rfloor`, with K from LOCK_K, while thr_neg keeps
alternating. Over the next 1024 counted words no counted bit may have its error decision differ
from its data decision (a decision inside the scaled threshold) and the PRBS checker may flag no
word. The first violation sends the sequencer back to adaptation with thr at its adapted value
and a new window. Lock therefore needs an eye open by at least K/256 of the main cursor at every
pattern PRBS7 holds, and a channel with too little margin never locks and times out. The reset
value of K (172, 0.672) is the one the model bench chooses, near the middle between the
margins of the 15 dB cable and the 25 dB cable at every corner (``doc/model.rst``).

Channel modes
-------------

The lane serves two channels, and each has a mode: the short-channel mode (MODE 0) for the
4 dB panel flex and the long-channel mode (MODE 1) for the 15 dB cable. Each mode has its own
CTLE code in the CTLE register and its own bank of the codes that the LMS loop adapts (tap1,
tap2, ofs0, ofs1 and thr). The CTLE holds its DC gain and switches only its peaking, so its code
also sets how hard the flex drives the summer. The reset codes are 2 for the short channel and
7 for the long one, and each serves its channel at every corner. They were chosen on the model
so that the flex stays inside the summer's linear range and the threshold DAC at every corner
and the cable opens (``doc/model.rst``).

The banks do not hold trim, dtrim0 or dtrim1. These come from the calibrations, which do not
see the channel: the termination is trimmed against the board's reference resistor, and the
slicers are calibrated with the summer's main pair squelched. A mode switch therefore keeps
them and does not run the calibrations again, which saves about 8 us and leaves the
termination that the host sees untouched.

A write of the other mode to MODE starts a switch on the word clock edge after the one that
takes the write. On that edge:

- The adapted codes go into the bank of the mode being left, but only if the lane is locked and
  none of tap1, tap2, ofs0, ofs1 and thr is overridden. A bank thus only holds codes that the
  loop found itself and the lock check passed.
- The arriving mode's bank is loaded if it holds trained codes, else the codes that the
  calibration left (taps at zero, the calibrated offsets, thr at 40).
- The arriving mode's CTLE code is taken.
- Lock drops, the time-out and ``timeout`` start again as after reset, and the sequencer enters
  ``ctle``.

The new codes, boost included, reach the pins together on the next word clock edge, so the
analog sees one change and no mixture of the two modes. The sequencer then waits 64 words in
``ctle`` and trains as after the calibrations: a scan with the loaded codes held, adaptation
from them, the repeat scan, adaptation again and the lock check. Codes that come from a trained
bank are already close, so a switch back to a mode adapts faster than a bring-up, while both
scans (about 38 us) are run in full. An override keeps its value at the pins through a switch,
as in every other state.

A write of the mode already active does nothing, so it never drops lock. A switch during the
calibrations only changes the mode whose code and bank the ``ctle`` state then applies.
CONTROL.hold and CONTROL.restart mark both banks untrained, so that a new bring-up starts from
its own calibration. A write to CTLE takes effect at the next ``ctle`` state, after a bring-up
or a switch, and never moves the CTLE of a locked lane. STATUS shows the mode and which banks
hold trained codes.

PRBS7 checker
-------------

The checker predicts each bit from the bits received six and seven UI before it
(:math:`x_n = x_{n-6} \oplus x_{n-7}`), taking the seven bits before a word from the previous
word. It needs no seed and works on any word alignment. A word with a mismatch is an errored
word, and so is a word whose last seven bits (rx_word[15:9]) are all zero, because a static zero
line obeys the recurrence. A static one line fails the recurrence on every bit. ERRORS counts
errored words and saturates at 65535.

Registers
---------

The bus is synchronous to ck80. A write takes effect on the edge that samples ``reg_write``. The
read data for ``reg_addr`` is registered on every edge, so it is valid one word clock after the
address. Writing a code register sets the code's override bit, and the code then leaves the
logic with the written value (raw, sign and magnitude) in every state. The LMS loop holds an
overridden code at that value, so a released override continues from there. Reading a code
register returns the code at the output.

=======  ==========  ========  =====  ============================================================
Address  Register    Bits      Reset  Meaning
=======  ==========  ========  =====  ============================================================
0x00     CONTROL     [0]       0      hold: sequencer kept in reset, time-out at zero
0x00     CONTROL     [1]       0      restart: write 1 to start a new bring-up, reads 0
0x01     STATUS      [0]       0      locked (read only)
0x01     STATUS      [1]       0      timeout
0x01     STATUS      [2]       0      cal_fail
0x01     STATUS      [6:3]     0      sequencer state
0x01     STATUS      [11:7]    0      saturated: tap1, tap2, ofs0, ofs1, thr
0x01     STATUS      [12]      0      mode active, as MODE
0x01     STATUS      [14:13]   0      banks holding trained codes: short channel, long channel
0x01     STATUS      [15]      0      the last scan found no error-free run
0x02     CTLE        [2:0]     2      CTLE code of the short-channel mode
0x02     CTLE        [6:4]     7      CTLE code of the long-channel mode
0x03     OVERRIDE    [8:0]     0      override bits: trim, tap1, tap2, ofs0, ofs1, dtrim0, dtrim1, thr,
                                      phase
0x04     TRIM        [4:0]     16     termination trim
0x05     TAP1        [5:0]     0      tap 1
0x06     TAP2        [5:0]     0      tap 2
0x07     OFS0        [5:0]     0      phase 0 offset
0x08     OFS1        [5:0]     0      phase 1 offset
0x09     DTRIM0      [4:0]     0      phase 0 data slicer trim
0x0a     DTRIM1      [4:0]     0      phase 1 data slicer trim
0x0b     THR         [6:0]     0      error slicer threshold
0x0b     THR         [8:7]     0, 1   thr_neg and squelch (read only)
0x0c     TIMEOUT     [15:0]    200    time-out in microseconds from the start of bring-up
0x0d     LOCK_K      [7:0]     172    lock check threshold as a fraction K/256 of thr
0x0e     STEP        [3:0]     7      log2 of the tap accumulators' length
0x0e     STEP        [7:4]     7      log2 of the offset accumulators' length
0x0e     STEP        [11:8]    6      log2 of the threshold accumulator's length
0x0f     ERRORS      [15:0]    0      PRBS errored words; a write clears it
0x10     TERM_CODES  [4:0]     0      termination result of the direct pass (read only)
0x10     TERM_CODES  [9:5]     0      result of the swapped pass
0x11     MODE        [0]       0      channel mode: 0 short channel, 1 long channel
0x12     PHASE       [6:0]     0      phase step n in binary as it moves; a write sets the target
                                      and OVERRIDE[8]
0x13     SCAN        [0]       0      write 1 to start a scan on demand (write only)
0x13     SCAN        [6:0]     0      step chosen by the last scan (read only)
0x13     SCAN        [8]       0      the last scan found an error-free run (read only)
0x14     SCAN_INDEX  [6:0]     0      step whose count SCAN_COUNT reads
0x15     SCAN_COUNT  [3:0]     0      errored words at that step in the last scan (PRBS flag or a
                                      decision inside half of thr), saturating at 15 (read only)
0x16     SCAN_WORDS  [3:0]     5      settle words at each step
0x16     SCAN_WORDS  [11:4]    6      counted words at each step
0x17     TRACK       [0]       1      drift tracking while locked
0x17     TRACK       [15:8]    64     words counted at each position of a tracking trial
=======  ==========  ========  =====  ============================================================

CTLE takes the place of the first lane's BOOST register at the same address. BOOST held one
code that the model chose for each channel and corner, which a chip cannot know. Registers that
shape bring-up (CTLE, TIMEOUT, LOCK_K, STEP, SCAN_WORDS) must be written within the bias wait,
between 8 and 160 word clocks after reset release, or under CONTROL.hold. MODE, PHASE, SCAN,
SCAN_INDEX and TRACK can be written at any time. SCAN_WORDS with zero counted words still
counts one word a step.

Testbench
---------

``python3 -m hipvue.logicbench`` is the ``logic`` bench of ``signoff/lane.toml``. It compiles
``rtl/`` once with a small generated wrapper and runs each case in its own Icarus process under
cocotb. In every ck160 cycle the bench reads the codes at the falling edge, calls
``BitLane.word`` of ``hipvue/link.py`` and drives the returned data and error bits, which the
logic samples at the next rising edge. On a rising edge of cal_clk it answers cal_out from
``BitLane.cal_out`` with the trim and cal_swap of that moment, and a high div_rst realigns the
lane's dividers. The termination bench runs the same RTL against ``term_cal`` on transistors and
reads cal_out only at the interface's time (``doc/termination.rst``).

The bit-level lane samples the link's pulse at the instant of the step that the phase code
selects. Bit j of the stream is sampled at j UI + skew_s + clock_delay_s[n], where n is the
step at the pins, so the cursors of all 128 steps are computed once from
the pulse by interpolation. An instant that moves past a whole UI makes the decided stream slip
by one bit, as the real clock does. Each word reaches the logic latency_words ck160 cycles after
it was decided, which is the deserialiser's measured latency (2 words, 10.5 ns, at tt). Two
options of the lane serve single cases: the clock source can drift by a given time over a given
number of words, and the dividers can start one phase-1 bit apart, which leaves every odd bit a
pair late until div_rst.

The cable, flex and 25 dB links are ``tests/cases/model_tt_*.json``, which ``make model-cases``
writes from the model bench at tt with the measured pulse, deskew table and latency. A link file
that has no pulse gets one drawn through its cursors (a monotone cubic, peak at the main
cursor) with a hand-set deskew table of 128 steps of 20 ps from 300 ps, and the bench says so
beside the case. The pinned case, the DFE case and the unit tests use hand-set links
(``tests/cases/link_tt_*.json``, written by ``tests/cases/link_tt_generate.py``).

The trained instant is judged against the link's eye centre from ``link.eye_centre_s``: the
middle of the eye that stays open at every pattern when both taps are zero-forced at that middle.
The distance is taken modulo one UI, because every copy of the eye is as good as another.

``train(params, folder, pattern, registers, max_cycles, seed)`` runs one bring-up and returns
``locked``, ``lock_time_us`` (from reset release), ``timeout``, ``cal_fail``, ``codes`` (raw,
phase as its step), ``lock_boost``, ``mode``, ``saturated``, ``state``, ``errors``
(errored words from lock to the end), ``phase_step`` (binary, at the end), ``scan_step`` and
``scan_usable`` (SCAN), ``scan_counts`` (the last scan's count at every step, read through
SCAN_INDEX and SCAN_COUNT) and ``trace``, a list of (time in us, codes) every 64 words.
``train_skews(params, skews_s, folder, registers, max_cycles)`` runs one bring-up from reset for
each skew in a single Icarus run, with a reset of eight ck160 cycles between them, and returns
one such result for each skew. A run stops 400 words after lock or after the time-out, or at
max_cycles of ck160. Every bring-up case writes the mode of its channel (MODE 1 for both
cables), and a lane that locks must show the mode's CTLE code at lock.

In every case the phase must change by one step at most once a word, and
div_rst may pulse at most once, for one ck160 cycle. The mode test runs once and feeds three
cases, as before. Each case passes or misses on the figures below, and a miss is counted in
``failures``.

=========================  =================  ===================================================
Case                       Link               Passes when
=========================  =================  ===================================================
reset                      cable              no output bit X or Z while reset is held, with and
                                              without a clock, on any ck160 cycle of a bring-up
                                              to lock with register reads and writes, or when
                                              reset is asserted again; check and locked reached
registers                  cable              reset values (PHASE, SCAN_WORDS, TRACK included),
                                              read back, STATUS fields, lock with a usable scan,
                                              overrides, a PHASE override walked one step a word
                                              and kept through a mode switch, OVERRIDE 0x1ff,
                                              hold, error clear
cable_locks, flex_locks    cable, flex        lock, no time-out, cal_fail or saturated code, no
                                              errors in lock, the mode's boost, trained instant
                                              within 0.1 UI of the eye centre, no div_rst
cable_thr_dither_locks     cable at ff_cold,  the same, on a link whose thr level sits on a code
                           0.2 V
cable25_times_out          cable25            time-out at 200 us, never locked
adapt_dwell_after_check    cable25            every failed lock check is followed by more than
                                              one word of adaptation (R21)
comparator_stuck_0, _1     cable, cal_out     cal_fail, trim 16, lock as cable_locks
                           0 or 1
static_0, static_1         all zeros, all     time-out (80 us), never locked, STATUS reads that
                           ones               the last scan found no usable step
thr_pinned                 pinned (400 mV)    thr reported saturated, time-out (80 us)
mode_switch,               flex, cable,       as before; the phase is left out of the codes that
mode_switch_back,          cable25            must change on one edge, since a switch rescans
mode_timeout
cable_centre_*,            cable, flex        as cable_locks, at four skews: the eye centre
flex_centre_*                                 0.05, 0.38 and 0.71 UI above step 0 and 0.05 UI
                                              below step 127
dfe_locks                  dfe (hand-set)     as cable_locks, and both taps within one LSB of
                                              their zero-forcing codes at the trained instant
scan_on_demand             cable              after lock, TIMEOUT 60 us (less than the time since
                                              reset) and a scan request: locked clears within 6
                                              words, the scan visits every step, lock again
                                              within 100 us with no time-out and no errors,
                                              instant within 0.1 UI
drift_followed             cable              0.3 UI of drift over 20000 words from lock: no
                                              unlock or errors, and no noise-free level inside
                                              the lock check's threshold by more than the noise
                                              at the final step, where at the step of lock it
                                              would be by more than three times the noise
divider_slip_mended        cable, dividers    exactly one div_rst pulse of one ck160 cycle
                           apart              before lock, then lock as cable_locks
latency_one_word_more      cable, latency     lock as cable_locks (R26)
                           + 1 word
=========================  =================  ===================================================

Results from ``signoff sim signoff/lane.toml logic --corner tt`` on the RTL above (model in the
loop, Icarus Verilog 13, seed 1, LOCK_K 172). The model bench's tt links did not carry a pulse
yet, so the cable, flex and 25 dB cases ran on their cursors with a pulse drawn through them and
the hand-set deskew table. Every case passed (28 cases, 0 failures, 0 unknown outputs).

=======================  ===========  ================  ==================================================
Case                     Lock         Step (error)      Codes at the end (signed) and notes
=======================  ===========  ================  ==================================================
cable_locks              91.9 us      24 (-0.024 UI)    tap1 -1, tap2 -1, thr 32
flex_locks               107.4 us     24 (-0.024 UI)    tap1 -7, tap2 1, thr 47
cable_thr_dither_locks   88.1 us      23 (-0.050 UI)    thr 31
cable25_times_out        none         --                time-out at 200 us, one div_rst at 78.3 us
adapt_dwell_after_check  --           --                3 failed checks, at least 1045 words of
                                                        adaptation after each
cable_centre_*           88.7 to      8 to 40,          four skews
                         92.2 us      within 0.044 UI
flex_centre_*            102.8 to     14 to 47,         four skews
                         107.3 us     within 0.022 UI
dfe_locks                99.1 us      23 (-0.050 UI)    tap1 22, tap2 13, zero forcing 22 and 13
scan_on_demand           45.4 us      24 (-0.024 UI)    request 96.9 us after reset with TIMEOUT 60 us,
                         after the                      128 steps scanned, no time-out
                         request
drift_followed           91.9 us      24 to 20          0.3 UI of drift, lowest level 0.4 mV inside
                                                        the threshold (36.1 mV inside at step 24)
divider_slip_mended      156.9 us     24 (-0.024 UI)    div_rst at 74.4 us
latency_one_word_more    88.3 us      24 (-0.024 UI)    latency 3 words
=======================  ===========  ================  ==================================================

The same bench on the model bench's measured pulses at tt (a development run with a hand-set
deskew table of 350 ps and 22 ps a step) also passed every case, with the trained instant
within 0.057 UI of the eye centre. That run was made before a divider reset loaded the starting
codes again, and there the divider slip locked at 199.8 us, just inside the time-out
(``doc/failures/logic.rst``).

The whole bench takes 100 to 150 CPU seconds on an 8-core machine shared with other runs. It
simulates 3.2 ms of the lane at about 215 us of CPU a ck160 cycle, of which Icarus takes about
100 us (the RTL alone runs 100 us of random words in 1.6 s) and ``BitLane.word`` about 40 us.
Starting the 19 Icarus processes, the build and the eye centres take the remaining 25 s or so.

The RTL synthesises with Yosys 0.69 (``read_slang rtl/*.sv; synth -top rx_logic``) to 8103
generic cells with no latch, against 4987 with the same command before phase training. Most of
the difference is the scan counts (512 flops) and their read multiplexer.
