BUILD := build
RTL := rtl/altshift_sequencer.sv rtl/altshift_cosim.sv
COSIM := $(BUILD)/cosim/altshift_cosim.so
PYTHON ?= python3

.PHONY: all cosim convert rtl-test test plots layout layout-png crossings sequencer-power linearity spectrum sweep clean

all: convert

cosim: $(COSIM)

# vlnggen names its library after a .v source, so the .sv build comes out as .so and is renamed
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module altshift_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so
	mv $(BUILD)/cosim/.so $@

convert: $(COSIM) layout
	signoff sim signoff/altshift.toml conv --corner tt --out $(BUILD)/convert -j 1

rtl-test:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/tb_sequencer rtl/altshift_sequencer.sv tests/rtl/tb_sequencer.sv
	vvp -n $(BUILD)/rtl/tb_sequencer | tee $(BUILD)/rtl/tb_sequencer.log
	grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/rtl/tb_sequencer.log

# The converter's sign-off runs beside the array's and then the comparator's, on CONVERTER_CORES and
# BLOCK_CORES, which share the 8 cores of CI in proportion to their benches' time. Each writes its
# own log, and the logs are printed in turn once both have ended. Every sign-off runs even when one
# fails, and any failure fails the target.
CONVERTER_CORES ?= 5
BLOCK_CORES ?= 3
TEST_LOGS := $(BUILD)/test
test: $(COSIM) layout
	$(PYTHON) -m pytest -q tests
	rm -rf $(TEST_LOGS) && mkdir -p $(TEST_LOGS)
	(signoff run signoff/altshift.toml -j $(CONVERTER_CORES) > $(TEST_LOGS)/altshift.log 2>&1; \
	  echo $$? > $(TEST_LOGS)/altshift.status) & \
	for config in altshift_cdac altshift_comparator; do \
	  signoff run signoff/$$config.toml -j $(BLOCK_CORES) > $(TEST_LOGS)/$$config.log 2>&1; \
	  echo $$? > $(TEST_LOGS)/$$config.status; \
	done; \
	wait; \
	status=0; \
	for config in altshift_cdac altshift_comparator altshift; do \
	  echo "== signoff run signoff/$$config.toml"; \
	  cat $(TEST_LOGS)/$$config.log; \
	  test "$$(cat $(TEST_LOGS)/$$config.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# datasheet curves: the model's records, the trim and offset benches at every corner, then doc/plots.py
