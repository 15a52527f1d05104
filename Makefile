CELLS = lna mixer lo_buffer if_buffer bias_gm cm_loop
NETLISTS = $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
VENV = build/venv
PACKAGES = numpy pytest spicelib scikit-rf

# the post scripts that signoff runs, and pytest, take the setup's Python first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup netlist layout model pictures budget test chain crossings schematic-figures curves mixer-terms im3-slope model-fits model-sweeps transistor-sweep clean

# the Python environment of the post scripts, from PyPI
setup: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(PACKAGES)
	touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/netlist $<
	test -s $@

LAYOUTS = lna mixer
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	test -s $@

# behavioural model, compiled for ngspice's OSDI loader
model: build/model/rx_frontend.osdi

build/model/rx_frontend.osdi: model/rx_frontend.va
	mkdir -p build/model
	openvaf $< -o $@
	test -s $@

# README pictures of the drawn cells, written by rxfe/layout_png.py with KLayout
pictures: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds rxfe/layout_png.py
	$(PYTHON_EXE) -m rxfe.layout_png $< $@

budget:
	$(PYTHON) -m rxfe.budget

test: netlist layout model
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lna.toml
	signoff run signoff/mixer.toml
	signoff run signoff/rx_frontend.toml
	signoff run signoff/fast_hot.toml

chain: netlist layout
	signoff sim signoff/rx_frontend.toml chain --corner tt

# once outside CI: each block's shortest benches at the crossings of the ranges
CROSSINGS = ss_cold_low_supply ff_hot_low_supply ss_cold_lowrc ff_hot_highrc
CROSSING_BENCHES = sparam noise chain headroom startup

crossings: netlist
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner \
			--out build/crossings/$$bench.$$corner | head -1; \
	done; done | tee build/crossings/figures.log

# once outside CI: every bench at every corner on the schematics, beside the
# extracted figures of the sign-off
SCHEMATIC_BENCHES = chain powerup twotone sparam noise loleak power startup stability headroom supply

schematic-figures: netlist
	mkdir -p build/schematic
	for bench in $(SCHEMATIC_BENCHES); do \
		signoff sim signoff/rx_frontend.toml $$bench --schematic --out build/schematic/$$bench; \
	done | tee build/schematic/figures.log

# once outside CI: the mixer's conversion as the budget's terms, at tt on the extracted cells
mixer-terms: netlist layout
	signoff sim records/records.toml mixer_terms --corner tt --out build/records/mixer_terms

# once outside CI: the two-tone record at two levels whose IM3 slope doc/records/im3_slope.rst gives
im3-slope: netlist layout
	signoff sim records/records.toml power_sweep --corner tt --at rf_dbm=-41,-35 -j 2 \
		--out build/records/im3_slope

# once outside CI: the datasheet's S11 curve on the extracted LNA and mixer
CURVE_CORNERS = tt,ss_cold,ff_cold

curves: netlist layout
	signoff sim records/records.toml s11_curve --corner $(CURVE_CORNERS) -j 3 \
		--out build/curves/s11_curve
	$(PYTHON) -m rxfe.s11_plot build/curves/s11_curve/spec/s11_curve doc/s11.png

# once outside CI: the model fitted at every corner in each static setting, then its
# input-power and blocker records, written to doc/records with their plots; a fit that
# fails is written into the records as failed
model-fits: netlist layout model
	-signoff sim signoff/rx_frontend.toml model -j 5 --out build/records/fits/nominal
	-signoff sim signoff/rx_frontend.toml model -j 5 --at gain_hi=0 --out build/records/fits/gain_hi_0
	-signoff sim signoff/rx_frontend.toml model -j 5 --at bias_hi=1 --out build/records/fits/bias_hi_1

model-sweeps: model-fits
	$(PYTHON) -m rxfe.records build/records/fits doc/records -j 6 | tee build/records/model.log
	$(PYTHON) -m rxfe.records_plot doc/records

# once outside CI: the chain's input-power sweep at tt on the transistors, from
# -60 dBm to 10 dB past the 1 dB compression point, each round's powers chosen
# from the rounds before
SWEEP_OUT = build/records/transistor_sweep
SWEEP_TABLE = doc/records/transistor_sweep_tt.csv

transistor-sweep: netlist layout
	rm -rf $(SWEEP_OUT)
	mkdir -p $(SWEEP_OUT)
	set -e; round=0; \
	while true; do \
		powers=$$($(PYTHON) -m rxfe.sweep next $$(ls -d $(SWEEP_OUT)/round* 2>/dev/null)); \
		[ -n "$$powers" ] || break; \
		round=$$((round + 1)); \
		echo "round $$round: rf_dbm=$$powers"; \
		signoff sim records/records.toml power_sweep --corner tt -j 3 --at rf_dbm=$$powers \
			--out $(SWEEP_OUT)/round$$round >$(SWEEP_OUT)/round$$round.log \
			|| { tail -3 $(SWEEP_OUT)/round$$round.log; exit 1; }; \
	done
	$(PYTHON) -m rxfe.sweep table $(SWEEP_OUT)/round* --output $(SWEEP_TABLE) \
		>$(SWEEP_OUT)/figures.log
	cat $(SWEEP_OUT)/figures.log
	$(PYTHON) -m rxfe.sweep_plot $(SWEEP_TABLE) $(SWEEP_TABLE:.csv=.png)

clean:
	rm -rf build
