SEQ_RTL := rtl/borlag_seq.sv
COSIM_LIBRARY := build/cosim/borlag_seq_cosim.so
LIBERTY_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: cosim seq seq-test logic-power

# CO-SIMULATION LIBRARY
# vlnggen names its library after a .v source and writes a bare .so for .sv
# sources, so the library is renamed after the build.
cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): rtl/borlag_seq_cosim.sv $(SEQ_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module borlag_seq_cosim \
		../../rtl/borlag_seq_cosim.sv ../../$(SEQ_RTL) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# VERILATOR BENCH
# seq builds the bench and seq-test runs it on fixed loop periods near those of
# tt. The signoff bench seq_bench runs it on the model's periods instead.
SEQ_BENCH := build/seq/obj/tb_borlag_seq
SEQ_TEST_PERIODS := +ref_ps=836.8 +b0_ps=861.8 +b1_ps=886.8 +b2_ps=936.8 +b3_ps=1036.8 \
	+slow_ref_ps=1153.0 +slow_b0_ps=1187.5 +slow_b1_ps=1221.9 +slow_b2_ps=1290.8 +slow_b3_ps=1428.6

seq: $(SEQ_BENCH)

$(SEQ_BENCH): tests/seq/tb_borlag_seq.sv $(SEQ_RTL)
	mkdir -p build/seq
	verilator --lint-only -Wall $(SEQ_RTL)
	rm -rf build/seq/obj
	verilator --binary --timing --no-sched-zero-delay --build-jobs 2 --top-module tb_borlag_seq \
		--Mdir build/seq/obj -o tb_borlag_seq tests/seq/tb_borlag_seq.sv $(SEQ_RTL) \
		> build/seq/build.log 2>&1 || { tail -20 build/seq/build.log; exit 1; }

seq-test: $(SEQ_BENCH)
	$(SEQ_BENCH) $(SEQ_TEST_PERIODS) > build/seq/run.log 2>&1; status=$$?; cat build/seq/run.log; exit $$status

# LOGIC CURRENT ESTIMATE
logic-power: build/logic/power.txt

build/logic/borlag_seq.v: $(SEQ_RTL) flow/logic_synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c flow/logic_synth.tcl -l build/logic/synth.log > /dev/null

build/logic/power.txt: build/logic/borlag_seq.v flow/logic_power.tcl
	sta -exit flow/logic_power.tcl > build/logic/power.log 2>&1 || { cat build/logic/power.log; exit 1; }
	cat build/logic/power.txt
