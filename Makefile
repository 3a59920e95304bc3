# Bamvel build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sequencer logic benches check-benches layout extract layout-plots density offset-histogram main signoff crossings error-rate test clean

all: tables sequencer check-benches layout

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy matplotlib pytest gdstk

# gm/ID tables
tables:
	$(PYTHON) scripts/gmid.py build

# sequencer gate netlist as SPICE
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c scripts/synth_sequencer.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/sequencer/sequencer.v --top sequencer \
		--output build/sequencer/sequencer.spice --cells build/sequencer/cells.txt

# sequencer bench and reset test in Icarus, on the RTL and on the gate netlist
logic: build/sequencer/sequencer.v
	$(PYTHON) scripts/logic_bench.py --work build/logic

# whole-path and column testbenches
benches:
	$(PYTHON) scripts/write_benches.py
	$(PYTHON) scripts/write_column_bench.py

# fail when a committed bench differs from what its generator writes
check-benches:
	mkdir -p build/benches
	$(PYTHON) scripts/write_benches.py --output build/benches
	$(PYTHON) scripts/write_column_bench.py --output build/benches
	for deck in build/benches/*.sp; do cmp $$deck benches/$$(basename $$deck) || exit 1; done

# drawn cells, with their devices from Magic's generators
DRAWN := colmux sense_amp column wdriver
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/lef/%.lef)

build/layout/%.gds: layout/%.py layout/common.py
	$(PYTHON) layout/$*.py --output build/layout

build/layout/sense_amp.gds: layout/vppcap.py
build/layout/column.gds: layout/bitcell.py

# flat extracted netlist of each drawn cell, which scripts/bitline_load.py reads
extract: layout
	for cell in $(DRAWN); do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done

# LEF view of each drawn cell, written by Magic
build/lef/%.lef: build/layout/%.gds layout/lef.py
	$(PYTHON) layout/lef.py $< --output $@

# plots of the drawn cells for the docs
layout-plots: $(DRAWN:%=doc/plots/%_layout.png) doc/plots/bitcell_layout.png

doc/plots/%_layout.png: build/layout/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# VPP density against finger spacing, and the VPP capacitor against cap_mim_m3_1, for the datasheet
density: setup
	$(PYTHON) scripts/capacitor_density.py

# offset histogram at the worst corner, from the mismatch samples of signoff run signoff/bamvel.toml
offset-histogram:
	$(PYTHON) scripts/offset_histogram.py

# a write and read-back of four words through the whole path at typical
main: setup sequencer layout
	$(SIGNOFF) sim signoff/bamvel.toml function --corner tt

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# shortest bench of each block at the crossings of the corner ranges
CROSSINGS_JOBS ?= 2
crossings: all
	$(SIGNOFF) run signoff/targets/crossings.toml -j $(CROSSINGS_JOBS) --out build/signoff/crossings

# residual-offset model at the five locked corners, and its read error against swing
MODEL_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
error-rate: sequencer layout
	rm -rf build/runs/error-rate
	$(SIGNOFF) sim signoff/bamvel.toml model --corner $(MODEL_CORNERS) -j 1 --out build/runs/error-rate
	$(PYTHON) model/error_rate.py build/runs/error-rate/spec/model --corners $(MODEL_CORNERS) \
		--plot doc/plots/read_error.png

test: setup extract
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
