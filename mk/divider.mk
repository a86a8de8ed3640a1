DIVIDER_FIGURES := div_ok div_6ghz_ok div_2ghz_ok idd_ma idd_off_ua

.PHONY: review-divider

# A corner that misses divider_6ghz still gives its row, since signoff sim then
# exits non-zero with every figure printed. Only a missing figure stops the target.
review-divider:
	$(call block_review,review-divider,divider,$(DIVIDER_FIGURES),$(LINE_CORNERS),may_miss,div_ok is 1 only when the divider divides by exactly eight at both 6 GHz and 2 GHz.)
