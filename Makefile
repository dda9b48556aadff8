PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
JOBS ?= $(shell nproc)

LEAVES := tx_clock sign_gates tx_mux4 tx_driver tx_replica pad_esd rx_front rx_clock bias tg_flop impedance_cal
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps netlist channel test signoff check lane logic plots clean

all: netlist channel

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LEAF CELLS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

# CHANNEL
channel: channel/package_trace.spice

channel/package_trace.spice: channel/trace.py
	$(PYTHON) channel/trace.py --write $@

# TESTS AND SIGN-OFF
test: deps netlist channel
	$(PYTHON) -m pytest -q tests

signoff: deps netlist channel
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"; cat signoff/pending

# DESIGN RUNS
lane: deps netlist channel
	signoff sim -j $(JOBS) signoff/lane.toml lane --corner $(CORNER)

# LOGIC
logic:
	$(PYTHON) bench/logic/run.py

plots: deps netlist channel
	$(PYTHON) channel/plot.py

clean:
	rm -rf build
