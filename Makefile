# Echtap build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

# the measurement scripts and the model run in a venv of their own, also under signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := attenuator gm_array expgen buffer detector integrator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
NPN_RECORD := build/netlist/npn_nets.inc build/netlist/npn_record.inc
CONFIGS := $(wildcard signoff/*.toml)
COMMA := ,

.PHONY: all netlist venv layout sim test pytest signoff iip3 compression level-mismatch blocks crossings results clean

all: netlist venv

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest
	touch $@

netlist: $(NETLISTS) $(NPN_RECORD)

# Many xschem runs starting together can cut a netlist short, so undo stays in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@grep -qiE '^x\S+ .* (npn13g2|sg13_hv_[np]mos|rppd|rsil|cap_cmim)( |$$)' $@ || \
		{ echo "netlist of $* has no kit device: xschem did not find the kit's symbols"; rm -f $@; exit 1; }
	$(if $(filter build/netlist/%.spice,$(MAKECMDGOALS)),@for cell in $(NETLISTS); do [ -f $$cell ] || exit 0; done; \
		$(MAKE) --no-print-directory $(firstword $(NPN_RECORD)))

# Collector and emitter nets of every npn13G2, saved by the benches that judge Vce, made from the
# netlists so that they follow every cell. A cell netlisted on its own remakes them at once, and
# make netlist once all cells are written.
$(NPN_RECORD) &: $(NETLISTS) spice/echtap.spice benches/fixture.inc echtap/netlist.py | $(VENV)/.installed
	$(PYTHON) -m echtap.netlist record build/netlist benches/fixture.inc spice/echtap.spice $(NETLISTS)

# Drawn core: Magic writes the GDS, and a KLayout script adds the EXTBlock that Magic leaves off
# rppd. LVS reads the netlist without the cap_cpara wire-load estimates, which the extracted
# capacitance replaces.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := attenuator gm_array

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

build/layout/attenuator.gds build/layout/gm_array.gds &: layout/core.tcl layout/extblock.py build/layout/npn_cells.gds
	rm -f $(DRAWN:%=build/layout/%_magic.gds) build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl > magic.log 2>&1 < /dev/null
	@for cell in $(DRAWN); do [ -s build/layout/$${cell}_magic.gds ] || { cat build/layout/magic.log; echo "magic wrote no GDS of $$cell"; exit 1; }; done
	for cell in $(DRAWN); do EXTBLOCK_SOURCE=build/layout/$${cell}_magic.gds EXTBLOCK_TARGET=build/layout/$$cell.gds \
		klayout -zz -r layout/extblock.py || exit 1; done

# the kit's npn13G2 at the pairs' Nx, from its PCell, which Magic reads as it is
build/layout/npn_cells.gds: layout/npn_cells.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout NPN_GDS=$@ klayout -zz -r layout/npn_cells.py

build/layout/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	grep -v -E '^X\S+ .* cparasitic( |$$)' $< > $@

sim: netlist venv
	signoff sim signoff/echtap.toml agc --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: netlist layout venv
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

test: netlist pytest signoff

iip3: netlist venv
	signoff sim signoff/echtap.toml iip3

# the stretch row output_compression at the three sign-off corners, out of CI; about 5 CPU-minutes
compression: netlist venv
	signoff sim benches/compression.toml compression --out build/compression > build/compression.log 2>&1; \
		status=$$?; cat build/compression.log; exit $$status

# the level over 30 mismatch samples a corner, where CI runs 10; about 2.5 CPU-hours (19.5 min on 8 cores)
level-mismatch: netlist venv
	signoff sim signoff/echtap.toml level --samples 30 --out build/level-mismatch > build/level-mismatch.log 2>&1; \
		status=$$?; cat build/level-mismatch.log; exit $$status

# block benches at the sign-off corners, and each block's shortest bench at the crossings of the
# specification's ranges
BLOCK_BENCHES := blk_signal blk_signal_noise signal_start blk_expgen blk_expgen_start blk_expgen_step \
	blk_detector balance integrator supply detector_supply
CROSSING_BENCHES := blk_signal signal_start blk_expgen blk_expgen_start expgen_loop blk_detector integrator \
	chain_vce
blocks crossings: netlist venv
	signoff sim benches/blocks.toml $(if $(filter blocks,$@),$(BLOCK_BENCHES) --corner tt$(COMMA)slow_cold$(COMMA)fast_hot,$(CROSSING_BENCHES) \
		--corner ss_hot$(COMMA)ff_cold_low$(COMMA)passives_wcs$(COMMA)passives_bcs) --out build/$@ > build/$@.log 2>&1; \
		status=$$?; cat build/$@.log; exit $$status

# README results table from the last signoff run; RUN names that run in the table's first line
results: venv
	RESULTS_RUN="$(RUN)" $(PYTHON) -m echtap.results build/signoff/echtap/spec/values.csv signoff/echtap.limits.toml signoff/echtap.toml README.md

clean:
	rm -rf build
