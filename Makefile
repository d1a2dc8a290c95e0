# Hipvue receiver lane

CELLS := pad_esd frontend ctle dfe_summer slicer thr_dac dtrim_dac \
         clk_buf tspc_div2 rst_sync demux2 bias
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists channels lane lane-flex plots test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and concurrent starts need the in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

channels:
	$(PYTHON) -m hipvue.channel --write spice

lane: netlists
	signoff sim signoff/lane.toml lane_cable --corner tt --samples 0 --at vcm=0.2
	signoff sim signoff/lane.toml lane_cable --corner tt --samples 0 --at vcm=1.0

lane-flex: netlists
	signoff sim signoff/lane.toml lane_flex --corner tt --samples 0 --at vcm=0.2
	signoff sim signoff/lane.toml lane_flex --corner tt --samples 0 --at vcm=1.0

# after `make lane`
plots:
	$(PYTHON) -m hipvue.plots build/signoff/lane.sim.lane_cable/spec/lane_cable/tt_vcm_0.2 doc/eye_cable_tt.png \
	  --title "Summer outputs, 15 dB cable, tt, 0.2 V common mode. Schematic, from make lane (lane_cable at tt, vcm=0.2)"
	$(PYTHON) -m hipvue.channel --plot

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/lane.toml

clean:
	rm -rf build
