# ============================================================================
# model.mk: long records of the Python model, outside CI
# ============================================================================

MODEL_LOADS ?= 0,100u,1m,5m
MODEL_CORNERS ?= tt
MODEL_JOBS ?= 2

.PHONY: model-records

# rejection against frequency, loop gain over load and load capacitance, and
# output noise at every load; a failed run is recorded and fails the target
model-records: deps
	rm -rf build/model/records build/model/tables && mkdir -p build/model
	status=0; signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --at iload=$(MODEL_LOADS) \
	  -j $(MODEL_JOBS) --out build/model/records > build/model/records.log 2>&1 || status=$$?; \
	echo "signoff sim exit status $$status" >> build/model/records.log; \
	$(PYTHON) -m tools.model.records build/model/records build/model/tables || exit 1; \
	exit $$status
