# nssar build and checks
PYTHON ?= python3
CONFIG := signoff/nssar.toml
TYPICAL := typ_1p20V_27C

.PHONY: all tables rtl rtl-test rtl-baseline rtl-synth logic logic-vectors smoke pytest test signoff typical tolerance-check design-benches dc-windows model crossings mismatch layout couplings pictures flow sndr128 clean

all: tables rtl layout

# device tables
tables:
	$(PYTHON) tools/tables.py --out build/tables

# drawn BF1 and BF2 cores
layout: build/gds/bf1.gds build/gds/bf2.gds

build/gds/bf1.gds: layout/buffer.py cells/bf1.spice
	mkdir -p build/gds
	$(PYTHON) layout/buffer.py bf1 --schematic cells/bf1.spice --out $@

build/gds/bf2.gds: layout/buffer.py cells/bf2.spice
	mkdir -p build/gds
	$(PYTHON) layout/buffer.py bf2 --schematic cells/bf2.spice --out $@

# couplings of the flip nets in the drawn cores' extractions
couplings: layout
	signoff extract signoff/nssar_bf1.toml bf1
	$(PYTHON) tools/couplings.py build/extracted/bf1.spice
	signoff extract signoff/nssar_bf2.toml bf2
	$(PYTHON) tools/couplings.py build/extracted/bf2.spice

# pictures for the datasheet: the drawn cores in the kit's layer colours, BF1 settling and the model's curves
PYTHON_EXE ?= python3
pictures: layout
	$(PYTHON_EXE) tools/render_layout.py build/gds/bf1.gds doc/bf1_layout.png
	$(PYTHON_EXE) tools/render_layout.py build/gds/bf2.gds doc/bf2_layout.png
	$(PYTHON) tools/plots.py --out build/plots

# controller sources, with the simulation model of the kit's clock gate
CONTROLLER := rtl/nssar_ctrl.sv rtl/sg13g2_lgcp_1.sv

# controller for d_cosim
rtl: build/nssar_ctrl_cosim.vvp

build/nssar_ctrl_cosim.vvp: rtl/nssar_ctrl_cosim.sv $(CONTROLLER)
	mkdir -p build
	iverilog -g2012 -o $@ rtl/nssar_ctrl_cosim.sv $(CONTROLLER)

# controller testbench and co-simulation smoke run
rtl-test:
	mkdir -p build
	iverilog -g2012 -o build/nssar_ctrl_tb.vvp tests/rtl/nssar_ctrl_tb.sv $(CONTROLLER)
	vvp -n build/nssar_ctrl_tb.vvp

# the controller with cal_skip = 1 against its last version without calibration, cycle for cycle
BASELINE := 230417e651e9aa94bf6d1183e0ff0c1a57ff1763
rtl-baseline:
	mkdir -p build/baseline
	git show $(BASELINE):rtl/nssar_ctrl.sv > build/baseline/nssar_ctrl_before.sv
	sed 's/^module nssar_ctrl (/module nssar_ctrl_baseline (/' build/baseline/nssar_ctrl_before.sv > build/baseline/nssar_ctrl_baseline.sv
	grep -q '^module nssar_ctrl_baseline (' build/baseline/nssar_ctrl_baseline.sv
	iverilog -g2012 -o build/baseline/nssar_ctrl_baseline_tb.vvp tests/rtl/nssar_ctrl_baseline_tb.sv $(CONTROLLER) \
	  build/baseline/nssar_ctrl_baseline.sv
	vvp -n build/baseline/nssar_ctrl_baseline_tb.vvp

# generic synthesis of the controller and its cell count, with the kit's cells as black boxes
TYPICAL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
rtl-synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p 'read_liberty -lib $(TYPICAL_CELLS); read_slang $(CONTROLLER); synth -top nssar_ctrl; tee -o build/synth/stat.txt stat'
	grep -E '^ +[0-9]+ +cells$$' build/synth/stat.txt

# logic bench vectors from the controller reference
logic-vectors:
	$(PYTHON) tools/logic_vectors.py

# logic bench against the committed vectors, after checking them against the reference, and the reset test
logic:
	$(PYTHON) tools/logic_bench.py

smoke: rtl
	{ head -n 1 benches/cosim_smoke.sp; echo '.param vdd=1.2 dvdd=1.2'; tail -n +2 benches/cosim_smoke.sp | sed 's#\$$ROOT#$(CURDIR)#'; } > build/cosim_smoke_run.sp
	cd build && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 timeout 300 ngspice -b cosim_smoke_run.sp > cosim_smoke.log 2>&1
	grep '^sample_period_ok = 1' build/cosim_smoke.log
	grep '^controller_ran = 1' build/cosim_smoke.log
	grep '^cal_idle = 1' build/cosim_smoke.log

pytest:
	$(PYTHON) -m pytest -q tests

# the project's test command
test: all pytest rtl-test smoke signoff

