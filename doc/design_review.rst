Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan added four cases (S1 to S4). Each finding below holds
the failing case, how bad it is, what we changed and the test or run that now covers it. Where
the part is not built yet, the finding stands in ``signoff/pending`` under that part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fifteen dB of twinax is 40 to 135 ns of delay. A lane run of 170 bits that carries it
       never compares a good part of the 127 bits, and each one counts as an error.
     - blocks the lane rows
     - The transistor lane keeps the fitted loss ladder and two UI of lossless line. The model
       keeps the whole line.
     - ``tests/test_channel.py`` holds the ladder's pulse to the IFFT of the model's S21 with the
       delay taken out; ``lane_cable`` rows.
   * - R2
     - With both first demux stages clocked from ck0, phase 0's demux samples its own slicer
       output while it changes (60 to 150 ps after ck0 against 100 to 250 ps), so bits slip and
       the order moves between corners.
     - risks every lane row
     - Each phase's first demux runs from a divider on the other phase, the second stage on the
       opposite edge of the divided clock.
     - Rows ``deser_setup`` and ``deser_hold`` at every corner and at the crossed corners, with
       the slicer output 100 and 250 ps after its clock (schematic, TSPC demux: at least 549 ps
       against the 75 ps that the demux needs at ss_hot).
   * - R3
     - The threshold DAC stopped at 157.5 mV while the flex main cursor reaches 230 mV or more.
       The threshold pins, the tap and offset gradients go to zero and lock is declared on codes
       that never moved.
     - risks adapt_flex, lane_flex
     - thr extended to 317.5 mV in 2.5 mV steps; a pinned code is reported and blocks lock.
     - Row ``slicer_thr_range`` (320 mV at ss_hot). The logic bench's ``thr_pinned`` case
       (a 400 mV channel) shows thr saturated in status and never locks. The flex runs in the
       short-channel mode at CTLE code 2, where its main cursor is 185 to 212 mV against a DAC
       of 320 to 354 mV, and it locks at every corner (model bench and rows lane_flex_locked
       and flex_headroom in the clean-clone CI run of commit 4b869d1).
   * - R4
     - Alternating-sign LMS centres the summer on the error slicer, which leaves the data
       slicer's own offset (about 15 mV sigma) in the eye.
     - risks lane_cable_mismatch
     - Slicer calibration with the summer squelched, then a per-phase data slicer trim (dtrim).
     - The logic's slicer calibration runs on the model, whose slicer offsets are measured on
       the lane's own netlist and seed; ``lane_cable_mismatch`` runs the lane on the codes it
       found. dtrim was widened to 67.7 mV at ss_hot against a 13.4 mV sigma slicer offset (with
       the SR stage redrawn for R19; clean-clone CI run of commit eb2f398), held
       by rows ``slicer_dtrim_range``, ``slicer_dtrim_cover`` and ``slicer_offset_sigma``.
   * - R5
     - The offset budget left out the CTLE. With 3 mV sigma for the input stage alone, one
       draw in twenty fails 10 mV, and the CTLE referred through a gain of 1 makes it worse.
     - risks frontend_offset
     - One budget of 2.5 mV sigma at the pad (input stage 2, CTLE 1.5), planned with a
       front-end gain of 2. The drawn front end's DC gain is 1.6 to 2.4 (1.2 in the hand-over
       dip at ss, -40 C), so the CTLE's share at the pad is larger where it falls under 2.
     - ``frontend_offset``, 30 samples at each common mode (largest 6.1 mV of 60 with the
       shorter pairs of the load work, front end extracted).
   * - R6
     - A 25 dB channel may leave the PRBS7 eye open, so the time-out never fires.
     - blocks timeout_25db
     - Lock needs margin: the threshold is pulled to a fraction k of its value and no decision
       may fall inside it.
     - ``timeout_25db`` at every corner (model bench): K = 172/256 sits near the middle
       between the 15 dB cable's margin and the 25 dB cable's at every corner; the logic
       bench's ``cable25_times_out`` case; the lane benches' ``lane_cable_locked`` and
       ``lane_flex_locked`` rows.
   * - R7
     - A complementary pair in strong inversion has no headroom near 0.6 V at ss, -40 C,
       1.14 V, so neither pair conducts there.
     - risks the common-mode range
     - Both pairs in weak or moderate inversion with low-voltage tails.
     - ``frontend_swing`` at 0.2, 0.6 and 1.0 V and -40 and 105 C; the frontend bench prints
       gain against common mode. With the shorter input pairs the gain of front end and CTLE
       dips to 0.65 of its DC value at ss, -40 C, 1.14 V with the host at 0.4 V, which no row
       sweeps. One ``lane_cable`` run there outside CI (ss_hot at -40 C, 0.4 V, front end
       extracted) had 0 errors in 127 bits and a 178 mV eye (``signoff/pending``,
       frontend_gain_dip).
   * - R8
     - The termination gates were sized at the wrong corner (ss cold is the most resistive),
       and their off legs add pad capacitance at ff cold.
     - risks termination, return_loss
     - Gates sized at ss, -40 C, 1.14 V and 0.6 V common mode to 10% of their leg; off legs
       counted in the front end's load.
     - The gates take at most 9.2% of their leg at ss, -40 C, 1.14 V (frontend design runs),
       and the termination moves 1.8% at most over 0.2 to 1.0 V there. The ``termination``
       bench runs the logic's calibration against term_cal on transistors at every corner, -40
       and 105 C and 5 mismatch samples: 99.1 to 101.7 ohm after calibration, codes 5 (ff_cold)
       to 25 (ss_hot). Return loss is at least 16.7 dB, at ff_cold and 1.28 GHz (front end
       extracted, clean-clone CI run).
   * - R9
     - One CI run was 35 to 45 minutes.
     - costs time
     - Limits per run; faults aimed at the short frontend bench; cable delay out of the deck.
     - The README records each bench's CPU time from the sign-off run (see R17).
   * - S1
     - An undegenerated weak-inversion pair follows tanh(V/2nVt). An isolated bit after a long
       run reaches about 180 mV at the pad and is compressed to a few percent of the
       small-signal gain before the CTLE can restore it. The 100 mVppd block bench never shows
       it.
     - risks every lane row
     - Both input pairs degenerated with split tails, linear to 200 mV at every corner.
     - Row ``frontend_linearity`` (incremental gain at 180 mV over the small-signal gain, at
       least 0.25, smallest 0.32); the lane's pulse is measured from a long run of zeros.
   * - S2
     - Resetting both dividers together does not fix their relative state. Released at one
       time the words are right, at another the bits come out as b2, b1, b4, b3.
     - risks every lane row and bring-up
     - Both dividers leave reset through a synchroniser on ck0, so the ck180 divider always
       toggles first.
     - Row ``deser_order``: the ``deser`` bench sweeps the release over two UI in quarter-UI
       steps at every corner. Without the synchroniser, releases from 690 to 1280 ps after a ck0
       edge gave 7 wrong bits in 32.
   * - S3
     - A static line satisfies the PRBS7 recurrence, so the checker counts no error, the codes
       hold and the lane locks on meaningless codes.
     - risks bring-up
     - The checker counts an all-zero history as an error, so lock is refused.
     - The logic bench's ``static_0`` and ``static_1`` cases: the time-out is raised and the
       lane never locks.
   * - S4
     - The flex cursor, with its own boost and over corners, can reach 420 mV and saturate the
       threshold DAC; the taps then stop adapting to the echo while lock can still pass.
     - risks adapt_flex, lane_flex
     - The CTLE's boost now raises the high-frequency gain over a fixed DC gain, so code 0 is
       flat and the model gives the flex code 0 or 1. A saturated thr blocks lock.
     - Model bench at every corner: the flex's worst-case summer output and main cursor
       (``flex_excursion_mv``, ``flex_main_mv``) against ``summer_linear_mv`` and the DAC;
       ``adapt_flex``; ``lane_flex``; the logic bench's ``thr_pinned`` case.

