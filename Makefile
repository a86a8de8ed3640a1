SIGNOFF ?= signoff
CONFIG := signoff/borlag.toml
PYTHON ?= python3

.PHONY: all sim test pytest signoff review clean

all: cosim logic-power

# S-parameters of all 16 states at tt, with the plot
sim:
	$(SIGNOFF) sim $(CONFIG) sparams --corner tt
	$(PYTHON) -m borlag.plot build/signoff/borlag.sim.sparams/spec/sparams/tt doc/img/sparams_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: all pytest signoff

include $(wildcard mk/*.mk)

review: review-switch review-inductor review-divider review-loop-tone review-crossings seq-test

clean:
	rm -rf build
