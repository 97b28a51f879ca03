# ishotdeltasigma

SIGNOFF ?= signoff
CONFIG := signoff/ishotdeltasigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ota1 sc1 sc1_bare bias dacdrive ota2 sc2 comparator clockgen reference

.PHONY: all sim test python-packages unit layout signoff pending blocks crossings vt-sweep plots hd3-mend clean

all: sim

# modulator at the typical corner
sim: layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

test: python-packages unit layout signoff pending

# scipy for the spectra, pinned, into the python3 that the scripts run
# (numpy comes with the machine image)
SCIPY_VERSION := 1.16.3
python-packages:
	@python3 -c "import scipy, sys; sys.exit(scipy.__version__ != '$(SCIPY_VERSION)')" 2>/dev/null || \
		python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore scipy==$(SCIPY_VERSION)
	@python3 -c "import numpy, scipy"

unit: python-packages
	tclsh tests/measure.test
	tclsh tests/decimator.test
	tclsh tests/decimator_flow.test
	tclsh tests/model.test
	tclsh tests/twin_loop.test
	tclsh tests/loop_margins.test
	python3 -m unittest discover -s tests -p '*_test.py'

# drawn cells, from the Magic scripts
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: scripts/layout/%.tcl scripts/layout/common.tcl scripts/layout/tracks.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/sc1_bare.gds: scripts/layout/sc1.tcl

# Magic writes rhigh without nSD and EXTBlock, so they are added to its GDS
build/layout/reference.gds: scripts/layout/reference.tcl scripts/layout/tracks.tcl scripts/layout/common.tcl \
		scripts/layout/rhigh_layers.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/reference.log 2>&1
	@test -f $@ || { tail -20 build/layout/reference.log; exit 1; }
	$(PYTHON_EXE) scripts/layout/rhigh_layers.py $@ || { rm -f $@; exit 1; }

# every configuration, whole
signoff: layout
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# block checks with no row of their own
blocks: layout
	@set -e; for bench in clockgen_check comparator_check; do \
		for corner in $(CORNERS); do \
			$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; \
		done; \
	done

# block benches at the corners outside the specification (no rows, not in CI)
CROSSINGS := ss_cold_high ff_hot_low ss_hot_fast_passives ff_hot_slow_passives
crossings: layout
	@set -e; for bench in ota1_ac int1_loop int2_loop int1_leak clockgen_check comparator_check; do \
		for corner in $(CROSSINGS); do \
			$(SIGNOFF) sim signoff/crossings/crossings.toml $$bench --corner $$corner; \
		done; \
	done

vt-sweep: layout
	$(SIGNOFF) sim $(CONFIG) vt_length --corner tt
	$(SIGNOFF) sim $(CONFIG) vt_length --corner ff_hot

# datasheet curves from the model at the worst corner (not in CI)
PLOT_CORNER ?= ss_hot
MODEL_RUN := build/signoff/ishotdeltasigma.sim.model/spec/model/$(PLOT_CORNER)
plots: python-packages layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(PLOT_CORNER)
	tclsh scripts/sndr_levels.tcl $(MODEL_RUN) doc/plots/sndr_levels_$(PLOT_CORNER).csv
	python3 scripts/datasheet_plots.py spectrum $(MODEL_RUN)/bits.txt 29 \
		"Model output spectrum, -6 dBFS at 33.2 Hz, $(PLOT_CORNER)" doc/plots/spectrum_$(PLOT_CORNER).png
	python3 scripts/datasheet_plots.py levels doc/plots/sndr_levels_$(PLOT_CORNER).csv \
		"Model SNDR against input level, $(PLOT_CORNER)" doc/plots/sndr_levels_$(PLOT_CORNER).png

# third harmonic of the model with y1's swing scaled down or OTA1's gain held
# wider, each corner's mend run straight after its bench, which the next
# bench run clears (not in CI)
MEND_CORNERS := ss_hot ff_hot tt
MEND_RUN := build/signoff/ishotdeltasigma.sim.model/spec/model
hd3-mend: python-packages layout
	@set -e; for corner in $(MEND_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner; \
		tclsh scripts/hd3_mend.tcl $(MEND_RUN)/$$corner doc/plots/hd3_mend_$$corner.csv; \
	done

clean:
	rm -rf build
