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

Figures marked T come from transistor-level simulation of the schematic (no block is drawn
yet) with the kit's models, junction areas and estimated wire loads. Figures marked M come from
the model: the channel's S21 and block measurements made at the same corner, with the real
logic trained on it in Icarus. A lane run sends 12 bits of cyclic prefix and 127 bits of PRBS7
through the channel ladder and compares the 127 at the demux outputs. A run that short proves
no low error rate: zero errors in 127 bits is what the rows ask for, nothing more.

Every figure below is from the `signoff run signoff/lane.toml` of `.ci/run` on a clean clone
(2026-12-20, at commit 480d68f; the commits after it change only documents). "Corners" means tt, ss_hot (1.14 V, 105 C,
wcs passives) and ff_cold (1.26 V, -40 C, bcs passives); the lane rows run at 0.2 and 1.0 V
common mode, the mismatch samples at 0.6 V. In every lane run the codes are the ones that the
logic trained on the model at that corner, common mode and seed.

| Row | Limit | Result | Where |
|---|---|---|---|
| lane_cable_tt: errors in 127 bits, 15 dB cable (T) | 0 | 0 | tt, 0.2 and 1.0 V |
| lane_cable: the same at every corner (T) | 0 | 0 | every corner; the row also asks for the extracted front end, which is not drawn yet |
| lane_cable_mismatch, after offset trim (T) | 0 | 0 in each of 3 samples | tt, 0.6 V, 3 samples |
| lane_flex: errors in 127 bits, 4 dB flex (T) | 0 | 0 | every corner |
| eye_height at the summer output (T) | at least 40 mV | 251.5 to 257.5 mV | ss_hot |
| eye_width (T) | at least 0.30 UI | 0.87 to 0.89 UI | ss_hot |
| energy, clock buffers included (T) | at most 20 pJ/bit | 10.19 to 10.24 pJ/bit | tt (8.6 to 12.3 over corners) |
| eye_agreement, model against transistors | at most 20% | 2.6 to 11.5% | every corner |
| frontend_swing, 100 mVppd at the pads (T) | at least 50 mVppd | 87 to 139 mVppd | every corner, 0.2, 0.6, 1.0 V, -40 and 105 C |
| frontend_offset, untrimmed (T) | at most 10 mV | largest 5.5 mV of 60 samples | tt, 0.2 and 1.0 V |
| adapt_cable (M) | at most 200 us | 52.6 to 60.9 us | every corner |
| adapt_flex (M) | at most 200 us | 49.1 to 62.3 us | every corner |
| timeout_25db (M) | 1 | 1 | every corner |
| hmargin, stretch (M, estimate) | at least 0.2 UI | 0.70 to 0.72 UI | every corner; RJ 2.5 ps rms, DJ 50 ps pp, noise 0.97 to 1.04 mV rms at the summer |
| logic_bench, logic_cases, logic_reset | 0, at least 5, 0 | 0 failures in 10 cases, 0 unknown outputs | RTL in Icarus, model in the loop |
| termination, termination_mismatch, return_loss | | not built yet | |
| flow rows | | not built yet | |

The model at each corner (model bench, 0.6 V common mode):

| Corner | CTLE code cable / flex | Worst-case summer output cable / flex | Summer linear range | Main cursor cable / flex | thr code cable / flex | Lock margin 15 dB / 25 dB |
|---|---|---|---|---|---|---|
| tt | 7 / 0 | 238 / 227 mV | 287 mV | 168 / 199 mV | 48 / 57 | 0.87 / 0.60 |
| ss_hot | 7 / 1 | 226 / 287 mV | 318 mV | 161 / 221 mV | 50 / 67 | 0.89 / 0.66 |
| ff_cold | 7 / 0 | 271 / 256 mV | 304 mV | 187 / 229 mV | 51 / 63 | 0.82 / 0.48 |

The logic locks when the trained margin exceeds K = 200/256 (0.78), which sits between the two
channels at every corner. The lane draws 9.6 to 12.5 mA in all (10.8 to 10.9 mA at tt), and the
flex, which no agreement row holds, reads 12 to 32% higher in the model than on the transistors
(`doc/failures/lane.rst`). The worst-case summer output is the sum of every cursor's magnitude
before the taps, which the summer's main pair must carry within its linear range.

Rows of the project's own, from the reviews and the budgets (T, every corner unless stated):

| Row | Limit | Result |
|---|---|---|
| frontend_pad_swing: the swing the frontend bench applies | 95 to 105 mVppd | 99.5 to 100.0 |
| frontend_linearity: incremental gain at 180 mV over small-signal gain | at least 0.25 | 0.42 to 0.84 |
| frontend_pmos_tail_margin, frontend_pmos_pair_margin, frontend_fold_sink_margin, ctle_tail_margin: Vds over Vdsat | at least 0 mV | 93, 39, 25 and 52 mV at their worst |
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

The planted faults, each a patch in `tests/faults/` that `signoff run` applies to a copy, are
all caught in the same run: `frontend_fold_swap.patch` (the PMOS pair's drains swapped at the
fold) by frontend_swing, `summer_tap1_sign_crossed.patch` (the gates of the two tap 1 sign
switches swapped, so tap 1 pins and the lane never locks) by adapt_cable, and
`logic_tap2_sign.patch` (the sign of tap 2's LMS product inverted) by logic_bench.

Each block's shortest bench was also run outside CI at four crossed corners (ss at -40 C,
ff at 105 C with 1.14 V, and the passives crossed against the transistors). All 80 rows are
met there; `doc/crossed_corners.rst` has the table, made by `make crossed`, and the causes of
what the first run missed.

