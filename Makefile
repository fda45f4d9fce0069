# avant-latch: two commands do all set-up on a fresh machine (README):
#   make lib    the venv, then every cell and view: layouts into build/, views into lib/
#   make test   the whole check (.ci/run calls exactly this)
SHELL := /bin/bash
PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
PIP_VERSION := 26.3.1
export PDK_ROOT ?= /opt/pdk
# the kit's .spiceinit and kpex read PDK; the machine presets another kit
export PDK := ihp-sg13g2
# runs repeat: one hash order, one thread a simulator process
export PYTHONHASHSEED := 0
export OMP_NUM_THREADS := 1

.PHONY: all venv lib cells signoff test unmet gallery block ci-report sizing clean

all: lib

venv: $(STAMP)
$(STAMP): pyproject.toml requirements.lock
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pip==$(PIP_VERSION)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.lock
	$(VENV)/bin/pip install --quiet --no-deps --no-build-isolation -e .
	touch $@

lib: $(STAMP)
	$(PY) -m avantlatch.flow lib

cells: $(STAMP)
	$(PY) -m avantlatch.flow cells

signoff: $(STAMP)
	$(PY) -m avantlatch.flow signoff

block: $(STAMP)
	$(MAKE) -C block

gallery: $(STAMP)
	$(PY) -m avantlatch.gallery build/gallery/primitive_gallery.gds

test: $(STAMP)
	$(PY) -m pytest -v tests

# a lab's sizing study (labs/$(LAB)/sizing.py): its sizing.json and the handout's "Sizing" section; it takes
# the wiring of the lab cell's last extraction (build/pex/, written by make lib)
LAB ?= lab4_sdet
sizing: $(STAMP)
	$(PY) labs/$(LAB)/sizing.py

# UNMET.toml rewritten from targets.toml and the committed reports (tests/test_unmet.py keeps it true)
unmet: $(STAMP)
	$(PY) -m avantlatch.unmet --write

ci-report: $(STAMP)
	$(PY) -m avantlatch.ci_report

clean:
	rm -rf build
