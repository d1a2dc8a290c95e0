Lane logic
==========

The logic takes the analog deserialiser's 8 data and 8 error bits at 160 MHz, builds the 16-bit
word and brings the lane up: it calibrates the termination and the slicers, applies the CTLE
code, adapts the DFE taps, the offsets and the error slicer's threshold with one sign-sign LMS
loop, and declares lock only when the eye has margin. Two channel modes, one for the short
panel flex and one for the long cable, each keep their own CTLE code and their own adapted
codes. It is synthesisable SystemVerilog in ``rtl/``, one module a file, and is simulated under
cocotb on Icarus with the lane model in the loop (``hipvue/logicbench.py``).

========================  ===================================================================
Module                    Contents
========================  ===================================================================
``rx_logic``              top level, code override and output registers
``rx_reset_sync``         reset synchroniser, used once in each clock domain
``rx_deser``              RTL 1:2 stage and the divide-by-two word clock
``rx_sequencer``          bring-up states, bias and CTLE waits, lock check, time-out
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
squelch                              out        summer main pair off, set until slicer calibration ends
cal_clk, cal_swap                    out        termination comparator clock and input swap
cal_en                               out        termination replica current and comparator on, high through the calibration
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
for a whole ck160 period either side of ck80's rising edge. Everything else runs on ck80.

``rst_n`` resets every register asynchronously. It is released through a two-flop synchroniser
in the ck160 domain, which starts the divider, and then through a second synchroniser on ck80.
The word-clock logic therefore leaves reset about two word clocks after the ck160 logic, and a
register written before that is lost. Every output comes straight from a register with a reset
value, so no output is unknown while reset is held, clock or no clock.

Sequencer
---------

The sequencer's state is in STATUS[5:3].

=====  ============  ===================================================================  ==================
Code   State         Action                                                               Leaves when
=====  ============  ===================================================================  ==================
0      reset         codes at reset values, squelch set                                   next word
1      bias          waits for the bias                                                   after 160 words (2 us)
2      term_cal      termination calibration                                              search done
3      slicer_cal    slicer calibration, thr at zero                                      search done
4      ctle          squelch cleared, the mode's CTLE code applied, codes loaded          after 64 words
5      adapt         LMS running, thr_neg alternating                                     codes settled
6      check         LMS frozen, thr at k times its adapted value                         1024 clean words, or back to adapt
7      locked        codes held                                                           reset, hold, restart or mode switch
=====  ============  ===================================================================  ==================

A write of 1 to CONTROL.hold keeps the sequencer in ``reset`` and the time-out at zero, and a
write of 1 to CONTROL.restart starts a new bring-up. The time-out counts microseconds from the
start of bring-up or from the last mode switch (80 words a microsecond). When it reaches TIMEOUT
before lock, ``timeout`` is raised and stays set, while the sequencer goes on trying.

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
searched together and stop on their own. The search takes at most 126 steps (6.3 us). The ofs
it finds is the LMS loop's starting point, and dtrim is kept from then on, because the LMS loop
centres the eye on the error slicer and cannot see the data slicer's own offset.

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
values, thr at 40 (100 mV with a 2.5 mV step), unless the mode's bank holds trained codes
(below).

For example, on the 15 dB cable case file the loop settles at tap1 20 and tap2 8 (90 mV and
35 mV of postcursor in 4.5 mV steps) and thr 80, the 200 mV main cursor.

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
``ctle``, adapts from the loaded codes and runs the lock check. Codes that come from a trained
bank are already close, so a switch back to a mode locks again in about half the time of a
bring-up (``mode_switch_back`` below). An override keeps its value at the pins through a
switch, as in every other state.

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
0x01     STATUS      [5:3]     0      sequencer state
0x01     STATUS      [10:6]    0      saturated: tap1, tap2, ofs0, ofs1, thr
0x01     STATUS      [11]      0      mode active, as MODE
0x01     STATUS      [13:12]   0      banks holding trained codes: short channel, long channel
0x02     CTLE        [2:0]     2      CTLE code of the short-channel mode
0x02     CTLE        [6:4]     7      CTLE code of the long-channel mode
0x03     OVERRIDE    [7:0]     0      override bits: trim, tap1, tap2, ofs0, ofs1, dtrim0, dtrim1, thr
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
=======  ==========  ========  =====  ============================================================

CTLE takes the place of the first lane's BOOST register at the same address. BOOST held one
code that the model chose for each channel and corner, which a chip cannot know. Registers that
shape bring-up (CTLE, TIMEOUT, LOCK_K, STEP) must be written within the bias wait, between 8
and 160 word clocks after reset release, or under CONTROL.hold. MODE can be written at any time.

Testbench
---------

``python3 -m hipvue.logicbench`` is the ``logic`` bench of ``signoff/lane.toml``. It compiles
``rtl/`` once with a small generated wrapper and runs each case in its own Icarus process under
cocotb. In every ck160 cycle the bench reads the codes at the falling edge, calls
``BitLane.word`` of ``hipvue/link.py`` and drives the returned data and error bits, which the
logic samples at the next rising edge. On a rising edge of cal_clk it answers cal_out from
``BitLane.cal_out`` with the trim and cal_swap of that moment. The termination bench runs the
same RTL against ``term_cal`` on transistors and reads cal_out only at the interface's time
(``doc/termination.rst``). The cable, flex and 25 dB links
are ``tests/cases/model_tt_*.json``, which ``make model-cases`` writes from the model bench's
block measurements at tt (schematic). The pinned case and the unit tests use hand-set links
(``tests/cases/link_tt_*.json``, written by ``tests/cases/link_tt_generate.py``).

