# Hipvue

Hipvue is an NRZ receiver slice for LVDS-style display links. It takes 1.28 Gb/s from a pad pair
over a 4 dB panel flex or a 15 dB host cable, with the host's common mode anywhere from 0.2 to
1.0 V, and delivers 8 data and 8 error bits at 160 MHz to the logic, which builds the 16-bit word,
calibrates the slicers and trains the DFE itself. It is built in IHP SG13G2 with the 1.2 V
devices and clocked at half rate (640 MHz).

What sets it apart is the front of the lane. The 100 ohm termination floats, and its trim legs
are switched by transmission gates at the centre of each leg, where the differential signal has
a virtual ground, so the switches see only the common mode. Behind it an NMOS and a PMOS input
pair work in parallel into a folded cascode. The PMOS pair carries a host at 0.2 V and the NMOS
pair a host at 1.0 V, and both are degenerated so that an isolated bit after a long run is not
compressed before the CTLE. A replica steers the tail current between the two pairs, so the
gain stays within a factor of 1.4 from 0.2 to 1.0 V. The CTLE holds its DC gain with a fixed
degeneration resistor and switches only the degeneration capacitance, so its code 0 is flat and
the short flex sees no more gain than it needs. The equalised signal feeds a half-rate DFE in
which tap 1 of each summer is steered straight from the other phase's SR latch, so the critical
tap 1 loop holds one slicer and one summer and nothing else.

At start-up the logic calibrates the termination against a replica at ten times its resistance
(term_cal), which carries the same current as a 1000 ohm resistor on the board, and cancels the
comparator's offset by running the search a second time with the inputs swapped. The front end
is the one block drawn so far (`layout/frontend.py`), and every bench simulates its extracted
netlist.

```
                 trim[4:0]         boost[2:0]      tap1 tap2 ofs0          dtrim0
                    |                  |              |                     |
pad_p/n --+-- FRONTEND ------------- CTLE ----+--- SUMMER0 ---+-- SLICER d0 --+-- DEMUX A -- DEMUX B -- data[7:0]
   PAD_ESD   termination,                     |      ^ tap1 from d1, tap2 from d0   (320 MHz)   (160 MHz)  err[7:0]
             N and P pairs,                   |   +-- SLICER e0 (thr) ----+                                 ck160
             folded cascode                   +--- SUMMER1 ---+-- SLICER d1 --+
                                                     ^ tap1 from d0, tap2 from d1
                                                  +-- SLICER e1 (thr) ----+
ck640_p/n -- CLK_BUF -- ck0, ck180 -- TSPC /2 on the opposite phase -- demux A; TSPC /2 -- ck160
rst -- RST_SYNC (ck0) -- dividers          iref -- BIAS -- nbias, pbias to every tail and DAC
```

## Results

