Crossed corners
===============

The three corners of the sign-off (tt, ss_hot and ff_cold) pair slow transistors with heat, a low
supply and wcs passives, and fast transistors with cold, a high supply and bcs passives. The
specification's ranges (1.2 V plus or minus 5%, -40 to 105 C) leave process, supply, temperature
and passives independent, so a part can see any combination of them. We run each
block's shortest bench at four such crossings outside CI, with the same decks and the same limits
as the sign-off, and keep every miss as a row of the table below.

Crossings
---------

The crossings are the corners of ``corners/crossed.toml``. The bench's reference current and
reference resistor follow the process side, as in the locked corners.

===========  =======  ======  ======  ========  ==========  ========
Crossing     Process  vdd     Temp    Passives  iref_scale  rref_tol
===========  =======  ======  ======  ========  ==========  ========
ss_cold      ss       1.14 V  -40 C   wcs       0.95        +1%
ff_hot_low   ff       1.14 V  105 C   bcs       1.05        -1%
ss_hot_bcs   ss       1.14 V  105 C   bcs       0.95        +1%
ff_cold_wcs  ff       1.26 V  -40 C   wcs       1.05        -1%
===========  =======  ======  ======  ========  ==========  ========

ss_cold gives the highest thresholds at the lowest supply, which is where stacked devices run out
of headroom, latches regenerate slowly and the complementary input pair has its dead band.
ff_hot_low gives the most leakage at the lowest supply, which threatens the dynamic nodes of the
TSPC dividers. The last two cross the passives against the transistors, so that a resistive load,
a resistor-set bias or a resistor-ladder DAC sits at the other end of its range from the devices
that it works with.

Benches and rows
----------------

Each block runs its shortest bench, the same deck as in ``signoff/lane.toml``. The lane benches
are left out because a lane run costs several CPU minutes a corner. The rows are those of the
sign-off that these benches print, with their limits. ``frontend_offset`` is a mismatch row and
is not run here. The frontend rows sweep the common mode only and take each crossing's own
temperature, where the sign-off sweeps -40 and 105 C at every corner.

=========  ==================================  ==============================================
Bench      Block                               Rows
=========  ==================================  ==============================================
pad_esd    pad with its ESD pair and wires     pad_esd_cap at 0.2, 0.6 and 1.0 V
frontend   pad, front end and CTLE at boost 7  frontend_swing, frontend_linearity,
                                               frontend_pad_swing, frontend_pmos_tail_margin,
                                               frontend_fold_sink_margin, ctle_tail_margin,
                                               each at 0.2, 0.6 and 1.0 V
ctle       CTLE, ac for every boost code       none (gain, peaking and output common mode at
                                               boost 7 are printed)
summer     DFE summer                          summer_tap1_settle
slicer     slicers, threshold and trim DACs    slicer_clock_to_q
deser      clock buffer, dividers and demux    deser_order, deser_setup, deser_hold
=========  ==================================  ==============================================

Running
-------

``make crossed`` calls ``signoff sim corners/crossed.toml`` for each crossing, once for the deser
bench and once for the other benches, two calls at a time with one job each, so that no more than
two ngspice runs share the machine. The runs land in ``build/signoff/crossed/deser/CROSSING`` and
``build/signoff/crossed/blocks/CROSSING``. ``hipvue/crossed.py`` then writes the table below from
signoff's own judgement of each row at each crossing, with the figures that it printed. The target
fails when a row misses or a bench gives no result. One bench at one crossing runs with, for
example::

    signoff sim corners/crossed.toml slicer --corner ss_cold -j 2

The configuration lives outside ``signoff/`` on purpose, because CI runs every configuration
there.

Results
-------

The table below is the baseline on the schematic, from one ``make crossed`` at commit 622cd37
while the front end, CTLE, summer, slicer, DACs and deserialiser had uncommitted changes in the
tree. Because those changed during the run, the block benches at ss_hot_bcs and ff_cold_wcs were
run a second time with the same target's recipe after the slicer deck had failed there (an
ngspice error in the deck, ``dtrim_fs equals what?``), so their netlists are a few minutes newer
than those of ss_cold and ff_hot_low. The whole target took 13 minutes and 24.1 CPU minutes on
two cores, and the second run of the two block calls 4.5 CPU minutes. Every bench ran at every
crossing. Two rows miss:

* ``slicer_clock_to_q`` at ss_cold, 286 ps against at most 250 ps.
* ``frontend_fold_sink_margin`` at ss_hot_bcs and 0.2 V, -24 mV against at least 0.

.. crossed table start

..
   Generated by `make crossed` (hipvue/crossed.py). Do not edit by hand.

