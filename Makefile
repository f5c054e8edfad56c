SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all rtl measure-test signoff test receive calibrate threshold-fast-hot crossings pending clean

all: rtl

rtl: $(BUILD)/rtl/sar_trim_cosim.vvp

$(BUILD)/rtl/sar_trim_cosim.vvp: rtl/sar_trim.sv rtl/sar_trim_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

measure-test:
	tclsh tests/measure_test.tcl

# every configuration in turn, with its wall time in its log
signoff: rtl
	@mkdir -p $(BUILD)/logs
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    log=$(BUILD)/logs/$$name.log; \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config > $$log 2>&1; code=$$?; \
	    echo "wall time: $$(( $$(date +%s) - start )) s" >> $$log; \
	    cat $$log; \
	    verdict=$$(grep -E '^SIGNOFF ' $$log | tail -n 1); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; \
	        *) echo "$$config: $${verdict:-no verdict}"; status=1 ;; \
	    esac; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: measure-test signoff pending

receive: rtl
	$(SIGNOFF) sim signoff/veesub.toml chain --corner typical

calibrate: rtl
	$(SIGNOFF) sim signoff/veesub.toml calibration --corner typical

# the 30 mismatch samples of the threshold row at fast_hot, outside CI
threshold-fast-hot:
	$(SIGNOFF) sim signoff/veesub.toml threshold --corner fast_hot --samples 30

# the shortest detector and comparator benches at every crossing corner, outside CI
crossings:
	@status=0; for corner in typical ss_hot ff_hot_low ss_cold_rc_low ff_hot_rc_high; do \
	    for bench in cmp_decide det_test threshold; do \
	        $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner || status=1; \
	    done; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