# every configuration in signoff/, each run whole, the drawn cores first
signoff: rtl layout
	@status=0; for config in signoff/nssar_bf1.toml signoff/nssar_bf2.toml $(CONFIG); do \
	  echo "signoff: $$config"; signoff run $$config || status=1; \
	done; exit $$status

# one typical conversion: the sine bench at typical with 16 words, its progress, words and figures
# CI runs four segments of eight words side by side; this quick look is one run of 16 words.
TYPICAL_RUN := build/typical/spec/sine/$(TYPICAL)*
typical: rtl
	@echo "typical: sine bench at $(TYPICAL), reset and 16 words, in build/typical"
	@rm -rf build/typical
	@signoff sim $(CONFIG) sine --corner $(TYPICAL) --samples 0 --at words=16 --out build/typical > build/typical.log 2>&1 & pid=$$!; \
	$(PYTHON) benches/progress.py '$(TYPICAL_RUN)/run0/run.log' $$pid typical; \
	wait $$pid; status=$$?; cat build/typical.log $(TYPICAL_RUN)/command.log; exit $$status

# tolerance check: a frame with forced decisions and a free-running five-word sine segment, each at the
# benches' tolerances and at the reference ones
TOLERANCE_RUN := build/tolerance/spec/forced_frame/$(TYPICAL)
SEGMENT_RUN := build/tolerance_sine/spec/sine/$(TYPICAL)
tolerance-check: rtl
	signoff sim $(CONFIG) forced_frame --corner $(TYPICAL) --samples 0 --at strict=0,1 --out build/tolerance
	$(PYTHON) benches/forced_frame_compare.py $(TOLERANCE_RUN)_strict_0* $(TOLERANCE_RUN)_strict_1*
	signoff sim $(CONFIG) sine --corner $(TYPICAL) --samples 0 --at words=5 --at strict=0,1 --out build/tolerance_sine
	$(PYTHON) benches/segment_compare.py $(SEGMENT_RUN)*strict_0*/run0 $(SEGMENT_RUN)*strict_1*/run0

# design benches at the three corners
DESIGN_BENCHES := comparator dac_track stack_step bf1_hold flip cal_window
CORNERS := typ_1p20V_27C ss_1p08V_m40C ff_1p32V_85C
# Each run writes a log before its figures are shown, because a pipe into grep would take grep's
# status and pass a failed bench.
design-benches:
	@for bench in $(DESIGN_BENCHES); do for corner in $(CORNERS); do \
	  run=build/design/$$bench/$$corner; mkdir -p build/design/$$bench; \
	  echo "design-benches: $$bench at $$corner"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out $$run > $$run.log 2>&1; status=$$?; \
	  grep "^$$bench " $$run.log; \
	  if [ $$status -ne 0 ]; then tail -n 20 $$run.log; echo "design-benches: $$bench failed at $$corner (exit $$status)"; exit 1; fi; \
	  grep -q "^$$bench " $$run.log || { echo "design-benches: $$bench printed no figures at $$corner"; exit 1; }; \
	done; done

# dc gain over every 8-word window of 16 words at the three corners, side by side (about 30 minutes on
# eight cores); CI judges these windows at ss_1p08V_m40C only
DC_WORDS := 16
dc-windows: rtl layout
	@mkdir -p build/dc_windows; pids=""; \
	for corner in $(CORNERS); do \
	  echo "dc-windows: dc bench at $$corner, $(DC_WORDS) words"; \
	  signoff sim $(CONFIG) dc --corner $$corner --samples 0 --at words=$(DC_WORDS) --out build/dc_windows/$$corner \
	    > build/dc_windows/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do \
	  echo "dc-windows: $$corner"; \
	  grep -E "^row dc_gain|^row model_gain" build/dc_windows/$$corner.log || { echo "dc-windows: no rows at $$corner"; status=1; }; \
	  grep -h "gain error of each" build/dc_windows/$$corner/spec/dc/*/command.log || { echo "dc-windows: no windows at $$corner"; status=1; }; \
	done; exit $$status

# numpy model from block runs at the three corners, both supplies, nominal seed
model:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out build/model/$$corner || exit 1; \
	done

# each block's shortest bench at the crossed corners, and its table in the datasheet
crossings:
	$(PYTHON) tools/crossings.py --out build/crossings --datasheet doc/datasheet.rst

# 128 words of the whole circuit at typical and their SNDR, recorded in the datasheet (about 2 hours of one core)
sndr128: rtl
	$(PYTHON) tools/sndr128.py --out build/sndr128 --datasheet doc/datasheet.rst

# comparator offset and flip differences over 30 mismatch seeds at typical, and their table in the datasheet
mismatch:
	$(PYTHON) tools/mismatch.py --out build/mismatch --samples 30 --datasheet doc/datasheet.rst

# controller through the stock OpenROAD flow, timed at the slow and fast cell libraries
flow:
	$(PYTHON) tools/flow.py --out build/flow

clean:
	rm -rf build
