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
# The drawn cells' configurations take under a minute, so they run beside the main one
# into logs of their own, which are printed once it ends.
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: all
	@mkdir -p build; status=0; pids=""; \
	for config in $(CELL_CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do echo; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

test: all pytest signoff

include $(wildcard mk/*.mk)

review: review-switch review-fingers review-inductor review-divider review-loop-tone review-crossings seq-test

clean:
	rm -rf build
