CELLS = lna mixer lo_buffer if_buffer bias_gm
NETLISTS = $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: netlist budget test chain signoff clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/netlist $<
	test -s $@

budget:
	$(PYTHON) -m rxfe.budget

test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run signoff/rx_frontend.toml

chain: netlist
	signoff sim signoff/rx_frontend.toml chain --corner tt

clean:
	rm -rf build
