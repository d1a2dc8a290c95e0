Hipvue receiver lane datasheet
==============================

Hipvue is one NRZ receiver lane for LVDS-style display links. It takes 1.28 Gb/s (a UI of
781.25 ps) from a pad pair over a 4 dB panel flex or a 15 dB host cable, equalises it with one
CTLE stage and a two-tap half-rate DFE, and hands a 16-bit word to the chip on an 80 MHz word
clock. It is built in IHP SG13G2 with the 1.2 V devices only and is clocked at half rate by
complementary 640 MHz clocks from the chip. The host may sit anywhere from 0.2 to 1.0 V common
mode, because the 100 ohm termination floats and the input stage runs an NMOS and a PMOS pair in
parallel. The lane calibrates its termination against a 1000 ohm resistor on the board, cancels
its slicer offsets, and trains its DFE taps, offsets and error threshold itself with one
sign-sign LMS loop. Two channel modes (short channel for the flex, long channel for the cable)
each hold their own CTLE code and their own trained codes.

The IP comes in two parts. The analog macro is the lane (``rx_lane``, pad to 8 data and 8 error
bits at 160 MHz) with the termination calibration cell (``term_cal``). The logic (``rx_logic``,
synthesisable SystemVerilog) builds the word, runs bring-up and holds the registers. Of the
analog macro three blocks are drawn: the front end (termination and input stage), the DFE
summer and the slicer, which make up the pad node and the tap 1 loop. The lane's figures come
from the front end and the summer extracted and the slicer's schematic. Every other block is an
xschem schematic with estimated wire loads, and the routes between blocks are estimates too.

Every figure in this datasheet comes from simulation. A figure marked schematic comes from
ngspice on the kit's models, "extracted" names the blocks that were simulated from their
extracted layout, "model" means the lane's Python model with the real logic trained on it
in Icarus, and RTL means the logic in Icarus. The channels are the project's own RLGC models,
and no compliance with any interface standard is claimed. A lane run compares 127 bits of
PRBS7, which shows that the eye is open at that corner and proves no low error rate.

Block diagram
-------------

::

                           trim[4:0]               boost[2:0]
                               |                       |
   pad_p --+-- PAD_ESD --- FRONTEND ----------------- CTLE ---+-- SUMMER0 --+-- SLICER d0 (dtrim0) --+
   pad_n --+   200 fF      floating 100 ohm                   |  ofs0       +-- SLICER e0 (thr) -----+
               a side      termination, N and P pairs,        |                                      |
                           folded cascode                     +-- SUMMER1 --+-- SLICER d1 (dtrim1) --+
                                                                 ofs1       +-- SLICER e1 (thr) -----+
                                                       tap 1 of each summer from the other phase's   |
                                                       data latch, tap 2 from its own (tap1, tap2)   |
                                                                                                     |
   ck640_p/n -- DESKEW -- CLK_BUF -- ck0, ck180 -- TSPC /2 on the opposite phase -- DEMUX A -- DEMUX B <+
                ^ phase[6:0]                                                                         |
   rst, div_rst -- RST_SYNC on ck0 -- dividers                                          |
   iref ------- BIAS -- nbias, pbias to every tail and DAC              data[7:0], err[7:0], ck160
   rref ------- TERM_CAL, replica at ten times the termination -- cal_out               |
                      ^ trim, cal_clk, cal_swap, cal_en                    |             |
   - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - | - - - - - - | - - - - -
                                                                           v             v
   codes to the analog macro: trim, boost, tap1, tap2,          RX_LOGIC: 1:2 stage, word clock,
   ofs0, ofs1, dtrim0, dtrim1, thr, thr_neg, squelch,           sequencer, calibrations, phase
   phase, div_rst                                               training, SS-LMS with a bank for
                                                                each mode, PRBS7 checker, registers
   to the chip: rx_word[15:0], ck80, register bus,
   rst_n, locked, timeout, cal_fail

The analog macro is above the dashed line and the logic below it. Each summer adds tap 1 from
the other phase's data latch and tap 2 from its own, so the tap 1 loop holds one slicer and one
summer. Both error slicers take their threshold from one resistor
ladder DAC with a sign bit, and each data slicer has its own small trim (dtrim) that cancels its
offset against the error slicer's. Each phase's first demux stage is clocked from a divider on
the other phase, which puts its sampling edge a UI away from the slicer output's change.

