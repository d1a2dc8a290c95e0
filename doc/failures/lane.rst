Lane: design failures
=====================

Things that went wrong while the lane and its bench were put together, with the cause and the
fix. Every figure comes from the schematic.

Operating points of the whole lane
----------------------------------

The first ac deck ran the whole ``rx_lane`` with the clocks held, and eight boost codes took
95 s. Every ``ac`` starts with its own operating point, and with the deserialiser's latches in
the circuit each one needed dynamic gmin stepping and about 8 s (the equaliser alone takes
0.6 s, the slicers add 1.4 s). We split the top level into ``rx_eq`` (pads to slicers, with the
DACs and bias) and ``rx_lane`` (``rx_eq`` with the clock buffer and the deserialiser), and the
benches that need no clock now run ``rx_eq`` alone. We also cut the sweep to 20 points a decade.
The ac step now takes about 17 s.

Transient step
--------------

The first decks used ``tran 5p``, which in ngspice also caps the internal step at 5 ps. The
pulse run took 81 s and the lane run 17 minutes. With a 20 ps cap the lane run took about
6 minutes, and nearly every time point sat on the cap (1515 points in 25 ns). A 40 ps cap alone
made it slower, because Newton then failed at the latch edges and the rejected points cost more
than the saved ones.

Run time of the lane bench
--------------------------

A lane run must stay within 5 CPU minutes. On the schematic at tt (cable, 0.2 V common mode)
the bench took 8.8 minutes: ac 41 s, taps 8 s, pulse 31 s, clock delay 29 s and the lane deck
7 minutes. Nearly all of the lane deck is device evaluation, about 14 ms a Newton iteration,
and half of the devices are the deserialiser's latches, which switch at every clock edge.

What we tried, each on the same netlists and back to back:

=============================================  ==========================================
Change                                         Effect
=============================================  ==========================================
KLU in place of the sparse solver              no gain (61 s against 58 s on 10 ns)
``method=gear``                                no gain, more rejected points
``reltol=3e-3 itl4=30 trtol=14``, 60 ps cap    62 s against 95 s on 25 ns
``noopiter``                                   ac 26 s against 33 s, same response
start from zero (``uic``)                      unusable for the lane, see below
=============================================  ==========================================

The operating point of every deck that holds ``rx_eq`` needs gmin stepping, because the plain
Newton start meets a singular matrix at a DAC node that no code drives at zero (ngspice names
``xthr.xrns2``). ``noopiter`` goes straight to gmin stepping and saves a fifth of each operating
point. Starting the lane from zero looked cheaper still, but the bias lines charge their
decoupling capacitors from the 50 uA reference through rppd, and the lane drew its full current
only about 100 ns later. That run counted 49 errors in 127 bits. Setting the bias lines with
``.ic`` did not help, because the charge sits on the capacitor's inner node. The clock delay
deck started from zero too (204.9 ps against 204.7 ps from the operating point). Every deck
now goes to source stepping instead (see "Run time within five CPU minutes" below).

The lane deck now runs with a 60 ps cap and the tolerances above. Against the same deck at 5 ps
with the default tolerances (cable, tt, 0.2 V, a 16-bit prefix and 127 compared bits) it gives:

=====================  ==============  ==============
Figure                 5 ps reference  bench settings
=====================  ==============  ==============
errors in 127 bits     0               0
eye height             417.8 mV        410.9 mV
eye width              0.898 UI        0.897 UI
energy                 8.812 pJ/bit    8.800 pJ/bit
deserialiser latency   10.48 ns        10.52 ns
CPU time of the deck   1193 s          284 s
=====================  ==============  ==============

So the bench settings read the eye height about 2% low and the width within 0.002 UI, and we
hold them to 3% and 0.01 UI of a 5 ps run.

A whole ``lane_cable`` run at tt had come down to 6.3 to 6.6 CPU minutes when the codes still
came from zero forcing on a transient pulse (ac 17 s, taps 5 s, pulse 28 s, clock delay 15 s,
lane deck 5.3 minutes). The pulse run went when the codes came from training, but the block
measurements that the model needs cost more than the ac and tap decks did. With the TSPC demux a
run takes 5.8 to 7.7 CPU minutes: blocks 91 to 122 s (about half of it the slicer ramp), training
4 to 11 s, clock delay 8 to 13 s and the lane deck 239 to 323 s (the table under the codes from
training). So the lane deck alone still takes 4.0 to 5.4 of the 5 minutes.

