BASE_PYTHON ?= python3
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
PIP_FLAGS ?= --no-cache-dir --disable-pip-version-check -q
RUN ?= ci

.PHONY: install test study pending signoff benchmark

# a virtual environment of the project's own, since a Debian system Python refuses pip installs
$(PYTHON):
	$(BASE_PYTHON) -m venv $(VENV)

install: $(PYTHON)
	$(PYTHON) -m pip install $(PIP_FLAGS) ".[test]"

test: install
	$(PYTHON) -m pytest -q

study: install
	$(PYTHON) -m neroma study --sample ci --run $(RUN)

pending:
	$(PYTHON) -m neroma pending --check --results build/study/$(RUN)/results.csv

signoff:
	signoff run signoff/neroma_sky130.toml
	signoff run signoff/neroma_sg13g2.toml

benchmark: install
	$(PYTHON) benchmarks/reduce.py

.PHONY: nets
nets: $(PYTHON)
	for kit in sky130A ihp-sg13g2; do \
	  for net in short_m1 long_m2 fork_m2 top_long bus2_m2; do \
	    for variant in nominal hrhc lrlc; do \
	      $(PYTHON) -m neroma.layout.extract --kit $$kit --net $$net --variant $$variant || exit 1; \
	    done; \
	  done; \
	done