Figures marked T come from transistor-level simulation with the kit's models. The front end is
simulated as extracted from its layout (wiring capacitance and junctions from Magic, fingers
merged onto the schematic's devices, `doc/layout.rst`); every other block is a schematic with
estimated wire loads. Figures marked M come from the model: the channel's S21 and block
measurements made at the same corner, with the real logic trained on it in Icarus. A lane run
sends 12 bits of cyclic prefix and 127 bits of PRBS7 through the channel ladder and compares the
127 at the demux outputs. A run that short proves no low error rate: zero errors in 127 bits is
what the rows ask for, nothing more.

Every figure below is from the `signoff run` of `.ci/run` on a clean clone (2026-12-20, at
commit f73d824). "Corners" means tt, ss_hot (1.14 V, 105 C, wcs passives) and ff_cold (1.26 V,
-40 C, bcs passives); the lane rows run at 0.2 and 1.0 V common mode, the mismatch samples at
0.6 V, the termination rows at -40 and 105 C at each corner. In every lane run the termination
trim is the code that the logic's calibration found against term_cal on transistors, and the
other codes are the ones that the logic trained on the model at that corner, common mode and
seed.

| Row | Limit | Result | Where |
|---|---|---|---|
| lane_cable_tt: errors in 127 bits, 15 dB cable (T) | 0 | 0 | tt, 0.2 and 1.0 V |
| lane_cable: the same at every corner, front end extracted (T) | 0 | 0 | every corner |
| lane_cable_mismatch, after offset trim (T) | 0 | 0 in each of 3 samples | tt, 0.6 V, 3 samples |
| lane_flex: errors in 127 bits, 4 dB flex (T) | 0 | 0 | every corner |
| eye_height at the summer output (T) | at least 40 mV | 200.4 to 214.0 mV | ss_hot |
| eye_width (T) | at least 0.30 UI | 0.89 to 0.92 UI | ss_hot |
| energy, clock buffers included (T) | at most 20 pJ/bit | 10.21 to 10.24 pJ/bit (8.6 to 12.3 over corners) | tt |
| eye_agreement, model against transistors | at most 20% | 0.3 to 8.8% | every corner |
| termination after calibration (T) | 92 to 108 ohm | 99.1 to 101.7 ohm, codes 5 (ff_cold) to 24 (ss_hot) | every corner, -40 and 105 C, 0.2 to 1.0 V in 0.2 V steps |
| termination_mismatch (T) | 92 to 108 ohm | 99.4 to 100.3 ohm | tt, 5 samples |
| return_loss, 10 MHz to 1.28 GHz (T) | at least 15 dB | 16.7 to 21.3 dB | every corner, -40 and 105 C; worst at 1.28 GHz |
| frontend_swing, 100 mVppd at the pads (T) | at least 50 mVppd | 76.5 to 116.3 mVppd | every corner, 0.2, 0.6, 1.0 V, -40 and 105 C |
| frontend_offset, untrimmed (T) | at most 10 mV | largest 6.1 mV of 60 samples | tt, 0.2 and 1.0 V |
| adapt_cable (M) | at most 200 us | 34.6 to 46.5 us | every corner |
| adapt_flex (M) | at most 200 us | 49.7 to 70.4 us | every corner |
| timeout_25db (M) | 1 | 1 | every corner |
| hmargin, stretch (M, estimate) | at least 0.2 UI | 0.69 to 0.72 UI | every corner; RJ 2.5 ps rms, DJ 50 ps pp, noise 0.96 to 1.03 mV rms at the summer |
| logic_bench, logic_cases, logic_reset | 0, at least 5, 0 | 0 failures in 10 cases, 0 unknown outputs | RTL in Icarus, model in the loop |
| flow rows | | not built yet | |

The model at each corner (model bench, 0.6 V common mode):

| Corner | CTLE code cable / flex | Worst-case summer output cable / flex | Summer linear range | Main cursor cable / flex | thr code cable / flex | Lock margin 15 dB / 25 dB |
|---|---|---|---|---|---|---|
| tt | 7 / 3 | 171 / 285 mV | 287 mV | 127 / 210 mV | 37 / 60 | 0.82 / 0.52 |
| ss_hot | 7 / 3 | 160 / 288 mV | 318 mV | 121 / 205 mV | 37 / 64 | 0.89 / 0.54 |
| ff_cold | 7 / 2 | 202 / 263 mV | 304 mV | 142 / 212 mV | 39 / 58 | 0.82 / 0.40 |

The logic locks when the trained margin exceeds K = 200/256 (0.78), which sits between the two
channels at every corner. The lane draws 10.9 mA at tt (10.2 pJ/bit). The flex, which no
agreement row holds, reads 5.8 to 18.2% off between the model and the transistors
(`doc/failures/lane.rst`). The worst-case summer output is the sum of every cursor's magnitude
before the taps, which the summer's main pair must carry within its linear range. With the
shorter input pairs of the load work the cable's main cursor at ss_hot is 121 mV, just over the
120 mV of its budget, and the flex now takes CTLE code 2 or 3.

Rows of the project's own, from the reviews and the budgets (T, every corner unless stated):

| Row | Limit | Result |
|---|---|---|
| frontend_pad_swing: the swing the frontend bench applies | 95 to 105 mVppd | 99.2 to 99.7 |
| frontend_linearity: incremental gain at 180 mV over small-signal gain | at least 0.25 | 0.62 to 0.89 |
| frontend_pmos_tail_margin, frontend_pmos_pair_margin, frontend_fold_sink_margin, ctle_tail_margin: Vds over Vdsat | at least 0 mV | 93, 29, 49 and 53 mV at their worst |
| ctle_output_cm, ctle_tail_ratio | 0.80 to 0.95 V, within 5% | 0.826 to 0.924 V, -1.6 to -0.3% |
| ctle_flat, ctle_peaking: gain at 640 MHz over DC, boost 0 and 7 | at most 1.5 dB, at least 9 dB | 0.46 to 0.86 dB, 9.50 to 9.78 dB |
| pad_esd_cap: pad, ESD and wires, one side at 1.28 GHz | 200 to 215 fF | 201 to 208 fF |
| summer_linear_cm80, summer_linear_cm95 | at least 220 mV | 317 and 228 mV at ss_hot |
| summer_output_cm80, summer_output_cm95 | 0.80 to 0.95 V | 0.812 to 0.895 V |
| summer_squelch_leak_cm80, summer_squelch_leak_cm95 | at most 0.5% | 0.12% at worst |
| summer_offset_range | at least 40 mV | 40.7 mV at ss_hot |
| summer_tap1_settle: full-scale tap 1 step to 90% | at most 350 ps | 253 to 280 ps |
| slicer_clock_to_q, 10 mV input | at most 250 ps | 93 to 189 ps |
| slicer_offset_sigma (data less error slicer, 10 samples at tt) | at most 16 mV | 11.8 mV |
| slicer_dtrim_cover, slicer_dtrim_range, slicer_thr_range | at least 0, 64, 317 mV | 45 mV, 68 mV, 320 mV at their worst |
| deser_order, deser_setup, deser_hold | 0 bits, at least 300 ps | 0, 684 ps, 549 ps at their worst |
| frontend_load: the front end alone on one pad at 1.28 GHz, at its calibrated code and the code below | at most 550 fF | 216 to 489 fF |
| termination_pad_node: one pad node at the calibrated code, pad to CTLE input | at most 750 fF | 424 to 667 fF |
| term_cal_drop, term_cal_off_current: replica drop, current with cal_en low | at least 300 mV, at most 1 uA | 391 to 402 mV, 14 nA at most |
| term_cal_residual: comparator offset after the swap (5 samples) | at most 0.5% | 0.15% at most |
| term_cal_tracking, term_cal_sequence: replica against ten times the termination, wrong decisions at the logic's timing | within 1%, 0 | -0.12 to 0.03%, 0 |

The planted faults, each a patch in `tests/faults/` that `signoff run` applies to a copy, are
all caught in the same run: `frontend_fold_swap.patch` (the PMOS pair's drains swapped at the
fold, in the schematic and the layout alike) by frontend_swing,
`summer_tap1_sign_crossed.patch` (the gates of the two tap 1 sign switches swapped, so tap 1
pins and the lane never locks) by adapt_cable, `logic_tap2_sign.patch` (the sign of tap 2's
LMS product inverted) by logic_bench, and `frontend_layout_pair_gates.patch` (the NMOS input
pair's gates crossed in the layout script) by the front end's LVS.

The front end's own configuration, `signoff/frontend.toml`, ends SIGNOFF PASS in the same run:
the kit's DRC deck finds no violation, LVS matches 86 devices and 13 ports, the extraction holds
1708 fF of wiring capacitance, and its row frontend_load on the extracted block reads 221 to
489 fF against 550 fF at 0.2, 0.6 and 1.0 V. The block is 149 by 183 um
(`doc/frontend_layout.png`, `doc/layout.rst`). Density and antenna rules were not run.

Each block's shortest bench was also run outside CI at four crossed corners (ss at -40 C,
ff at 105 C with 1.14 V, and the passives crossed against the transistors), with the front end
extracted and its termination calibrated. All 96 rows are met there; `doc/crossed_corners.rst`
has the table, made by `make crossed`, and the causes of what the first run missed. One
lane_cable run at ss, -40 C and 0.4 V, where the front end's gain dips, had 0 errors and a 178 mV
eye (outside CI, `signoff/pending`).

Plots: the eye at the summer outputs over the cable at tt, 0.2 V (`doc/eye_cable_tt.png`, T
with the front end extracted, from `make lane` on the tree of commit cbcda85), the front end's
layout (`doc/frontend_layout.png`), the channels' loss (`doc/channel_loss.png`, model and
fitted ladder), the codes during bring-up on the cable at tt (`doc/training_cable_tt.png`, M)
and the bathtub of the statistical eye (`doc/bathtub_cable_tt.png`, M), both from
`make model-plots` on commit f73d824.

