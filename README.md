# Hipvue

Hipvue is an NRZ receiver slice for LVDS-style display links. It takes 1.28 Gb/s from a pad pair
over a 4 dB panel flex or a 15 dB host cable, with the host's common mode anywhere from 0.2 to
1.0 V, and delivers 8 data and 8 error bits at 160 MHz to the logic, which builds the 16-bit word,
calibrates the slicers, finds its own sampling instant and trains the DFE itself. It is built in
IHP SG13G2 with the 1.2 V devices and clocked at half rate (640 MHz).

What sets it apart is the front of the lane. The 100 ohm termination floats, and its trim legs
are switched by transmission gates at the centre of each leg, where the differential signal has
a virtual ground, so the switches see only the common mode. Behind it an NMOS and a PMOS input
pair work in parallel into a folded cascode. The PMOS pair carries a host at 0.2 V and the NMOS
pair a host at 1.0 V, and both are degenerated so that an isolated bit after a long run is not
compressed before the CTLE. A replica steers the tail current between the two pairs, so the
gain stays within a factor of 1.23 from 0.2 to 1.0 V at tt and ff_cold. At ss and -40 C it dips
to 0.65 of its DC gain near 0.4 V, where neither pair has its full current, and the row
frontend_swing_handover holds the output there. The CTLE holds its DC gain with a fixed
degeneration resistor and switches only the degeneration capacitance, so its code 0 is flat and
the short flex sees no more gain than it needs. The equalised signal feeds a half-rate DFE in
which tap 1 of each summer is steered straight from the other phase's SR latch, so the critical
tap 1 loop holds one slicer and one summer and nothing else.

The lane has two channel modes. The short-channel mode (MODE 0) is for the flex and applies
CTLE code 2, the long-channel mode (MODE 1) is for the cable and applies code 7, and each mode
keeps its own bank of trained taps, offsets and threshold. Writing the other mode retrains the
lane without calibrating again, and a mode that was trained before starts from its own codes.
The datasheet (`doc/datasheet.rst`) gives the ports, registers, modes, bring-up and the results
at every corner.

The lane finds its own sampling instant. The forwarded clock passes a delay line (`deskew`,
`doc/deskew.rst`) of 128 phase steps that spans more than 2 UI at every corner. Its sixteen
cross-coupled stages carry both clock phases, and the code sets how much varactor load hangs on
their nodes, so there is no multiplexer in the clock path to cut an edge when the code moves.
The logic scans the steps with the taps at zero, counting PRBS7 errors at each, takes the centre
of the lowest error-free run, adapts, and scans again with the taps held; while locked it follows
drift one step at a time. Every lane run drives the clock at a fixed skew of its own that
neither the logic nor the model's training is told.

At start-up the logic calibrates the termination against a replica at ten times its resistance
(term_cal), which carries the same current as a 1000 ohm resistor on the board, and cancels the
comparator's offset by running the search a second time with the inputs swapped. Three blocks
are drawn, the front end, the DFE summer and the slicer (`layout/`, `doc/layout.rst`). Every
bench simulates the front end and the summer extracted. The slicer's own configuration holds its
extraction, but the lane still simulates its schematic, because at ss_hot the drawn slicer's
decisions alternate across about 25 mV of a slow ramp, each leaning on the one before, and the
lane's offset reading then fails (`signoff/pending`).

```
                 trim[4:0]         boost[2:0]      tap1 tap2 ofs0          dtrim0
                    |                  |              |                     |
pad_p/n --+-- FRONTEND ------------- CTLE ----+--- SUMMER0 ---+-- SLICER d0 --+-- DEMUX A -- DEMUX B -- data[7:0]
   PAD_ESD   termination,                     |      ^ tap1 from d1, tap2 from d0   (320 MHz)   (160 MHz)  err[7:0]
             N and P pairs,                   |   +-- SLICER e0 (thr) ----+                                 ck160
             folded cascode                   +--- SUMMER1 ---+-- SLICER d1 --+
                                                     ^ tap1 from d0, tap2 from d1
                                                  +-- SLICER e1 (thr) ----+
ck640_p/n -- DESKEW (phase[6:0]) -- CLK_BUF -- ck0, ck180 -- TSPC /2 on the opposite phase -- demux A; TSPC /2 -- ck160
rst, div_rst -- RST_SYNC (ck0) -- dividers          iref -- BIAS -- nbias, pbias to every tail and DAC
```

