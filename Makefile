# ============================================================================
# Makefile: Celer-Rail build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/celer_rail.toml
CORE_CONFIG := signoff/celer_core.toml
FROZEN_PSRR      := --schematic --corner tt,ss_cold,ff_hot -j 4
FROZEN_STABILITY := --schematic --corner tt,ss_cold,ff_hot --at iload=100u --at cload=0,3p,10p,30p,100p -j 4
BENCHES := regulation psrr stability load_step dropout startup quiescent ringing bias_start op_check wakeup trim

.PHONY: all deps gmid typical test pytest signoff pending currents frozen plots clean

all: test

# Python packages the scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables from ngspice sweeps of the kit
gmid: deps
	$(PYTHON) -m tools.gmid --out build/gmid

# every bench once at the typical corner
typical: layout cosim
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# unit tests and tables, then the whole sign-off; the open rows are printed either way
test: pytest gmid layout cosim
	@status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run $(CORE_CONFIG) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout cosim
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# amplifier and tracking currents against load, schematic only
currents:
	signoff sim $(CONFIG) currents --schematic --corner tt,ss_cold,ff_hot

# psrr and stability with the tracking feeds frozen, against the same runs unfrozen
frozen:
	rm -rf build/frozen && mkdir -p build/frozen/tree
	git ls-files -co --exclude-standard | tar cf - -T - | (cd build/frozen/tree && tar xf -)
	cd build/frozen/tree && patch -p1 < benches/frozen_feeds.patch
	-cd build/frozen/tree && signoff sim $(CONFIG) psrr $(FROZEN_PSRR) --out ../frozen_psrr > ../frozen.txt
	-cd build/frozen/tree && signoff sim $(CONFIG) stability $(FROZEN_STABILITY) --out ../frozen_stability >> ../frozen.txt
	-signoff sim $(CONFIG) psrr $(FROZEN_PSRR) --out build/frozen/live_psrr > build/frozen/live.txt
	-signoff sim $(CONFIG) stability $(FROZEN_STABILITY) --out build/frozen/live_stability >> build/frozen/live.txt
	@cat build/frozen/frozen.txt build/frozen/live.txt
	@# a missed row exits signoff sim with 1 too, so every run's figures are counted instead
	@for file in build/frozen/frozen.txt build/frozen/live.txt; do \
	  test $$(grep -c "psrr_100k_db=" $$file) -eq 3 && test $$(grep -c "phase_margin_deg=" $$file) -eq 15 \
	    || { echo "$$file: a run did not print its figures" >&2; exit 1; }; \
	done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

include layout/layout.mk
include crossings.mk
include logic/logic.mk flow/flow.mk
include model.mk

# datasheet curves from single-bench runs at tt and the model's records
plots: model-records layout-png flow-png
	$(PYTHON) -m tools.plots
