PYTHON ?= python3
PIP_FLAGS ?= --no-cache-dir --disable-pip-version-check -q
RUN ?= ci

.PHONY: install test study pending signoff benchmark

install:
	$(PYTHON) -m pip install $(PIP_FLAGS) ".[test]"

test: install
	$(PYTHON) -m pytest -q

study: install
	$(PYTHON) -m neroma study --sample ci --run $(RUN)

pending:
	$(PYTHON) -m neroma pending --check --results build/study/$(RUN)/results.csv

signoff:
	signoff run signoff/neroma_sky130.toml

benchmark: install
	$(PYTHON) benchmarks/reduce.py
