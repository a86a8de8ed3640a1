FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/borlag_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/borlag_seq/base
FLOW_INPUTS := rtl/borlag_seq.sv flow/seq/config.mk flow/seq/borlag_seq.sdc flow/seq/post_cts.tcl \
	flow/seq/make_tracks.tcl flow/seq/fastroute.tcl flow/seq/io.tcl
FLOW_THREADS := 2
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/seq/config.mk \
	WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_THREADS)

.PHONY: flow

flow: $(FLOW_WORK)/figures.txt $(FLOW_WORK)/power.txt
	cat $^

# PLACE AND ROUTE
# The stock flow does not see changes to its hooks or configuration, so every
# change starts it again from synthesis.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	mkdir -p $(FLOW_WORK)
	$(ORFS) finish > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	test -f $@ -a -f $(FLOW_RESULTS)/6_final.spef -a -f $(FLOW_RESULTS)/6_final.v

# PER-CORNER TIMING
$(FLOW_WORK)/corner_%.txt: $(FLOW_RESULTS)/6_final.odb flow/seq/report.tcl flow/seq/borlag_seq.sdc
	rm -f $@
	SEQ_CORNER=$* SEQ_RESULTS=$(FLOW_RESULTS) SEQ_OUTPUT=$@ openroad -exit -no_init -threads $(FLOW_THREADS) \
		flow/seq/report.tcl > $(FLOW_WORK)/corner_$*.log 2>&1 || { tail -40 $(FLOW_WORK)/corner_$*.log; exit 1; }

$(FLOW_WORK)/figures.txt: $(FLOW_WORK)/corner_slow.txt $(FLOW_WORK)/corner_fast.txt $(FLOW_RESULTS)/6_final.odb borlag/flow.py
	$(PYTHON) -m borlag.flow collect $(FLOW_WORK)

# ROUTED POWER
$(FLOW_WORK)/power.txt: $(FLOW_RESULTS)/6_final.odb flow/seq/power.tcl
	rm -f $@
	SEQ_RESULTS=$(FLOW_RESULTS) SEQ_OUTPUT=$@ sta -exit flow/seq/power.tcl > $(FLOW_WORK)/power.log 2>&1 \
		|| { tail -40 $(FLOW_WORK)/power.log; exit 1; }
	test -f $@