Schematic, run on 2026-12-20 at commit a24f3ed (with uncommitted changes in the tree).

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Figures
     - Limit
     - Result
   * - pad and ESD
     - pad_esd
     - ss_cold
     - pad_esd_cap: 0.2 V: 203 fF, 0.6 V: 202 fF, 1.0 V: 203 fF
     - at least 200, at most 215 fF
     - pass
   * - pad and ESD
     - pad_esd
     - ff_hot_low
     - pad_esd_cap: 0.2 V: 208 fF, 0.6 V: 206 fF, 1.0 V: 208 fF
     - at least 200, at most 215 fF
     - pass
   * - pad and ESD
     - pad_esd
     - ss_hot_bcs
     - pad_esd_cap: 0.2 V: 208 fF, 0.6 V: 206 fF, 1.0 V: 208 fF
     - at least 200, at most 215 fF
     - pass
   * - pad and ESD
     - pad_esd
     - ff_cold_wcs
     - pad_esd_cap: 0.2 V: 202 fF, 0.6 V: 201 fF, 1.0 V: 202 fF
     - at least 200, at most 215 fF
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_swing: 0.2 V: 121 mV, 0.6 V: 116 mV, 1.0 V: 123 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_linearity: 0.2 V: 0.718, 0.6 V: 0.624, 1.0 V: 0.575
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_pad_swing: 0.2 V: 99.6 mV, 0.6 V: 99.9 mV, 1.0 V: 99.9 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_pmos_tail_margin: 0.2 V: 252 mV, 0.6 V: 122 mV, 1.0 V: 122 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_pmos_pair_margin: 0.2 V: 235 mV, 0.6 V: 352 mV, 1.0 V: 316 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_fold_sink_margin: 0.2 V: 164 mV, 0.6 V: 335 mV, 1.0 V: 394 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - ctle_tail_margin: 0.2 V: 71.9 mV, 0.6 V: 66.4 mV, 1.0 V: 64.8 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - ctle_output_cm: 0.2 V: 0.841 V, 0.6 V: 0.841 V, 1.0 V: 0.841 V
     - at least 0.8, at most 0.95 V
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - ctle_tail_ratio: 0.2 V: -1.58 %, 0.6 V: -1.6 %, 1.0 V: -1.6 %
     - at least -5, at most 5 %
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_swing: 0.2 V: 89.2 mV, 0.6 V: 102 mV, 1.0 V: 67.1 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_linearity: 0.2 V: 0.667, 0.6 V: 0.729, 1.0 V: 0.524
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_pad_swing: 0.2 V: 99.8 mV, 0.6 V: 99.9 mV, 1.0 V: 99.9 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_pmos_tail_margin: 0.2 V: 348 mV, 0.6 V: 114 mV, 1.0 V: 100 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_pmos_pair_margin: 0.2 V: 41.9 mV, 0.6 V: 118 mV, 1.0 V: 80.9 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_fold_sink_margin: 0.2 V: 35.3 mV, 0.6 V: 404 mV, 1.0 V: 500 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - ctle_tail_margin: 0.2 V: 133 mV, 0.6 V: 122 mV, 1.0 V: 109 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - ctle_output_cm: 0.2 V: 0.819 V, 0.6 V: 0.819 V, 1.0 V: 0.82 V
     - at least 0.8, at most 0.95 V
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - ctle_tail_ratio: 0.2 V: -0.911 %, 0.6 V: -0.97 %, 1.0 V: -1.04 %
     - at least -5, at most 5 %
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_swing: 0.2 V: 81.5 mV, 0.6 V: 84 mV, 1.0 V: 80.2 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_linearity: 0.2 V: 0.732, 0.6 V: 0.774, 1.0 V: 0.569
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_pad_swing: 0.2 V: 99.7 mV, 0.6 V: 99.9 mV, 1.0 V: 100 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_pmos_tail_margin: 0.2 V: 258 mV, 0.6 V: 61 mV, 1.0 V: 56.6 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_pmos_pair_margin: 0.2 V: 123 mV, 0.6 V: 267 mV, 1.0 V: 241 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_fold_sink_margin: 0.2 V: 68.8 mV, 0.6 V: 310 mV, 1.0 V: 372 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - ctle_tail_margin: 0.2 V: 53.1 mV, 0.6 V: 45 mV, 1.0 V: 42.7 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - ctle_output_cm: 0.2 V: 0.853 V, 0.6 V: 0.853 V, 1.0 V: 0.853 V
     - at least 0.8, at most 0.95 V
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - ctle_tail_ratio: 0.2 V: -1.41 %, 0.6 V: -1.46 %, 1.0 V: -1.48 %
     - at least -5, at most 5 %
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_swing: 0.2 V: 135 mV, 0.6 V: 146 mV, 1.0 V: 135 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_linearity: 0.2 V: 0.646, 0.6 V: 0.637, 1.0 V: 0.446
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_pad_swing: 0.2 V: 99.6 mV, 0.6 V: 99.9 mV, 1.0 V: 100 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_pmos_tail_margin: 0.2 V: 438 mV, 0.6 V: 199 mV, 1.0 V: 195 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_pmos_pair_margin: 0.2 V: 73.5 mV, 0.6 V: 179 mV, 1.0 V: 120 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_fold_sink_margin: 0.2 V: 203 mV, 0.6 V: 543 mV, 1.0 V: 643 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - ctle_tail_margin: 0.2 V: 218 mV, 0.6 V: 211 mV, 1.0 V: 208 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - ctle_output_cm: 0.2 V: 0.895 V, 0.6 V: 0.895 V, 1.0 V: 0.895 V
     - at least 0.8, at most 0.95 V
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - ctle_tail_ratio: 0.2 V: -1.04 %, 0.6 V: -1.06 %, 1.0 V: -1.07 %
     - at least -5, at most 5 %
     - pass
   * - CTLE
     - ctle
     - ss_cold
     - gain_dc_b7: 0.527; peak_db_b7: 10.4; out_cm_b7: 0.84
     - none (printed only)
     - ran
   * - CTLE
     - ctle
     - ff_hot_low
     - gain_dc_b7: 0.455; peak_db_b7: 8.83; out_cm_b7: 0.818
     - none (printed only)
     - ran
   * - CTLE
     - ctle
     - ss_hot_bcs
     - gain_dc_b7: 0.453; peak_db_b7: 8.57; out_cm_b7: 0.852
     - none (printed only)
     - ran
   * - CTLE
     - ctle
     - ff_cold_wcs
     - gain_dc_b7: 0.543; peak_db_b7: 10.9; out_cm_b7: 0.896
     - none (printed only)
     - ran
   * - summer
     - summer
     - ss_cold
     - summer_tap1_settle: 287 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_output_cm80: 0.811 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_output_cm95: 0.81 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_cold
     - output_cm_v: 0.811; tap1_settle_step_mv: 280; linear_mv_cm80: 413; linear_mv_cm95: 294
     - none (printed only)
     - printed
   * - summer
     - summer
     - ff_hot_low
     - summer_tap1_settle: 236 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_output_cm80: 0.813 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_output_cm95: 0.812 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_hot_low
     - output_cm_v: 0.812; tap1_settle_step_mv: 323; linear_mv_cm80: 247; linear_mv_cm95: 188
     - none (printed only)
     - printed
   * - summer
     - summer
     - ss_hot_bcs
     - summer_tap1_settle: 246 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_output_cm80: 0.814 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_output_cm95: 0.814 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - output_cm_v: 0.814; tap1_settle_step_mv: 268; linear_mv_cm80: 313; linear_mv_cm95: 240
     - none (printed only)
     - printed
   * - summer
     - summer
     - ff_cold_wcs
     - summer_tap1_settle: 283 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_output_cm80: 0.895 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_output_cm95: 0.894 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - output_cm_v: 0.894; tap1_settle_step_mv: 409; linear_mv_cm80: 423; linear_mv_cm95: 289
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ss_cold
     - slicer_clock_to_q: 236 ps
     - at most 250 ps
     - pass
   * - slicer and DACs
     - slicer
     - ss_cold
     - thr_fs_mv: 320; dtrim_fs_mv: 67.9; thr_gain: 1.02
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ff_hot_low
     - slicer_clock_to_q: 101 ps
     - at most 250 ps
     - pass
   * - slicer and DACs
     - slicer
     - ff_hot_low
     - thr_fs_mv: 320; dtrim_fs_mv: 68; thr_gain: 0.94
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ss_hot_bcs
     - slicer_clock_to_q: 189 ps
     - at most 250 ps
     - pass
   * - slicer and DACs
     - slicer
     - ss_hot_bcs
     - thr_fs_mv: 320; dtrim_fs_mv: 68; thr_gain: 0.964
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ff_cold_wcs
     - slicer_clock_to_q: 92.4 ps
     - at most 250 ps
     - pass
   * - slicer and DACs
     - slicer
     - ff_cold_wcs
     - thr_fs_mv: 354; dtrim_fs_mv: 75.1; thr_gain: 1
     - none (printed only)
     - printed
   * - deserialiser
     - deser
     - ss_cold
     - deser_order: 0 bits
     - at most 0 bits
     - pass
   * - deserialiser
     - deser
     - ss_cold
     - deser_setup: 803 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_cold
     - deser_hold: 558 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_hot_low
     - deser_order: 0 bits
     - at most 0 bits
     - pass
   * - deserialiser
     - deser
     - ff_hot_low
     - deser_setup: 722 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_hot_low
     - deser_hold: 665 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_hot_bcs
     - deser_order: 0 bits
     - at most 0 bits
     - pass
   * - deserialiser
     - deser
     - ss_hot_bcs
     - deser_setup: 812 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_hot_bcs
     - deser_hold: 549 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_cold_wcs
     - deser_order: 0 bits
     - at most 0 bits
     - pass
   * - deserialiser
     - deser
     - ff_cold_wcs
     - deser_setup: 684 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_cold_wcs
     - deser_hold: 706 ps
     - at least 300 ps
     - pass

