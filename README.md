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
ck640_p/n -- DESKEW (phase[6:0]) -- CLK_BUF -- ck0, ck180 -- TSPC /2 on the opposite phase -- demux A; TSPC /2 -- ck160
rst, div_rst -- RST_SYNC (ck0) -- dividers          iref -- BIAS -- nbias, pbias to every tail and DAC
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
commit 4b869d1), which ended SIGNOFF PASS for the lane and for the drawn front end. "Corners"
means tt, ss_hot (1.14 V, 105 C, wcs passives) and ff_cold (1.26 V, -40 C, bcs passives); the
lane rows run at 0.2 and 1.0 V common mode, the mismatch samples at 0.6 V. The cable runs in the
long-channel mode and the flex in the short-channel mode, with the trim that the logic's
calibration found against term_cal on transistors and the codes that the logic trained on the
model at that corner, common mode and seed. The datasheet has every row at every corner, with
the source of each figure, generated from this run by `make datasheet`.

| Row | Limit | Result | Where |
|---|---|---|---|
| lane_cable_tt, lane_cable: errors in 127 bits, 15 dB cable (T) | 0 | 0 | every corner |
| lane_cable_mismatch, after offset trim (T) | 0 | 0 in each of 3 samples | tt, 0.6 V |
| lane_flex: errors in 127 bits, 4 dB flex (T) | 0 | 0 | every corner |
| eye_height at the summer output (T) | at least 40 mV | 201.9 to 214.0 mV | ss_hot |
| eye_width (T) | at least 0.30 UI | 0.89 to 0.92 UI | ss_hot |
| energy, clock buffers included (T) | at most 20 pJ/bit | 10.20 to 10.22 pJ/bit (8.6 to 12.2 over corners) | tt |
| eye_agreement, model against transistors | at most 20% | 0.3 to 8.7% | every corner |
| termination after calibration (T) | 92 to 108 ohm | 99.1 to 101.7 ohm, codes 5 (ff_cold) to 24 (ss_hot) | every corner, -40 and 105 C, 0.2 to 1.0 V |
| termination_mismatch (T) | 92 to 108 ohm | 99.4 to 100.3 ohm | tt, 5 samples |
| return_loss, 10 MHz to 1.28 GHz (T) | at least 15 dB | 16.7 to 21.3 dB | every corner, -40 and 105 C |
| frontend_swing, 100 mVppd at the pads (T) | at least 50 mVppd | 76.5 to 116.3 mVppd | every corner, 0.2, 0.6, 1.0 V, -40 and 105 C |
| frontend_offset, untrimmed (T) | at most 10 mV | largest 6.1 mV of 60 samples | tt, 0.2 and 1.0 V |
| adapt_cable (M) | at most 200 us | 40.5 to 49.4 us | every corner |
| adapt_flex (M) | at most 200 us | 45.3 to 61.2 us | every corner |
| timeout_25db (M) | 1 | 1 | every corner |
| hmargin, stretch (M, estimate) | at least 0.2 UI | 0.69 to 0.72 UI | every corner; RJ 2.5 ps rms, DJ 50 ps pp, noise 0.96 to 1.03 mV rms at the summer |
| logic_bench, logic_cases, logic_reset | 0, at least 5, 0 | 0 failures in 14 cases, 0 unknown outputs | RTL in Icarus, model in the loop |
| flow_violations | 0 | 0 | routed logic, stock OpenROAD flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 1.344, 0.130 ns | slow Liberty, 5% derate, OpenRCX |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.576, 0.093 ns | fast Liberty, 5% derate, OpenRCX |