# signoff empties a run folder when it starts, so each run's printout is kept beside its folder as
# run_BENCH_CORNER.log and a failed run leaves no log. Each offset run takes OFFSET_JOBS workers, and
# make without -j runs one bench at a time.
CORNERS := tt ss_cold ff_hot
OFFSET_JOBS ?= 2
PLOT_RUNS := $(foreach corner,$(CORNERS),$(BUILD)/run_trim_$(corner).log $(BUILD)/run_offset_$(corner).log)
PLOT_INPUTS := $(COSIM) $(wildcard cells/*.spice) $(wildcard layout/*.tcl) signoff/altshift.toml signoff/altshift.limits.toml

plots: linearity spectrum layout-png $(PLOT_RUNS)
	$(PYTHON) doc/plots.py

$(BUILD)/run_trim_%.log: $(PLOT_INPUTS) benches/trim.sp | layout
	signoff sim signoff/altshift.toml trim --corner $* --out $(BUILD)/run_trim_$* -j 1 > $@.part 2>&1 \
	  || (tail -20 $@.part; exit 1)
	mv $@.part $@

$(BUILD)/run_offset_%.log: $(PLOT_INPUTS) benches/offset.py $(wildcard altshift/*.py) | layout
	signoff sim signoff/altshift.toml offset --corner $* --samples 20 --out $(BUILD)/run_offset_$* -j $(OFFSET_JOBS) \
	  > $@.part 2>&1 || (tail -20 $@.part; exit 1)
	mv $@.part $@

# sequencer power at tt with the activity of a gate-level run of the routed netlist
# the flow runs here on FLOW_CORES cores, in its own folder, with benches/flow.py's settings
FLOW_CORES ?= 2
SEQUENCER_POWER := $(BUILD)/sequencer_power
SEQUENCER_FINAL := $(SEQUENCER_POWER)/flow/results/sky130hd/altshift_sequencer/base/6_final.odb
sequencer-power: $(SEQUENCER_FINAL)
	$(PYTHON) flow/power.py $(SEQUENCER_POWER)

$(SEQUENCER_FINAL): rtl/altshift_sequencer.sv flow/config.mk flow/constraint.sdc
	rm -rf $(SEQUENCER_POWER)/flow && mkdir -p $(SEQUENCER_POWER)/flow
	cd $(SEQUENCER_POWER)/flow && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp ALTSHIFT_ROOT=$(CURDIR) NUM_CORES=$(FLOW_CORES) \
	  make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk > make.log 2>&1 || (tail -20 make.log; exit 1)
	test -f $@

# drawn cells: magic draws each from the kit's generators into build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := altshift_cdac altshift_comparator
layout:
	mkdir -p $(BUILD)/layout
	for cell in $(LAYOUT_CELLS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > $(BUILD)/layout/$$cell.log 2>&1 \
	    || { tail -20 $(BUILD)/layout/$$cell.log; exit 1; }; \
	  test -s $(BUILD)/layout/$$cell.gds || { echo "magic wrote no $$cell.gds"; exit 1; }; \
	done

layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) doc/img/layout_png.py $$cell || exit 1; done

# every block bench once at each crossing of the ranges, two runs at a time, outside CI
# signoff empties a run folder when it starts, so its printout goes next to the folder and is
# moved in as sim.log once the run ends. Its one-line printout drops figures past a count, so
# the summary also lists every "name = value" line of the deck. BENCHES picks some benches.
CROSSINGS := ss_hot ff_hot_low ff_cold ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := bootstrap driver trim startup array
BENCHES ?= $(CROSSING_BENCHES)
CROSSING_RUNS := $(foreach bench,$(BENCHES),$(foreach corner,$(CROSSINGS),$(BUILD)/crossings/$(bench)_$(corner)/sim.log))
CROSSING_INPUTS := $(COSIM) $(wildcard cells/*.spice) benches/crossings.toml signoff/altshift.toml signoff/altshift.limits.toml

crossings: $(COSIM) layout
	$(if $(CROSSING_RUNS),$(MAKE) -k -j 2 $(CROSSING_RUNS),true); status=$$?; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  run=$(BUILD)/crossings/$${bench}_$$corner; \
	  if [ -f $$run/sim.log ]; then log=$$run/sim.log; elif [ -f $$run/failed.log ]; then log=$$run/failed.log; \
	    echo "$$bench $$corner: signoff sim exited non-zero, see $$log"; else echo "$$bench $$corner: not run"; continue; fi; \
	  grep -E "^($$bench $$corner: |row )" $$log || echo "$$bench $$corner: no figures in $$log"; \
	  awk -v head="$$bench $$corner, every figure of the deck:" '/^[a-z_0-9]+ += +[-+0-9.eE]+$$/ {line = line " " $$1 "=" $$3} \
	    END {print head line}' $$run/spec/$$bench/$$corner/run.log; \
	done; done > $(BUILD)/crossings/summary.txt; \
	exit $$status

.SECONDEXPANSION:
$(BUILD)/crossings/%/sim.log: $(CROSSING_INPUTS) benches/$$(firstword $$(subst _, ,$$*)).sp
	mkdir -p $(BUILD)/crossings
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	signoff sim benches/crossings.toml $$bench --corner $$corner --out $(BUILD)/crossings/$* -j 1 \
	  > $(BUILD)/crossings/$*.log 2>&1; status=$$?; \
	mkdir -p $(BUILD)/crossings/$*; \
	if [ $$status -ne 0 ]; then mv $(BUILD)/crossings/$*.log $(BUILD)/crossings/$*/failed.log; exit $$status; fi; \
	mv $(BUILD)/crossings/$*.log $@

# long records, outside CI: the model bench once at each corner, whose parameters the linearity
# and spectrum scripts reuse, and the transistors on 32 inputs in chunks of 8, two runs at a time
RECORDS := $(BUILD)/records
RECORD_CORNERS := tt ss_cold ff_hot
SWEEP_CORNERS := tt ss_cold
SWEEP_CHUNKS := 1 2 3 4
RECORD_JOBS ?= 2
MODEL_RUNS := $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/model_$(corner)/sim.log)
SWEEP_RUNS := $(foreach corner,$(SWEEP_CORNERS),$(RECORDS)/model_$(corner)/sim.log \
  $(foreach chunk,$(SWEEP_CHUNKS),$(RECORDS)/sweep$(chunk)_$(corner)/sim.log))
RECORD_INPUTS := $(wildcard cells/*.spice) altshift/model.py altshift/offset.py altshift/spice.py \
  signoff/altshift.toml signoff/altshift.limits.toml

linearity spectrum: layout
	$(MAKE) -k -j $(RECORD_JOBS) $(MODEL_RUNS); status=$$?; \
	for corner in $(RECORD_CORNERS); do $(PYTHON) benches/$@.py $$corner || status=1; done; \
	exit $$status

sweep: $(COSIM) layout
	$(MAKE) -k -j $(RECORD_JOBS) $(SWEEP_RUNS); status=$$?; \
	for corner in $(SWEEP_CORNERS); do $(PYTHON) benches/sweep.py collect $$corner || status=1; done; \
	exit $$status

# signoff empties a run folder when it starts, so its printout is moved in once the run ends
$(RECORDS)/model_%/sim.log: $(RECORD_INPUTS) benches/model.py
	mkdir -p $(RECORDS)
	signoff sim signoff/altshift.toml model --corner $* --out $(RECORDS)/model_$* -j 1 \
	  > $(RECORDS)/model_$*.log 2>&1; status=$$?; \
	mkdir -p $(RECORDS)/model_$*; \
	if [ $$status -ne 0 ]; then mv $(RECORDS)/model_$*.log $(RECORDS)/model_$*/failed.log; exit $$status; fi; \
	mv $(RECORDS)/model_$*.log $@

$(RECORDS)/sweep%/sim.log: $(RECORD_INPUTS) $(COSIM) altshift/agree.py altshift/records.py benches/sweep.py \
  benches/sweep.toml benches/conv.sp
	mkdir -p $(RECORDS)
	chunk=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	signoff sim benches/sweep.toml sweep$$chunk --corner $$corner --out $(RECORDS)/sweep$* -j 1 \
	  > $(RECORDS)/sweep$*.log 2>&1; status=$$?; \
	mkdir -p $(RECORDS)/sweep$*; \
	if [ $$status -ne 0 ]; then mv $(RECORDS)/sweep$*.log $(RECORDS)/sweep$*/failed.log; exit $$status; fi; \
	mv $(RECORDS)/sweep$*.log $@

clean:
	rm -rf $(BUILD)
