Lane model
==========

The model is the lane reduced to what the logic sees: one summer output level per bit, two
slicer decisions on it, and the codes that move them. Its pulse takes nothing from a transient
of the lane. The channel comes from its RLGC line model, and every block figure comes from a block
simulation that the model bench (``python3 -m hipvue.modelbench``, bench ``model`` of
``signoff/lane.toml``) runs at its own corner through the corner's header and netlists. The
bit-level lane (``hipvue/link.py``) then brings the real logic up under cocotb, and a
statistical eye (``hipvue/statistical.py``) gives the horizontal margin.

Pulse and cursors
-----------------

A +1 bit leaves the driver as a one-UI pulse :math:`P(f)` of open-circuit swing
:math:`V_d = 0.4` V with 120 ps edges. It crosses the whole line, whose :math:`S_{21}(f)`
between 50 ohm ports comes from ``hipvue.channel`` with the bulk delay :math:`\tau` taken out,
and then the receiver, whose response :math:`H_b(f)` from a 50 ohm source's open-circuit
voltage to the summer output s0 is measured at CTLE code b:

.. math::

   p_b(t) = \mathcal{F}^{-1}\left[ V_d\,P(f)\,S_{21}(f)\,e^{j 2\pi f \tau}\,H_b(f) \right]

The line is matched at its far end, so its open-circuit output is :math:`S_{21}` times the
source's and the two responses multiply. The cursors are
:math:`c_k = p_b(t_s + kT)` for k from -2 to 40, where T is the UI and :math:`t_s` the
sampling instant.

The model keeps the whole line. The transistor lane's ladder keeps only part of the delay
(2 UI and 30 ps for the cable, all of it for the flex), so the lane bench samples at
``blocks.deck_sampling_instant(name, sample_s)`` after the bit's launch, at the slicers' clock
pins.

Bit by bit
----------

With :math:`a_n = \pm 1` the symbols and :math:`d_n = \pm 1` the lane's own data decisions,
phase p (even bits 0, odd bits 1) sees

.. math::

   s_n = C\!\left(\sum_k c_k a_{n-k} + o_p + \mathrm{ofs}_p\right)
         - w_1(\mathrm{tap1})\,d_{n-1} - w_2(\mathrm{tap2})\,d_{n-2} + \nu_n

where C is the summer's static transfer, :math:`o_p` its output offset, :math:`w_1, w_2` and
:math:`\mathrm{ofs}_p` the DAC tables indexed by the raw code, and :math:`\nu_n` Gaussian noise.
The taps add after C because their currents go straight into the load. With squelch set,
:math:`s_n` is the squelched offset plus :math:`\mathrm{ofs}_p`. The decisions are

.. math::

   d_n = [\,s_n > \delta_p + \mathrm{dtrim}_p\,], \qquad
   e_n = [\,s_n > \epsilon_p \pm \mathrm{thr}\,]

with :math:`\delta_p` and :math:`\epsilon_p` the slicers' offsets referred to the summer output.

Where each parameter comes from
-------------------------------

Every figure is measured at the bench's corner and at one common mode, 0.6 V unless the bench
sets ``SIGNOFF_VCM``. 0.6 V is where both input pairs conduct and the front end's gain is
highest, so the summer is driven hardest there.

==============================  ===================================================  ===========================
Parameter                       Measured by                                          Deck (run folder)
==============================  ===================================================  ===========================
:math:`H_b(f)`, b = 0 to 7      ac, 1 MHz to 10 GHz, rx_eq driven from 50 ohm a      ``blocks_eq``
                                side, summer loaded by its slicers, clocks held
:math:`o_p`                     operating point of the same deck, codes at zero      ``blocks_eq``
noise :math:`\sigma`            .noise at s0, 1 MHz to 10 GHz, at each channel's     ``blocks_noise``
                                code; every device and the 50 ohm sources
:math:`w_1, w_2`                dc, summer alone with its two slicers as load,       ``blocks_summer``
                                each bit, full scale and the sign bit, both
                                feedback states
ofs table                       dc, the same summer, one table for both phases       ``blocks_summer``
C and linear range              dc sweep of the same summer, -0.6 to 0.6 V in        ``blocks_summer``
thr and dtrim tables            dc, the DACs alone with their wires                  ``blocks_dac``
:math:`\delta_p, \epsilon_p`    slow triangle at the pads of rx_eq with both         ``blocks_ramp``
                                clocks running through 50 ohm, 40 mV either side
                                at s0 in 19 UI up and 19 down (4.2 mV a UI); a
                                flip outside it sends a run twice as wide and long