All 63 rows of the lane's configuration are met, the specification's and the project's own
(among them lock in every lane run, the flex's headroom in the summer at its mode's code, and the
front end's output at 0.4 V and -40 C, 64.3 mVppd at ss). The model at each corner (model bench,
0.6 V common mode, each channel at its mode's CTLE code):

| Corner | CTLE code cable / flex | Worst-case summer output cable / flex | Summer linear range | Main cursor cable / flex | Lock margin 15 dB / 25 dB |
|---|---|---|---|---|---|
| tt | 7 / 2 | 171 / 245 mV | 287 mV | 127 / 189 mV | 0.84 / 0.52 |
| ss_hot | 7 / 2 | 160 / 250 mV | 318 mV | 121 / 185 mV | 0.90 / 0.55 |
| ff_cold | 7 / 2 | 202 / 263 mV | 304 mV | 142 / 212 mV | 0.81 / 0.40 |

The logic locks when the trained margin exceeds K = 172/256 (0.67), near the middle between the
two cables at every corner. The lane draws 10.9 mA at tt (10.2 pJ/bit). The flex, which no
agreement row holds, reads 7.5 to 13.9% off between the model and the transistors. The cable's
main cursor at ss_hot is 121 mV, just over the 120 mV of its budget.

The planted faults, each a patch in `tests/faults/` that `signoff run` applies to a copy, are
all caught in the same run: `frontend_fold_swap.patch` (the PMOS pair's drains swapped at the
fold, in the schematic and the layout alike) by frontend_swing,
`summer_tap1_sign_crossed.patch` (the gates of the two tap 1 sign switches swapped, so tap 1
pins and the lane never locks) by adapt_cable, `logic_tap2_sign.patch` (the sign of tap 2's
LMS product inverted) and `logic_bank_arriving_mode.patch` (a mode switch saves the codes into
the arriving mode's bank) by logic_bench, and `frontend_layout_pair_gates.patch` (the NMOS input
pair's gates crossed in the layout script) by the front end's LVS.

The front end's own configuration, `signoff/frontend.toml`, ends SIGNOFF PASS in the same run:
the kit's DRC deck finds no violation, LVS matches 86 devices and 13 ports, and its row
frontend_load on the extracted block is met. The block is 149 by 183 um
(`doc/frontend_layout.png`, `doc/layout.rst`). Density and antenna rules were not run. The
logic routes in the stock flow to 6651 cells on a 579 by 579 um die (`doc/flow.rst`,
`doc/logic_layout.png`); neither LVS nor the kit's DRC deck was run on it.

Each block's shortest bench was also run outside CI at four crossed corners (ss at -40 C,
ff at 105 C with 1.14 V, and the passives crossed against the transistors), with the front end
extracted and its termination calibrated. All 96 rows are met there; `doc/crossed_corners.rst`
has the table, made by `make crossed`.

`make release` runs both configurations against the release bars. On the clean clone of commit
4b869d1, after its CI run, it ended SIGNOFF PASS for the lane and SIGNOFF PASS for the drawn
front end (exit 0). The release bars judge the rows; the project's own budgets in
`signoff/pending` are not rows, and they stay open.

Plots: the summer-output eyes at every corner over both channels (`doc/eyes_corners.png`, T with
the front end extracted) and the model's bathtubs at every corner (`doc/bathtub_corners.png`, M),
both from the CI run above; the codes during bring-up on the cable at tt
(`doc/training_cable_tt.png`, M) and its bathtub (`doc/bathtub_cable_tt.png`, M), from the model
bench of the same run; the front end's and the logic's layout (`doc/frontend_layout.png`,
`doc/logic_layout.png`); the channels' loss (`doc/channel_loss.png`, model and fitted ladder);
and an eye over the cable at tt, 0.2 V from `make lane` on commit cbcda85 (`doc/eye_cable_tt.png`).

What is not met stands in `signoff/pending`, which CI prints: the project's own budgets for the
summer's range, the CPU time of a lane run, of the flow and of the whole CI, and the summer at
the crossed corners.

## Set-up

On a machine of the `chip` kind (ngspice, xschem, Icarus Verilog, KLayout, Magic, netgen and
the IHP SG13G2 kit under `$PDK_ROOT`):

```
make lane     # the lane over the 15 dB cable at typical, both common modes
make test     # the tests
```

Both install the Python packages of `requirements.txt` first (numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb, pinned to the versions that CI runs). The project needs Python 3.11
and cocotb 2. `make lane` draws the front end (`make layout`), extracts it
and merges its fingers onto the schematic's devices (`make extracted`), then runs the
`lane_cable` bench through `signoff sim` at tt for 0.2 and 1.0 V common mode. The project needs `signoff`, the sign-off command of this
machine, which runs every bench at every corner against the specification's limits
(`signoff run signoff/lane.toml`). Its last line says whether the lane is signed off. Only
SIGNOFF PASS is; SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs `make test`, builds the extracted front end, then
`signoff run` on every configuration in `signoff/` (the lane and the drawn front end), and
prints the pending list. `make lane` writes each common mode's run into its own folder under
`build/lane/`, which `make plots` reads. `make logic`, `make model`, `make flow`,
`make model-plots`, `make model-cases`, `make lane-dfe` and `make crossed` run the other benches
and plots while working.
`make datasheet RUN=build/signoff RUN_NAME="..."` renews the datasheet's results and corner
plots from a finished `signoff run`, and `make release` runs both configurations against the
release bars.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, netlisted into `build/xschem/` by `make netlists` |
| `spice/` | the levels above (`rx_lane.spice`, `deser.spice`), the channel ladders (generated by `make channels`) and the estimated wire loads (`wires/`) |
| `benches/` | block benches as ngspice decks |
| `rtl/` | the logic, one SystemVerilog module a file (`doc/logic.rst`) |
| `hipvue/` | the model (`channel.py`, `model.py`, `link.py`, `statistical.py`), the block measurements (`blocks.py`, the deskew's in `deskew.py`), the benches (`lane.py`, `modelbench.py`, `logicbench.py` with `logic_tb.py`, `termination.py`, the deskew benches in `deskew.py`, the tap 1 loop's reading in `tap1_loop.py`), the measurements (`measure.py`, `prbs.py`, `spice.py`), the merge of the extracted front end (`extracted.py`), the crossed-corner table (`crossed.py`), the flow bench (`flowbench.py`), the datasheet's tables (`datasheet.py`) and the plots |
| `layout/` | the KLayout script that draws the front end (`make layout`, `doc/layout.rst`) |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the logic (`make flow`, `doc/flow.rst`) |
| `signoff/` | the lane's configuration with its copy of the locked limits, the drawn front end's configuration (`frontend.toml`), and the pending list |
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

`.ci/run` on a clean clone (commit 4b869d1) took 31 minutes on 8 cores and 169 CPU minutes
(user and system of every process it started), nearly all of it in `signoff run`. That is 9
minutes over the 160 planned for a landing, and a machine with 2 cores would need about 85
minutes of its 120. The CPU times of that run:

| Bench | CPU | Runs |
|---|---|---|
| lane_cable, lane_flex | 4.1 to 5.8 minutes a run, 7.3 and 7.7 with a retry | 15, two of them retried |
| flow | 18 minutes | 1 |
| model | 1.8 to 2.0 minutes a corner | 3, and 3 more for the fault |
| logic | about 1.5 minutes | 1, and 2 more for the faults |
| termination | 19 to 37 s a run | 11 |
| frontend | about 15 s a run | 21, 60 mismatch samples, and 18 more for the fault |
| tests | 47 s, 407 tests | |

The lane, flow, model and termination figures are the benches' own printed CPU times, taken
beside the rest of the run; the others are from earlier runs of the same benches. A lane deck
that stops on a time step too small is run once more with gear integration
(`doc/failures/lane.rst`); in this run the cable deck at ff_cold, 1.0 V and the flex deck at
ss_hot, 1.0 V did. The flow's detailed routing is the other large item
(`doc/failures/flow.rst`). Both stand in `signoff/pending`.
