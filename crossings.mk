# ============================================================================
# crossings.mk: shortest benches at the crossing corners
# ============================================================================

CROSSINGS_BASE ?= signoff/celer_rail.toml
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# once before the corners count as closed, never in CI; a failed bench fails the target
crossings: deps
	rm -rf build/crossings
	$(PYTHON) -m tools.crossings --base $(CROSSINGS_BASE) --out build/crossings -j $(CROSSINGS_JOBS)