.. crossed table end

Causes of the misses
--------------------

Every figure in this section is from the schematic. Each comes from a copy of the crossing's own
deck from ``make crossed``, run by hand in ngspice with the inner nodes and operating points
saved, and compared with the same deck at a locked corner.

Slicer clock to q at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The data slicer takes 286 ps from clock to q for a 10 mV input at ss_cold, against 163 ps at tt
on the same deck. These figures come from the slicer deck of an earlier run of the same
configuration, whose slicer gave the same 286 ps. Most of it is spent after the decision. The StrongARM output ``op`` crosses
vdd/2 106 ps after the clock (68 ps at tt), but then falls slowly: it is still at 0.44 V 204 ps
after the clock and reaches 0.2 V only at 268 ps (160 ps at tt). The pull-up of the SR latch (M19,
sg13_lv_pmos 4/0.13 um, gate on ``op``) follows it, so ``qb`` reaches 20% of vdd at 247 ps and
50% at 286 ps. ``op`` discharges through the latch NMOS (M6) and the input and reference pairs
(M2, M4, 10/0.13 um), whose gates sit at 850 mV (signal) and 807 mV (trim DAC). With ss thresholds
at -40 C they carry little current once the tail has fallen. The tail node starts each evaluation
at 0.51 V (0.62 V at tt), which shows the smaller overdrive. This is the slow regeneration that
the slicer's design failures describe at ss_hot, made worse because the cold raises both
thresholds of the latch.