squelched offset                the same run, time average over 4 UI, from 3 UI      ``blocks_ramp``
                                after squelch
==============================  ===================================================  ===========================

A slicer's offset is the summer level at its flip point. The summer output is read 40 ps ahead
of each clock edge, before the kickback, and the decision at the SR latch 1.5 UI after it. The
rising and falling halves sample at interleaved levels, so pooled they resolve the flip to
about 2.5 mV at tt. A StrongARM's decision leans on the previous one by a few millivolts,
which shows as alternating decisions near the flip, and the flip point is taken as the level
that the fewest decisions contradict.

The slicers' reference inputs are taken to have unit weight, so the thr and dtrim tables are
the DACs' own ``refp - refn``. That weight is not settled. The slicer bench finds 1.00 at tt.
A slicer alone with its references held by sources (tt, schematic) moved its flip point 2.35
times as far as a 30 mV reference step when its input came through a bare 1 kohm, and 1.33
(30 mV of dtrim) or 1.08 (40 mV of thr) with 30 fF added at the input. The kickback on the
input node depends on what drives it, so only a ramp of rx_eq with thr and dtrim stepped would
give the lane's own weight, at about 30 CPU s more a corner.

Every analysis of rx_eq finds its operating point by source stepping, about 140 Newton
iterations and under a second at tt. Node voltages from a first run, given back as
``.nodeset`` cards, cost more: each iteration from 600 cards took about 50 ms against 5 ms
without them. The dc decks alter codes between operating points.

Mismatch draw order
-------------------

ngspice draws mismatch in netlist order, so an offset from mismatch belongs to one netlist.
Every deck that reads an offset (``blocks_eq``, ``blocks_noise``,
``blocks_ramp``) has the lane bench's preamble and then rx_eq as its first instance, which is
the first instance of rx_lane in the lane deck. A check at seed 3 with the kit's mismatch
models at tt, 0.6 V, compared an rx_eq-first deck with an rx_lane deck built as the lane
bench builds it (schematic, operating point, ad hoc run outside CI):

==========================  ===============  ===============
Offset                      rx_eq first      rx_lane
==========================  ===============  ===============
front end output            -2.8564 mV       -2.8564 mV
CTLE output                 -4.8834 mV       -4.8834 mV
summer 0 output             +5.7502 mV       +5.7502 mV
summer 1 output             +18.0424 mV      +18.0424 mV
==========================  ===============  ===============

