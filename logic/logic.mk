# ============================================================================
# logic.mk: celer_ctrl testbench, reset test and d_cosim build
# ============================================================================

PYTHON      ?= python3
CTRL_SOURCES := logic/celer_ctrl.sv
COSIM_VVP    := build/logic/celer_ctrl_cosim.vvp
READY_COUNT  ?= 64

.PHONY: logic cosim cosim-check logic-fault

# testbench against the model and the reset test, at READY_COUNT 64 and 3
logic:
	$(PYTHON) -m tools.logic.bench --out build/logic/bench

# image that ngspice's d_cosim loads with simulation="ivlng"
cosim: $(COSIM_VVP)

$(COSIM_VVP): logic/celer_ctrl_cosim.sv $(CTRL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s celer_ctrl_cosim -Pceler_ctrl_cosim.READY_COUNT=$(READY_COUNT) -o $@ logic/celer_ctrl_cosim.sv $(CTRL_SOURCES)

# the deck's expected edges assume READY_COUNT 64
cosim-check: $(COSIM_VVP)
	$(PYTHON) -m tools.logic.cosim

# planted fault on a copy of the tree; the bench must count failures there
logic-fault:
	rm -rf build/logic/fault && mkdir -p build/logic/fault/tree/tests
	cp -r logic tools build/logic/fault/tree/
	cp -r tests/faults build/logic/fault/tree/tests/
	cd build/logic/fault/tree && patch -p1 < tests/faults/ready_not_cleared.patch
	cd build/logic/fault/tree && $(PYTHON) -m tools.logic.bench --out ../run > ../bench.txt
	@cat build/logic/fault/bench.txt
	@grep -Eq "^failures = [1-9][0-9]*$$" build/logic/fault/bench.txt \
	  || { echo "logic-fault: the planted fault was not caught" >&2; exit 1; }