The slicer bench of ``make crossed`` also prints a threshold gain of 0.76 at ss_cold (a 48 mV
threshold trips at 36 mV), against about 1.0 at tt. The DAC outputs sit at 808 mV, 42 mV below
the signal, so the reference pair works at a lower overdrive than the signal pair. No row holds the threshold gain, and the adaptation
absorbs a gain error, but the reach of ``thr`` shrinks by the same factor.

Fold sink in triode at ss_hot_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 0.2 V common mode the PMOS pair carries the signal, and its whole current (444 uA a side)
goes into the fold sink XMK1 (sg13_lv_nmos 144/0.8 um) together with the cascode's. At
ss_hot_bcs and zero input XMK1 carries 1128 uA with 229 mV across it against a Vdsat of 253 mV,
so it is 24 mV into triode. The same deck with wcs passives, which is the locked ss_hot, gives
986 uA, 265 mV and 240 mV (25 mV to spare).

Two resistor-set quantities move with the bcs rppd (234 against 286 ohm per square):

* The cascode gate ``vcas`` is the 50 uA of XMB1 through XRB1 (rppd 0.5/23 um) above the diode
  XMB2. It falls from 1.019 to 0.994 V, and the fold node ``yn`` follows from 0.363 to 0.322 V.
* The loads XRLP and XRLN are 18% lower, so at the output common mode that the CMFB holds
  (0.766 V) they draw more current. The cascode XMC1 carries 684 uA instead of 563 uA, and the
  sink carries that as well, which raises its Vdsat by 13 mV.

The source of XMK1 sits at 93 mV over its degeneration resistor XRK1. A vcas that tracks the load
resistors' corner less, or a sink that does not carry the load current, would take the margin back.
Note that the locked ss_hot itself keeps only 25 mV, and the PMOS tail of the same stage keeps
only 19 mV at ss_hot_bcs and 1.0 V common mode.

Near the limits
~~~~~~~~~~~~~~~

These pass but leave little room, and are listed for the designers of the blocks:

* The summer's tap 1 step is largest at ff_cold_wcs (443 mV, with the wcs load resistors) and
  settles in 325 ps. The slicers' clock edge falls 630 ps after the tap edge, inside the one UI
  that the bench searches, so their kickback counts as settling time whenever it pushes the
  output back across its 90% level. An earlier summer netlist read 660 ps at this crossing that
  way, although it had first reached 90% at 386 ps.
* The summer's output common mode is 0.767 V at ff_hot_low and the CTLE's 0.806 V, against the
  0.80 to 0.95 V that the block interfaces give for both.
