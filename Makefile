PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# sign-off's parallel runs: the cores, at most 8, so that a large machine does not run out of memory
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

LEAVES := tx_clock sign_gates tx_mux4 tx_driver tx_replica pad_esd rx_front rx_clock bias tg_flop impedance_cal tap_predrive
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps netlist layout channel test signoff check lane logic flow plots clean

all: netlist layout channel

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LEAF CELLS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

# DRAWN BLOCK
# Magic draws rx_front from the kit's generators, the GDS gets the marks that Magic leaves out,
# and the extraction's parallel fingers are merged into multiplied devices for simulation.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/extracted/rx_front_merged.spice

build/layout/rx_front.gds: layout/rx_front.tcl layout/finish_gds.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_front.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || [ ! -s $@ ]; then grep -i error build/layout/magic.log; echo "Magic did not draw rx_front"; rm -f $@; exit 1; fi
	$(PYTHON) layout/finish_gds.py $@

# Magic's own netlist stays in sign-off's folder; the merged one is what the benches simulate.
build/signoff/extract-rx_front/rx_front.spice: build/layout/rx_front.gds build/xschem/rx_front.spice signoff/rx_front.toml
	signoff extract -D merged= --out build/signoff/extract-rx_front/log --to build/signoff/extract-rx_front signoff/rx_front.toml rx_front

build/extracted/rx_front_merged.spice: build/signoff/extract-rx_front/rx_front.spice layout/merge_fingers.py
	@mkdir -p build/extracted
	$(PYTHON) layout/merge_fingers.py $< --output $@

# CHANNEL
channel: channel/package_trace.spice

channel/package_trace.spice: channel/trace.py channel/eddy.py
	$(PYTHON) channel/trace.py --write $@

# TESTS AND SIGN-OFF
test: deps netlist layout channel
	$(PYTHON) -m pytest -q tests

signoff: deps netlist layout channel
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"; cat signoff/pending

# DESIGN RUNS
lane: deps netlist layout channel
	signoff sim -j $(JOBS) --out build/signoff/lane-$(CORNER) signoff/lane.toml lane --corner $(CORNER)

# LOGIC
logic:
	$(PYTHON) bench/logic/run.py

# The logic through the kit's stock OpenROAD flow, in build/flow/lanes_$(LANES)_$(STAGE). Sign-off stops
# after global routing (STAGE=grt); detailed routing (STAGE=route) is run outside CI.
LANES ?= 8
STAGE ?= route
flow:
	$(PYTHON) flow/run.py --lanes $(LANES) --stage $(STAGE)

# The README's plots: the channel's own run, and the model and transistor lane of `make lane` at tt and ss
# (run those first: make lane CORNER=tt, make lane CORNER=ss).
RUNS ?= build/signoff

plots: deps netlist layout channel
	$(PYTHON) channel/plot.py
	$(PYTHON) layout/plot.py build/layout/rx_front.gds --output doc/rx_front_layout.png
	$(PYTHON) model/plot.py trace $(RUNS)/lane-tt/spec/lane/tt/model/trace.txt --output doc/training_trace.png --until 100000 --run "make lane CORNER=tt, first 1e5 UI"
	$(PYTHON) model/plot.py bathtub $(RUNS)/lane-ss/spec/lane/ss/model/bathtub.txt --output doc/bathtub_ss.png --run "model at ss, make lane CORNER=ss"
	$(PYTHON) bench/eye_plot.py $(RUNS)/lane-ss/spec/lane/ss/lane --corner ss --vdd 1.14 --skip 12e-9 --source "make lane CORNER=ss" --netlist "rx_front extracted" --output doc/eye_ss.png

clean:
	rm -rf build
