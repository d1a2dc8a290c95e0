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
are left out because a lane run costs several CPU minutes a corner, but the model bench runs,
because it measures every block at the crossing and trains the real logic on them. It tells us
whether the cable still locks where the CTLE's peaking falls short. The rows are those of the
sign-off that these benches print, with their limits. ``frontend_offset`` is a mismatch row and
is not run here. The frontend rows sweep the common mode only and take each crossing's own
temperature, where the sign-off sweeps -40 and 105 C at every corner. The front end, the summer
and the slicer are simulated as extracted from their layouts, and the termination bench runs the
logic's calibration against term_cal at each crossing before it measures the pads.

=============  ==================================  ==============================================
Bench          Block                               Rows
=============  ==================================  ==============================================
pad_esd        pad with its ESD pair and wires     pad_esd_cap at 0.2, 0.6 and 1.0 V
frontend       pad, front end and CTLE at boost 7  frontend_swing, frontend_linearity,
                                                   frontend_pad_swing, frontend_pmos_tail_margin,
                                                   frontend_pmos_pair_margin,
                                                   frontend_fold_sink_margin, ctle_tail_margin,
                                                   ctle_output_cm, ctle_tail_ratio, each at 0.2,
                                                   0.6 and 1.0 V
frontend_load  the front end alone on one pad      frontend_load at 0.2, 0.6 and 1.0 V
termination    pads, front end, CTLE and term_cal  termination, return_loss, termination_pad_node
ctle           CTLE, ac for every boost code       ctle_peaking (DC gain, peak and output common
                                                   mode at boost 7 are printed)
summer         DFE summer                          summer_tap1_settle, summer_linear_cm80,
                                                   summer_linear_cm95, summer_output_cm80,
                                                   summer_output_cm95, summer_squelch_leak_cm80,
                                                   summer_squelch_leak_cm95, summer_offset_range
slicer         slicers, threshold and trim DACs    slicer_clock_to_q
deser          clock buffer, dividers and demux    deser_order, deser_setup, deser_hold,
                                                   deser_div_rst
tap1_loop      the whole lane, deskew at step 64   tap1_loop
model          every block, the logic on the       adapt_cable, adapt_flex, timeout_25db,
               model                               hmargin, flex_headroom, phase_error,
                                                   tap1_error, tap2_error, cable_locked,
                                                   flex_locked (the cable's lock margin is
                                                   printed beside lock_k)
=============  ==================================  ==============================================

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

The table below is from ``make crossed`` on a clean clone of commit 821391f, with the front end,
the summer and the slicer extracted. Of the 156 rows with a limit, 138 are met, 8 are missed
and 10 read no figure. Every miss stands in ``signoff/pending``.

* ``tap1_loop`` is met at every crossing, with 217.3 ps of margin at ss_cold, the tightest, and
  238.1 to 399.4 ps at the others. The bench now starts from a power-up transient, so the whole
  lane converges at ss, -40 C (``doc/failures/clocks.rst``).
* ``slicer_clock_to_q`` is 329.2 ps at ss_cold and 308.3 ps at ss_hot_bcs, against at most
  250 ps. The drawn slicer misses the same row at ss_hot (``doc/slicer_layout.rst``).
* ``ctle_peaking`` is 8.48 dB at ss_hot_bcs and 8.75 dB at ff_hot_low, against at least 9 dB.
  At ff_hot_low the cable still locks at every skew of the model bench, in 91.8 us, with an
  hmargin of 0.623 UI.
* ``summer_offset_range`` is 37.5 mV at ss_cold and 37.0 mV at ss_hot_bcs, against at least
  40 mV.
* ``summer_linear_cm95`` is 185 mV at ff_hot_low against at least 220 mV.
* ``flex_headroom`` is 1.15 at ff_cold_wcs against at most 0.9. The flex's worst-case output at
  its mode's CTLE code is larger there than the summer's linear range, and the flex still locks
  at every skew.
