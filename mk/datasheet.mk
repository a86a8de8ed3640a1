RUN ?= build/signoff/borlag
TOUCHSTONE_RUN ?= build/signoff/borlag.sim.sparams/spec/sparams/tt
TOUCHSTONE_CORNER ?=

.PHONY: datasheet-plots touchstone

# DATASHEET PLOTS
# Every input is read before the first plot is written, so a run that lacks one
# leaves doc/img as it was.
datasheet-plots:
	$(PYTHON) -m borlag.figures $(RUN) doc/img

# TOUCHSTONE VIEWS
# The corner in each file name is the run folder's name unless TOUCHSTONE_CORNER is set.
touchstone:
	$(PYTHON) -m borlag.touchstone $(TOUCHSTONE_RUN) build/touchstone $(TOUCHSTONE_CORNER)