Start-up run before the pattern
-------------------------------

Before the pattern started, the driver held the first bit's level, an endless run that PRBS7
never holds, and the comparison began at bit 4 while the eye skipped 12 bits. On a channel
outside the project's set, the first lone one after that run sat at -39 mV and counted as an
error while the eye over the pattern was 327 mV open. The driver now idles at zero differential
current until the first bit, and the pattern is led by a cyclic prefix, the last P bits of the
PRBS7 period, so the stream is periodic from its first bit. P is the shortest prefix of at least
12 bits after which the pulse tail sums to at most 5% of the main cursor (16 bits on the cable
at tt). The bench compares exactly the 127 bits that the eye covers, and takes the
deserialiser's latency from the same run: it tries every word alignment whose latency lies
within 8 ck0 periods and keeps the one with the fewest errors. Every figure of the lane (errors,
eye, energy, model eye) covers those same bits.

Model eye at ff_cold
--------------------

At ff_cold and 0.2 V common mode the transistor eye was 274 mV against the model's 379 mV, 38%
apart. The model had picked boost 3, which tied with boost 7 on the worst-case eye, and at
boost 3 the summer output reaches 495 mV for the worst pattern while the summer is linear to
about 360 mV. The ones then averaged 235 mV and the zeros -322 mV, and the linear pulse model
could not follow. The model now measures the summer's linear range on a dc sweep (the output at
which its incremental gain has fallen by 10%, 217 to 232 mV over corners) and takes only the
boost codes whose worst-case output stays inside it, breaking ties toward the higher boost.
Where no code fits, as on the cable (317 to 321 mV at boost 7) and on the flex, it takes the
code with the smallest excursion, which is boost 7. At ff_cold and 0.2 V the eyes are now
341 mV (transistors) and 395 mV (model), 16% apart. The summer still compresses the largest
patterns, which is listed under ``budget_summer_range``.

Codes from a transient of the lane
----------------------------------

The first lane set tap 1 and tap 2 by zero forcing on a pulse from an ngspice transient of
``rx_eq`` behind the channel ladder, and built the model's eye from that same pulse, so
eye_agreement compared the transistors with themselves. A model from the channel's S21 and the
measured blocks read 372 mV at ss_hot and 1.0 V against the lane's 256 mV.

A lane run now goes through the model bench's own steps at its corner, common mode and
mismatch seed, and then runs the transistors on what the logic found:

1. ``blocks.measure_blocks`` for its own channel alone, so the noise run covers one boost code.
   Every deck that reads an offset puts ``rx_eq`` first, so the lane deck draws the same
   mismatch (see the model's notes on draw order).
2. ``blocks.link_params`` builds the model's link from S21 and those figures, and picks the
   CTLE code and the sampling instant.
3. The logic comes up from reset on Icarus with that link in the loop (``modelbench.train``,
   210 us of ck160 at most, with the model bench's LOCK_K).
4. The clock path's delay is measured on ``rx_lane``.
5. The lane deck runs with boost, tap1, tap2, ofs0, ofs1, dtrim0, dtrim1, thr and thr_neg as
   trained. trim comes from ``lane.termination_trim``, which keeps the default 16, because the
   model calibrates against a stand-in table of the replica, not ``term_cal``. The sampling edge sits at the model's eye centre:
   ``blocks.deck_sampling_instant`` adds the delay that the ladder keeps, and the clock source
   leads that instant by the clock delay. A training run that does not lock still hands over
   its last codes, and the bench says so in a printed line.

The prefix and the model's eye both come from the model's pulse. The model's eye covers the
same 127 bits as the transistor eye. Each bit's level is the cursors over the pattern plus its
phase's summer offset and trained ofs, through the summer's static transfer, less the trained
tap weights with correct decisions fed back. The eye is the smallest one less the largest zero
over both phases, as at the summer outputs.

The runs below are ``signoff sim signoff/lane.toml lane_cable`` (and ``lane_flex``) at each
corner and condition, schematic netlists, 127 compared bits each. The three seeds are the
mismatch samples of ``lane_cable_mismatch``. Every training run locked, with boost 7 on the
cable and boost 0 or 1 on the flex. The excursion is the model's worst-case summer output
before the taps. All runs have the TSPC demux. The cable at tt and 0.2 V is the run that drew
``doc/eye_cable_tt.png``.

=======  =======  =============  ======================  ========  ==========  ==============  =========  ======  =======================  ======================================
Channel  Corner   Condition      Errors                  Eye (mV)  Width (UI)  Model eye (mV)  Agreement  pJ/bit  Excursion / linear (mV)  CPU (s): blocks, training, clock, deck
=======  =======  =============  ======================  ========  ==========  ==============  =========  ======  =======================  ======================================
cable    tt       0.2 V          0                       264       0.90        275             4.1%       10.2    223 / 287                96, 5, 11, 262
cable    tt       1.0 V          0                       268       0.89        284             5.8%       10.2    234 / 287                115, 6, 12, 278
cable    ss_hot   0.2 V          0                       259       0.89        282             8.8%       8.6     217 / 318                119, 6, 11, 270
cable    ss_hot   1.0 V          0                       252       0.88        280             11.2%      8.6     221 / 318                118, 8, 13, 273
cable    ff_cold  0.2 V          0                       248       0.84        260             4.8%       12.2    226 / 304                122, 7, 10, 275
cable    ff_cold  1.0 V          0                       259       0.88        266             2.9%       12.2    243 / 304                119, 6, 10, 304
flex     tt       0.2 V          0                       345       0.75        387             12.2%      10.2    261 / 287                98, 5, 8, 239
flex     tt       1.0 V          0                       321       0.79        372             16.1%      10.2    230 / 287                91, 5, 10, 244
cable    tt       0.6 V          0                       281       0.86        292             3.7%       10.2    239 / 287                112, 11, 13, 304
cable    tt       0.6 V, seed 1  0                       265       0.85        277             4.6%       10.3    242 / 268                121, 7, 11, 323
cable    tt       0.6 V, seed 2  no result, deck stalled
cable    tt       0.6 V, seed 3  0                       287       0.86        300             4.4%       10.1    245 / 298                96, 4, 8, 253
flex     ss_hot   0.2 V          0                       345       0.79        398             15.3%      8.6     266 / 318                120, 7, 12, 277
flex     ss_hot   1.0 V          0                       321       0.72        429             33.4%      8.6     301 / 318                105, 7, 12, 247
flex     ff_cold  0.2 V          0                       353       0.72        399             13.0%      12.3    260 / 304                114, 8, 11, 246
flex     ff_cold  1.0 V          0                       335       0.73        395             17.7%      12.2    249 / 304                116, 8, 12, 278
=======  =======  =============  ======================  ========  ==========  ==============  =========  ======  =======================  ======================================

Eye agreement is a row on the cable only, where it is 2.9 to 11.2%. On the flex the model
reads 42 to 108 mV high, worst at ss_hot and 1.0 V (33%), where the flex's excursion comes
within 17 mV of the summer's linear range. The cause is not found yet. The CPU times come from
a machine shared with other runs and move by about 20% between runs of the same deck.

Seed 2 of the mismatch samples stopped in the lane deck at 49 ns with a time step too small on
``iref``, after the operating point had needed source stepping. The same deck with the default
trtol (7 in place of 14) ran through in 301 CPU s, with 0 errors, an eye of 259 mV and 10.1%
agreement (the bench's evaluation applied to that run's output, outside signoff). The bench
then ran a stalled lane deck once more with the default trtol. That rerun is gone again, with
the cause of the stalls (see "Time step too small on the pad diodes").

Prefix from the model's pulse
-----------------------------

The prefix was the shortest after which the tail's magnitudes summed to at most 5% of the main
cursor. On the transient pulse, whose record ended 44 UI after the bit, that gave 15 or 16
bits. The model's pulse runs for 500 UI and shows the whole skin-effect tail of the cable, about
0.3 mV a UI at 40 UI and still 0.02 mV at 400 UI (model, tt, 0.2 V). Its magnitudes beyond
12 bits sum to 24% of the main cursor, so the rule asked for 181 bits. That deck ran to 256 ns
and ngspice stopped at 213 ns with a time step too small on a pad's ESD diode.

The bound was far too pessimistic. A compared bit misses only the tail times the symbols that
the idle driver never sent, and over a PRBS7 period the small cursors of a slow tail nearly
cancel. The prefix is now the shortest of at least 12 bits after which that sum stays within
5% of the main cursor for each of the 127 compared bits. On the cable at tt and 0.2 V it is
1.7% at 12 bits. The magnitude bound stays for a pattern that is not given.

Phase 1 two bits late in one mismatch sample
--------------------------------------------

In the first clean-clone CI run of the trained lane, mismatch sample 3 (tt, 0.6 V) counted 28
errors in 127 bits while its eye at the summers was 269 mV open. Every wrong bit was an odd one,
and the received phase 1 stream matched the sent one shifted by two bits, with no error at all.
So the two first-stage dividers had left reset one ck0 period apart. The deck released rst at
1.0 ns, before its clocks started, and the TSPC reset synchroniser only takes rst in while ck0
runs. Its state, and so the dividers' release, came from the operating point, where the
floating TSPC nodes settle wherever the mismatch of that sample puts them.

The lane deck now starts the clocks first and releases rst between two clock edges after three
whole periods, as a chip's bring-up does, and the first bit moved from 0.5 to 2.5 ns so that the
deserialiser runs before the first compared bit arrives. The deser bench always released rst
with the clocks running, which is why it never showed this.

Time step too small on the pad diodes
-------------------------------------

Three of the fifteen lane runs of the clean-clone CI run stopped with "timestep too small",
and so did the cable at tt and 0.2 V (at 40.2 ns) on the present netlists. ngspice named a
pad's ESD diode (``diodevdd_2kv`` on pad_p or pad_n), and the bench ran the deck again at the
default trtol. The diode is only where ngspice reports the trouble.
A copy of a stalled deck with the ESD diodes replaced by their capacitance stopped at the same
instant and named the node iref instead, as seed 2 of the mismatch samples had.

Every stall began with one long step that Newton could not converge on. In a ramp deck that
stopped at 6.16 ns (tt, 0.2 V), the 137 accepted points took 665 iterations, and the 13
attempts after them took 3279, about 250 each. The failed step was 64 ps long, starting
about 60 ps after a clock edge, where a slicer that had sat near metastability regenerated.
With the step limited to 50, 40 or 32 ps the same deck ran on without a rejected step. A
latch that regenerates grows as exp(t/tau), and a trapezoidal step of length h maps that mode
by (1 + h/2tau)/(1 - h/2tau), which has its pole at h = 2 tau; we take that to be why a step of
60 ps or more across the start of a regeneration leaves Newton with no solution nearby.

After a failed step ngspice cuts it by 8 and tries again, but nothing converges down to
1e-22 s. As we read ngspice's source, the kit's compiled models (PSP and the rppd model, both
through OSDI) start each attempt from the last solution vector, which after a failed attempt
is the iterate that diverged, while ngspice's own diode model starts from the last accepted
point; its junction limiting then flags non-convergence at every iteration, which is why the
diodes are named. Raising itl4 to 1000 gave each failed attempt about 2000 iterations and the
same stall. Runs with itl4 of 5 and 100 took the same iterations, so the lane deck's
``itl4=30`` never did anything (ngspice raises any limit below 100 to 100) and is gone.

So the fix keeps Newton from failing in the first place:

- The lane deck and the ramp take steps of at most 40 ps. The latches regenerate fastest at
  ff_cold: the nine ramp decks of the lane's corners and common modes (tt, ss_hot and ff_cold
  at 0.2, 0.6 and 1.0 V) ran with trapezoidal integration and loose tolerances at a 60 ps limit
  with one stop (ff_cold, 0.6 V, at 13.9 ns) and three rejected steps at ff_cold, 0.2 V, and at
  40 ps without a rejected step. Gear with reltol=3e-3 and the 100 ps limit stopped at ss_hot,
  0.6 V.
- ``chgtol=1e-12`` lets the femtofarad nodes through the charge check. Under trtol=14 the deck
  rejected 17 steps in its first 40 ns; now it rejects 0 to 6 in a whole run.
- Nothing runs a deck again. A stall fails the run, and ``deck_retries`` is gone.