The full list of what is not met or not built yet is `signoff/pending`, which CI prints.

## Set-up

On a machine of the `chip` kind (ngspice, xschem, Icarus Verilog, KLayout, Magic, netgen and
the IHP SG13G2 kit under `$PDK_ROOT`):

```
make lane     # the lane over the 15 dB cable at typical, both common modes
make test     # the tests
```

Both install the Python packages of `requirements.txt` first (numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb). `make lane` draws the front end (`make layout`), extracts it
and merges its fingers onto the schematic's devices (`make extracted`), then runs the
`lane_cable` bench through `signoff sim` at tt for 0.2 and 1.0 V common mode. The project needs `signoff`, the sign-off command of this
machine, which runs every bench at every corner against the specification's limits
(`signoff run signoff/lane.toml`). Its last line says whether the lane is signed off. Only
SIGNOFF PASS is; SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs `make test`, builds the extracted front end, then
`signoff run` on every configuration in `signoff/` (the lane and the drawn front end), and
prints the pending list. `make logic`, `make model`, `make model-plots`,
`make model-cases` and `make crossed` run the other benches and plots while working.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, netlisted into `build/xschem/` by `make netlists` |
| `spice/` | the levels above (`rx_lane.spice`, `deser.spice`), the channel ladders (generated by `make channels`) and the estimated wire loads (`wires/`) |
| `benches/` | block benches as ngspice decks |
| `rtl/` | the logic, one SystemVerilog module a file (`doc/logic.rst`) |
| `hipvue/` | the model (`channel.py`, `model.py`, `link.py`, `statistical.py`), the block measurements (`blocks.py`), the benches (`lane.py`, `modelbench.py`, `logicbench.py` with `logic_tb.py`, `termination.py`), the measurements (`measure.py`, `prbs.py`, `spice.py`), the merge of the extracted front end (`extracted.py`), the crossed-corner table (`crossed.py`) and the plots |
| `layout/` | the KLayout script that draws the front end (`make layout`, `doc/layout.rst`) |
| `signoff/` | the lane's configuration with its copy of the locked limits, the drawn front end's configuration (`frontend.toml`), and the pending list |
| `corners/` | the crossed-corner configuration, run outside CI |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `doc/` | block interfaces, the front end, term_cal, the termination bench, the layout, the logic, the model, the design review, crossed corners, notes on design failures, plots |