The lane finds its own sampling instant. The forwarded clock passes a delay line (DESKEW) whose
128 phase steps span more than 2 UI at every corner, and the logic scans the steps, counting
PRBS7 errors at each, and takes the centre of the lowest error-free run that touches neither end
of the range. It scans again once the DFE has adapted, and follows drift one step at a time
while locked. The clock may therefore arrive with any skew to the data. In every lane run the
bench drives it at a fixed skew of its own that neither the logic nor the model's training is
told.

Ports
-----

Analog macro
~~~~~~~~~~~~

The macro runs from one supply, ``vdd`` and ``vss``. Clocks, reset and codes are CMOS levels of
that supply.

==============  =========  ============  ========================================================
Port            Direction  Level         Connects to and requirement
==============  =========  ============  ========================================================
pad_p, pad_n    in         0.2 to 1.0 V  package pins of the link. 400 mVppd differential from
                           common mode   the host's 100 ohm current-mode driver, DC coupled. Pad,
                                         ESD diodes and wiring load each side with 201 to 208 fF
ck640_p,        in         CMOS          the chip's 640 MHz half-rate clocks, complementary.
ck640_n                                  Phase 0 (the even bits of data) samples at the rising
                                         edge of ck640_p. Simulated through 50 ohm with 50 ps
                                         edges
iref            in         current       50 uA sourced from vdd into the pin by the chip's bias
                                         generator. Every tail and DAC scales with it
rref            analog     0 to 0.4 V    a 1000 ohm, 1% resistor on the board to vss, through
                                         its own pad. It carries about 0.4 mA during the
                                         termination calibration and nothing otherwise
rst             in         CMOS          the dividers' reset, active high. Hold it while ck640
                                         runs for at least three periods, then release it.
                                         RST_SYNC retimes the release to ck0
div_rst         in         CMOS          from the logic. Its rising edge resets the dividers
                                         for three ck0 periods, whatever it does next
vdd, vss        supply     1.2 V, 0 V    the macro's supply, 1.14 to 1.26 V
==============  =========  ============  ========================================================

Logic
~~~~~

The logic runs on ``ck160`` from the macro and on the word clock ``ck80`` that it makes from it.
It must be supplied from the same 1.2 V as the macro or one that tracks it, because the codes
reach the analog blocks without level shifters.

==================================  =========  =============================================================
Port                                Direction  Meaning
==================================  =========  =============================================================
rst_n                               in         reset, active low, asserted asynchronously and released through
                                               a synchroniser in each clock domain. ck160 must run for the
                                               release to take effect
reg_addr[4:0], reg_write,           in         register bus, synchronous to ck80
reg_wdata[15:0]
reg_rdata[15:0]                     out        read data, valid one ck80 cycle after the address
locked, timeout, cal_fail           out        bring-up status, registered on ck80
rx_word[15:0]                       out        received word on ck80, bit 0 the earliest. The word boundary
                                               is not aligned to the host's framing
ck80                                out        word clock, ck160 divided by two
==================================  =========  =============================================================

The remaining ports of the logic face the macro and are wired inside the IP: ``ck160``,
``data[7:0]`` and ``err[7:0]`` come in, and the codes ``trim``, ``boost``, ``tap1``, ``tap2``,
``ofs0``, ``ofs1``, ``dtrim0``, ``dtrim1``, ``thr``, ``thr_neg``, ``squelch``, ``phase``, the
dividers' reset request ``div_rst`` and the calibration
signals ``cal_clk``, ``cal_swap``, ``cal_en`` and ``cal_out`` go between them. Their meaning is
given in ``doc/blocks.rst`` and ``doc/logic.rst``.

Registers
---------

The register bus runs on ck80. A write takes effect on the edge that samples ``reg_write``, and
read data appears one word clock after the address. Writing a code register (TRIM to THR) sets
that code's bit in OVERRIDE, and the code then leaves the logic with the written value in every
state until the bit is cleared. Reading a code register returns the code at the analog. Signed
codes are sign and magnitude with the sign in the top bit. Unlisted addresses read 0.

