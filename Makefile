# ============================================================================
# Makefile: Celer-Rail build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
comma   := ,
space   := $(subst ,, )
CONFIG  := signoff/celer_rail.toml
CORE_CONFIG := signoff/celer_core.toml
FROZEN_PSRR      := --schematic --corner tt,ss_cold,ff_hot -j 4
FROZEN_STABILITY := --schematic --corner tt,ss_cold,ff_hot --at iload=100u --at cload=0,3p,10p,30p,100p -j 4
HELD_CORNERS     := tt ss_cold ff_hot
BENCHES := regulation psrr stability load_step dropout startup restart quiescent ringing bias_start op_check wakeup trim wakeup_long
TYPICAL_BENCHES := $(BENCHES) line_step
TYPICAL_LEVEL   ?=

.PHONY: all deps gmid typical test pytest signoff pending currents frozen vbx-held plots clean

all: test

# Python packages the scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables from ngspice sweeps of the kit
gmid: deps
	$(PYTHON) -m tools.gmid --out build/gmid

# every bench once at the typical corner without mismatch, extracted core unless TYPICAL_LEVEL=--schematic
typical: cosim $(if $(TYPICAL_LEVEL),,layout)
	@rm -rf build/typical && mkdir -p build/typical
	@# signoff sim exits 1 on a missed row as on a failed run, so its output is read instead
	@for bench in $(TYPICAL_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 $(TYPICAL_LEVEL) -j 2 --out build/typical/$$bench \
	    > build/typical/$$bench.txt 2>&1; \
	  echo $$? > build/typical/$$bench.status; \
	  cat build/typical/$$bench.txt; \
	done
	@$(PYTHON) -m tools.typical $(patsubst %,build/typical/%.txt,$(TYPICAL_BENCHES))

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

# stability at 5 mA with vbx held at its 100 uA level, against the same runs with the filter live
vbx-held:
	rm -rf build/vbx_held && mkdir -p build/vbx_held/tree
	git ls-files -co --exclude-standard | tar cf - -T - | (cd build/vbx_held/tree && tar xf -)
	cd build/vbx_held/tree && patch -p1 < benches/vbx_probe.patch
	-cd build/vbx_held/tree && signoff sim $(CONFIG) stability --schematic --corner $(subst $(space),$(comma),$(HELD_CORNERS)) \
	  --at iload=100u,5m --at cload=0,100p -j 2 --out ../live > ../live.txt
	cd build/vbx_held/tree && patch -p1 < benches/vbx_held.patch
	@# vbx is read from the 100 uA, 100 pF run of each corner and held there at 5 mA
	@for corner in $(HELD_CORNERS); do \
	  level=$$(sed -n "s/^stability $$corner cload=100p iload=100u: .*vbx_v=\([-+0-9.eE]*\).*/\1/p" build/vbx_held/live.txt); \
	  test -n "$$level" || { echo "vbx-held: no vbx level at $$corner" >&2; exit 1; }; \
	  echo "vbx held at $$level V at $$corner"; \
	  (cd build/vbx_held/tree && signoff sim $(CONFIG) stability --schematic --corner $$corner \
	    --at iload=5m --at cload=0,100p --at vbx_held=$$level -j 2 --out ../held_$$corner >> ../held.txt || true); \
	done
	@cat build/vbx_held/live.txt build/vbx_held/held.txt
	@# a missed row exits signoff sim with 1 too, so every run's figures are counted instead
	@test $$(grep -c "phase_margin_deg=" build/vbx_held/live.txt) -eq 12 \
	  && test $$(grep -c "phase_margin_deg=" build/vbx_held/held.txt) -eq 6 \
	  || { echo "vbx-held: a run did not print its figures" >&2; exit 1; }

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
