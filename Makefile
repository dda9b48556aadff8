PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# sign-off's parallel runs: the cores, at most 8, so that a large machine does not run out of memory
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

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
	signoff sim -j $(JOBS) --out build/signoff/lane-$(CORNER) signoff/lane.toml lane --corner $(CORNER)

# LOGIC
logic:
	$(PYTHON) bench/logic/run.py

# The README's plots: the channel's own run, and the model and transistor lane of `make lane` at tt and ss
# (run those first: make lane CORNER=tt, make lane CORNER=ss).
RUNS ?= build/signoff

plots: deps netlist channel
	$(PYTHON) channel/plot.py
	$(PYTHON) model/plot.py trace $(RUNS)/lane-tt/spec/lane/tt/model/trace.txt --output doc/training_trace.png --run "model at tt, make lane CORNER=tt"
	$(PYTHON) model/plot.py bathtub $(RUNS)/lane-ss/spec/lane/ss/model/bathtub.txt --output doc/bathtub_ss.png --run "model at ss, make lane CORNER=ss"
	$(PYTHON) bench/eye_plot.py $(RUNS)/lane-ss/spec/lane/ss/lane --corner ss --vdd 1.14 --skip 12e-9 --source "make lane CORNER=ss" --output doc/eye_ss.png

clean:
	rm -rf build