=======  ==========  =======  ======  ============  =============================================================
Address  Register    Bits     Reset   Access        Meaning
=======  ==========  =======  ======  ============  =============================================================
0x00     CONTROL     [0]      0       R/W           hold: sequencer kept in reset, time-out at zero
0x00     CONTROL     [1]      0       W             restart: 1 starts a new bring-up, reads 0
0x01     STATUS      [0]      0       R             locked
0x01     STATUS      [1]      0       R             timeout
0x01     STATUS      [2]      0       R             cal_fail
0x01     STATUS      [6:3]    0       R             sequencer state (table below)
0x01     STATUS      [11:7]   0       R             code held at an end of its range: tap1, tap2, ofs0, ofs1, thr
0x01     STATUS      [12]     0       R             active mode, 1 for the long channel
0x01     STATUS      [14:13]  0       R             trained bank: bit 13 short channel, bit 14 long channel
0x01     STATUS      [15]     0       R             the last phase scan found no error-free run
0x02     CTLE        [2:0]    2       R/W           CTLE code of the short-channel mode
0x02     CTLE        [6:4]    7       R/W           CTLE code of the long-channel mode
0x03     OVERRIDE    [8:0]    0       R/W           override bits of trim, tap1, tap2, ofs0, ofs1, dtrim0, dtrim1, thr, phase
0x04     TRIM        [4:0]    16      R/W           termination trim
0x05     TAP1        [5:0]    0       R/W           DFE tap 1
0x06     TAP2        [5:0]    0       R/W           DFE tap 2
0x07     OFS0        [5:0]    0       R/W           summer offset, phase 0
0x08     OFS1        [5:0]    0       R/W           summer offset, phase 1
0x09     DTRIM0      [4:0]    0       R/W           data slicer trim, phase 0
0x0a     DTRIM1      [4:0]    0       R/W           data slicer trim, phase 1
0x0b     THR         [6:0]    0       R/W           error slicer threshold, 2.5 mV a step nominal
0x0b     THR         [7]      0       R             thr_neg
0x0b     THR         [8]      1       R             squelch
0x0c     TIMEOUT     [15:0]   200     R/W           bring-up time-out in microseconds
0x0d     LOCK_K      [7:0]    172     R/W           lock check threshold, K/256 of the adapted thr
0x0e     STEP        [3:0]    7       R/W           log2 of the tap accumulators' length
0x0e     STEP        [7:4]    7       R/W           log2 of the offset accumulators' length
0x0e     STEP        [11:8]   6       R/W           log2 of the threshold accumulator's length
0x0f     ERRORS      [15:0]   0       R, W clears   PRBS7 errored words, saturating at 65535
0x10     TERM_CODES  [4:0]    0       R             termination result of the direct pass
0x10     TERM_CODES  [9:5]    0       R             termination result of the swapped pass
0x11     MODE        [0]      0       R/W           channel mode: 0 short channel, 1 long channel
0x12     PHASE       [6:0]    0       R/W           phase step as it moves; a write sets the target, which the step walks
                                                    to one step a word, and its override
0x13     SCAN        [0]      0       W             1 starts a scan on demand: locked clears, the time-out restarts
0x13     SCAN        [6:0]    0       R             step chosen by the last scan
0x13     SCAN        [8]      0       R             the last scan found an error-free run
0x14     SCAN_INDEX  [6:0]    0       R/W           step whose count SCAN_COUNT reads
0x15     SCAN_COUNT  [3:0]    0       R             errored words at that step in the last scan, saturating at 15
0x16     SCAN_WORDS  [3:0]    5       R/W           words a step settles before counting
0x16     SCAN_WORDS  [11:4]   6       R/W           words counted at each step
0x17     TRACK       [0]      1       R/W           drift tracking while locked
0x17     TRACK       [15:8]   64      R/W           words counted at each step of a tracking trial
=======  ==========  =======  ======  ============  =============================================================

=====  ============  ==============================================================
State  Name          What the lane does
=====  ============  ==============================================================
0      reset         codes at their reset values, squelch set
1      bias          waits 160 words (2 us) for the bias
2      term_cal      termination calibration (1.64 us)
3      slicer_cal    slicer calibration with the summers squelched (at most 4.8 us)
4      ctle          applies the mode's CTLE code and waits 64 words
5      scan          steps the phase over its range, then walks to the chosen step
6      adapt         LMS loop running
7      check         LMS frozen, thr at K/256 of its adapted value, 1024 clean words
8      locked        codes held, the phase follows drift
=====  ============  ==============================================================