Plots: the eye at the summer outputs over the cable at tt, 0.2 V (`doc/eye_cable_tt.png`, T),
the channels' loss (`doc/channel_loss.png`, model and fitted ladder), the codes during
bring-up on the cable at tt (`doc/training_cable_tt.png`, M) and the bathtub of the
statistical eye (`doc/bathtub_cable_tt.png`, M).

The full list of what is not met or not built yet is `signoff/pending`, which CI prints.

## Set-up

On a machine of the `chip` kind (ngspice, xschem, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`):

```
make lane     # the lane over the 15 dB cable at typical, both common modes
make test     # the tests
```

Both install the Python packages of `requirements.txt` first (numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb). `make lane` runs the `lane_cable` bench through `signoff sim`
at tt for 0.2 and 1.0 V common mode. The project needs `signoff`, the sign-off command of this
machine, which runs every bench at every corner against the specification's limits
(`signoff run signoff/lane.toml`). Its last line says whether the lane is signed off. Only
SIGNOFF PASS is; SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs `make test`, then `signoff run` on every configuration
in `signoff/`, and prints the pending list. `make logic`, `make model`, `make model-plots`,
`make model-cases` and `make crossed` run the other benches and plots while working.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, netlisted into `build/xschem/` by `make netlists` |
| `spice/` | the levels above (`rx_lane.spice`, `deser.spice`), the channel ladders (generated by `make channels`) and the estimated wire loads (`wires/`) |
| `benches/` | block benches as ngspice decks |
| `rtl/` | the logic, one SystemVerilog module a file (`doc/logic.rst`) |
| `hipvue/` | the model (`channel.py`, `model.py`, `link.py`, `statistical.py`), the block measurements (`blocks.py`), the benches (`lane.py`, `modelbench.py`, `logicbench.py` with `logic_tb.py`), the measurements (`measure.py`, `prbs.py`, `spice.py`), the crossed-corner table (`crossed.py`) and the plots |
| `signoff/` | the configuration, its copy of the locked limits, and the pending list |
| `corners/` | the crossed-corner configuration, run outside CI |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `doc/` | block interfaces, the logic, the model, the design review, crossed corners, notes on design failures, plots |

## The lane bench

`python3 -m hipvue.lane cable` (or `flex`) runs once for each corner, common mode and
mismatch sample under `signoff`. It first measures the blocks at that corner through the
corner's own netlists (`hipvue/blocks.py`, described in `doc/model.rst`): the ac response from
the pads to the summer output for each CTLE code, the tap, offset, threshold and trim tables,
the summer's static transfer and offsets, each slicer's offset from a slow ramp at the pads with
the clocks running, and the noise at the summer. The offsets come from the very netlist and
seed that the lane then simulates. The model builds the pulse from the channel's S21 and the
measured response, picks the CTLE code, and the real logic then trains on the model in Icarus
from reset (termination and slicer calibration, SS-LMS, lock check). The lane deck takes the
trained codes (trim stays at its default 16 until the termination is calibrated on
transistors), places the sampling edge at the model's eye centre after the measured clock
delay, leads the pattern with a cyclic prefix, and releases rst once the clocks have run three
periods. The bench prints `errors`, `eye_height_mv`, `eye_width_ui`, `energy_pj_bit` (charge
from vdd over the 127 compared bits, clock buffers included) and the model's eye over the same
bits (`eye_agreement_pct`), with the trained codes, the lock time and its CPU split.

The cable keeps only two UI of its lossless line in the transistor deck. The rest of its 78 ns
of delay only shifts the arrival, and the bench places the sampling edge anyway.

## CI run time

`.ci/run` on a clean clone took 25 minutes on 8 cores and 163 CPU minutes, three over the 160
that a 2-core machine can afford, nearly all of it in `signoff run`. The CPU times of that run:

| Bench | CPU | Runs |
|---|---|---|
| lane_cable, lane_flex | 5.6 to 6.9 minutes a run without a retry, 7.5 to 10.0 with one (blocks about 2, training 0.1, clock delay 0.2, deck 4 to 5.4) | 15, three of them retried |
| model | 2.5 to 2.7 minutes a corner | 3, and 3 more for the fault |
| logic | 1.0 minute | 1, and 1 more for the fault |
| frontend | about 15 s a run | 18, 60 mismatch samples, and 18 more for the fault |
| deser | about 2.1 minutes a corner | 3 |
| summer, slicer, ctle, pad_esd | 35, 20, 20 and under 1 s a corner; the slicer's 10 mismatch samples about 3 minutes | 3 each |
| tests | 26 s | |

The lane and model figures are the benches' own printed CPU times; the block benches' are from
their design runs on the same netlists. The lane runs carry two thirds of the total and stay above
the plan's 5 CPU minutes (`signoff/pending`, budget_lane_cpu). A lane deck that stalls on the
ESD diode model (time step too small) is run once more at the default trtol, which cost three
runs 1 to 3 CPU minutes each in this run. A machine with 2 cores needs roughly four times the
wall time.
