SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all rtl layout picture flow measure-test signoff test test-steps receive calibrate sar threshold-fast-hot crossings datasheet pending clean

all: rtl layout

rtl: $(BUILD)/rtl/sar_trim_cosim.vvp

$(BUILD)/rtl/sar_trim_cosim.vvp: rtl/sar_trim.sv rtl/sar_trim_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

# the drawn core from its Magic scripts, and its extraction with the fingers merged;
# the generator's cells are rewritten each time
layout: $(BUILD)/layout/core.mag

$(BUILD)/layout/core.mag: $(wildcard layout/*.tcl)
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && echo 'source ../../layout/core.tcl; quit -noprompt' | \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > build.log 2>&1
	cd $(BUILD)/layout && echo 'source ../../layout/extract.tcl; quit -noprompt' | \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > extract.log 2>&1
	tclsh tools/merge_fingers.tcl $(BUILD)/layout/core_flat.spice $(BUILD)/layout/core_merged.spice core
	test -s $@

# doc/core.png, committed, redrawn from the built core
picture: layout
	cd $(BUILD)/layout && echo 'load core; gds write core.gds; quit -noprompt' | \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > gds.log 2>&1
	klayout -zz -r tools/core_png.py -rd gds=$(BUILD)/layout/core.gds -rd png=doc/core.png

# sar_trim through the ORFS flow in build/flow, printing its slack and routing violations
flow:
	tclsh flow/run.tcl

measure-test:
	tclsh tests/measure_test.tcl

# one configuration after another, each with every core, so that no more ngspice runs start
# than the machine has cores; each log ends with its wall time, and the failed items of all
# logs are printed again last, where a shortened CI log still shows them
signoff: rtl layout
	@rm -rf $(BUILD)/logs && mkdir -p $(BUILD)/logs
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    log=$(BUILD)/logs/$$name.log; \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config > $$log 2>&1; code=$$?; \
	    echo "$$name wall time: $$(( $$(date +%s) - start )) s" >> $$log; \
	    cat $$log; \
	    verdict=$$(grep -E '^SIGNOFF ' $$log | tail -n 1); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$$code" = 0 ] || status=1 ;; \
	        *) echo "$$config: $${verdict:-no verdict}"; status=1 ;; \
	    esac; \
	done; \
	grep -h ' wall time: ' $(BUILD)/logs/*.log; \
	echo "failed items, [open] where signoff/pending lists them:"; \
	grep -h -E '^FAIL |^ +fail ' $(BUILD)/logs/*.log | sed -e 's/ \[open: .*/ [open]/' | cut -c1-240; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# prints the run's CPU time against the 180 minute budget of a 2-core machine
test:
	@bash tools/cpu_time.sh $(MAKE) --no-print-directory test-steps

test-steps: measure-test signoff pending

receive: rtl
	$(SIGNOFF) sim signoff/veesub.toml chain --corner typical

calibrate: rtl
	$(SIGNOFF) sim signoff/veesub.toml calibration --corner typical

sar:
	$(SIGNOFF) sim signoff/veesub.toml sar --corner typical

# the 30 mismatch samples of the threshold row at fast_hot, outside CI
threshold-fast-hot:
	$(SIGNOFF) sim signoff/veesub.toml threshold --corner fast_hot --samples 30

# each short bench at typical and at every crossing corner, outside CI; one bench at a
# time, whose corners run side by side
CROSSING_BENCHES := lna_ac mixer_tran lobuf_loop bias_startup bias_loop trim_table det_test cmp_decide threshold
crossings:
	@mkdir -p $(BUILD)/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim signoff/robustness.toml $$bench > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
	    grep -E "^$$bench [a-z_]+:" $(BUILD)/crossings/$$bench.log; \
	done; exit $$status

# the datasheet's plots in doc/plots, outside CI; one bench and corner at a time, because
# signoff empties a bench's run folder at each call, so each is copied out before the next
SHEET := $(BUILD)/datasheet
SHEET_RUNS := lna_ac:typical lna_ac:slow_cold lna_ac:fast_hot band:typical band:slow_cold band:fast_hot \
    trim:typical calibration:typical
datasheet: layout
	@rm -rf $(SHEET) && mkdir -p $(SHEET)
	@start=$$(date +%s); for run in $(SHEET_RUNS); do \
	    bench=$${run%%:*}; corner=$${run#*:}; \
	    $(SIGNOFF) sim doc/plots/datasheet.toml $$bench --corner $$corner > $(SHEET)/$$bench.$$corner.log 2>&1 \
	        || { cat $(SHEET)/$$bench.$$corner.log; exit 1; }; \
	    grep -E "^$$bench $$corner:" $(SHEET)/$$bench.$$corner.log; \
	    mkdir -p $(SHEET)/$$bench; \
	    cp -r $(BUILD)/signoff/datasheet.sim.$$bench/spec/$$bench/$$corner $(SHEET)/$$bench/$$corner || exit 1; \
	done; \
	echo "simulation wall time: $$(( $$(date +%s) - start )) s"
	tclsh doc/plots/plots.tcl $(SHEET) doc/plots

clean:
	rm -rf $(BUILD)