Channel modes
-------------

The short-channel mode is meant for the 4 dB flex and the long-channel mode for the 15 dB cable.
Each mode has its own CTLE code in the CTLE register and its own bank of the codes that the LMS
loop adapts (tap1, tap2, ofs0, ofs1 and thr). The CTLE holds its DC gain and switches only its
peaking, so the code sets how much the high frequencies are lifted. The reset values (2 for the
short channel and 7 for the long one) were chosen on the model for the flex and the cable, the
same at every corner, and both can be rewritten. Code 2 keeps the flex's worst case within 0.79
to 0.86 of the summer's linear range, and only code 7 gives the cable a lock margin above K/256. The termination trim and the data slicer trims come from
the calibrations, which do not depend on the channel, so they are shared by both modes.

Writing MODE with the other mode, once the calibrations are done, switches on one word clock
edge. If the lane is locked and none of the adapted codes is overridden, its codes go into the
leaving mode's bank. The arriving mode's CTLE code is applied and its bank is loaded if it holds
trained codes. Otherwise the taps start at zero, the offsets at the slicer calibration's result
and thr at its start value. Lock drops, the time-out restarts and the lane adapts again from the
ctle state. The calibrations are not repeated. A write during the calibrations only selects the
mode that the ctle state will apply, and a write of the mode already active changes nothing. STATUS shows the active mode and which banks hold trained codes.
A hold or restart clears both banks.

For example, a panel that may be driven over either channel is brought up in the mode of the
channel that is fitted. If the same port later carries the other channel, the host sends PRBS7
again and MODE is written, and the lane retrains without a full restart.

Bring-up
--------

The chip brings the lane up as follows:

1. Ramp vdd, start iref and the 640 MHz clocks, with ``rst`` and ``rst_n`` asserted.
2. Release ``rst`` after the clocks have run for at least three periods. The dividers start,
   and ck160 runs.
3. Release ``rst_n``. The logic leaves reset about two word clocks later.
4. Between 8 and 160 word clocks after the release, while the sequencer waits for the bias, write
   MODE for the fitted channel and any of CTLE, TIMEOUT, LOCK_K or STEP that differ from their
   reset values. Alternatively set CONTROL.hold, write them, and clear hold.
5. Have the host send PRBS7. The sequencer calibrates the termination and the slicers, applies
   the mode's CTLE code, scans the phase with the taps at zero, adapts, scans again with the
   taps held and adapts once more. ``locked`` rises when the codes have settled and 1024 words
   pass the lock check with no error. A scan takes 17.6 us. If the repeat scan finds no
   error-free step, the logic pulses div_rst once, in case a divider lost an edge, and starts
   over from a first scan.
6. Once locked, the codes are held and the word carries the host's data. ERRORS counts PRBS7
   errors only while the host sends PRBS7.

Lock needs an eye that stays open by K/256 of the main cursor on every pattern that PRBS7
holds. When ``locked`` has not risen TIMEOUT microseconds after the start of bring-up (or after
the last mode switch), ``timeout`` is raised and stays set while the sequencer keeps trying. A
25 dB channel, which the lane does not support, raises it at every corner (row timeout_25db). The
chip may then restart with CONTROL.restart, try the other mode, or report the link as failed.

``cal_fail`` is raised when either pass of the termination search ends at code 0 or 31, for
example with rref missing or the comparator stuck. The trim then stays at its default of 16 and
bring-up goes on. No row covers the termination at that default code.

Operating conditions
--------------------

=================================  ===============================================================
Condition                          Value
=================================  ===============================================================
Supply vdd                         1.2 V plus or minus 5% (1.14 to 1.26 V)
Temperature                        -40 to 105 C
Host common mode                   0.2 to 1.0 V
Host driver                        current mode with 100 ohm back termination, 400 mVppd into
                                   100 ohm, 120 ps edges
Data rate                          1.28 Gb/s NRZ, PRBS7 during bring-up
Channels                           4 dB flex with a connector step whose echo falls within 2 UI,
                                   15 dB twinax cable, both losses at 640 MHz