Review of the first lane
------------------------

The first lane was read as a design review: its netlists, benches, model and waveforms from one
full sign-off run, with short single-block runs where a number was in doubt. No requirement was
eased. The findings and what now covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The model's eye came from an ngspice transient of rx_eq with the channel ladder, so
       ``eye_agreement`` compared the transistors with themselves. A model from the channel's
       S21 and the block measurements gave 372 mV against 256 mV at ss_hot, 1.0 V.
     - blocks eye_agreement
     - The model's pulse is the line's S21 times the receiver's measured ac response at the
       chosen CTLE code, and the bit-level model takes its tables and offsets from dc and
       ramp decks (``hipvue/blocks.py``, ``doc/model.rst``). The lane bench no longer runs a
       pulse transient.
     - ``eye_agreement`` at every corner and both common modes; the known-gap test in
       ``tests/test_lane.py``.
   * - R11
     - The summer compressed on the cable at every corner (worst case 303 mV against a linear
       range of 227 mV at tt), and the front end's gain ran from 1.36 to 3.19 over common
       mode and temperature.
     - risks eye_agreement and adaptation
     - The front end keeps its total gm over common mode (a replica steers current between
       the pairs), and the CTLE now holds its DC gain with a fixed Rs and switches the
       degeneration capacitance, so its high-frequency gain falls 1.47 times at boost 7 and
       code 0 is flat. The summer's dump pair left triode. After the front end's input pairs
       were shortened for the pad load, the cable runs in the long-channel mode at boost 7 and
       the flex in the short-channel mode at boost 2, and both worst cases fit the summer's
       range at every corner (model bench of the clean-clone CI run at 4b869d1: flex 245 to
       263 mV against 287 to 318 mV). The shorter pairs deepen the gain's dip near 0.4 V at
       ss, -40 C, where the front end still gives 64 mVppd.
     - ``model`` and ``lane_*`` print ``*_excursion_mv`` against ``summer_linear_mv``; rows
       ``summer_linear_cm80``, ``summer_linear_cm95``, ``flex_headroom`` and
       ``frontend_swing_handover``; the ``frontend`` bench prints ``gain_spread``.
   * - R12
     - ``benches/frontend.sp`` drove 200 mVppd at the pad, not 100, because amp was the
       open-circuit swing.
     - invalidated frontend_swing
     - The bench drives 100 mVppd at the pads and prints the swing it applied.
     - Row ``frontend_pad_swing`` (95 to 105 mVppd); ``tests/test_frontend_bench.py`` runs the
       bench's source and measurement lines on an rppd divider of ratio 1/3.
   * - R13
     - Pad and ESD gave 133 to 175 fF per side against 200 fF.
     - every lane figure optimistic
     - The pad's estimated plate capacitance went from 80 to 152 fF.
     - Row ``pad_esd_cap`` (200 to 215 fF, ac at 1.28 GHz at 0.2, 0.6 and 1.0 V).
   * - R14
     - Return loss failed at ff_cold with the front end at 897 fF per side.
     - blocks return_loss
     - The trim span was cut to just over the rppd range (fixed leg 0.88 of the conductance),
       and the input pairs were shortened at the same W/L with smaller degeneration capacitors,
       taking the pad node at ff_cold's calibrated code from 809 to 724 fF on the schematic
       (``doc/frontend.rst``). On the extracted front end the pad node is 424 to 667 fF per side
       at the calibrated codes, and the front end alone 216 to 489 fF at its calibrated code and
       the code below.
     - Rows ``return_loss`` and ``termination_pad_node`` (at most 750 fF, termination bench,
       every corner, -40 and 105 C), ``frontend_load`` (at most 550 fF, the front end alone,
       also the row of its own configuration ``signoff/frontend.toml`` on the extracted block).
   * - R15
     - Headroom at ss_hot: the front end's PMOS tail (75 mV against a 267 mV Vdsat at 0.6 V),
       the fold sink at 0.2 V, the CTLE tail (4 to 18 mV), the CTLE tail current (+12% at
       ff_cold) and dtrim's range (27.9 mV).
     - costs margin
     - The front end's tails were redrawn with a replica-steered current switch, the CTLE and
       front-end mirrors were cascoded, and dtrim was widened to about 70 mV.
     - Rows ``frontend_pmos_tail_margin``, ``frontend_fold_sink_margin``, ``ctle_tail_margin``,
       ``slicer_dtrim_range``, ``slicer_dtrim_cover``; the crossed corners
       (``doc/crossed_corners.rst``). With the front end extracted and its pairs shortened the
       margins are 93, 29, 49 and 53 mV at their worst (PMOS tail, PMOS pair, fold sink, CTLE
       tail; clean-clone CI run at f73d824).
   * - R16
     - Tap 1's settled value was read 569 ps after the step; 13 ladder tests skipped and passed
       without ngspice; ``deser_order`` let each reset release choose its own alignment.
     - hid failures
     - Settled value at the end of a two-period hold; the ladder tests fail without ngspice;
       every release must give the first release's alignment and latency.
     - ``tests/test_summer_bench.py`` (an rppd and cap_cmim RC of 166.5 ps reads 383.5 ps
       against ln(10) tau); ``tests/test_channel.py``; ``deser_order`` with
       ``alignment_spread`` and ``latency_spread_ps``.
   * - R17
     - The first lane's CI took 132 to 154 CPU minutes, lane runs 6 to 9, deser 14 a corner.
     - risks every landing
     - Lane decks at a 40 ps step cap with looser tolerances (checked against a 5 ps
       reference), operating points by source stepping, a cyclic prefix of 12 bits, TSPC
       demux cells at half the devices, a deser bench of three releases, a shorter slicer
       ramp, and the extracted front end with its fingers merged (649 transistors to 54).
     - The README records each bench's CPU time from the sign-off run. The clean-clone CI run
       of commit 4b869d1, with the logic's flow added, took 169 CPU minutes against 160: lane
       runs 4.1 to 5.8 CPU minutes (7.3 and 7.7 for two decks rerun with gear), the flow 18
       after its routing settings were cut from 36 (``doc/failures/flow.rst``). With the deskew
       line and phase training, the clean-clone CI run of commit 7892d93 took 195 CPU minutes:
       lane runs 5.5 to 6.8 CPU minutes, the flow 20. Not met; ``signoff/pending``,
       budget_ci_cpu, budget_flow_cpu and budget_lane_cpu.
   * - R18
     - The lane compared bits whose history was the driver's idle level, an endless run that
       PRBS7 never holds.
     - risks the lane rows on longer channels
     - The pattern is led by a cyclic prefix as long as the channel's memory (12 to 26 bits,
       printed as ``prefix_bits``), and errors, eye and energy cover the same 127 bits. The
       deserialiser's latency comes from the run.
     - ``tests/test_lane.py``: an error in the prefix is not counted and one in the pattern
       is.

