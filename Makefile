# make library: the libraries of config/full.toml, the chain study, the fanout study and the mapped design's paths; make test: the CI
# sample, the chain, the fanout sample, unit tests and signoff
SHELL := /bin/bash
PYTHON := .venv/bin/python
STAMP := .venv/.installed
# worker processes, one ngspice each; 0 takes one a core
WORKERS ?= 0
# pytest-xdist's workers: with WORKERS 0, one a core that this process may run on
PYTEST_WORKERS := $(if $(filter 0,$(WORKERS)),$(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))'),$(WORKERS))

.PHONY: library test venv samples clean

venv: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

library: venv
	$(PYTHON) -m brinkliberty.cli extract config/full.toml
	$(PYTHON) -m brinkliberty.cli characterise config/full.toml --workers $(WORKERS)
	$(PYTHON) -m brinkliberty.cli chain config/full.toml --workers $(WORKERS)
	$(PYTHON) -m brinkliberty.cli fanout config/full.toml --workers $(WORKERS)
	$(PYTHON) -m brinkliberty.cli mapped config/full.toml --workers $(WORKERS)

# every step runs, so CI prints the signoff verdict even when a test fails
test: venv
	$(PYTHON) -m brinkliberty.cli extract config/ci.toml
	$(PYTHON) -m brinkliberty.cli characterise config/ci.toml --workers $(WORKERS)
	status=0; \
	$(PYTHON) -m brinkliberty.cli chain config/ci.toml --workers $(WORKERS) || status=1; \
	$(PYTHON) -m brinkliberty.cli fanout config/ci.toml --workers $(WORKERS) || status=1; \
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(PYTEST_WORKERS) || status=1; \
	$(PYTHON) -m brinkliberty.cli check config/ci.toml || status=1; \
	/usr/bin/time -f 'wall=%e user=%U sys=%S' -o build/signoff.time signoff run signoff/brinkliberty.toml || status=1; \
	$(PYTHON) -m brinkliberty.cli report config/ci.toml > /dev/null || status=1; \
	$(PYTHON) -m brinkliberty.cli accuracy || status=1; \
	exit $$status

# copies the built libraries and the reports into the committed samples
samples:
	$(PYTHON) -m brinkliberty.cli samples

clean:
	rm -rf build
