CALIBRATION_TB := build/calibration/calibration_tb
CALIBRATION_RTL := rtl/borlag_seq.sv

.PHONY: calibration-tb

all: calibration-tb

# CALIBRATION HARNESS
calibration-tb: $(CALIBRATION_TB)

$(CALIBRATION_TB): benches/calibration_tb.sv $(CALIBRATION_RTL)
	mkdir -p build/calibration
	verilator --binary --timing --no-sched-zero-delay --top-module calibration_tb \
		--Mdir build/calibration/obj -o ../calibration_tb benches/calibration_tb.sv $(CALIBRATION_RTL) \
		> build/calibration/build.log 2>&1 || { tail -20 build/calibration/build.log; exit 1; }
