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
     - Rows ``deser_setup`` and ``deser_hold`` at every corner, with the slicer output 100 and
       250 ps after its clock (schematic: at least 577 ps against the 130 ps that the demux
       needs).
   * - R3
     - The threshold DAC stopped at 157.5 mV while the flex main cursor reaches 230 mV or more.
       The threshold pins, the tap and offset gradients go to zero and lock is declared on codes
       that never moved.
     - risks adapt_flex, lane_flex
     - thr extended to 317.5 mV in 2.5 mV steps; a pinned code is reported and blocks lock.
     - The ``slicer`` bench prints the DAC's full scale (316 mV at tt, but 300 mV at ss_hot,
       because the ladder scales with vdd). The logic case is not built yet. The flex at the
       summer reaches about 460 mV in the lane, so this finding is still open (see S4).
   * - R4
     - Alternating-sign LMS centres the summer on the error slicer, which leaves the data
       slicer's own offset (about 15 mV sigma) in the eye.
     - risks lane_cable_mismatch
     - Slicer calibration with the summer squelched, then a per-phase data slicer trim (dtrim).
     - dtrim_dac is built. ``lane_cable_mismatch`` passes with the offsets at zero, because the
       eye is several hundred mV open, but the calibration logic is not built. The slicer's
       offset came out at 12 mV sigma, so a 30 mV dtrim covers only about 93% of parts.
   * - R5
     - The offset budget left out the CTLE. With 3 mV sigma for the input stage alone, one
       draw in twenty fails 10 mV, and the CTLE referred through a gain of 1 makes it worse.
     - risks frontend_offset
     - One budget of 2.5 mV sigma at the pad (input stage 2, CTLE 1.5), front-end gain of 2.
     - ``frontend_offset``, 30 samples at each common mode (largest 4.7 mV).
   * - R6
     - A 25 dB channel may leave the PRBS7 eye open, so the time-out never fires.
     - blocks timeout_25db
     - Lock needs margin: the threshold is pulled to a fraction k of its value and no decision
       may fall inside it.
     - Not built yet (model and logic).
   * - R7
     - A complementary pair in strong inversion has no headroom near 0.6 V at ss, -40 C,
       1.14 V, so neither pair conducts there.
     - risks the common-mode range
     - Both pairs in weak or moderate inversion with low-voltage tails.
     - ``frontend_swing`` at 0.2, 0.6 and 1.0 V and -40 and 105 C; the frontend bench prints
       gain against common mode.
   * - R8
     - The termination gates were sized at the wrong corner (ss cold is the most resistive),
       and their off legs add pad capacitance at ff cold.
     - risks termination, return_loss
     - Gates sized at ss, -40 C, 1.14 V and 0.6 V common mode to 10% of their leg; off legs
       counted in the front end's load.
     - The gates take at most 9.2% of their leg at ss, -40 C, 1.14 V (frontend design runs).
       The ``termination`` and ``return_loss`` benches are not built yet, and the front end's
       load came out at 580 to 910 fF per side, well over its 150 fF, so return loss is at risk.
   * - R9
     - One CI run was 35 to 45 minutes.
     - costs time
     - Limits per run; faults aimed at the short frontend bench; cable delay out of the deck.
     - The README records the run times: the whole ``signoff run`` took 25 minutes on 8 cores,
       with lane runs of 6 to 9 CPU minutes (over the 5 planned) and the deser bench at about
       14 minutes a corner.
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
     - Not built yet (logic); static-0 and static-1 cases go into the logic bench.
   * - S4
     - The flex cursor, with its own boost and over corners, can reach 420 mV and saturate the
       threshold DAC; the taps then stop adapting to the echo while lock can still pass.
     - risks adapt_flex, lane_flex
     - Budget the flex at its own boost over all corners, give it a gain setting that stays in
       range, and refuse lock while thr is saturated.
     - Not built yet (modes, model and logic).
