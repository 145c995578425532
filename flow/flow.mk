# ============================================================================
# flow.mk: controller place and route through ORFS
# ============================================================================
# make flow       celer_ctrl through the stock flow into build/flow, with its figures
# make flow-png   doc/images/celer_ctrl_layout.png from that run's GDS

PYTHON     ?= python3
PYTHON_EXE ?= python3
FLOW_GDS   := build/flow/results/sky130hd/celer_ctrl/base/6_final.gds

.PHONY: flow flow-png

flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS):
	$(PYTHON) flow/run.py

flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_GDS) doc/images/celer_ctrl_layout.png
