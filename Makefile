SIGNOFF ?= signoff
CONFIG := signoff/borlag.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all sim test pytest signoff review clean

# The OpenROAD flow (make flow) is left out, because the flow bench starts it during
# signoff run beside the whole bench.
all: cosim logic-power layout pex model seq

# S-parameters of all 16 states at tt, with the plot
sim: layout pex
	$(SIGNOFF) sim $(CONFIG) sparams --corner tt
	$(PYTHON) -m borlag.plot build/signoff/borlag.sim.sparams/spec/sparams/tt doc/img/sparams_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and the target fails after the last if any of them failed.
signoff: all
	@status=0; for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: all pytest signoff

include $(wildcard mk/*.mk)

review: review-switch review-inductor review-divider review-loop-tone review-crossings seq-test

clean:
	rm -rf build
