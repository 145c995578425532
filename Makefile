# ============================================================================
# Makefile: Celer-Rail build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/celer_rail.toml
CORE_CONFIG := signoff/celer_core.toml
BENCHES := regulation psrr stability load_step dropout startup quiescent ringing bias_start op_check

.PHONY: all deps gmid typical test pytest signoff pending currents clean

all: test

# Python packages the scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables from ngspice sweeps of the kit
gmid: deps
	$(PYTHON) -m tools.gmid --out build/gmid

# every bench once at the typical corner
typical: layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# unit tests and tables, then the whole sign-off; the open rows are printed either way
test: pytest gmid layout
	@status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run $(CORE_CONFIG) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# amplifier and tracking currents against load, schematic only
currents:
	signoff sim $(CONFIG) currents --schematic --corner tt,ss_cold,ff_hot

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

include layout/layout.mk
include crossings.mk