Crossed corners
---------------

Each block's shortest bench was run once outside CI where the specification's ranges cross (ss
at -40 C and 1.14 V, ff at 105 C and 1.14 V, ss with bcs passives, ff with wcs passives). The
first run found the slicer's clock to Q at 286 ps at ss and -40 C, the fold sink in triode at ss
with bcs passives, the summer's output common mode at 0.767 V at ff and 105 C with 1.14 V, and
the CTLE's tail current 12% off its ratio at ss and -40 C. Each was mended in its cell, and the
renewed run met all 80 rows. The table, its causes and the target that makes it are in
``doc/crossed_corners.rst``.

Review of the built specification
---------------------------------

With every row of the specification met, the lane was read again: netlists, benches, RTL, model,
layout script and extraction, documents and the waveforms of a full sign-off run. The findings
that the lane's own sampling instant, the DFE's proof and the drawn tap 1 loop answer are below.
R28 belongs to the short-channel mode at reduced bias, and stands in ``signoff/pending`` until
that is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The tap 1 loop was timed on benches lighter than the lane. The slicer's rising edge into
       5 fF read 189 ps at ss_hot, while its falling edge read 308 ps and, loaded as in the lane,
       the other summer reached 90% of its step 592 to 665 ps after ck0.
     - risks every lane row at the slow corners
     - The loop is timed in the whole rx_lane (``benches/tap1_loop.sp``): each phase's offset
       flips once a period and the other phase follows through tap 1 alone, so a late step
       breaks the pattern. The slicer bench loads q and qb with a summer's tap pairs, their wire
       and a demux, and reads the worse edge. The SR stage was redrawn (347 to 268 ps falling
       at ss_hot).
     - Row ``tap1_loop`` (at least 100 ps) on the drawn summer and slicer, extracted (runs of
       commit 6b1ed2c and ``make crossed``; the lane's configuration now holds the slicer's
       schematic, ``signoff/pending``): 335.4, 210.9 and 419.0 ps of margin at tt, ss_hot and
       ff_cold, and 217.3 ps at ss,
       -40 C, 1.14 V (``make crossed``; the bench now starts from a power-up transient, so the
       whole lane converges there). ``slicer_clock_to_q`` on the worse edge, held by the drawn
       slicer's own configuration: 226.6, 311.6 and 176.3 ps against 250 ps, missed at ss_hot
       after the attempts in ``doc/failures/slicer.rst`` (``signoff/pending``).
   * - R20
     - Nothing checked that a tap adapts to its own cursor, and no run made the DFE work: the
       cable trains tap 1 to -1 and tap 2 to 0, so a tap correlated with the wrong decision
       passed every bench.
     - hides a broken DFE
     - Trained taps are held to their zero-forcing codes at the trained instant, on the model
       bench's skew sweep and in every lane run. A hand-made link with h1 at 50% and h2 at 30%
       of the main cursor, shut without the taps, trains on the logic. ``make lane-dfe`` runs
       the cable at CTLE code 2, where both taps are large, in the transistor lane with the
       trained taps and again with both forced to zero.
     - Rows ``tap1_error`` and ``tap2_error`` (model bench) and ``lane_*_tap1_error``,
       ``lane_*_tap2_error`` (at most 1 LSB); the logic bench's ``dfe_locks`` case (taps 22
       and 13, equal to zero forcing); ``make lane-dfe`` (``doc/model.rst``).
   * - R21
     - After a failed lock check the sequencer went back into the check after one word of
       adaptation, because ``settled`` cleared one word after the window restart.
     - hides a failure to adapt
     - The window restart is decoded on the edge that enters adaptation, so ``settled`` clears
       on that same edge.
     - The logic bench's ``adapt_dwell_after_check`` case: five failed checks, the shortest
       adaptation after one 1045 words.
   * - R22
     - The merged extraction set pre_layout=0 on every transistor, which took the model's
       overlap and fringe capacitance away while Magic's deck gives no gate-to-contact
       capacitance back. The extracted front end's pad node at ff_cold read 667 fF against
       724 fF on the schematic.
     - every extracted figure optimistic
     - The merge keeps the model's own overlap capacitance (pre_layout=1) on every drawn
       block, and ``--pre-layout 0`` gives the lower bound.
     - ``frontend_load`` and ``return_loss`` on the corrected view, with the route: 384.8,
       267.6 and 535.9 fF and 17.99, 20.18 and 15.99 dB at tt, ss_hot and ff_cold (lower bound
       343.0, 228.7, 488.9 fF; schematic 382.0, 249.4, 534.4 fF). Both bounds for the three
       drawn blocks are in ``doc/layout.rst``.
   * - R23
     - The route from the ESD pair to the drawn front end (about 100 um of top metal, 20 fF a
       side) was in no netlist once the front end's own wire estimate went.
     - every pad figure optimistic
     - ``pad_route`` in ``spice/wires/routes.spice`` sits on both pads in every deck that holds
       them (rx_eq, the frontend, frontend_load and termination decks). The routes between
       the DFE's drawn blocks are there too, outside every block.
     - ``return_loss`` at least 15.99 dB and ``termination_pad_node`` at most 726.1 fF with the
       route; ``pad_esd`` prints the pad node with the route beside the pad and ESD pair alone
       (225 fF against 205 fF at tt); ``tests/test_lane.py`` sums the route load on every
       rx_eq net.
   * - R24
     - The crossed corners hid a miss: the CTLE's boost at code 7 is 8.49 dB at ss_hot with bcs
       passives and 8.76 dB at ff, 105 C, 1.14 V against the 9 dB that ctle_peaking holds, and
       ``corners/crossed.toml`` had no such row.
     - unknown lock margin of the cable there
     - ``corners/crossed.toml`` holds ctle_peaking, every summer row and the model bench, and
       ``make crossed`` runs them with the drawn blocks extracted.
     - ``make crossed`` (``doc/crossed_corners.rst``): ctle_peaking 8.48 dB at ss_hot_bcs and
       8.75 dB at ff_hot_low, missed; the model bench there locks the cable with a trained
       margin of 0.741 and 0.744 against lock_k 0.672, hmargin 0.666 and 0.685 UI. Every miss
       stands in ``signoff/pending`` with its figure.
   * - R25
     - Every link file and the committed logic-bench links said "schematic netlists", also
       when the front end was extracted.
     - a figure's source is wrong
     - The run label is built from the netlist that the run was given, which marks an extracted
       cell.
     - ``tests/test_lane.py`` and ``tests/test_model.py``: an extracted cell in the netlist
       changes the label; ``tests/cases/model_tt_*.json`` carry it.
   * - R26
     - The bit-level lane answered in the same ck160 cycle, while the deserialiser and the 1:2
       stage take about 10.5 ns and a word.
     - risks training on silicon
     - The bit-level lane delays every decision by the deserialiser's latency, measured on its
       netlist at the bench's corner (2 words at tt).
     - The logic bench's ``latency_one_word_more`` case locks (88.3 us); the scans hold each
       step for five words before they count.
   * - R27
     - The reset test sampled every eighth cycle for 10 us, never reached lock and left four
       outputs out.
     - X can reach an output unseen
     - Every output, phase and div_rst included, is checked on every ck160 cycle through a whole
       bring-up to lock with register reads and writes.
     - Row ``logic_reset``: 0 unknown outputs over 14911 ck160 cycles.
   * - R29
     - The lane bench placed the clock at the model's eye centre after measuring the clock
       path's delay, so the lane never found its own instant.
     - the lane does not train itself
     - The deskew line sits ahead of clk_buf, the logic trains its phase step, and each lane
       run drives the clock at a fixed skew of its own that neither the logic nor the lane is
       told; the model carries the skew as part of the link.
     - Rows ``phase_error`` (model bench, four skews of each channel at every corner) and
       ``lane_cable_phase_error``, ``lane_flex_phase_error`` (at most 0.1 UI), with every
       earlier lane row held at the trained step.
   * - R30
     - Sizing notes that the circuits did not do at the corners (the bias cascode MNX, the front
       end's MB1 and its gain of 2, the CTLE's RG and MNB), a load table of a replaced netlist,
       a stale LMS example and search length in the logic document, and the slicer's decision
       history said to be absorbed by tap 2, which it cannot be.
     - misleads the next designer
     - Each note now states what operating-point runs at tt, ss_hot, ff_cold and the crossed
       ss_cold show (MB1 is in triode at every corner, the front end's DC gain is 1.6 to 2.4,
       MNX is 0.1 V in triode at ss with pbias 1.3 to 2.3% low), the load table is rebuilt
       from the extracted runs, the logic document gives the logic bench's own trained codes
       and a search of at most 384 words, and the slicer's note gives its decision history
       (6.9 mV at tt, 11.6 mV at ss_hot) and why tap 2 cannot cancel it.
     - Scratch operating-point decks of the bias, front end and CTLE at every corner, the
       frontend, ctle and logic benches, and the slicer's clock to Q bench (its history by
       bisection), all outside CI.
   * - R37
     - The README and datasheet gave the summer-output eye of an earlier design, about a tenth
       high (200.8 against 181.2 mV at ss_hot).
     - misleads a reader
     - Tables renewed from the current design's run.
     - ``make datasheet`` on commit b8d9e0b's CI run.
   * - R38
     - Three pairs of the front end's Metal2 bands, 2.3 to 4.8 um wide, stood 0.235 um apart
       against M2.e's 0.24 um; the kit's deck gives no marker where both lines are wide. This
       corrects the review's "checked and sound" reading that the front end's DRC is clean.
     - breaks the kit's rules
     - Each band ends 0.24 um below the next once both are snapped; the own check
       ``hipvue.wide_space`` stands in for M1.e, M1.f, Mn.e and Mn.f.
     - ``tests/test_wide_space.py`` on every drawn block; fault
       ``frontend_layout_band_space.patch`` in ``signoff/frontend.toml``.

