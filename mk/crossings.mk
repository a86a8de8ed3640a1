CROSSING_CONFIG := review/crossings.toml
CROSSING_CORNERS := ss_hot_bcs ff_cold_wcs ff_hot_low ss_cold_high
CROSSING_BENCHES := sparams switch inductor_q divider comparator startup static loop
CROSSING_EXTRA := loop.raw_bit_error_ps loop.comparator_share_ps
CROSSING_SAMPLED := startup
CROSSING_WORK := build/crossings
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_WORK)/$(bench).$(corner)))

.PHONY: review-crossings $(CROSSING_RUNS)

# Every run starts from an empty folder and keeps its exit status beside its log, so the
# table shows a run that failed or never finished as a failure. Two runs fit the shared
# machine (make -j2).
# The start-up row gets two mismatch draws here, the fewest that signoff sim takes,
# because its ten draws at each crossing would outlast the rest of the review. Other
# benches must not get --samples, which would add mismatch runs that no row reads.
review-crossings: $(CROSSING_RUNS)
	$(PYTHON) -m borlag.crossings $(CROSSING_CONFIG) $(CROSSING_WORK) doc/review/crossings.md \
		--benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --extra $(CROSSING_EXTRA)
	@cat doc/review/crossings.md

$(CROSSING_RUNS):
	@mkdir -p $(CROSSING_WORK)
	@rm -rf $@ $@.log $@.exit
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(basename $(notdir $@)) --corner $(subst .,,$(suffix $@)) \
		$(if $(filter $(CROSSING_SAMPLED),$(basename $(notdir $@))),--samples 2) -j 1 --out $@ > $@.log 2>&1; echo $$? > $@.exit