Clocks                             640 MHz, complementary CMOS, at any skew to the data
Reference current                  50 uA, plus or minus 5% over corners
Reference resistor                 1000 ohm, plus or minus 1%
=================================  ===============================================================

The sign-off runs every bench at three corners. Block benches of the front end and the
termination also run at -40 and 105 C within each corner, so both ends of the temperature range
are reached with each process and supply.

=========  =======  ======  ======  ========  ==========  ========
Corner     Process  vdd     Temp    Passives  iref        rref
=========  =======  ======  ======  ========  ==========  ========
tt         tt       1.2 V   27 C    typical   50 uA       1000 ohm
ss_hot     ss       1.14 V  105 C   wcs       47.5 uA     1010 ohm
ff_cold    ff       1.26 V  -40 C   bcs       52.5 uA     990 ohm
=========  =======  ======  ======  ========  ==========  ========

Four crossed corners (ss cold, ff hot at low supply, and the passives crossed against the
transistors) were run outside the sign-off on each block's shortest bench. Their results are
in ``doc/crossed_corners.rst``.

Results
-------

The tables below are generated from one signoff run, named in their first paragraph. A row's
value at a corner is its worst over that corner's conditions.

.. include:: datasheet_results.rst

Further figures of the same run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures were read from the bench logs of the signoff run of the clean-clone CI run of
commit c340135. They come from the lane_cable and lane_flex benches, with the front end and the
DFE summer extracted and every other block, the slicer included, a schematic. The phase step
and the lock figures come from each lane bench's own training of the logic on the model at that
corner, common mode and clock skew, in the channel's own mode (CTLE code 7 for the cable, 2 for
the flex).

====================================================  ================  ================  ================
Figure                                                tt                ss_hot            ff_cold
====================================================  ================  ================  ================
termination trim found on term_cal                    14                24                5
lane supply current, cable, 0.2 V                     12.1 mA           10.4 mA           13.5 mA
energy per bit, cable, 0.2 V                          11.3 pJ/bit       9.3 pJ/bit        13.3 pJ/bit
eye at the summer output, cable (0.2 / 1.0 V)         192 / 172 mV      194 / 181 mV      173 / 165 mV
eye at the summer output, flex (0.2 / 1.0 V)          257 / 244 mV      276 / 253 mV      253 / 253 mV
model against transistors, flex (0.2 / 1.0 V)         14.3 / 15.0%      13.9 / 13.9%      14.7 / 9.9%
trained phase step, cable (0.2 / 1.0 V)               54 / 27           9 / 23            20 / 47
trained instant against the eye centre, cable         0.013 / 0.026 UI  0.017 / 0.013 UI  0.003 / 0.000 UI
trained instant against the eye centre, flex          0.037 / 0.020 UI  0.067 / 0.047 UI  0.027 / 0.026 UI
lock on the model, cable (0.2 / 1.0 V)                87.8 / 89.0 us    103.3 / 89.5 us   86.4 / 91.2 us
lock on the model, flex (0.2 / 1.0 V)                 122.0 / 108.2 us  106.8 / 101.4 us  121.8 / 114.6 us
cable lock margin on the model, worse common mode     0.86              0.89              0.80
====================================================  ================  ================  ================

The energy covers the analog lane from vdd, deskew line, clock buffers and dividers included.
term_cal draws 0.63 mA only during the 1.64 us of the termination search. The logic's power was
not simulated. Three blocks are drawn: the front end (149 by 183 um, 0.027 mm²), the DFE summer
(239 by 222 um, 0.053 mm²) and the slicer (44 by 54 um, 0.0024 mm²). The area of the whole
macro is not known. The logic, routed by the stock flow in the same run, holds 10708 cells with
174,690 um² of cell area on a die of 577,486 um² (``doc/flow.rst``).

Plots
-----

.. figure:: eyes_corners.png
   :width: 640

   Summer outputs over the cable and the flex at each corner and both common modes, at the
   phase step and with the codes that the logic trained on the model. Transistors with the
   front end and the DFE summer extracted and the slicer's schematic, from the signoff run of the
   clean-clone CI run of commit c340135.

