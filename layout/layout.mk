# ============================================================================
# layout.mk    Targets of the drawn core
# ============================================================================
# make layout       build/layout/celer_core.gds from the netlists in circuits/ (Magic, batch)
# make layout-png   doc/images/celer_core_layout.png from that GDS
# make layout-check DRC, LVS and extraction of the core through signoff

PYTHON     ?= python3
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/celer_core.gds

.PHONY: layout layout-png layout-check

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/celer_core_layout.py $(wildcard circuits/celer_*.spice)
	$(PYTHON) layout/celer_core_layout.py

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/celer_core_png.py

layout-check: $(LAYOUT_GDS)
	signoff run signoff/celer_core.toml --only drc,lvs,pex
