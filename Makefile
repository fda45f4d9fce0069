# avant-latch: two commands do all set-up on a fresh machine (README):
#   make lib    the venv, then every cell and view: layouts into build/, views into lib/, the
#               reports, the datasheets and the handouts' figures
#   make test   the whole check (.ci/run calls exactly this)
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
# the kit's .spiceinit and kpex read PDK; the machine presets another kit
export PDK := ihp-sg13g2
# runs repeat: one hash order, one thread a simulator process
export PYTHONHASHSEED := 0
export OMP_NUM_THREADS := 1

.PHONY: all venv lib cells signoff test unmet gallery block ci-report sizing student-kit clean

all: lib

include venv.mk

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

# a lab's sizing study (labs/$(LAB)/sizing.py): its sizing.json and its report sizing.md; it takes
# the wiring of the lab cell's last extraction (build/pex/, written by make lib)
LAB ?= lab4_sdet
sizing: $(STAMP)
	$(PY) labs/$(LAB)/sizing.py

# UNMET.toml rewritten from targets.toml and the committed reports (tests/test_unmet.py keeps it true)
unmet: $(STAMP)
	$(PY) -m avantlatch.unmet --write

# a lab's student kit (the handout, the given schematics, starting place.py and nets.txt, the package):
# build/student-kit/$(LAB)/
student-kit: $(STAMP)
	$(PY) -m avantlatch.student_kit $(LAB)

ci-report: $(STAMP)
	$(PY) -m avantlatch.ci_report

clean:
	rm -rf build