## Results

Figures marked T come from transistor-level simulation with the kit's models. The front end and
the DFE summer are simulated as extracted from their layouts (wiring capacitance and junctions
from Magic, fingers merged onto the schematic's devices, `doc/layout.rst`). The slicer is drawn
too, but the lane simulates its schematic, with estimated routes on its ports and no wiring
inside. Every other block is a schematic with estimated wire loads. Figures marked M come from
the model: the channel's S21 and block measurements made at the same corner, with the real logic
trained on it in Icarus. A lane run sends 12 bits of cyclic prefix and 127 bits of PRBS7 through
the channel ladder and compares the 127 at the demux outputs. A run that short proves no low
error rate: zero errors in 127 bits is what the rows ask for, nothing more.

Every figure below is from the `signoff run` of `.ci/run` on a clean clone of commit c340135
(2026-12-24), unless its row names another run. The configurations of the drawn front end and
summer ended SIGNOFF PASS. The lane's and the drawn slicer's ended SIGNOFF OPEN, because one row
of each is missed and stands in `signoff/pending` (below).
"Corners" means tt, ss_hot (1.14 V, 105 C, wcs passives) and ff_cold (1.26 V, -40 C, bcs
passives); the lane rows run at 0.2 and 1.0 V common mode, the mismatch samples at 0.6 V. Each
lane run drives the clock at its own fixed skew, and the phase step, taps, offsets and threshold
are those that the logic trained on the model at that corner, common mode, seed and skew; the
trim is the logic's calibration against term_cal on transistors. The cable runs in the
long-channel mode and the flex in the short-channel mode. The datasheet has every row at every
corner, with the source of each figure, generated from this run by `make datasheet`.

| Row | Limit | Result | Where |
|---|---|---|---|
| lane_cable_tt, lane_cable: errors in 127 bits, 15 dB cable (T) | 0 | 0 | every corner |
| lane_cable_mismatch, after offset trim (T) | 0 | 0 in each of 3 samples | tt, 0.6 V |
| lane_flex: errors in 127 bits, 4 dB flex (T) | 0 | 0 | every corner |
| eye_height at the summer output (T, the lane with the slicer's schematic) | at least 40 mV | 181.2 to 193.9 mV | ss_hot |
| eye_width (T, the lane with the slicer's schematic) | at least 0.30 UI | 0.92 to 0.93 UI | ss_hot |
| energy, clock buffers included (T) | at most 20 pJ/bit | 11.14 to 11.31 pJ/bit | tt |
| eye_agreement, model against transistors | at most 20% | 4.2 to 9.2% | every corner |
| termination after calibration (T) | 92 to 108 ohm | 99.1 to 101.7 ohm | every corner, -40 and 105 C, 0.2 to 1.0 V |
| termination_mismatch (T) | 92 to 108 ohm | 99.4 to 100.3 ohm | tt, 5 samples |
| return_loss, 10 MHz to 1.28 GHz (T) | at least 15 dB | 15.99 to 20.20 dB | every corner, -40 and 105 C |
| frontend_swing, 100 mVppd at the pads (T) | at least 50 mVppd | 76.5 to 116.3 mVppd | every corner, 0.2, 0.6, 1.0 V, -40 and 105 C |
| frontend_offset, untrimmed (T) | at most 10 mV | largest 6.1 mV of 60 samples | tt, 0.2 and 1.0 V |
| adapt_cable (M) | at most 200 us | 98.1 to 108.3 us | every corner |
| adapt_flex (M) | at most 200 us | 114.0 to 123.9 us | every corner |
| timeout_25db (M) | 1 | 1 | every corner |
| hmargin, stretch (M, estimate) | at least 0.2 UI | 0.69 to 0.72 UI | every corner; RJ 2.5 ps rms, DJ 50 ps pp plus the deskew's phase skew, noise about 1 mV rms at the summer |
| logic_bench, logic_cases, logic_reset | 0, at least 5, 0 | 0 failures in 28 cases, 0 unknown outputs | RTL in Icarus, model in the loop |
| flow_violations | 0 | 0 | routed logic, stock OpenROAD flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.686, 0.175 ns | slow Liberty, 5% derate, OpenRCX |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.477, 0.098 ns | fast Liberty, 5% derate, OpenRCX |
| phase_error, four skews of each channel (M) | at most 0.1 UI | 0.039 to 0.067 UI | every corner |
| lane_cable_phase_error, lane_flex_phase_error (M at the lane's skew) | at most 0.1 UI | 0.000 to 0.067 UI | every corner |
| tap1_error, tap2_error, and the same in every lane run (M) | at most 1 LSB | 0 or 1 LSB | every corner |
| tap1_loop, ck0 to 90% of the other summer's step before ck180 (T, the lane with the slicer's schematic) | at least 100 ps of margin | 278.4, 369.5 and 442.3 ps | ss_hot, tt, ff_cold |
| tap1_loop with the summer and slicer extracted (T, runs of commit 6b1ed2c and `make crossed` of 821391f) | at least 100 ps of margin | 210.9, 335.4, 419.0 and 217.3 ps | ss_hot, tt, ff_cold, ss at -40 C |
| deskew_range (T) | at least 2 UI | 2.21 to 3.81 UI | every corner |
| deskew_step_max, deskew_step_min (T) | at most 49 ps, at least 0.5 ps | 7.2 to 28.0 ps | every corner |
| deskew_skew, deskew_duty (T) | at most 10 ps, 47 to 53% | 0.33 ps, 49.3 to 50.0% | every corner |
| deskew_glitches (T) | 0 | 0 | ss_hot, ff_cold |
| deskew_skew_mismatch (T) | at most 10 ps | 4.6 to 41.3 ps, missed | tt, 5 samples |
| slicer_clock_to_q, worse edge into the lane's load (T, the drawn slicer extracted, its own configuration) | at most 250 ps | 176.3 to 311.6 ps, missed at ss_hot | every corner |
| summer_tap1_settle (T, the drawn summer extracted, its own configuration) | at most 350 ps | 262.2 to 318.4 ps | every corner |

The lane's trained instant, its taps and the DFE: the logic finds its phase step from a skew it
is never told, within 0.067 UI of the model's eye centre in every lane run and 0.067 UI over
the model bench's sweeps, and both taps train to within one LSB of their zero-forcing codes. On a
hand-made link whose eye is shut without the taps (h1 at 50% and h2 at 30% of the main cursor),
the logic bench trains the taps to exactly their zero-forcing codes and locks. `make lane-dfe`
runs the cable at CTLE code 2, where both taps are large, on transistors with the trained taps
and again with both forced to zero: the eye at the summer is 92.3 mV and 0.76 UI with the taps
and 46.3 mV and 0.55 UI without them (`doc/model.rst`, tt, 0.2 V, the two runs of `make
lane-dfe` outside CI on the design of commit f81675b, with the front end extracted and every
other block a schematic, before the summer was drawn).

The other rows of the lane's configuration are met, the specification's and the project's own
(among them lock in every lane run, the flex's headroom in the summer at its mode's code, the
front end's output at 0.4 V and -40 C, 64.3 mVppd at ss, and div_rst's one reset in the
deserialiser). The flex draws 9.4 to 13.7 pJ/bit (11.2 to 11.3 at tt). The lane's miss and the
slicer's:

- deskew_skew_mismatch: the skew between ck0 and ck180 is under 0.4 ps at every corner, but the
  rising edges of the two clock phases cross each stage of the line through different devices,
  so trip-point mismatch becomes skew, up to 41.3 ps in one of five samples. Three attempts are
  recorded in `doc/failures/deskew.rst`.
- slicer_clock_to_q is held on the drawn slicer's extraction by its own configuration and
  misses 250 ps at ss_hot with 311.6 ps (226.6 at tt, 176.3 at ff_cold; 260.4 on the
  schematic) after the attempts recorded in `doc/failures/slicer.rst`. The tap 1 loop that this
  budget serves keeps 210.9 ps of margin at ss_hot and 217.3 ps at ss, -40 C with the summer
  and slicer extracted (runs of commit 6b1ed2c and `make crossed` of 821391f, `doc/layout.rst`).

The planted faults, each a patch in `tests/faults/` that `signoff run` applies to a copy, are
all caught in the same run: `frontend_fold_swap.patch` (the PMOS pair's drains swapped at the
fold, in the schematic and the layout alike) by frontend_swing,
`summer_tap1_sign_crossed.patch` (the gates of the two tap 1 sign switches swapped, in the
schematic and the layout alike, so tap 1
pins and the lane never locks) by adapt_cable, `logic_tap2_sign.patch` (the sign of tap 2's
LMS product inverted) and `logic_bank_arriving_mode.patch` (a mode switch saves the codes into
the arriving mode's bank) by logic_bench, `deskew_varactor_bit.patch` (one varactor of the
deskew line labelled with the wrong code bit, so the two rails carry different loads) by
deskew_skew, and `frontend_layout_pair_gates.patch` (the NMOS input pair's gates crossed in the
layout script) by the front end's LVS. The drawn blocks' configurations plant four layout
faults that neither LVS nor the kit's DRC deck can see: the summer's main pair drawn A B A B
(`dfe_summer_layout_pair_abab.patch`) and the slicer's pairs drawn A B A B
(`slicer_layout_pair_centroid.patch`), each caught by a test of the drawn pairs' centroids, the
slicer's no-fill markers drawn inside the block (`slicer_layout_nofill_inside.patch`), and the
front end's Metal2 bands with each edge snapped to the grid on its own, 0.235 um apart
(`frontend_layout_band_space.patch`), caught by the wide-line space test.

Each drawn block has its own configuration. `signoff/frontend.toml` (row frontend_load) and
`signoff/dfe_summer.toml` (row summer_tap1_settle, 287.8, 318.4 and 262.2 ps against 350 on
the extraction) end SIGNOFF PASS, and `signoff/slicer.toml` ends SIGNOFF OPEN with its one row
pending. The kit's DRC deck finds no violation in any of them and LVS matches each; density and
antenna rules were not run. The kit's deck gives no marker for two wide lines closer than its
wide-line space rules (M1.e, M1.f, Mn.e, Mn.f), so the own check `hipvue.wide_space` stands in
for those rules in `tests/test_wide_space.py` and finds none in any of the three blocks. The
blocks are 149 by 183 um, 239 by 222 um and 44 by 54 um (`doc/layout.rst`). Their no-fill markers sit in a cell of their own beside each block, because
signoff's extraction reads them as obstructions and loses the wiring under them (`signoff/pending`,
`layout_nofill`). The logic routes in the stock flow to 10708 cells on a 760 by 760 um die
(`doc/flow.rst`, `doc/logic_layout.png`); neither LVS nor the kit's DRC deck was run on it.

Each block's shortest bench, the tap 1 loop and the model bench were also run outside CI at four
crossed corners (ss at -40 C, ff at 105 C with 1.14 V, and the passives crossed against the
transistors) with the three blocks extracted, by `make crossed` on a clean clone of commit
821391f: 138 of 156 rows are met, 8 missed and 10 without a figure, every one in
`signoff/pending` (`doc/crossed_corners.rst`). The tap 1 loop is met at every crossing.

`make release` runs every configuration against the release bars, where nothing may stand open.
It was not run on this commit: with rows of the lane and the slicer open it cannot pass.

Plots: the summer-output eyes at every corner over both channels (`doc/eyes_corners.png`, T with
the front end and summer extracted and the slicer's schematic) and the model's bathtubs at every
corner (`doc/bathtub_corners.png`, M), both from the CI run above; the codes during bring-up on
the cable at tt (`doc/training_cable_tt.png`, M), its bathtub (`doc/bathtub_cable_tt.png`, M)
and the horizontal eye scan of its last phase scan (`doc/phase_scan_tt.png`, M), from the model
bench at tt of the same run; the front end's and the logic's layout (`doc/frontend_layout.png`,
`doc/logic_layout.png`); the channels' loss (`doc/channel_loss.png`, model and fitted ladder);
and an eye over the cable at tt, 0.2 V from `make lane` on commit cbcda85
(`doc/eye_cable_tt.png`).

What is not met stands in `signoff/pending`, which CI prints: deskew_skew_mismatch, the drawn
slicer's clock to Q, the lane's use of the slicer's schematic, the misses at the crossed
corners, the no-fill markers outside the blocks, the project's own budgets for the summer's
range, the deskew's device count and the CPU time of a lane run, of the flow and of the whole
CI, and the review's finding R28, which belongs to the short-channel mode at reduced bias.

## Set-up

On a machine of the `chip` kind (ngspice, xschem, Icarus Verilog, KLayout, Magic, netgen and
the IHP SG13G2 kit under `$PDK_ROOT`):

```
make lane     # the lane over the 15 dB cable at typical, both common modes
make test     # the tests
```

Both install the Python packages of `requirements.txt` first (numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb, pinned to the versions that CI runs). The project needs Python 3.11
and cocotb 2. `make lane` draws the three blocks (`make layout`), extracts them
and merges their fingers onto the schematic's devices (`make extracted`), then runs the
`lane_cable` bench through `signoff sim` at tt for 0.2 and 1.0 V common mode. The project needs `signoff`, the sign-off command of this
machine, which runs every bench at every corner against the specification's limits
(`signoff run signoff/lane.toml`). Its last line says whether the lane is signed off. Only
SIGNOFF PASS is; SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs `make test`, builds the extracted blocks, then
`signoff run` on every configuration in `signoff/` (the lane and the three drawn blocks), and
prints the pending list. `make lane` writes each common mode's run into its own folder under
`build/lane/`, which `make plots` reads. `make logic`, `make model`, `make flow`,
`make model-plots`, `make model-cases`, `make lane-dfe` and `make crossed` run the other benches
and plots while working.
`make datasheet RUN=build/signoff RUN_NAME="..."` renews the datasheet's results and corner
plots from a finished `signoff run`, and `make release` runs every configuration against the
release bars.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, netlisted into `build/xschem/` by `make netlists` |
| `spice/` | the levels above (`rx_lane.spice`, `deser.spice`), the channel ladders (generated by `make channels`), and in `wires/` the estimated wire loads of the blocks not drawn and the routes between blocks (`routes.spice`) |
| `benches/` | block benches as ngspice decks |
| `rtl/` | the logic, one SystemVerilog module a file (`doc/logic.rst`) |
| `hipvue/` | the model (`channel.py`, `model.py`, `link.py`, `statistical.py`), the corner and the deck writer that they share (`deck.py`), the block measurements (`blocks.py`, the deskew's in `deskew.py`), the benches (`lane.py`, `modelbench.py`, `logicbench.py` with `logic_tb.py`, `termination.py`, the deskew benches in `deskew.py`, the tap 1 loop's reading in `tap1_loop.py`), the measurements (`measure.py`, `prbs.py`, `spice.py`), the merge of the extracted blocks (`extracted.py`), the wide-line space check of the drawn blocks (`wide_space.py`), the crossed-corner table (`crossed.py`), the flow bench (`flowbench.py`), the datasheet's tables (`datasheet.py`) and the plots |
| `layout/` | a KLayout script for each drawn block, the front end, the summer and the slicer (`make layout`, `doc/layout.rst`) |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the logic (`make flow`, `doc/flow.rst`) |
| `signoff/` | the lane's configuration with its copy of the locked limits, one configuration for each drawn block (`frontend.toml`, `dfe_summer.toml`, `slicer.toml`), and the pending list |
| `corners/` | the crossed-corner configuration, run outside CI |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `doc/` | the datasheet (`datasheet.rst`, its results generated by `hipvue/datasheet.py`), block interfaces, the front end, the deskew line, term_cal, the termination bench, the layout, the logic, the model, the design review, crossed corners, notes on design failures, plots |

## The lane bench

`python3 -m hipvue.lane cable` (or `flex`) runs once for each corner, common mode and
mismatch sample under `signoff`. It first measures the blocks at that corner through the
corner's own netlists (`hipvue/blocks.py`, described in `doc/model.rst`): the ac response from
the pads to the summer output at the mode's CTLE code, the tap, offset, threshold and trim
tables, the summer's static transfer and offsets, each slicer's offset from a ramp at the pads
with the clocks running (40 mV either side in 19 UI), the noise at the summer, the deskew's
delay and skew at every sixteenth phase step, and the deserialiser's latency. The offsets come
from the very netlist and seed that the lane then simulates. The run's clock skew comes from a
fixed table: the twelve corner runs sit a twelfth of a UI apart with the channels interleaved,
and a mismatch sample moves by a third of a UI from seed to seed. The model builds the pulse from
the channel's S21 and the measured response and carries the skew as it carries the line's delay.
The real logic then trains on the model in Icarus from reset (termination and slicer
calibration, phase scans, SS-LMS, lock check), never told the skew. The logic's termination
calibration runs once more against term_cal on transistors, as in the termination bench
(`doc/termination.rst`), and gives the trim. The lane deck takes these codes and the trained
phase step, drives the clock at the run's skew, leads the pattern with a cyclic prefix, and
releases rst once the clocks have run three periods. The bench prints `errors`,
`eye_height_mv`, `eye_width_ui`, `energy_pj_bit` (charge from vdd over the 127 compared bits,
clock buffers included) and the model's eye over the same bits (`eye_agreement_pct`), the
trained instant against the model's eye centre (`phase_error_ui`), the taps against zero
forcing there, and the model's eye with the taps forced to zero beside the real one, with the
trained codes, the lock time and its CPU split.

The cable keeps only two UI of its lossless line in the transistor deck. The rest of its 78 ns
of delay only shifts the arrival, which the skew stands for.

## CI run time

`.ci/run` on a clean clone of commit c340135 took 47.2 minutes on 8 cores and 249.8 CPU
minutes (user and system of every process it started), against the 160 planned for a landing,
so the budget stays open in `signoff/pending`. Nothing else ran on the machine, but CI loaded
all 8 cores with its own runs for most of the time, so each single-threaded run shared the
machine with up to seven others. At that speed a machine with 2 cores would need about 125
minutes, more than the 120 at which CI stops. A second run, on commit 14f0c9a (the same
design, with the same figures), took 48.2 minutes and 266.6 CPU minutes on the same machine,
its lane runs 417 to 600 CPU s. The same CI on commit b8d9e0b, on another machine
of 8 cores, also otherwise idle, took 29.8 minutes and 159.1 CPU minutes, and on commit
88ad8cf 30.6 minutes and 169.1 CPU minutes: there each run took about 0.7 times as long as
below (a lane run 254 to 389 CPU s, the flow 16.5 CPU minutes), and a 2-core machine would need
80 to 85 minutes. The times of the c340135 run:

| Bench | Time a run | Runs | In all |
|---|---|---|---|
| lane_cable, lane_flex | 5.9 to 8.5 CPU minutes | 15 | 103 minutes |
| flow | 27.6 CPU minutes (its tools use several threads; 16.9 minutes from first file to last) | 1 | 28 minutes |
| frontend | 13 to 30 s | 81 | 24 minutes |
| slicer | 78 to 105 s | 13 | 19 minutes |
| model | 3.0 to 3.3 CPU minutes | 3 | 10 minutes |
| tap1_loop | 180 to 198 s | 3 | 10 minutes |
| deser | 169 to 179 s | 3 | 9 minutes |
| deskew, deskew_skew, deskew_glitch | 87 to 88 s, 26 to 29 s, 84 to 87 s | 3, 8, 2 | 11 minutes |
| termination, term_cal | 16 to 27 s, 29 to 36 s | 11, 8 | 8 minutes |
| logic | 130 CPU s | 1 | 2 minutes |
| ctle, summer, frontend_load, pad_esd | under 39 s | 33 | 3 minutes |
| the drawn blocks' own benches (summer, frontend_load, slicer_clkq) | under 13 s | 15 | 1 minute |
| the lane's five faults' reruns | 1.2 to 11.1 minutes | 5 | 23 minutes |
| the front end's new fault (patch, layout, wide-line space test) | | 1 | under 10 s |
| tests | 67 s, 594 tests | | |

The lane, model, logic and flow figures are the benches' own printed CPU times; the others are
the wall time from a run's first file to its last, which on a loaded machine stands for its CPU
time because ngspice runs on one thread. A lane run spends 100 to 120 s measuring the blocks at
its corner, 3 to 5 s training, 13 to 19 s calibrating the termination and 233 to 374 s in the
transistor deck. No deck of that run stalled, so none ran again with gear integration
(`doc/failures/lane.rst`). All of the CPU budgets stand in `signoff/pending`.
