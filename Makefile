# gaslice: two commands.
#   make        install the project's own dependencies (project-local), build the C++ tool,
#               generate every cell, run every reference check, write build/reports/summary.md
#               and build and check the ORFS block (block/run.sh, build/reports/block.md)
#   make test   run the tests (tests/run.sh) on top of that
SHELL := /bin/bash
PY      ?= python3
VENV    := .venv
Z3_VERSION := 4.13.3.0
Z3_DIR  := $(VENV)/z3
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all block tool test clean
all: tool
	GSL_SLOTS=$(CURDIR)/build/slots:$(JOBS) build/gaslice all -j $(JOBS)
	$(MAKE) --no-print-directory block

# the ORFS block (block/): rebuilt when a source, a view or a cell layout changes
BLOCK_INPUTS = $(wildcard block/*) lef/gaslice.lef $(wildcard lib/*.lib) cells/ORDER \
               $(wildcard cells/*/*.cdl) tech/gaslice.tmpl $(wildcard build/gds/gsl_*.gds)
block: build/block/.done
build/block/.done: $(BLOCK_INPUTS)
	block/run.sh $(JOBS)
	touch $@

tool: build/gaslice

# z3's C++ API from the pinned z3-solver wheel, in a project-local venv
$(VENV)/.z3-$(Z3_VERSION):
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q z3-solver==$(Z3_VERSION)
	touch $@

build/cmake/Makefile: CMakeLists.txt $(VENV)/.z3-$(Z3_VERSION)
	cmake -S . -B build/cmake -DZ3_WHEEL_DIR=$$($(VENV)/bin/python -c 'import z3,os;print(os.path.dirname(z3.__file__))') >/dev/null

build/gaslice: build/cmake/Makefile $(shell find src -name '*.cpp' -o -name '*.h')
	cmake --build build/cmake -j $(JOBS)

test: all
	tests/run.sh

clean:
	rm -rf build
