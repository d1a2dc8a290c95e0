# Hipvue receiver lane

CELLS := pad_esd frontend ctle dfe_summer slicer thr_dac dtrim_dac \
         clk_buf tspc_div2 rst_sync demux2 bias term_cal deskew
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists channels lane lane-flex plots test signoff release datasheet clean

all: netlists

netlists: $(NETLISTS)

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# xschem needs its user folder, and concurrent starts need the in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

channels:
	$(PYTHON) -m hipvue.channel --write spice

# each common mode in its own folder, which a run empties first; make plots reads them
LANE_OUT := build/lane

lane: deps netlists extracted
	signoff sim signoff/lane.toml lane_cable --corner tt --samples 0 --at vcm=0.2 --out $(LANE_OUT)/cable_vcm_0.2
	signoff sim signoff/lane.toml lane_cable --corner tt --samples 0 --at vcm=1.0 --out $(LANE_OUT)/cable_vcm_1.0

lane-flex: deps netlists extracted
	signoff sim signoff/lane.toml lane_flex --corner tt --samples 0 --at vcm=0.2 --out $(LANE_OUT)/flex_vcm_0.2
	signoff sim signoff/lane.toml lane_flex --corner tt --samples 0 --at vcm=1.0 --out $(LANE_OUT)/flex_vcm_1.0

# The cable with CTLE code 2 written for the long-channel mode, where h1 and h2 are large, then
# the same run with both taps forced to zero in the transistor lane; the comparison goes to
# doc/model.rst. A run that misses a row still leaves its figures, so both go on to it.
LANE_DFE := build/lane/dfe

.PHONY: lane-dfe
lane-dfe: deps netlists extracted
	-signoff sim signoff/lane.toml lane_cable_dfe --corner tt --samples 0 --at vcm=0.2 -j 1 --out $(LANE_DFE)/trained
	-signoff sim signoff/lane.toml lane_cable_dfe_taps_zero --corner tt --samples 0 --at vcm=0.2 -j 1 --out $(LANE_DFE)/taps_zero
	$(PYTHON) -m hipvue.lane --compare $(LANE_DFE)/trained/spec/lane_cable_dfe/tt_vcm_0.2 \
	  $(LANE_DFE)/taps_zero/spec/lane_cable_dfe_taps_zero/tt_vcm_0.2 | tee $(LANE_DFE)/comparison.rst

.PHONY: logic
logic:
	signoff sim signoff/lane.toml logic --corner tt

# the logic through the stock OpenROAD flow (build/flow), and the picture of that run
.PHONY: flow flow-png
flow:
	signoff sim signoff/lane.toml flow --corner tt

flow-png:
	klayout -b -r flow/layout_png.py -rd gds=build/flow/results/ihp-sg13g2/rx_logic/base/6_final.gds \
	  -rd png=doc/logic_layout.png

# the model bench at tt, then its training trace and bathtub, and the logic bench's cases
MODEL_TT := build/signoff/lane.sim.model/spec/model/tt

.PHONY: model model-plots model-cases
model: netlists extracted
	signoff sim signoff/lane.toml model --corner tt

# signoff exits 1 on a missed row; the plots and cases are drawn all the same, and fail
# only where the run left no results
model-plots: netlists extracted
	-signoff sim signoff/lane.toml model --corner tt
	$(PYTHON) -m hipvue.plots $(MODEL_TT) doc/training_cable_tt.png --kind training \
	  --title "Codes during bring-up, 15 dB cable, tt, 0.6 V common mode. Model, from make model-plots (model bench at tt)"
	$(PYTHON) -m hipvue.plots $(MODEL_TT) doc/bathtub_cable_tt.png --kind bathtub \
	  --title "Bathtub of the statistical eye, 15 dB cable, tt, 0.6 V common mode. Model, from make model-plots (model bench at tt)"
	$(PYTHON) -m hipvue.plots $(MODEL_TT) doc/phase_scan_tt.png --kind scan \
	  --title "Horizontal eye scan of the last phase scan in bring-up, 15 dB cable, tt, 0.6 V common mode, the logic on the model. Model, from make model-plots (model bench at tt)"

model-cases: netlists extracted
	-signoff sim signoff/lane.toml model --corner tt
	$(PYTHON) -m hipvue.modelbench --write-cases $(MODEL_TT)