.. figure:: bathtub_corners.png
   :width: 440

   Bathtub of the model's statistical eye on the cable at each corner, with 2.5 ps rms random
   jitter and 50 ps peak-to-peak deterministic jitter plus the deskew's phase skew. Model, from
   the model bench of the same run. The error rates are estimates.

.. figure:: training_cable_tt.png
   :width: 440

   Codes during bring-up on the cable at tt in the long-channel mode. Model with the logic in
   Icarus, from the model bench of the same run.

.. figure:: phase_scan_tt.png
   :width: 440

   Horizontal eye scan: the errored words at each phase step in the last scan of bring-up on the
   cable at tt, read from SCAN_COUNT, with the trained step and the eye centre. Model with the
   logic in Icarus, from the model bench of the same run.

.. figure:: channel_loss.png
   :width: 440

   Loss of the two channels, the RLGC model and the fitted ladder that the transistor lane uses.
   Model, from ``python3 -m hipvue.channel --plot`` (``make plots``).

.. figure:: frontend_layout.png
   :width: 440

   The drawn front end before extraction, from ``make build/layout/frontend.gds PNG=1``.

.. figure:: dfe_summer_layout.png
   :width: 440

   The drawn DFE summer before extraction, from ``make build/layout/dfe_summer.gds PNG=1``.

.. figure:: slicer_layout.png
   :width: 300

   The drawn slicer before extraction, from ``make build/layout/slicer.gds PNG=1``.

What is not met
---------------

One row of the lane and the drawn slicer's one row are missed in the run above, so signoff ends
SIGNOFF OPEN for the lane and the slicer and SIGNOFF PASS for the drawn front end and DFE
summer. What stays open is listed at the end of the results, from the project's pending list,
with the reasons. In short:

* The skew between ck0 and ck180 through the deskew line is under 0.4 ps at every corner but
  reaches 41.3 ps in one of five mismatch samples, against 10 ps (``doc/deskew.rst``).
* The drawn slicer's clock to SR output, read on its extraction on the worse edge into the
  lane's load, is 311.6 ps at ss_hot against 250 ps (260.4 ps on the schematic). The tap 1 loop
  that this budget serves keeps 278.4 ps of margin at ss_hot in the run above, and 210.9 ps with
  the slicer extracted too (a run of commit 6b1ed2c, ``doc/layout.rst``).
* The lane simulates the slicer's schematic, not its extraction. With the drawn slicer in the
  lane, its decisions at ss_hot alternate across about 25 mV of the slow ramp that reads the
  slicer offsets, so the offset reading fails there.
* The summer is linear to 228 mV at ss_hot with 0.95 V in, short of the plan's 1.6 times the
  largest main cursor (339 mV). The worst-case patterns of both channels still fit inside its
  range at every corner (row flex_headroom, 0.65 to 0.81 for the flex).
* The deskew line holds 232 devices against 150 planned. A lane run took 5.9 to 8.5 CPU
  minutes in the run above against the 5 planned, and the flow 27.6 CPU minutes against 10; the
  whole CI took 249.8 CPU minutes there against the 160 planned for a landing. That machine ran
  each bench about 1.4 times as long as the one of the two CI runs before it (commits b8d9e0b and
  88ad8cf: lane runs of 4.2 to 6.5 CPU minutes, the flow 16.5, the whole CI 159.1 and 169.1 CPU
  minutes). All three ran on an otherwise idle machine of 8 cores.
* At the four crossed corners (``doc/crossed_corners.rst``) the CTLE's peaking at code 7, two
  of the summer's own rows, the flex's headroom in the summer and the slicer's clock to Q are
  missed, and the model bench reads no figure at ss_hot with bcs passives.
* The no-fill markers of the drawn blocks sit in a cell of their own beside each block, because
  signoff's extraction reads them as obstructions.

The flex has no agreement row. Its model eye is 9.9 to 15.0% away from the transistors, against
the 20% that the cable is held to.

Some checks were not run at all: the density and antenna rules of the drawn blocks, LVS and the
PDK's DRC deck on the routed logic, and layout, DRC, LVS and extraction of every analog block
but the front end, the DFE summer and the slicer. Device noise and jitter do not appear in a
transient lane run, so the horizontal margin is the model's estimate.
