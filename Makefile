# etaprint build and test entry points

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := rtl/etaprint_controller.sv rtl/etaprint_cosim.sv

GDS := $(addprefix $(BUILD)/gds/,id_array.gds id_cell.gds id_array_cc.gds id_cell_cc.gds)

all: $(BUILD)/etaprint_cosim.vvp $(GDS)

$(BUILD)/etaprint_cosim.vvp: $(RTL) | $(BUILD)
	iverilog -g2012 -o $@ -s etaprint_cosim $(RTL)

$(GDS) &: layout/id_array.py
	$(PYTHON) layout/id_array.py $(BUILD)/gds

$(BUILD):
	mkdir -p $@

# one start-up of the whole circuit at typical, first die; ARRAY=cc runs it with the common-centroid array
ARRAY ?= symmetric
ifeq ($(ARRAY),cc)
READ_CONFIG := $(BUILD)/variant_cc/etaprint.toml
else
READ_CONFIG := signoff/etaprint.toml
endif
READ_OUT := $(BUILD)/signoff/read_$(ARRAY)

READ_PROGRESS := $(BUILD)/read_$(ARRAY).progress
PROGRESS_LINE := ^(evaluation [0-9]+ of [0-9]+ done|last word out)

# The controller's wrapper prints a line as each evaluation ends and when the last word has gone. The
# run logs of both dies grow as ngspice goes, so they are read every 10 s while signoff runs, and each
# line is printed once, with its die. ngspice can end its progress counter with a bare carriage return,
# which would put the wrapper's line in the middle of a log line.
read: all
	test "$(ARRAY)" = symmetric || test "$(ARRAY)" = cc
	test "$(ARRAY)" = symmetric || $(PYTHON) -m etaprint.variant $(BUILD)/variant_cc
	rm -rf $(READ_OUT) && : > $(READ_PROGRESS)
	signoff sim $(READ_CONFIG) startup --corner tt --out $(READ_OUT) > $(BUILD)/read_$(ARRAY).log 2>&1 & run=$$!; \
	progress() { \
	  for log in $(READ_OUT)/spec/startup/*/run.log; do \
	    test -f $$log || continue; \
	    die=$$(basename $$(dirname $$log)); \
	    tr '\r' '\n' < $$log | grep -a -E '$(PROGRESS_LINE)' | sed "s/^/die $${die##*_}: /"; \
	  done > $(READ_PROGRESS).new; \
	  awk 'FILENAME == ARGV[1] { seen[$$0]; next } !($$0 in seen)' $(READ_PROGRESS) $(READ_PROGRESS).new; \
	  mv $(READ_PROGRESS).new $(READ_PROGRESS); \
	}; \
	while kill -0 $$run 2> /dev/null; do sleep 10; progress; done; \
	progress; \
	wait $$run || { tail -20 $(BUILD)/read_$(ARRAY).log; exit 1; }
	$(PYTHON) -m etaprint.startup $(READ_OUT)/spec/startup/tt_sample_1

# what CI runs: unit tests, then every configuration's sign-off, then the open items
# The whole circuit's configuration is held up by its six start-up runs, one core each, so the drawn
# arrays' configurations run beside it on the cores that those leave.
WHOLE := signoff/etaprint.toml
DRAWN := $(filter-out $(WHOLE) %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	set -o pipefail; status=0; \
	signoff run -j 6 $(WHOLE) > $(BUILD)/etaprint.signoff.log 2>&1 & whole=$$!; \
	for config in $(DRAWN); do \
	  signoff run -j 2 $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	done; \
	wait $$whole || status=1; \
	for config in $(WHOLE) $(DRAWN); do \
	  log=$(BUILD)/$$(basename $$config .toml).signoff.log; \
	  echo; echo "== signoff run $$config"; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# memory of the last evaluation: one cell forced each way, at three corners (outside CI, about 3 CPU minutes)
memory:
	$(PYTHON) -m etaprint.memory_run $(BUILD)/memory

# a new enable 100 ns after done, while VDDI decays: both start-ups of dies 1 and 2 at tt, compared
# (outside CI, about 80 CPU minutes a die). Two start-ups in one run need twice the start-up bench's
# time-out, so the run takes a copy of the configuration with that one figure changed.
restart: all
	mkdir -p $(BUILD)/restart_config
	minutes=$$(awk '/^name = "startup"$$/ { bench = 1 } bench && /^minutes = / { print 2 * $$3; exit }' signoff/etaprint.toml); \
	test -n "$$minutes" || { echo "restart: no time-out for the startup bench in signoff/etaprint.toml" >&2; exit 1; }; \
	sed "/^name = \"startup\"$$/,/^minutes = /s/^minutes = .*/minutes = $$minutes/" signoff/etaprint.toml > $(BUILD)/restart_config/etaprint.toml
	signoff sim $(BUILD)/restart_config/etaprint.toml startup --corner tt --at restart=1 --out $(BUILD)/restart > $(BUILD)/restart.log 2>&1 || { tail -20 $(BUILD)/restart.log; exit 1; }
	for die in $(BUILD)/restart/spec/startup/tt_restart_1.0_sample_*; do echo "== $$die"; $(PYTHON) -m etaprint.startup $$die || exit 1; done

# each block's shortest bench at the crossings of the supply and temperature ranges (outside CI, about 82 CPU minutes)
# The runs are recorded in doc/crossings.md, failures too, so the loop goes on past a failed bench.
CROSSINGS := $(BUILD)/signoff/crossings
CROSSING_CORNERS := slow_hot,fast_cold,fast_hot_low,sf,fs
CROSSING_BENCHES := cell_offset reset_driver row_driver column_buffer power_control array_release

crossings: all
	rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	TIMEFORMAT='%U %S'; \
	for bench in $(CROSSING_BENCHES); do \
	  case $$bench in \
	    power_control) extra="--at enable_pulse=0,1" ;; \
	    array_release) extra="-D method=gear" ;; \
	    *) extra= ;; \
	  esac; \
	  command="signoff sim bench/crossings.toml $$bench --corner $(CROSSING_CORNERS) $$extra -j 3 --out $(CROSSINGS)/$$bench"; \
	  echo "$$command" | tee $(CROSSINGS)/$$bench.cmd; \
	  { time $$command > $(CROSSINGS)/$$bench.log 2>&1; } 2> $(CROSSINGS)/$$bench.cpu; \
	  tail -n 1 $(CROSSINGS)/$$bench.log; \
	done
	$(PYTHON) -m etaprint.crossings bench/crossings.toml $(CROSSINGS) doc/crossings.md --corners $(CROSSING_CORNERS)