``train(params, folder, pattern, registers, max_cycles, seed)`` in the same module runs one
bring-up and returns ``locked``, ``lock_time_us`` (from reset release), ``timeout``,
``cal_fail``, ``codes`` (raw), ``lock_boost`` (the CTLE code at lock), ``mode``,
``saturated``, ``state``, ``errors`` (errored words from lock to the end) and ``trace``, a list
of (time in us, codes) every 64 words. A run stops 400 words after lock or after the time-out,
or at max_cycles of ck160. Every bring-up case writes the mode of its channel (MODE 1 for both
cables), and a lane that locks must show the mode's CTLE code at lock. The link's own code
must be the same, because the bit-level lane carries the cursors of one CTLE code only.

The mode test runs once and feeds three cases. The flex locks from reset in the short-channel
mode. The bench then changes the link to the cable and writes the long-channel mode, which must
lock again. It then changes back to the flex and the short-channel mode, and last to the 25 dB
cable in the long-channel mode with TIMEOUT written to 40 us before the write. After each lock
the bench writes the mode that is already active and counts PRBS errors over 400 words. Every
code at the pins is recorded from each mode write until adaptation starts. The test stops
after a step that does not lock.

Each case passes or misses on the figures below, and a miss is counted in ``failures``.

===================  ==================  ====================================================
Case                 Link                Passes when
===================  ==================  ====================================================
reset                cable               no output bit X or Z after reset is asserted
registers            cable               reset values (MODE, CTLE and STATUS included), read
                                         back, CTLE 6 applied in the long-channel mode chosen
                                         during the calibrations, a CTLE write and a write of
                                         the same mode in lock change nothing, overrides, a
                                         switch under override (new code, lock dropped,
                                         override kept, no bank saved), hold, error clear
cable_locks          cable               lock, no time-out, cal_fail or saturated code, no
                                         errors in lock, boost 7 at lock
flex_locks           flex                the same with boost 2
cable_thr_dither_    cable at ff_cold,   the same as cable_locks, on a link whose thr level
locks                0.2 V               sits on a code, so thr dithers over three codes
cable25_times_out    cable25             time-out raised at 200 us, never locked
comparator_stuck_0   cable, cal_out 0    cal_fail, trim 16, lock
comparator_stuck_1   cable, cal_out 1    the same
static_0             cable, all zeros    time-out (80 us) raised, never locked
static_1             cable, all ones     the same
thr_pinned           pinned (400 mV)     thr reported saturated, time-out (80 us), never locked
mode_switch          flex, then cable    both lock within TIMEOUT with their mode's code and
                                         no time-out, no errors in lock, a write of the same
                                         mode keeps lock, STATUS shows the mode and the
                                         short-channel bank trained, every code that changes
                                         at the switch changes once and on one edge, and
                                         trim, dtrim and squelch do not change
mode_switch_back     flex again          lock as above, the codes loaded are the bank of the
                                         first lock (thr at 256/K of what the lock check
                                         showed), faster than the lock from reset, both banks
                                         trained
mode_timeout         cable25             time-out raised 39 to 42 us after the switch, never
                                         locked, codes on one edge
===================  ==================  ====================================================

Results from ``signoff sim signoff/lane.toml logic --corner tt`` (model in the loop on the
model bench's tt links, front end extracted and the other blocks schematic, Icarus Verilog 13,
seed 1, LOCK_K 172). Every case passed (14 cases, 0 failures, 0 unknown outputs).

===================  ==============  ======================================================
Case                 Lock            Codes at the end (signed)
===================  ==============  ======================================================
cable_locks          49.4 us         trim 17, tap1 -1, tap2 0, ofs 1/-2, dtrim -1/1, thr 31
flex_locks           52.8 us         trim 17, tap1 -7, tap2 1, ofs 1/-2, dtrim -1/1, thr 47
cable_thr_dither_    37.0 us         trim 17, tap1 -1, tap2 0, ofs -3/-3, dtrim 0/1, thr 32
locks
cable25_times_out    none            time-out at 200 us, tap1 4, tap2 2, thr 22
comparator_stuck_0   49.4 us         cal_fail, trim 16
comparator_stuck_1   49.4 us         cal_fail, trim 16
static_0, static_1   none            time-out at 80 us
thr_pinned           none            thr 127, saturated, time-out at 80 us
mode_switch          52.8 us, 38.3   flex from reset at boost 2, then the cable 38.3 us
                     us              after the switch at boost 7
mode_switch_back     27.0 us         flex from its bank, 27.0 us after the switch
mode_timeout         none            time-out 40.1 us after the switch
===================  ==============  ======================================================

The cable locks 38.3 us after a switch from the flex, against 49.4 us from reset, mostly
because the bias wait and the calibrations are not run again. The flex locks again from its
bank in 27.0 us, about half of its 52.8 us from reset: the loop starts at its own trained codes, and what is left is the CTLE
wait (0.8 us), one settling window (about 13 us) and the lock check (about 13 us). These case
files are the model bench's tt links at the mode codes (flex at 2, both cables at 7), copied by
``make model-cases``. On the hand-set links the cable still locked at K = 192 (0.75) and the
25 dB channel locked at K = 112 (0.44), which is why K must come from the model at every corner
(``doc/model.rst``).

The whole bench took 65 to 89 CPU seconds in three runs of the RTL above, the slower ones beside
other simulations on the same machine, most of it in the model and cocotb's per-cycle calls. The
mode test alone simulates about 180 us of the lane. The RTL synthesises with Yosys
(``read_slang rtl/*.sv; synth -top rx_logic``) to 5413 generic cells with no latch, 224 more
than before the modes (the two banks of 31 bits, their flags, the mode and CTLE registers).