# after `make lane`
plots:
	$(PYTHON) -m hipvue.plots $(LANE_OUT)/cable_vcm_0.2/spec/lane_cable/tt_vcm_0.2 doc/eye_cable_tt.png \
	  --title "Summer outputs, 15 dB cable, tt, 0.2 V common mode, clock at the run's fixed skew, phase and codes trained by the logic on the model, trim from its calibration on term_cal. Transistors with the front end and summer extracted and the slicer's schematic, from make lane (lane_cable at tt, vcm=0.2)"
	$(PYTHON) -m hipvue.channel --plot

test: deps netlists
	$(PYTHON) -m pytest -q tests

CONFIGS := lane frontend dfe_summer slicer

signoff: netlists extracted
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=$$?; done; exit $$status

# the release bars: nothing may stand open, so every configuration runs and any verdict fails it
release: deps netlists extracted
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml --release || status=$$?; done; exit $$status

# The datasheet's results tables and corner plots from a finished signoff run. RUN_NAME names
# what made the run, for example RUN_NAME="clean-clone CI run of commit abc1234".
RUN ?= build/signoff

datasheet:
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to what made $(RUN)"; exit 1; }
	$(PYTHON) -m hipvue.datasheet $(RUN) --run "$(RUN_NAME)" -o doc/datasheet_results.rst
	$(PYTHON) -m hipvue.plots $(RUN) doc/eyes_corners.png --kind eyes \
	  --title "Summer outputs at each corner over the 15 dB cable and the 4 dB flex, 127 compared bits of PRBS7, codes trained by the logic on the model. Transistors with the front end and summer extracted and the slicer's schematic, from the signoff run of the $(RUN_NAME)"
	$(PYTHON) -m hipvue.plots $(RUN) doc/bathtub_corners.png --kind bathtubs \
	  --title "Bathtub of the statistical eye at each corner, 15 dB cable, 0.6 V common mode. Model, from the model bench in the signoff run of the $(RUN_NAME)"

clean:
	rm -rf build

# Crossed corners, outside CI: each block's shortest bench where the specification's ranges
# cross. The deser bench is the longest, so it gets its own signoff calls and starts first.
# Each signoff call takes one core and make runs two of them, which keeps this target at two
# ngspice runs. A crossing that misses still gets its table, and the target then fails.
CROSSED_CORNERS := ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs
CROSSED_BENCHES := pad_esd frontend frontend_load termination ctle summer slicer tap1_loop model
CROSSED := build/signoff/crossed
CROSSED_RUNS := $(CROSSED_CORNERS:%=$(CROSSED)/deser/%.exit) $(CROSSED_CORNERS:%=$(CROSSED)/blocks/%.exit)

.PHONY: crossed crossed-runs

crossed: netlists extracted
	rm -rf $(CROSSED)
	$(MAKE) -j 2 crossed-runs
	$(PYTHON) -m hipvue.crossed $(CROSSED) doc/crossed_corners.rst

crossed-runs: $(CROSSED_RUNS)

$(CROSSED)/deser/%.exit:
	@mkdir -p $(@D)
	signoff sim corners/crossed.toml deser --corner $* --samples 0 -j 1 \
	  --out $(@D)/$* > $(@D)/$*.log 2>&1; echo $$? > $@

$(CROSSED)/blocks/%.exit:
	@mkdir -p $(@D)
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $* --samples 0 -j 1 \
	  --out $(@D)/$* > $(@D)/$*.log 2>&1; echo $$? > $@

# The drawn blocks, each a KLayout script of its own (layout/NAME.py to build/layout/NAME.gds).
# PNG=1 renews their pictures in doc/ too.
DRAWN := frontend dfe_summer slicer
.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	klayout -b -r $< $(if $(PNG),-rd png=doc/$*_layout.png)
	@test -s $@

# The netlists that the benches simulate: Magic's fingers merged into the schematic's devices.
# -D clears the configuration's extracted key, or signoff extract would copy that file back
# instead of writing Magic's netlist.
.PHONY: extracted
extracted: $(DRAWN:%=build/layout/%_pex.spice)

build/layout/%_pex.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract -D extracted= signoff/$*.toml $*
	$(PYTHON) -m hipvue.extracted build/extracted/$*.spice build/xschem/$*.spice -o $@
