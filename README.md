# Hipvue

Hipvue is an NRZ receiver slice for LVDS-style display links. It takes 1.28 Gb/s from a pad pair
over a 4 dB panel flex or a 15 dB host cable, with the host's common mode anywhere from 0.2 to
1.0 V, and delivers 8 data and 8 error bits at 160 MHz to the logic, which builds the 16-bit word.
It is built in IHP SG13G2 with the 1.2 V devices and clocked at half rate (640 MHz).

What sets it apart is the front of the lane. The 100 ohm termination floats, and its trim legs
are switched by transmission gates at the centre of each leg, where the differential signal has
a virtual ground, so the switches see only the common mode. Behind it an NMOS and a PMOS input
pair work in parallel into a folded cascode. The PMOS pair carries a host at 0.2 V and the NMOS
pair a host at 1.0 V, and both are degenerated so that an isolated bit after a long run is not
compressed before the CTLE. The equalised signal feeds a half-rate DFE in which tap 1 of each
summer is steered straight from the other phase's SR latch, so the critical tap 1 loop holds
one slicer and one summer and nothing else.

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

All figures come from transistor-level simulation of the schematic (no block is drawn yet) with
the kit's models, junction areas and estimated wire loads. A lane run sends 150 bits of PRBS7
through the channel ladder and compares 127 of them at the demux outputs. A run that short
proves no low error rate: zero errors in 127 bits is what the rows ask for, nothing more.

Every figure below is from one `signoff run signoff/lane.toml` on the schematic (run on
2026-12-20 at the commit that carries this table). "Corners" means tt, ss_hot (1.14 V, 105 C,
wcs passives) and ff_cold (1.26 V, -40 C, bcs passives); the lane rows run at 0.2 and 1.0 V
common mode.

| Row | Limit | Result (schematic) | Where |
|---|---|---|---|
| lane_cable_tt: errors in 127 bits, 15 dB cable | 0 | 0 | tt, 0.2 and 1.0 V |
| lane_cable: the same at every corner | 0 | 0 | every corner; the row also asks for the extracted front end, which is not drawn yet |
| lane_cable_mismatch | 0 | 0 in 3 samples, offsets at zero (no trim logic yet) | tt, 0.6 V |
| lane_flex: errors in 127 bits, 4 dB flex | 0 | 0 | every corner |
| eye_height at the summer output | at least 40 mV | 256 to 352 mV | ss_hot |
| eye_width | at least 0.30 UI | 0.80 to 0.83 UI | ss_hot |
| energy, clock buffers included | at most 20 pJ/bit | 7.9 to 8.8 pJ/bit | tt (6.6 to 10.5 over corners) |
| eye_agreement, model against transistors | at most 20% | 0.05 to 15.8% | every corner |
| frontend_swing, 100 mVppd at the pad | at least 50 mVppd | 253 to 615 mV | every corner, 0.2, 0.6, 1.0 V, -40 and 105 C |
| frontend_offset, untrimmed | at most 10 mV | largest 4.7 mV of 60 samples | tt, 0.2 and 1.0 V |
| termination, return_loss | | not built yet | |
| adapt_cable, adapt_flex, timeout_25db, hmargin | | not built yet (model training) | |
| logic and flow rows | | not built yet | |

Rows of the project's own, from the reviews of the plan and the tap 1 loop budget:

| Row | Limit | Result (schematic) |
|---|---|---|
| frontend_linearity: incremental gain at 180 mV over small-signal gain | at least 0.25 | 0.32 to 0.91 |
| deser_order: bits out of order over reset release times | 0 | 0 at every corner |
| deser_setup, deser_hold at the first demux | at least 300 ps | 662 ps, 577 ps worst |
| summer_tap1_settle, full-scale tap 1 step to 90% | at most 350 ps | 240 ps worst (ss_hot) |
| slicer_clock_to_q, 10 mV input | at most 250 ps | 222 ps worst (ss_hot) |

The lane at tt draws 8.4 to 9.4 mA in all (supply_ma of the same run). The planted fault `tests/faults/frontend_fold_swap.patch`
(the PMOS pair's drains swapped at the fold) is caught by frontend_swing (-471 mV at ss_hot,
-40 C, 0.2 V). The eye at the summer outputs of the first lane is `doc/eye_cable_tt.png`, and the
channels' loss is `doc/channel_loss.png` (model and fitted ladder).

The full list of what is not met or not built yet is `signoff/pending`, which CI prints.

## Set-up

On a machine of the `chip` kind (ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`):

```
python3 -m pip install -r requirements.txt
make lane     # the lane over the 15 dB cable at typical, both common modes
make test     # the tests
```

`make lane` runs the `lane_cable` bench through `signoff sim` at tt for 0.2 and 1.0 V common
mode. The project needs `signoff`, the sign-off command of this machine, which runs every bench
at every corner against the specification's limits (`signoff run signoff/lane.toml`). Its last
line says whether the lane is signed off. Only SIGNOFF PASS is; SIGNOFF OPEN means that every
failure stands in `signoff/pending`. CI (`.ci/run`) installs the Python packages, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints the pending
list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, netlisted into `build/xschem/` by `make netlists` |
| `spice/` | the levels above (`rx_lane.spice`, `deser.spice`), the channel ladders (generated by `make channels`) and the estimated wire loads (`wires/`) |
| `benches/` | block benches as ngspice decks |
| `hipvue/` | the model (`channel.py`, `model.py`), the lane bench (`lane.py`), the measurements (`measure.py`, `prbs.py`, `spice.py`) and the plots |
| `signoff/` | the configuration, its copy of the locked limits, and the pending list |
| `tests/` | pytest; `tests/faults/` holds the planted faults |
| `doc/` | block interfaces, the design review, notes on design failures, plots |

## The lane bench

`python3 -m hipvue.lane cable` (or `flex`) runs once for each corner and condition under
`signoff`. It measures the blocks at that corner first: the ac response from the pad to the
summer output for each boost code, the tap weights of a summer, the pulse through the channel
ladder at the chosen boost (from a long run of zeros, so any compression shows) and the clock
delay, and the summer's linear range on a dc sweep. The model then picks the boost with the
widest worst-case eye on the model channel among the codes that keep the summer's worst-case
output inside its linear range (or, where none does, the code with the smallest excursion),
sets tap 1 and tap 2 by zero forcing on the measured pulse, and places the sampling edge at the
eye centre. The termination stays at its default code and the offsets at zero. Then the whole lane
runs with those codes, and the bench prints `errors`, `eye_height_mv`, `eye_width_ui` and
`energy_pj_bit` (charge from vdd over the 127 bits of the eye window, clock buffers included)
with the model's eye over the same bits (`eye_agreement_pct`).

The cable keeps only two UI of its lossless line in the transistor deck. The rest of its 78 ns
of delay only shifts the arrival, and the bench places the sampling edge anyway.

## CI run time

`.ci/run` on a clean clone took 22 minutes on 8 cores (132 CPU minutes), nearly all of it in
`signoff run`. The 15 lane runs take 6 to 9 CPU minutes each, above the plan's 5, because the
deserialiser's latches slow every time step; the deser bench takes about 14 minutes a corner;
each frontend run about 12 CPU seconds. The tests take under a minute. A machine with 2 cores
will need roughly four times as long.
