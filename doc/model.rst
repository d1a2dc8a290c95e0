Lane model
==========

The model is the lane reduced to what the logic sees: one summer output level per bit, two
slicer decisions on it, and the codes that move them. Its pulse takes nothing from a transient
of the lane. The channel comes from its RLGC line model, and every block figure comes from a block
simulation that the model bench (``python3 -m hipvue.modelbench``, bench ``model`` of
``signoff/lane.toml``) runs at its own corner through the corner's header and netlists, the
deskew's delay at each step and the deserialiser's latency among them. The bit-level lane
(``hipvue/link.py``) then brings the real logic up under cocotb at a clock skew that the logic
is not told, and the logic trains its own sampling instant. A statistical eye
(``hipvue/statistical.py``) gives the horizontal margin.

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
(2 UI and 30 ps for the cable, all of it for the flex), so an instant t after the bit's launch
in the model is ``blocks.deck_sampling_instant(name, t)`` after its launch in the lane deck.

The link file carries the pulse itself (``pulse_v``, from 3 UI before ``sample_s`` to 41 UI
after it, every T/64), so the bit-level lane and the benches can read the cursors at any
instant. The fixed cursors (``cursors``) are read at the instant of the widest vertical
opening, ``sample_s``, and serve the figures that have no sampling instant of their own (the
worst-case excursion, the lock margin with the model's codes).

Sampling instant
----------------

The clock source rises a skew :math:`\tau_s` after the launch of bit 0, in the pulse's time
frame. The bench sets :math:`\tau_s` like the channel's delay: the bit-level lane carries it
as the line would, and the logic is never told it. The deskew delays the clock by
:math:`D_n` at step n, measured from the source's rise to ck0 at the slicers, so bit j is
sampled at

.. math::

   t_j = jT + \tau_s + D_n

and the cursors at step n are :math:`c_k = p(t_m + kT)`, where :math:`t_m` is the copy of
:math:`\tau_s + D_n` (moved by whole UI) that lies within half a UI of the eye centre. When
:math:`\tau_s + D_n` crosses a whole UI, the decision at edge j holds bit j - 1 instead of j,
and when the count of UI is odd, ck0 decides the odd bits. The logic's PRBS checker takes any
alignment, so neither changes a trained code.

The eye centre is the middle of the worst-case opening with both taps zero-forced there
(``blocks.eye_centre``, which takes ``hipvue.link.eye_centre_s``), and that is where a scan
of the error-free steps centres. The instant of the widest vertical opening lies earlier in a
DFE lane, because the taps cancel the postcursor that sampling early raises: on the flex at
tt the two are 0.24 UI apart, on the cable 0.04 UI. The trained instant is judged against the
eye centre, modulo one UI (``phase_error_ui``), and each trained tap against the code nearest
to its postcursor at the trained instant (``tap1_error_lsb``, ``tap2_error_lsb``), as signed
codes.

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
:math:`D_n` and phase skew      tran of the deskew and clk_buf loaded as in the      the deskew's own deck
                                lane, the code stepped through all 128 steps
                                (``hipvue.deskew.measure_delays``)
deserialiser latency            tran of the deser alone, clocks through 50 ohm       ``blocks_deser``
                                with 40 ps edges, slicer outputs through 100 ohm
                                150 ps after their edges, rst released after
                                three periods; three words after two stale ones
==============================  ===================================================  ===========================

The latency runs from the sampling edge of a word's first bit to the ck160 edge that presents
the word. The bit-level lane delays every decision by that latency in whole words, rounded
up (``latency_words``), so the logic's waits meet at least the latency that the transistors
have. The run takes 13 CPU s at tt.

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
- DJ is 50 ps peak to peak for the host's duty-cycle distortion and supply-induced jitter, as
  it was before the deskew line came, plus the skew between ck0 and ck180 at the worst of the
  deskew's 128 steps, measured at the
  corner through the deskew and clk_buf. The two phases sample that far apart, half of it
  either side of their mean, which a dual Dirac of that size stands for.
- Noise is the .noise figure at s0 at the channel's CTLE code. The slicers' own noise and
  ngspice's silent devices in transient are not in it.
- The eye is linear. The summer's compression shrinks the outer levels, not the inner ones
  that set the eye, and is left out.
- Decisions fed back to the taps are taken as correct.
- The bathtub is centred on the instant of the widest vertical opening. The trained instant's
  distance from the eye centre is judged by the skew sweep below, not by the bathtub. There is
  no CDR, and the logic's drift tracking is not in the eye.

A rate from the model is an estimate with those assumptions, and no run here counts errors at
1e-12.

Training
--------

``hipvue.logicbench.train_skews`` runs one bring-up from reset for each clock skew in one Icarus
run, with the bit-level lane in the loop. The bench writes MODE (the channel's mode) and LOCK_K
during the bias wait, runs at most 210 us of ck160 (past the 200 us time-out), and reports the
lock time from reset release. Each bring-up includes both phase scans of the logic.

The cable and the flex each train at four skews. Three put the eye centre 0.05, 0.38 and
0.71 UI past step 0's instant, so the skews cover the UI, and the fourth puts it 0.05 UI
below step 127's, so both ends of the range are tried. At both ends a whole eye does not fit
between the centre and the end, and the logic must take the next copy. The bench prints each
skew with its trained step, phase error, tap errors and lock time (``NAME_skewI_...``), and the
worst over both channels as ``phase_error_ui``, ``tap1_error_lsb`` and ``tap2_error_lsb``. A
channel's adaptation time (``adapt_NAME_us``) is its slowest bring-up, and a bring-up that
never locks counts the time simulated, a bound that fails the row. The link file, the trained
codes and the training trace come from the second skew. The 25 dB cable trains once, at that
skew, and ``timeout_25db`` is 1 when the time-out was raised and lock never was.

``make model-plots`` draws the counts of the last scan at each step of the cable's bring-up
against the step's instant (``doc/phase_scan_tt.png``), with the trained step and the eye
centre marked.

Use by the lane bench
---------------------

The lane bench measures the same blocks at its own corner, common mode and mismatch sample
(the ac response only at the mode's CTLE code), and takes its codes and its phase step from
training on that model at the run's own clock skew:

.. code-block:: python

   corner = deck.corner_from_environment()
   skew = lane.run_skew("cable", corner.name, corner.vcm, seed)
   measured = blocks.measure_blocks(corner, channels=("cable",), boosts=(7,))
   params, info = blocks.link_params("cable", measured, source="lane bench ...", skew_s=skew)
   result = modelbench.train(params, folder, "cable")     # MODE long, LOCK_K
   phase, ck0_parity = lane.deck_timing("cable", params, result["phase_step"])

The corner and the deck writer (preamble, code sources, the rx_eq and rx_lane instances) are in
``hipvue/deck.py``, which the block, model and lane benches all import.
The skews come from a fixed table in ``hipvue/lane.py``: the twelve corner runs sit a twelfth of
a UI apart with the channels interleaved, and a mismatch sample moves by a third of a UI from
seed to seed. The deck drives the clock source at the skew after bit 0 reaches the pads, and
the lane runs on the phase code that the logic drove, so the transistor deskew places the
sampling edge.
``deck_timing`` gives the instant at which bit 0's main cursor is sampled and the parity of
the bits that ck0 decides, which the eye and the comparison need. The model's eye over the
compared bits is read at the trained instant with the lane's codes (``model_eye_mv``, the one
that ``eye_agreement_pct`` compares), with the trained taps and with both taps at zero.

The lane runs so far are below, all at 0.2 V common mode with the front end extracted and every
other block schematic. The two tt runs went through ``signoff sim signoff/lane.toml BENCH
--corner tt --at vcm=0.2`` (outside CI) with the trim from term_cal (14), and met every lane row.
The ss_hot and ff_cold runs were made earlier outside ``signoff`` in a scratch folder, on a
version of the deskew cell whose table fell where its binary weights carry from 63 to 64 (by
32 ps at ss_hot and 2.6 ps at ff_cold, lifted for the model there), with the slicer's
SR latch as it stood before its output drive was raised, with trim 16 and the deck driven with
the binary step.

=======  =======  =======  ======  =================  =========  ===========  =============  =====  =======
Channel  Corner   Skew     Errors  Eye (T)            Model eye  Step, error  Taps (ZF)      CPU    Run
=======  =======  =======  ======  =================  =========  ===========  =============  =====  =======
cable    tt       0.04 UI  0/127   219.0 mV, 0.91 UI  223.5 mV   54, 0.018    -1, 0 (same)   305 s  signoff
flex     tt       0.29 UI  0/127   296.6 mV, 0.94 UI  328.1 mV   23, 0.055    -3, 0 (-4, 1)  309 s  signoff
cable    ss_hot   0.21 UI  0/127   224.5 mV, 0.93 UI  231.3 mV   9, 0.016     -1, -1 (same)  343 s  scratch
cable    ff_cold  0.38 UI  0/127   198.6 mV, 0.87 UI  210.9 mV   20, 0.015    -1, 1 (same)   405 s  scratch
=======  =======  =======  ======  =================  =========  ===========  =============  =====  =======

The step's error is the trained instant against the eye centre in UI, and the taps are signed
codes with the zero-forcing codes at the trained instant in brackets. The agreement reads 2.1%
(cable) and 10.6% (flex) at tt, 3.0 and 6.2% at ss_hot and ff_cold. The runs took 305 to 405
CPU s beside other work, the block measurements 85 to 125 s of it (the deskew's table about
40 s at tt) and the deck 200 to 276 s, so a lane run with the deskew does not stay within five
minutes.

The DFE with large taps
-----------------------

At its mode's code the cable trains tap 1 to -1 and tap 2 to 0, and the flex, at the middle of
its eye, tap 1 to -3. Neither shows what the taps do. ``make lane-dfe`` writes CTLE code 2 for
the long-channel mode and trains the cable there, where h1 is 20 mV and h2 12 mV on a main
cursor of 75 mV (tt), then runs the transistor lane twice on the same training: once with the
trained taps and once with both taps forced to zero (``python3 -m hipvue.lane cable --ctle 2
--taps-zero``, a bench option). The lock check needs more margin than code 2 leaves, so the
logic times out and the lane runs on its final codes, which the bench says.

The pair below went through ``signoff sim signoff/lane.toml lane_cable_dfe`` and
``lane_cable_dfe_taps_zero --corner tt --at vcm=0.2`` (the two runs of ``make lane-dfe``,
outside CI), front end extracted, every other block schematic, trim 14 from term_cal, and
``python3 -m hipvue.lane --compare`` wrote the table:

=======================================================  ============  ============
Figure                                                   Trained taps  Taps at zero
=======================================================  ============  ============
CTLE code                                                2             2
locked in training (M)                                   0             0
errors in 127 bits (T)                                   0             0
eye height at the summer output (T, mV)                  92.3          46.3
eye width (T, UI)                                        0.76          0.55
model eye with the lane's taps (M, mV)                   93.7          42.0
agreement, model against transistors (%)                 1.5           9.3
tap 1 in the lane (signed code)                          4             0
tap 2 in the lane (signed code)                          2             0
tap 1 by zero forcing at the trained instant (raw code)  4             4
tap 2 by zero forcing at the trained instant (raw code)  2             2
trained step                                             56            56
trained instant from the model's eye centre (UI)         0.069         0.069
clock skew (ps)                                          31.2          31.2
CPU of the run (s)                                       307           306
=======================================================  ============  ============

The taps train to their zero-forcing codes and double the eye, 92.3 against 46.3 mV, and
widen it from 0.55 to 0.76 UI. The model follows the transistors within 10% both ways. The
bit errors stay at zero without the taps, because this PRBS7 period keeps the eye open at
46 mV. Earlier scratch pairs read 89.6 and 44.8 mV on a version of the deskew cell whose table
fell at its major carry, and 87.7 and 41.4 mV on a stand-in of two inverters. At CTLE code 0
(h1 24 mV, h2 13 mV on 67 mV) on that stand-in the first scan found no error-free step, the
logic took step 2, 0.27 UI from the eye centre, and both runs made errors: 6 with the taps
(eye -19 mV) and 8 without (-31 mV).

Figures
-------

``make model`` runs the bench at tt, ``make model-plots`` draws ``doc/training_cable_tt.png``
(codes against time), ``doc/bathtub_cable_tt.png`` and ``doc/phase_scan_tt.png``, and
``make model-cases`` copies the three links of the tt run into ``tests/cases/model_tt_*.json``
for the logic bench. ``make lane-dfe`` runs the transistor lane with large taps and again with
the taps forced to zero (above).

Skew sweep
~~~~~~~~~~

The sweep below is the model bench at tt (``signoff sim signoff/lane.toml model --corner tt``,
outside CI), on the deskew cell's own table (1476 ps at step 0, 2.90 UI of range, 16.6 to 19.5
ps a step, 0.0003 ps of phase skew), front end extracted, every other block schematic, 0.6 V
common mode. The eye centre sits at 825 ps on the cable and 554 ps on the flex; the widest
vertical opening at 854 and 366 ps.

=======  =========  ===================  ============  ===========  ================  =========
Channel  Skew (ps)  Eye centre placed    Trained step  Phase error  Tap errors (LSB)  Lock (us)
=======  =========  ===================  ============  ===========  ================  =========
cable    90.7       0.05 UI past step 0  48            0.008 UI     0, 1              88.3
cable    614.1      0.38 UI past step 0  16            0.023 UI     0, 0              88.7
cable    356.3      0.71 UI past step 0  32            0.001 UI     0, 1              88.6
cable    245.3      0.05 UI below 127    38            0.011 UI     0, 0              88.0
flex     601.4      0.05 UI past step 0  45            0.057 UI     1, 0              123.4
flex     343.6      0.38 UI past step 0  60            0.067 UI     1, 1              117.1
flex     85.8       0.71 UI past step 0  30            0.044 UI     0, 0              122.1
flex     756.0      0.05 UI below 127    36            0.055 UI     1, 0              112.7
=======  =========  ===================  ============  ===========  ================  =========

Every bring-up locked, and at both ends of the range the logic took another copy of the eye
(step 48 where the centre sat at step 2). The rows read 0.067 UI, 1 LSB and 1 LSB. The bench
took 127 CPU s, 94 of them in the block measurements (about 40 in the deskew's table) and the
rest in the eight bring-ups and the 25 dB cable's. The 25 dB cable timed out
(``timeout_25db`` 1) and hmargin read 0.73 UI with 40.0 ps of DJ (a host share of 40 ps,
since set back to the 50 ps assumed before). Two earlier scratch runs
read at most 0.076 UI and 1 LSB on a hand-set table (350 ps and 22 ps a step) and 0.061 UI
on an earlier table of the cell. A run on the logic before its scan changes, judged against
the widest vertical opening, locked the flex at one skew of four (``doc/failures/model.rst``).

That sweep ran while a scan still tested the eye at k times thr. With the scan at half of thr
(``doc/failures/logic.rst``), the model bench in the clean-clone CI run of commit 7892d93 read a
phase error of 0.067, 0.069 and 0.058 UI at tt, ss_hot and ff_cold, both tap errors 1 LSB at
every corner, and the cable and the flex locked in 88.7 to 117.2 and 120.8 to 128.3 us.

Before the deskew
~~~~~~~~~~~~~~~~~

The figures below come from the model with block parameters from the transistors (the front end
extracted from its layout, every other block its schematic), at 0.6 V common mode, from
the model bench in the signoff run of the clean-clone CI run of commit 4b869d1 (LOCK_K 172, the
settling window of ``doc/logic.rst``, registered LMS gradients), before the deskew and phase
training. Each training run simulates 210 us of ck160 (33,600 cycles, 537,600 bits) at most.
The horizontal margin is an estimate with 2.5 ps rms of random and 50 ps of dual-Dirac jitter
and the noise shown.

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