# seven reads of one cell at one noise sigma from balance, with seeded trrandom noise, against the model
# (outside CI, about 8 CPU minutes; the result is recorded in doc/design_notes.md)
noisy-reads:
	$(PYTHON) -m etaprint.noisy_reads $(BUILD)/noisy_reads --corner tt

# the symmetric and common-centroid arrays compared, into doc/tradeoff.md (outside CI)
# Each step runs both arrays at once and leaves its result under build/tradeoff, so a failed step can be
# run again alone with python3 -m etaprint.tradeoff STEP --variant VARIANT.
TRADEOFF_STEPS := extract area rst_load flat gradient_pair_x gradient_x gradient_y dies model
TRADEOFF_LABEL ?= make tradeoff on commit $(shell git rev-parse --short HEAD)

tradeoff: all
	$(PYTHON) -m etaprint.variant $(BUILD)/variant_cc
	for step in $(TRADEOFF_STEPS); do \
	  $(PYTHON) -m etaprint.tradeoff $$step --variant symmetric & first=$$!; \
	  $(PYTHON) -m etaprint.tradeoff $$step --variant cc || exit 1; \
	  wait $$first || exit 1; \
	done
	$(PYTHON) -m etaprint.tradeoff document --label "$(TRADEOFF_LABEL)"

# the controller's testbench on the hand-written stand-in cells, and its reset test
logic:
	$(MAKE) -s -C tb bench CASE=tests/cases/stand_in_example.txt
	$(MAKE) -s -C tb reset

# the controller through the kit's stock OpenROAD flow into build/flow (about 4 minutes on 2 threads)
flow:
	flow/run.sh

# the datasheet's tables and plots from a finished pass: make datasheet PASS=path/to/build/signoff LABEL="..."
datasheet:
	@test -n "$(PASS)" -a -n "$(LABEL)" || { echo 'datasheet needs PASS=<build/signoff of a pass> and LABEL="<the pass>"' >&2; exit 2; }
	$(PYTHON) -m etaprint.datasheet $(PASS) --label "$(LABEL)"

clean:
	rm -rf $(BUILD)

.PHONY: all read restart test memory crossings noisy-reads tradeoff logic flow datasheet clean