Every node of the two decks agreed within 0.01 uV, so the draws are the same. The summer and
DAC decks instantiate their own copies and take only differences (tap, offset and threshold
steps, the summer's transfer), which mismatch moves little.

CTLE code of each mode and lock margin
--------------------------------------

Each channel runs in its mode of the logic (``doc/logic.rst``): the flex in the short-channel
mode and both cables in the long-channel mode. The bench writes MODE, and the logic applies the
mode's CTLE code, which is a reset value fixed at design and the same at every corner: 2 for
the short channel and 7 for the long one. The model builds each channel's link at that code,
places the sampling instant and the tap codes by zero forcing, and prints the code applied
(``NAME_boost``), the worst-case summer output (``NAME_excursion_mv``) and its share of the
summer's linear range (``NAME_excursion_share``), the main cursor (``NAME_main_mv``) and the
trained thr code (``NAME_thr_code``), with the threshold DAC's full scale
(``thr_full_scale_mv``). The worst-case output is the sum of all cursor magnitudes before the
taps, which is what the main pair must carry. The first lane's figure was taken after the taps
and so read lower.

As a diagnostic the bench also prints the code that the model would take for that corner alone
(``NAME_best_boost``): the code with the widest worst-case eye among those whose worst-case
output stays inside the linear range, or the one with the smallest output where none does.

The codes were chosen from the model bench's block measurements at tt, ss_hot and ff_cold at
0.6 V common mode, where the front end's gain is highest. The CTLE holds its DC gain, so a
higher code only sharpens the flex's pulse, which raises its main cursor and its worst-case
output together. The flex's worst-case output at each code, as a share of the summer's linear
range, is below. It comes from the model, evaluated at every code with the bench's own
functions on the block measurements that the model bench saved at each corner (front end
extracted, other blocks schematic, outside CI).

=======  ======  ======  ======  ======
Corner   code 1  code 2  code 3  code 4
=======  ======  ======  ======  ======
tt       0.71    0.85    0.99    1.13
ss_hot   0.66    0.79    0.91    1.02
ff_cold  0.71    0.86    1.02    1.17
=======  ======  ======  ======  ======

Code 3, which the model took at tt and ss_hot before the modes, leaves 1% at tt and none at
ff_cold. Code 2 keeps at least 14% of the range free at every corner, and its main cursor (185
to 212 mV) sits well inside the threshold DAC (320 to 354 mV). Code 1 would give more headroom
for a smaller main cursor, and the eye at code 2 is already 349 mV or more. For the cable only
code 7 opens the eye enough for the lock check: its margin with the model's codes is 0.81 to
0.91 there and 0.72 to 0.80 at code 6, against the 0.78 that K/256 was before the modes
(code 6 is not used).

The logic's lock check sets thr to K/256 of its adapted value and wants every bit beyond it.
SS-LMS settles thr on the median level of the bits it counts, so a channel locks when its
smallest level over the median, its margin, exceeds K/256. The bench prints each channel's
margin with the model's codes (``NAME_margin``) and with the codes it trained
(``NAME_trained_margin``). The bench writes LOCK_K = 172 (0.672). Over tt, ss_hot and
ff_cold the 15 dB cable's margin with its trained codes is 0.80 or more and the 25 dB cable's
0.54 or less (model bench, front end extracted, the table below), so 0.672 sits near the middle,
about 0.13 from either. K was 200 (0.781) before, only 0.02 to 0.04 under the cable at ff_cold,
where a few millivolts of noise or mismatch would stop the lock check.

Statistical eye
---------------

For a sampling instant t the residual cursors after the taps, each equally likely to count
with either sign, are convolved into a distribution of the ISI on a 0.1 mV grid. The error rate
of a phase with decision threshold :math:`\theta_p` is

.. math::

   \mathrm{BER}_p(t) = \tfrac12 \sum_v P(v) \left[ Q\!\left(\frac{c_0 + v - \theta_p}{\sigma}\right)
                       + Q\!\left(\frac{c_0 - v + \theta_p}{\sigma}\right) \right]

and the worse phase counts. :math:`\theta_p` is what is left of the data slicer's offset after
the trained ofs and dtrim codes. Jitter of the sampling clock against the data then moves t:
half the time by +DJ/2 and half by -DJ/2 (dual Dirac), each spread by a Gaussian of RJ rms. The
horizontal margin is the width of the bathtub where the rate stays at or below 1e-12, in UI,
the same measure as the lane's eye width.

The assumptions:

- RJ is 2.5 ps rms: about 2 ps rms from a ring-oscillator PLL that would make the 640 MHz
  clock, and 1.5 ps rms from the host's driver, added in power.
- DJ is 50 ps peak to peak (0.064 UI): 40 ps for the host's duty-cycle distortion and
  supply-induced jitter, and 10 ps for the skew between ck0 and ck180 that the clock buffer is
  allowed.
- Noise is the .noise figure at s0 at the channel's CTLE code. The slicers' own noise and
  ngspice's silent devices in transient are not in it.
- The eye is linear. The summer's compression shrinks the outer levels, not the inner ones
  that set the eye, and is left out.
- Decisions fed back to the taps are taken as correct.
- The sampling phase is fixed at the model's eye centre, as the lane bench places it. There is
  no CDR.

A rate from the model is an estimate with those assumptions, and no run here counts errors at
1e-12.

Training
--------

``hipvue.logicbench.train`` runs a bring-up from reset on Icarus with the bit-level lane in the
loop. The bench writes MODE (the channel's mode) and LOCK_K during the bias wait, runs 210 us of ck160 (past the 200 us time-out), and reports the lock time from reset
release. A channel that never locks prints the time simulated as its adaptation time, a bound
that fails the row. ``timeout_25db`` is 1 when the time-out was raised and lock never was.

Use by the lane bench
---------------------

The lane bench measures the same blocks at its own corner, common mode and mismatch sample,
and takes its codes from training on that model:

.. code-block:: python

   corner = blocks.corner_from_environment()
   measured = blocks.measure_blocks(corner, channels=("cable",))
   params, info = blocks.link_params("cable", measured, source="lane bench ...")
   result = modelbench.train(params, folder, "cable")     # MODE long, LOCK_K
   at_clock_pins = blocks.deck_sampling_instant("cable", info["sample_s"])

``info`` holds the CTLE code of the mode (``boost``), the model's own choice for the corner
(``best_boost``), the zero-forcing tap codes, the sampling instant
after the bit's launch with the line's delay taken out (``sample_s``), the pulse at s0
(``pulse``, its instant ``t_main``), the worst-case output against the linear range and the
lock margin. ``deck_sampling_instant`` adds the delay that the ladder keeps. The clock source
must lead that instant by the clock path's delay, which these measurements do not include.

Figures
-------

``make model`` runs the bench at tt, ``make model-plots`` draws ``doc/training_cable_tt.png``
(codes against time) and ``doc/bathtub_cable_tt.png``, and ``make model-cases`` copies the
three links of the tt run into ``tests/cases/model_tt_*.json`` for the logic bench.

The figures below come from the model with block parameters from the transistors (the front end
extracted from its layout, every other block its schematic), at 0.6 V common mode, from
the model bench in the signoff run of the clean-clone CI run of commit 4b869d1 (LOCK_K 172, the
settling window of ``doc/logic.rst``, registered LMS gradients). Each training run simulates 210 us of ck160 (33,600 cycles,
537,600 bits) at most. The horizontal margin is an estimate with 2.5 ps rms of random and 50 ps
of dual-Dirac jitter and the noise shown.

==================================================  ======  ======  =======
Figure                                              tt      ss_hot  ff_cold
==================================================  ======  ======  =======
adapt_cable_us (limit 200)                          49.4    40.5    44.4
adapt_flex_us (limit 200)                           52.8    45.3    61.2
timeout_25db                                        1       1       1
hmargin_ui at 1e-12 (stretch limit 0.2)             0.71    0.72    0.69
hmargin without jitter                              0.78    0.79    0.76
noise at s0 (mV rms)                                0.99    1.03    0.96
CTLE code applied: cable (long), flex (short)       7 2     7 2     7 2
the model's own code for the corner: cable, flex    7 3     7 3     7 2
cable main cursor (mV)                              127     121     142
flex main cursor (mV)                               189     185     212
worst-case output before the taps (mV): cable       171     160     202
the same: flex                                      245     250     263
summer linear range (mV)                            287     318     304
flex worst-case output over the linear range        0.85    0.79    0.86
cable margin, trained codes (K/256 = 0.672)         0.84    0.90    0.81
25 dB cable margin, trained codes                   0.52    0.55    0.40
cable thr code in lock (K/256 of the adapted one)   31      32      34
flex thr code in lock (127 is the DAC's top)        47      49      50
threshold DAC full scale (mV)                       337     320     354
==================================================  ======  ======  =======

Both channels keep their worst-case output inside the summer's linear range at every corner,
the cable at code 7 and the flex at code 2 with at least 14% to spare, and the flex's thr stays
well below the DAC's top. At tt and ss_hot the flex takes code 2 where the model alone took 3
before the modes, so lane_flex was run again there at both common modes (transistors with the
front end extracted, ``signoff sim signoff/lane.toml lane_flex --corner X --samples 0 -j 1
--at vcm=V``, outside CI). At ff_cold the code did not change and lane_flex was not run again.

=======  =====  ======  ==============  =============  ==============  ===============
Corner   vcm    errors  eye height      eye width      model eye       agreement
=======  =====  ======  ==============  =============  ==============  ===============
tt       0.2 V  0/127   318 mV          0.73 UI        350 mV          10.0%
tt       1.0 V  0/127   319 mV          0.71 UI        353 mV          10.8%
ss_hot   0.2 V  0/127   328 mV          0.77 UI        370 mV          12.6%
ss_hot   1.0 V  0/127   310 mV          0.74 UI        357 mV          15.1%
=======  =====  ======  ==============  =============  ==============  ===============

Each run trained the logic in the short-channel mode, and the logic drove code 2. At these
common modes the front end's gain is lower than at 0.6 V, and the flex's worst-case output
read 248 to 257 mV against a linear range of 287 to 318 mV. The runs took 307 to 367 CPU s
each. The front end's shorter input pairs (``doc/frontend.rst``) cost gain, so the cable's
main cursor at ss_hot is 121 mV, against 161 mV before them and the 120 mV of the eye budget.
The bench took 105, 115 and 110 CPU s at tt, ss_hot and ff_cold, 68 to 74 s of it in the block
measurements, with a lane run and a logic bench beside it on the same machine. An earlier CTLE,
whose boost raised the DC gain at low codes, left the flex at 919 mV of worst-case output and
thr pinned at 127, so the flex never locked (``doc/failures/model.rst``).
