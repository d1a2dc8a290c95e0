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

The lane deck then ran with a 60 ps cap and the tolerances above. Against the same deck at 5 ps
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

So those settings read the eye height about 2% low and the width within 0.002 UI. The check
on the present settings and netlists is under "Run time within five CPU minutes".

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
cable    tt       0.6 V, seed 2  none, deck stalled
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
- ``chgtol=1e-12`` lets the femtofarad nodes through the charge check, and the deck rejects
  almost no step (0 to 6 a run, against 17 in the first 40 ns under trtol=14). Two flex decks
  of the first clean-clone CI run with these settings still stopped: ff_cold at 0.2 V at
  21.6 ns and ss_hot at 1.0 V at 99.7 ns. The ss_hot deck ran through with gear integration
  and the same tolerances, and the ff_cold deck with the default charge check.
- A deck that stops runs once more with gear integration, and the bench prints
  ``deck_retries``. The default charge check is not taken into the bench, because it has not
  been run at every corner. In the second clean-clone CI run the same two flex decks stopped
  again and ran through on the retry with 0 errors, at 441 and 480 CPU s for the whole run;
  the other 13 lane decks ran through at the first attempt.

Run time within five CPU minutes
--------------------------------

With the design as it stood before this work, a lane run took 434 CPU s at tt, 0.2 V (cable,
schematic netlists, the bench of the clean-clone CI run): blocks 102 s, training 3 s, clock
delay 8 s and the lane deck 320 s, 24 s of it in the deck's operating point. The same run now
takes 201 s: blocks 42 s, training 3 s, clock delay 7 s and the deck 148 s. What changed:

- Every operating point goes straight to source stepping. The lane deck's took 2.6 s against
  24 s with gmin stepping, the equaliser's eight ac runs 9.7 s against 20 s from ``.nodeset``
  cards, and the first operating point that wrote those cards is gone. Source stepping left
  the SR latches in the other state than gmin stepping did; the latches decide at the first
  clock edge, long before the first bit.
- The driver's current is a behavioural source of time, so its corners set no breakpoints
  (12% fewer iterations in the deck).
- The clock delay runs from the operating point and reads the first edge (207.5 ps against
  207.6 ps for the second, at tt), 0.6 ns in all.
- The slicer ramp is trapezoidal with the lane deck's tolerances and a 40 ps step, spans 40 mV
  either side in 19 UI (4.2 mV a UI as before, and a run twice as wide and long if a flip lies
  outside), and about 6000 iterations replace 9000. The squelched level is a time average;
  the mean of the points moved by 0.13 mV with the time steps.
- The summer deck steps its 40 code settings in one dc sweep (``doc/failures/model.rst``).

Tried and dropped: KLU, which ran out of memory on the lane in this ngspice (factor and solve
are 10% of the deck in any case); step limits of 90 to 150 ps, alone or with a breakpoint
ahead of each buffered clock edge, which took more iterations; and the clocks as behavioural
sources with one breakpoint an edge, which took 12% fewer iterations but read the eye 5% lower
than the 5 ps run and the width 0.027 UI narrower.

The deck's accuracy is checked against the same deck at 5 ps with the default tolerances, on
the cable at tt and 0.2 V with the schematic netlists from before the front end was reworked:

=====================  ==============  ====================  ===========================
Figure                 5 ps reference  bench, 40 ps          earlier bench, 60 ps, trtol=7
=====================  ==============  ====================  ===========================
errors in 127 bits     0               0                     0
eye height             269.2 mV        256.2 mV              257.3 mV
eye width              0.906 UI        0.906 UI              0.906 UI
energy                 10.24 pJ/bit    10.25 pJ/bit          10.24 pJ/bit
deserialiser latency   10.49 ns        10.50 ns              10.51 ns
CPU time of the deck   853 s           182 s                 about 290 s
=====================  ==============  ====================  ===========================

Both settings read the eye height about 5% low here, not the 2% of the check on the first
lane's netlists. The per-bit levels differ from the 5 ps run by 7 to 8 mV rms, and ck0 reaches
the slicers about 10 ps later; sampling the 5 ps run 10 ps late alone moves its eye by less
than 1 mV, so the difference is in the summer's waveform, not in the sampling instant.

The cable at each corner and common mode, bench as above with the schematic front end and trim
16, run two at a time on a shared machine. Every training run locked on boost 7, and no deck
stopped:

=======  =========  ======  ========  ==========  ==============  =========  ======  =============================================
Corner   Condition  Errors  Eye (mV)  Width (UI)  Model eye (mV)  Agreement  pJ/bit  CPU (s): blocks, training, clock, deck, total
=======  =========  ======  ========  ==========  ==============  =========  ======  =============================================
tt       0.2 V      0       209       0.91        225             7.8%       10.2    41, 4, 7, 168, 220
tt       0.6 V      0       200       0.94        214             6.7%       10.2    41, 4, 6, 181, 232
tt       1.0 V      0       200       0.92        215             7.9%       10.2    69, 5, 9, 216, 300
ss_hot   0.2 V      0       222       0.93        231             4.3%       8.6     65, 8, 8, 199, 282
ss_hot   0.6 V      0       208       0.94        217             4.0%       8.6     60, 5, 9, 212, 288
ss_hot   1.0 V      0       207       0.94        220             6.4%       8.6     60, 5, 10, 204, 281
ff_cold  0.2 V      0       207       0.87        214             3.3%       12.2    59, 4, 10, 238, 311
ff_cold  0.6 V      0       223       0.85        233             4.4%       12.2    54, 5, 9, 242, 311
=======  =========  ======  ========  ==========  ==============  =========  ======  =============================================

The same bench code took 201 s at tt, 0.2 V with one other run beside it and 220 s with two
runs of its own and other work on the machine, so the CPU time moves by about a third with
the load. The ff_cold runs overlapped the start of an eight-way CI run.

With the extracted front end and the trim from term_cal (about 17 s of calibration a run),
runs made beside that eight-way CI run took 304 s (flex, tt, 0.2 V), 322 s (cable, tt, 0.6 V)
and 325 and 318 s (mismatch samples 1 and 2), all with zero errors; the CI run's own lane runs
took 281 to 370 s. Under that load the lane does not stay within five minutes.

The drawn summer and slicer
---------------------------

With the routes between blocks in the deck (``spice/wires/routes.spice`` in place of the
summer's and slicer's wire files), lane_cable at tt, 0.2 V stopped at 106.5 ns on a time step
too small at a ck0 rise and ran through again with gear, 592 CPU s in all. The same deck with
the old wire files ran through in 249 s, and both read the same eye at a 5 ps step with the
default tolerances (222.44 and 222.42 mV), so the routes change no figure, only the node order
that the stall depends on. Three savings were tried on that deck and none kept:

=============================================  ==========================================
Change                                         Effect
=============================================  ==========================================
clock sources as behavioural pwl, without      206 against 249 s, but ck0 lands 32 to 44 ps
breakpoints                                    late and the eye reads 209.8 against 217.5 mV
                                               (reference 222.4 mV)
the deskew table's deck at a 40 ps step        30 against 36 s, every delay 12 to 30 ps long
the lane deck at a 32 ps step                  263 against 249 s, eye 219.4 mV, ck0 17 ps
                                               late; more accurate, but no saving
=============================================  ==========================================

With the summer and slicer extracted as well, the run at tt, 0.2 V took 456.7 CPU s (7.6
minutes): 132 s measuring the blocks, 5 s training, 21 s calibrating the termination and
298 s in the deck, which ran through without a retry.
