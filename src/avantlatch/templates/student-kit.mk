# A lab's student kit (python -m avantlatch.student_kit): make venv, once; then the handout's
# commands, run from this folder.
SHELL := /bin/bash
.PHONY: venv
include venv.mk