* The model bench reads no figure at ss_hot_bcs. Its slicer offsets come from a slow ramp at the
  pads with the clocks running, and at that crossing four of the drawn slicer's decisions
  contradict the ramp near the flip, more than the fifth that the measurement accepts, so the
  bench stops. The drawn slicer's decision leans on the one before by up to 11.6 mV at ss_hot
  (``doc/blocks.rst``), and its clock to Q is slow there. At ss_cold, where it stopped for the
  deserialiser's operating point before, the model bench now meets all its rows (the cable locks
  in 131.7 us, hmargin 0.721 UI).

Near the limits
~~~~~~~~~~~~~~~

These rows are met with little room:

* At ff_hot_low, return loss is 15.99 dB, the pad node 724.8 fF and the front end's load
  514.6 fF.
* The summer's squelch leak is 0.474% at ff_hot_low with 0.80 V in, and its tap 1 settling
  328.4 ps at ss_cold.
* The summer's output common mode sits 6 to 12 mV above 0.80 V at the 1.14 V crossings.

.. crossed table start

..
   Generated by `make crossed` (hipvue/crossed.py). Do not edit by hand.

Schematic, the frontend, dfe_summer and slicer extracted, run on 2026-12-21 at commit 821391f.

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
     - frontend_swing: 0.2 V: 108 mV, 0.6 V: 100 mV, 1.0 V: 109 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_linearity: 0.2 V: 0.747, 0.6 V: 0.75, 1.0 V: 0.788
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_pad_swing: 0.2 V: 98.9 mV, 0.6 V: 99.1 mV, 1.0 V: 99.1 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_pmos_tail_margin: 0.2 V: 226 mV, 0.6 V: 122 mV, 1.0 V: 122 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_pmos_pair_margin: 0.2 V: 255 mV, 0.6 V: 354 mV, 1.0 V: 320 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - frontend_fold_sink_margin: 0.2 V: 171 mV, 0.6 V: 325 mV, 1.0 V: 384 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_cold
     - ctle_tail_margin: 0.2 V: 71.6 mV, 0.6 V: 66.7 mV, 1.0 V: 65.1 mV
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
     - ctle_tail_ratio: 0.2 V: -1.58 %, 0.6 V: -1.59 %, 1.0 V: -1.6 %
     - at least -5, at most 5 %
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_swing: 0.2 V: 82.7 mV, 0.6 V: 86.6 mV, 1.0 V: 66.2 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_linearity: 0.2 V: 0.704, 0.6 V: 0.795, 1.0 V: 0.625
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_pad_swing: 0.2 V: 99.2 mV, 0.6 V: 99.4 mV, 1.0 V: 99.4 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_pmos_tail_margin: 0.2 V: 324 mV, 0.6 V: 111 mV, 1.0 V: 100 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_pmos_pair_margin: 0.2 V: 35.7 mV, 0.6 V: 119 mV, 1.0 V: 83.7 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - frontend_fold_sink_margin: 0.2 V: 56 mV, 0.6 V: 400 mV, 1.0 V: 489 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_hot_low
     - ctle_tail_margin: 0.2 V: 132 mV, 0.6 V: 122 mV, 1.0 V: 112 mV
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
     - ctle_tail_ratio: 0.2 V: -0.912 %, 0.6 V: -0.969 %, 1.0 V: -1.02 %
     - at least -5, at most 5 %
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_swing: 0.2 V: 73.8 mV, 0.6 V: 69.3 mV, 1.0 V: 69.1 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_linearity: 0.2 V: 0.763, 0.6 V: 0.854, 1.0 V: 0.746
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_pad_swing: 0.2 V: 99.2 mV, 0.6 V: 99.3 mV, 1.0 V: 99.4 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_pmos_tail_margin: 0.2 V: 227 mV, 0.6 V: 59.2 mV, 1.0 V: 56.6 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_pmos_pair_margin: 0.2 V: 134 mV, 0.6 V: 272 mV, 1.0 V: 245 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - frontend_fold_sink_margin: 0.2 V: 85.8 mV, 0.6 V: 302 mV, 1.0 V: 361 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ss_hot_bcs
     - ctle_tail_margin: 0.2 V: 52.8 mV, 0.6 V: 45.2 mV, 1.0 V: 43.1 mV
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
     - ctle_tail_ratio: 0.2 V: -1.41 %, 0.6 V: -1.46 %, 1.0 V: -1.47 %
     - at least -5, at most 5 %
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_swing: 0.2 V: 128 mV, 0.6 V: 127 mV, 1.0 V: 123 mV
     - at least 50 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_linearity: 0.2 V: 0.699, 0.6 V: 0.766, 1.0 V: 0.658
     - at least 0.25
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_pad_swing: 0.2 V: 98.9 mV, 0.6 V: 99.1 mV, 1.0 V: 99.2 mV
     - at least 95, at most 105 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_pmos_tail_margin: 0.2 V: 411 mV, 0.6 V: 198 mV, 1.0 V: 195 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_pmos_pair_margin: 0.2 V: 67.4 mV, 0.6 V: 181 mV, 1.0 V: 129 mV
     - at least 0 mV
     - pass
   * - front end and CTLE
     - frontend
     - ff_cold_wcs
     - frontend_fold_sink_margin: 0.2 V: 225 mV, 0.6 V: 537 mV, 1.0 V: 625 mV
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
   * - frontend_load
     - frontend_load
     - ss_cold
     - frontend_load: 0.2 V: 267 fF, 0.6 V: 265 fF, 1.0 V: 265 fF
     - at most 550 fF
     - pass
   * - frontend_load
     - frontend_load
     - ff_hot_low
     - frontend_load: 0.2 V: 514 fF, 0.6 V: 515 fF, 1.0 V: 508 fF
     - at most 550 fF
     - pass
   * - frontend_load
     - frontend_load
     - ss_hot_bcs
     - frontend_load: 0.2 V: 512 fF, 0.6 V: 506 fF, 1.0 V: 507 fF
     - at most 550 fF
     - pass
   * - frontend_load
     - frontend_load
     - ff_cold_wcs
     - frontend_load: 0.2 V: 281 fF, 0.6 V: 278 fF, 1.0 V: 273 fF
     - at most 550 fF
     - pass
   * - termination
     - termination
     - ss_cold
     - termination: 100 ohm, 100 ohm, 102 ohm, 101 ohm, 100 ohm
     - at least 92, at most 108 ohm
     - pass
   * - termination
     - termination
     - ss_cold
     - return_loss: 20.2 dB
     - at least 15 dB
     - pass
   * - termination
     - termination
     - ss_cold
     - termination_pad_node: 485 fF
     - at most 750 fF
     - pass
   * - termination
     - termination
     - ff_hot_low
     - termination: 99.1 ohm, 99.1 ohm, 99.2 ohm, 99.2 ohm, 99.1 ohm
     - at least 92, at most 108 ohm
     - pass
   * - termination
     - termination
     - ff_hot_low
     - return_loss: 16 dB
     - at least 15 dB
     - pass
   * - termination
     - termination
     - ff_hot_low
     - termination_pad_node: 725 fF
     - at most 750 fF
     - pass
   * - termination
     - termination
     - ss_hot_bcs
     - termination: 101 ohm, 101 ohm, 101 ohm, 101 ohm
     - at least 92, at most 108 ohm
     - pass
   * - termination
     - termination
     - ss_hot_bcs
     - return_loss: 16.1 dB
     - at least 15 dB
     - pass
   * - termination
     - termination
     - ss_hot_bcs
     - termination_pad_node: 720 fF
     - at most 750 fF
     - pass
   * - termination
     - termination
     - ff_cold_wcs
     - termination: 99.4 ohm, 99.4 ohm, 99.5 ohm, 99.6 ohm, 99.5 ohm
     - at least 92, at most 108 ohm
     - pass
   * - termination
     - termination
     - ff_cold_wcs
     - return_loss: 19.8 dB
     - at least 15 dB
     - pass
   * - termination
     - termination
     - ff_cold_wcs
     - termination_pad_node: 510 fF
     - at most 750 fF
     - pass
   * - CTLE
     - ctle
     - ss_cold
     - ctle_peaking: 10.4 dB
     - at least 9 dB
     - pass
   * - CTLE
     - ctle
     - ss_cold
     - gain_dc_b7: 0.527; peak_db_b7: 10.4; out_cm_b7: 0.84
     - none (printed only)
     - printed
   * - CTLE
     - ctle
     - ff_hot_low
     - ctle_peaking: 8.75 dB
     - at least 9 dB
     - miss
   * - CTLE
     - ctle
     - ff_hot_low
     - gain_dc_b7: 0.455; peak_db_b7: 8.81; out_cm_b7: 0.818
     - none (printed only)
     - printed
   * - CTLE
     - ctle
     - ss_hot_bcs
     - ctle_peaking: 8.48 dB
     - at least 9 dB
     - miss
   * - CTLE
     - ctle
     - ss_hot_bcs
     - gain_dc_b7: 0.453; peak_db_b7: 8.55; out_cm_b7: 0.852
     - none (printed only)
     - printed
   * - CTLE
     - ctle
     - ff_cold_wcs
     - ctle_peaking: 10.9 dB
     - at least 9 dB
     - pass
   * - CTLE
     - ctle
     - ff_cold_wcs
     - gain_dc_b7: 0.543; peak_db_b7: 10.9; out_cm_b7: 0.896
     - none (printed only)
     - printed
   * - summer
     - summer
     - ss_cold
     - summer_tap1_settle: 328 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_linear_cm80: 410 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_linear_cm95: 281 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_output_cm80: 0.806 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_output_cm95: 0.806 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_squelch_leak_cm80: 0.000148 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_squelch_leak_cm95: 0.000136 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ss_cold
     - summer_offset_range: 37.5 mV
     - at least 40 mV
     - miss
   * - summer
     - summer
     - ss_cold
     - output_cm_v: 0.806; tap1_settle_step_mv: 274
     - none (printed only)
     - printed
   * - summer
     - summer
     - ff_hot_low
     - summer_tap1_settle: 263 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_linear_cm80: 258 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_linear_cm95: 185 mV
     - at least 220 mV
     - miss
   * - summer
     - summer
     - ff_hot_low
     - summer_output_cm80: 0.812 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_output_cm95: 0.811 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_squelch_leak_cm80: 0.474 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_squelch_leak_cm95: 0.427 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ff_hot_low
     - summer_offset_range: 44.2 mV
     - at least 40 mV
     - pass
   * - summer
     - summer
     - ff_hot_low
     - output_cm_v: 0.811; tap1_settle_step_mv: 320
     - none (printed only)
     - printed
   * - summer
     - summer
     - ss_hot_bcs
     - summer_tap1_settle: 306 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_linear_cm80: 316 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_linear_cm95: 234 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_output_cm80: 0.809 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_output_cm95: 0.808 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_squelch_leak_cm80: 0.104 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_squelch_leak_cm95: 0.0943 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ss_hot_bcs
     - summer_offset_range: 37 mV
     - at least 40 mV
     - miss
   * - summer
     - summer
     - ss_hot_bcs
     - output_cm_v: 0.809; tap1_settle_step_mv: 276
     - none (printed only)
     - printed
   * - summer
     - summer
     - ff_cold_wcs
     - summer_tap1_settle: 278 ps
     - at most 350 ps
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_linear_cm80: 438 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_linear_cm95: 278 mV
     - at least 220 mV
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_output_cm80: 0.893 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_output_cm95: 0.892 V
     - at least 0.8, at most 0.95 V
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_squelch_leak_cm80: 0.00244 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_squelch_leak_cm95: 0.00224 %
     - at most 0.5 %
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - summer_offset_range: 49.3 mV
     - at least 40 mV
     - pass
   * - summer
     - summer
     - ff_cold_wcs
     - output_cm_v: 0.893; tap1_settle_step_mv: 376
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ss_cold
     - slicer_clock_to_q: 329 ps
     - at most 250 ps
     - miss
   * - slicer and DACs
     - slicer
     - ss_cold
     - thr_fs_mv: 320; dtrim_fs_mv: 67.9; thr_gain: 0.979
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ff_hot_low
     - slicer_clock_to_q: 196 ps
     - at most 250 ps
     - pass
   * - slicer and DACs
     - slicer
     - ff_hot_low
     - thr_fs_mv: 320; dtrim_fs_mv: 68; thr_gain: 1.02
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ss_hot_bcs
     - slicer_clock_to_q: 308 ps
     - at most 250 ps
     - miss
   * - slicer and DACs
     - slicer
     - ss_hot_bcs
     - thr_fs_mv: 320; dtrim_fs_mv: 68; thr_gain: 1
     - none (printed only)
     - printed
   * - slicer and DACs
     - slicer
     - ff_cold_wcs
     - slicer_clock_to_q: 169 ps
     - at most 250 ps
     - pass
   * - slicer and DACs
     - slicer
     - ff_cold_wcs
     - thr_fs_mv: 354; dtrim_fs_mv: 75.1; thr_gain: 1.06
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
     - deser_setup: 821 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_cold
     - deser_hold: 538 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_cold
     - deser_div_rst: 0 bits
     - at most 0 bits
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
     - deser_setup: 730 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_hot_low
     - deser_hold: 658 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_hot_low
     - deser_div_rst: 0 bits
     - at most 0 bits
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
     - deser_setup: 828 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_hot_bcs
     - deser_hold: 532 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ss_hot_bcs
     - deser_div_rst: 0 bits
     - at most 0 bits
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
     - deser_setup: 692 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_cold_wcs
     - deser_hold: 698 ps
     - at least 300 ps
     - pass
   * - deserialiser
     - deser
     - ff_cold_wcs
     - deser_div_rst: 0 bits
     - at most 0 bits
     - pass
   * - tap 1 loop
     - tap1_loop
     - ss_cold
     - tap1_loop: 217 ps
     - at least 100 ps
     - pass
   * - tap 1 loop
     - tap1_loop
     - ff_hot_low
     - tap1_loop: 383 ps
     - at least 100 ps
     - pass
   * - tap 1 loop
     - tap1_loop
     - ss_hot_bcs
     - tap1_loop: 238 ps
     - at least 100 ps
     - pass
   * - tap 1 loop
     - tap1_loop
     - ff_cold_wcs
     - tap1_loop: 399 ps
     - at least 100 ps
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - adapt_cable: 132 us
     - at most 200 us
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - adapt_flex: 126 us
     - at most 200 us
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - timeout_25db: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - hmargin: 0.721 UI
     - at least 0.2 UI
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - flex_headroom: 0.689
     - at most 0.9
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - phase_error: 0.0543 UI
     - at most 0.1 UI
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - tap1_error: 1 LSB
     - at most 1 LSB
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - tap2_error: 1 LSB
     - at most 1 LSB
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - cable_locked: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ss_cold
     - flex_locked: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - adapt_cable: 91.8 us
     - at most 200 us
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - adapt_flex: 88.3 us
     - at most 200 us
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - timeout_25db: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - hmargin: 0.623 UI
     - at least 0.2 UI
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - flex_headroom: 0.613
     - at most 0.9
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - phase_error: 0.0589 UI
     - at most 0.1 UI
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - tap1_error: 1 LSB
     - at most 1 LSB
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - tap2_error: 1 LSB
     - at most 1 LSB
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - cable_locked: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ff_hot_low
     - flex_locked: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - adapt_cable
     - at most 200 us
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - adapt_flex
     - at most 200 us
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - timeout_25db
     - at least 1
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - hmargin
     - at least 0.2 UI
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - flex_headroom
     - at most 0.9
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - phase_error
     - at most 0.1 UI
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - tap1_error
     - at most 1 LSB
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - tap2_error
     - at most 1 LSB
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - cable_locked
     - at least 1
     - no result
   * - model, logic trained on it
     - model
     - ss_hot_bcs
     - flex_locked
     - at least 1
     - no result
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - adapt_cable: 114 us
     - at most 200 us
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - adapt_flex: 127 us
     - at most 200 us
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - timeout_25db: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - hmargin: 0.718 UI
     - at least 0.2 UI
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - flex_headroom: 1.15
     - at most 0.9
     - miss
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - phase_error: 0.0578 UI
     - at most 0.1 UI
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - tap1_error: 1 LSB
     - at most 1 LSB
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - tap2_error: 1 LSB
     - at most 1 LSB
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - cable_locked: 1
     - at least 1
     - pass
   * - model, logic trained on it
     - model
     - ff_cold_wcs
     - flex_locked: 1
     - at least 1
     - pass

