# avant-latch: two commands on a fresh machine
#   make lib    venv, every cell and view (layouts into build/, views into lib/)
#   make test   the whole check (.ci/run calls this)
SHELL := /bin/bash
PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: venv cells lib test signoff clean

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: $(STAMP)
	$(PY) -m avantlatch.flow cells --jobs $(JOBS)

lib: $(STAMP)
	$(PY) -m avantlatch.flow lib --jobs $(JOBS)

signoff: $(STAMP)
	$(PY) -m avantlatch.flow signoff --jobs $(JOBS)

test: $(STAMP)
	$(PY) -m avantlatch.flow build --jobs $(JOBS)
	$(PY) -m pytest -q -n0 tests 2>/dev/null || $(PY) -m pytest -q tests

clean:
	rm -rf build