Review of the plan beyond the specification
-------------------------------------------

The plan's new parts (the deskew line and phase training, the DFE's proof, the drawn tap 1 loop,
the short-channel mode at reduced bias) were reviewed before design by hand calculation against
the kit's mismatch figures and the lane's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - A tapped line with a multiplexer glitches when an edge lies between the old and new taps,
       and an extra divider toggle leaves the phases a UI apart until a reset.
     - kills the lane silently
     - The code moves one step a word. The deskew line has no multiplexer: the code sets the
       varactor load on the line's nodes through a filter for each bit, and a bit turns on
       faster than it turns off, so a carry stretches the clock and never cuts a pulse
       (``doc/deskew.rst``). A scan that finds no usable step pulses div_rst once, and rst_sync
       turns its rising edge into a reset of three ck0 periods, released on ck0 as before.
     - Row ``deskew_glitches``: the code stepped up and down the whole range every 0.53 periods
       loses or adds no edge at any corner, and its narrowest pulse is 43.5% of the period at
       ss_hot. Row ``deser_div_rst`` (one reset, same alignment and latency); the logic bench's
       ``divider_slip_mended`` case.
   * - R32
     - Two separate CMOS lines drift apart by 24 to 30 ps at 3 sigma.
     - risks the tap 1 loop and energy
     - Both phases travel one line of cross-coupled stages.
     - Rows ``deskew_skew`` (under 0.4 ps at every corner) and ``deskew_skew_mismatch``, which
       is missed: 41.3 ps in one of five samples, because the rising edges of ck_p and ck_n cross
       each stage through different devices. Three attempts are recorded in
       ``doc/failures/deskew.rst`` and the row stands in ``signoff/pending``.
   * - R33
     - The range rule and the widest-run rule could train a truncated or a far copy of the eye.
     - trains off centre
     - The range is at least 2 UI at ff_cold, and the scan takes the centre of the lowest
       error-free run of at least three steps that touches neither end.
     - Row ``deskew_range`` (2.21 UI at ff_cold); the model bench's skew sweep puts the eye at
       both ends of the range (row ``phase_error``); the logic bench's ``cable_centre`` and
       ``flex_centre`` cases (four skews each).
   * - R34
     - A scan on demand while locked would corrupt data and trip the sticky time-out.
     - false status, lost words
     - A scan on demand clears locked and restarts the time-out as a mode switch does; drift is
       followed one step at a time by the error slicer's count inside k times thr.
     - The logic bench's ``scan_on_demand`` (relocks 45.4 us after the request with no
       time-out) and ``drift_followed`` cases.
   * - R35
     - The deskew could double the lane deck and take a lane run past its CPU time.
     - CI past its time on small machines
     - No multiplexer, decoder or retiming flops; skew sweeps run in the model.
     - The cell has 232 devices against the 150 planned; the lane run's CPU time stands in the
       README and in ``signoff/pending`` (budget_lane_cpu).
   * - R36
     - A first scan with the taps at zero finds nothing on a link that needs the DFE.
     - blocks the DFE's proof
     - The scan falls back to the fewest-error step, the loop adapts there, and the scan repeats
       with the taps held.
     - The logic bench's ``dfe_locks`` case on the link with h1 at 50% and h2 at 30%.