.. crossed table end

Causes and fixes of the first run's misses
------------------------------------------

The first run (commit 622cd37, with the cells still changing in the tree) took 13 minutes and
24.1 CPU minutes on two cores and missed two rows, ``slicer_clock_to_q`` at ss_cold (286 ps
against at most 250 ps) and ``frontend_fold_sink_margin`` at ss_hot_bcs and 0.2 V (-24 mV
against at least 0). It also showed the summer's output common mode at 0.767 V at ff_hot_low,
below the 0.80 V that the block interfaces give, and the CTLE's tail current 12% below its ratio
at ss_cold, with no row on either then. Every figure in this section is from the schematic, from
copies of the crossing's own deck run by hand in ngspice with inner nodes and operating points
saved.

Slicer clock to q at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision itself was quick, but both StrongARM outputs fell together to about 0.58 V, where
the latch's NMOS and PMOS are both near cut-off, so regeneration slowed to a 65 ps time constant
(29 ps at tt). The SR latch's 4/0.13 um pull-up then followed the slow output and ``qb`` reached
50% at 286 ps. sg13_lv_nmos shows a strong reverse short-channel effect at -40 C (a 4/0.2 um
device carries about twice the current of a 4/0.13 um one at 0.6 V), so the latch NMOS became
6/0.2 um and the SR latch's pull-ups and pull-downs were widened, which gave 236 ps at ss_cold.
The row has since been read on the worse edge into the lane's load, and there it is missed
again (311 ps, above). The threshold gain of 0.76 at ss_cold came from the DACs' outputs sitting 42 mV below
the signal's common mode. The summer's common mode is now held at 0.712 of vdd, within 5 mV of
the DACs, and the gain reads 1.02 there (``doc/failures/slicer.rst``).

Fold sink at ss_hot_bcs
~~~~~~~~~~~~~~~~~~~~~~~

At 0.2 V the PMOS pair's whole current goes into the fold sink, and with bcs rppd both the
cascode bias (50 uA through a resistor) and the loads' current moved against the sink. Raising
the bias resistor took the margin back but pushed the PMOS pair into triode at ff and 105 C. The
cascode gate now comes from a PMOS source follower on the PMOS pair's sources, so the fold node
tracks the pair, and row ``frontend_pmos_pair_margin`` joined the frontend rows
(``doc/failures/frontend.rst``).

Common modes and the CTLE tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The summer's output followed vdd one to one, so 1.14 V at ff and 105 C left it at 0.767 V. A
common-mode loop on its bleed now holds it at 0.712 of vdd. The CTLE's tails sat 0.2 to 0.3 V
below their diode's drain, which put them 12% low at ss_cold and 10% high at ff and 105 C. A
replica now holds the diode at the tails' drain voltage, and row ``ctle_tail_ratio`` holds them
within 5% (within 1.6% at every crossing).
