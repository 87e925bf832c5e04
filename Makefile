# Erdcell build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR := /tmp

# One simulation a core. The macro's runs are bound by memory traffic, so all
# cores at once sum more CPU time than two at once, as on a 2-core machine.
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all build ctrl generated gds picture pattern logic test pytest signoff leak-clocked crossings abutted wire-corner load-edges model-runs march words64 plots mismatch flow setup-hold clock clock-check clean

all: build pattern

build: ctrl generated gds

# Synthesise the control latches and type them into SPICE
ctrl: build/erdcell_ctrl.sp

build/erdcell_ctrl.sp: rtl/erdcell_ctrl.sv rtl/synth.tcl rtl/sg13g2_latch_map.v rtl/netlist_spice.py
	mkdir -p build
	yosys -q -l build/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/netlist_spice.py build/erdcell_ctrl.json $@

# Type out the regular netlists and decks again
generated:
	$(PYTHON) cells/make_core.py
	$(PYTHON) benches/make_benches.py

# Draw the column
gds: build/gds/erdcell_column.gds

build/gds/erdcell_column.gds: layout/column.py layout/bitcell.py layout/sense.py layout/cells.py layout/sg13g2.py layout/netlist.py \
		cells/erdcell_halfcell.sp cells/erdcell_bitcell.sp cells/erdcell_sense.sp cells/erdcell_column.sp
	$(PYTHON) layout/column.py

# Picture of the column for the datasheet
picture: gds
	$(PYTHON) layout/column_png.py build/gds/erdcell_column.gds doc/column.png

# Main job: the pattern bench once, at the typical corner
pattern: build
	@echo "make: one pattern run (67 cycles of the whole macro on transistors, column extracted)"
	@echo "make: at tt, 1.2 V, 27 C, about 15 minutes on one core; its deck and log are in build/signoff/erdcell.sim.pattern/spec/pattern"
	$(SIGNOFF) sim signoff/erdcell.toml pattern --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1

# Control logic bench and reset test in Icarus, around the model
logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/logic.py reset

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration, then fail if any of them failed
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  /usr/bin/time -f "make: signoff run $$config took %U s user and %S s system CPU, %e s wall" \
	    $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

# Outside CI: the macro's current with the clock running
leak-clocked: build
	$(SIGNOFF) sim signoff/erdcell.toml leak_clocked --corner ff_hot

# Outside CI: each block's shortest bench at the crossings no locked corner holds
CROSSINGS := ss_hot_best,ff_low_hot,ff_hot_worst,ss_cold_best
CROSSING_BENCHES := hold write offset readsignal leak pattern

crossings: build
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j 3 --out build/crossings

# Outside CI: three abutted columns extracted together, and the middle one's stored-1 read
# between neighbours reading 0, then reading 1
abutted: gds
	$(PYTHON) layout/abutted.py
	$(PYTHON) layout/rule_check.py build/gds/erdcell_column3.gds
	$(SIGNOFF) run benches/abutted.toml --only drc,lvs -j 1 --out build/abutted/check
	$(SIGNOFF) extract benches/abutted.toml erdcell_column3 -j 1 --to build/abutted --out build/abutted/extract
	$(SIGNOFF) sim benches/abutted.toml abutted_read --corner ss_hot --at neighbour_bit=0,1 \
	  --samples 0 -j 1 --out build/abutted/read

# Outside CI: the slowest crossing with the drawn wire 10% heavier, as the kit's
# worst passive corner scales its own wire models
wire-corner: gds
	$(SIGNOFF) extract signoff/column.toml erdcell_column --to build/wire_corner/nominal --out build/wire_corner/extract
	$(PYTHON) benches/scale_caps.py build/wire_corner/nominal/erdcell_column.spice \
	  build/wire_corner/erdcell_column.spice 1.1
	$(SIGNOFF) sim benches/wire_corner.toml pattern --corner ss_cold --at temp=125 --at vdd=1.0 \
	  --samples 0 -j 1 --out build/wire_corner/run

# Outside CI: RWL0 and SAE of the one-column benches against all sixteen columns
load-edges: build
	$(PYTHON) benches/load_edges.py build/load_edges
	$(SIGNOFF) sim benches/load_edges.toml edges_fixture edges_core --corner ss_cold --at temp=125 \
	  --at vdd=1.0 --samples 0 -j 2 --out build/load_edges/run

# Outside CI: the model bench at every corner and at ss, 1.0 V, 125 C, for the model's own runs
MODEL_CORNERS := tt,ss_cold,sf_hot,fs_cold,ff_hot

model-runs: build
	$(SIGNOFF) sim signoff/erdcell.toml model --corner $(MODEL_CORNERS) --samples 0 -j 3 --out build/model/corners
	$(SIGNOFF) sim signoff/erdcell.toml model --corner ss_cold --at temp=125 --samples 0 -j 1 --out build/model/slow_hot

# Outside CI: March C- on 16 words in the model, with two data backgrounds
march: model-runs
	$(PYTHON) model/predict.py march build/model

# Outside CI: the 64-word array with the same column in the model
words64: model-runs
	$(PYTHON) model/predict.py words64 build/model

# Outside CI: the datasheet's plots, from their own runs and from the mismatch
# samples of the last `make signoff` (build/signoff)
plots: build
	$(SIGNOFF) sim signoff/erdcell.toml model --corner tt --at vdd=1.0,1.2,1.32 --at temp=-40,27,125 \
	  --samples 0 -j 3 --out build/plots/access
	$(SIGNOFF) sim signoff/erdcell.toml hold --corner tt --at vdd=1.0 --samples 0 -j 1 --out build/plots/hold
	$(SIGNOFF) sim signoff/erdcell.toml leak --corner ff_hot --at temp=-40,27,85,125 --samples 0 -j 2 \
	  --out build/plots/leak
	$(SIGNOFF) sim signoff/erdcell.toml leak --corner tt,ss_cold,sf_hot,fs_cold --samples 0 -j 2 \
	  --out build/plots/leak_corners
	$(PYTHON) benches/plots.py build/plots build/signoff doc

# Outside CI: offset sigma and read margin against four sigma, from the mismatch
# samples of the last `make signoff` (build/signoff)
mismatch:
	$(PYTHON) benches/mismatch.py build/signoff

# Route the control logic with the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/flow.py

# Outside CI: setup and hold of every input kind at the slowest and fastest crossings
setup-hold: build
	$(PYTHON) benches/setup_hold.py --jobs 2 --out build/setup_hold

# Outside CI: the shortest CLK high time, low time and period at the slowest and fastest crossings,
# then another sequence at the limits with a 10% guard band
clock: build
	$(PYTHON) benches/clock.py deck
	$(PYTHON) benches/clock.py search --jobs 2 --out build/clock
	$(PYTHON) benches/clock.py check --jobs 2 --out build/clock

# Outside CI: the guarded check alone, on the limits of the last search
clock-check: build
	$(PYTHON) benches/clock.py deck
	$(PYTHON) benches/clock.py check --jobs 2 --out build/clock

clean:
	rm -rf build