## The lane bench

`python3 -m hipvue.lane cable` (or `flex`) runs once for each corner, common mode and
mismatch sample under `signoff`. It first measures the blocks at that corner through the
corner's own netlists (`hipvue/blocks.py`, described in `doc/model.rst`): the ac response from
the pads to the summer output for each CTLE code, the tap, offset, threshold and trim tables,
the summer's static transfer and offsets, each slicer's offset from a ramp at the pads with
the clocks running (40 mV either side in 19 UI), and the noise at the summer. The offsets come from the very netlist and
seed that the lane then simulates. The model builds the pulse from the channel's S21 and the
measured response, picks the CTLE code, and the real logic then trains on the model in Icarus
from reset (termination and slicer calibration, SS-LMS, lock check). The logic's termination
calibration then runs once more against term_cal on transistors, as in the termination bench
(`doc/termination.rst`), and gives the trim. The lane deck takes these codes, places the sampling edge at the model's eye centre after the measured clock
delay, leads the pattern with a cyclic prefix, and releases rst once the clocks have run three
periods. The bench prints `errors`, `eye_height_mv`, `eye_width_ui`, `energy_pj_bit` (charge
from vdd over the 127 compared bits, clock buffers included) and the model's eye over the same
bits (`eye_agreement_pct`), with the trained codes, the lock time and its CPU split.

The cable keeps only two UI of its lossless line in the transistor deck. The rest of its 78 ns
of delay only shifts the arrival, and the bench places the sampling edge anyway.

## CI run time

`.ci/run` on a clean clone (commit f73d824) took 23 minutes on 8 cores and 141 CPU minutes, nearly
all of it in `signoff run`. The CPU times of that run:

| Bench | CPU | Runs |
|---|---|---|
| lane_cable, lane_flex | 4.5 to 5.5 minutes a run (blocks 0.8 to 1.3, termination calibration 0.3, deck 2.9 to 4.1), 7.4 and 8.0 with a retry | 15, two of them retried |
| termination | 18 to 39 s a run | 11 |
| term_cal | about 30 s a corner, and its 5 mismatch samples | 3 and 5 |
| model | 1.3 to 1.4 minutes a corner | 3, and 3 more for the fault |
| logic | about 1 minute | 1, and 1 more for the fault |
| frontend | about 15 s a run | 18, 60 mismatch samples, and 18 more for the fault |
| frontend_load | 2 to 8 s a run | 18, and 9 in `signoff/frontend.toml` |
| front end DRC, LVS, extraction and its fault | about 1 minute | 1 |
| deser | about 2.1 minutes a corner | 3 |
| summer, slicer, ctle, pad_esd | under 40 s a corner; the slicer's 10 mismatch samples about 3 minutes | 3 each |
| tests | 45 s, 352 tests | |

The lane and termination figures are the benches' own printed CPU times, taken with eight runs
at once. A lane deck that stops on a time step too small is run once more with gear integration
(`doc/failures/lane.rst`); in this run the flex decks at ff_cold, 0.2 V and ss_hot, 1.0 V did,
and the lane runs stay near the plan's 5 CPU minutes (`signoff/pending`, budget_lane_cpu). A
machine with 2 cores needs roughly four times the wall time.
