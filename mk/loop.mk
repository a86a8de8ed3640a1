LOOP_TONE_FIGURES := period_quiet_ps period_tone_ps bit3_shift_ps

.PHONY: review-loop-tone

# A -3 dBm tone at 2.4 GHz on rf_in, against the same bit-3 loop without it
review-loop-tone:
	$(call block_review,review-loop-tone,loop_tone,$(LOOP_TONE_FIGURES),tt)
