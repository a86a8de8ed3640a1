CORRECTION_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CORRECTION_RUNS := build/correction
CORRECTION_JOBS ?= 2

.PHONY: correction

# PER-BIT CORRECTION
# The runs' exit status is ignored, because a missed model row still leaves
# usable figures. A corner whose run leaves none stops the generator.
correction:
	rm -rf $(CORRECTION_RUNS)
	mkdir -p $(CORRECTION_RUNS)
	printf '%s\n' $(CORRECTION_CORNERS) | xargs -P $(CORRECTION_JOBS) -I CORNER sh -c \
		'$(SIGNOFF) sim $(CONFIG) model --corner CORNER --out $(CORRECTION_RUNS)/CORNER \
		> $(CORRECTION_RUNS)/CORNER.log 2>&1; tail -2 $(CORRECTION_RUNS)/CORNER.log'
	$(PYTHON) -m borlag.correction generate $(addprefix $(CORRECTION_RUNS)/,$(CORRECTION_CORNERS))
