# Controller testbenches in Icarus, called from the project root:
#   make -s -C tb bench CASE=tests/cases/stand_in_example.txt [SEED=1]
#   make -s -C tb reset

ROOT := ..
BUILD := $(ROOT)/build/tb
RTL := $(ROOT)/rtl/etaprint_controller.sv
IVERILOG := iverilog -g2012 -Wall
SEED ?= 1

# CASE is given from the project root, as signoff and CI call it
CASE_PATH = $(if $(filter /%,$(CASE)),$(CASE),$(ROOT)/$(CASE))

# Both targets compile every time because iverilog takes well under a second, and file times in a
# copied or patched tree cannot be trusted to trigger a rebuild.
bench: | $(BUILD)
	@test -n "$(CASE)" || { echo "bench needs CASE=tests/cases/stand_in_NAME.txt" >&2; exit 2; }
	$(IVERILOG) -s etaprint_controller_tb -o $(BUILD)/etaprint_controller_tb.vvp etaprint_controller_tb.sv $(RTL)
	vvp -n $(BUILD)/etaprint_controller_tb.vvp +cells=$(CASE_PATH) +seed=$(SEED)

reset: | $(BUILD)
	$(IVERILOG) -s etaprint_reset_tb -o $(BUILD)/etaprint_reset_tb.vvp etaprint_reset_tb.sv $(RTL)
	vvp -n $(BUILD)/etaprint_reset_tb.vvp

$(BUILD):
	mkdir -p $@

.PHONY: bench reset
