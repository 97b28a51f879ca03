# ishotdeltasigma

SIGNOFF ?= signoff
CONFIG := signoff/ishotdeltasigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: all sim test unit signoff pending blocks vt-sweep clean

all: sim

# modulator at the typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

test: unit signoff pending

unit:
	tclsh tests/measure.test

# every configuration, whole
signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# block checks with no row of their own
blocks:
	@set -e; for bench in clockgen_check comparator_check; do \
		for corner in $(CORNERS); do \
			$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; \
		done; \
	done

vt-sweep:
	$(SIGNOFF) sim $(CONFIG) vt_length --corner tt
	$(SIGNOFF) sim $(CONFIG) vt_length --corner ff_hot

clean:
	rm -rf build
