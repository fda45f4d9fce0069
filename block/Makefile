# The demonstration block, placed and routed by OpenROAD-flow-scripts, then signed off:
#   make -C block          flow + kit DRC + kit LVS + OpenSTA + gate-level sim + PNG + reports/block.md
#   make -C block netlist  regenerate avant_block.v from block.toml
# Everything is written under build/block/ (never committed) except reports/block.md.
SHELL := /bin/bash
ROOT := $(abspath ..)
PY := $(ROOT)/.venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all flow signoff netlist clean

all:
	$(PY) block_flow.py all

flow:
	$(PY) block_flow.py flow

signoff:
	$(PY) block_flow.py signoff

netlist:
	$(PY) netlist.py

clean:
	rm -rf $(ROOT)/build/block
