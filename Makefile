BUILD := build
RTL := rtl/altshift_sequencer.sv rtl/altshift_cosim.sv
COSIM := $(BUILD)/cosim/altshift_cosim.so
PYTHON ?= python3

.PHONY: all cosim convert rtl-test test plots crossings clean

all: convert

cosim: $(COSIM)

# vlnggen names its library after a .v source, so the .sv build comes out as .so and is renamed
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module altshift_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so
	mv $(BUILD)/cosim/.so $@

convert: $(COSIM)
	signoff sim signoff/altshift.toml conv --corner tt --out $(BUILD)/convert -j 1

rtl-test:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/tb_sequencer rtl/altshift_sequencer.sv tests/rtl/tb_sequencer.sv
	vvp -n $(BUILD)/rtl/tb_sequencer | tee $(BUILD)/rtl/tb_sequencer.log
	grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/rtl/tb_sequencer.log

test: $(COSIM)
	$(PYTHON) -m pytest -q tests
	signoff run signoff/altshift.toml

# datasheet curves: the trim and offset benches at every corner, then doc/plots.py
CORNERS := tt ss_cold ff_hot
plots:
	for corner in $(CORNERS); do \
	  signoff sim signoff/altshift.toml trim --corner $$corner --out $(BUILD)/run_trim_$$corner -j 1 || exit 1; \
	  signoff sim signoff/altshift.toml offset --corner $$corner --samples 20 --out $(BUILD)/run_offset_$$corner -j 4 || exit 1; \
	done
	$(PYTHON) doc/plots.py

# every block bench once at each crossing of the ranges, two runs at a time, outside CI
# signoff empties a run folder when it starts, so its printout goes next to the folder and is
# moved in as sim.log once the run ends. Its one-line printout drops figures past a count, so
# the summary also lists every "name = value" line of the deck. BENCHES picks some benches.
CROSSINGS := ss_hot ff_hot_low ff_cold ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := bootstrap driver trim startup array
BENCHES ?= $(CROSSING_BENCHES)
CROSSING_RUNS := $(foreach bench,$(BENCHES),$(foreach corner,$(CROSSINGS),$(BUILD)/crossings/$(bench)_$(corner)/sim.log))
CROSSING_INPUTS := $(COSIM) $(wildcard cells/*.spice) benches/crossings.toml signoff/altshift.toml signoff/altshift.limits.toml

crossings: $(COSIM)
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

clean:
	rm -rf $(BUILD)
