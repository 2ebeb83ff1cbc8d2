PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
SAMPLE := nor4_1 a2111oi_2 mux2i_1 clkinv_8 ebufn_2 dlxtp_1
SEED := $(SAMPLE)
# CI has two cores, and each pytest worker runs its share of the cores' tools at once.
TEST_WORKERS := 2

.PHONY: sample pytest test bench liberty-samples

$(BIN)/lase: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

sample: $(BIN)/lase
	$(BIN)/lase extract $(SEED)
	$(BIN)/lase lvs
	$(BIN)/lase leak --corner tt --temp 25,110 $(SAMPLE)
	$(BIN)/lase minstate --report reports/minstate.md $(SAMPLE)
	$(BIN)/lase fit --corner tt nfet_01v8 nfet_01v8_lvt pfet_01v8
	$(BIN)/lase predict --report reports/predict.md $(SAMPLE)
	$(BIN)/lase kitgap --report reports/kit_gap.md $(SAMPLE)
	$(BIN)/lase scale --corner tt --temp 85 --vdd 1.65 $(SAMPLE)
	$(BIN)/lase verify --corner tt
	$(BIN)/lase parse --round-trip build/lib/*/*.lib build/fragments/*/*.lib
	$(BIN)/lase map --pending signoff/pending

pytest: $(BIN)/lase
	$(BIN)/python -m pytest -q -n $(TEST_WORKERS) --dist loadgroup

test: pytest
	$(BIN)/python -W error -m compileall -q lase tests scripts
	$(MAKE) sample
	PATH="$(abspath $(BIN)):$$PATH" signoff run signoff/lase.toml

bench: $(BIN)/lase
	$(BIN)/python scripts/bench.py

liberty-samples: $(BIN)/lase
	$(BIN)/python scripts/liberty_samples.py
