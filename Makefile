PYTHON ?= $(shell scripts/find-python)
VENV ?= build/venv
INSTALLED = $(VENV)/installed
# run from this tree, so that a patched copy of the project builds its own sources
ATTUNE = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.cli

all: $(INSTALLED)
	$(ATTUNE) build core

# one cell, as in make cell CELL=attune_inv_x1
cell: $(INSTALLED)
	$(ATTUNE) build $(CELL)

views: all
	$(ATTUNE) views

$(INSTALLED): pyproject.toml
	@test -n "$(PYTHON)" || { echo "make: Python 3.12 not found" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# one pytest worker for each core that make may run on; JOBS=0 runs the tests in one process
JOBS ?= $(shell $(VENV)/bin/python -c 'import os; print(len(os.sched_getaffinity(0)))')
PYTEST = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -rs

test: $(INSTALLED)
	$(PYTEST) -n $(JOBS) --dist loadgroup -m "not extracted and not grid" tests

# the plan of every point of the buffered adder's default grid, a benchmark outside CI until the
# planner plans a point in seconds (signoff/pending, release1:study:sweep)
grid: $(INSTALLED)
	$(PYTEST) -n $(JOBS) -m grid --durations=0 tests/test_sweep.py

# the five sign-off corners, process/temperature
LIB_CORNERS = tt/27 ss/125 ss/-40 sf/-40 ff/-40
CHAR = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.char

lib: all
	signoff extract signoff/attune.toml
	rm -f build/lib/*.lib
	for corner in $(LIB_CORNERS); do \
		$(CHAR) core --corner $${corner%/*} --temp $${corner#*/} || exit 1; \
	done

# lib/ holds the five files of the last make lib, and nothing else
lib-install:
	rm -f lib/*.lib
	mkdir -p lib
	for corner in $(LIB_CORNERS); do \
		ls build/lib/attune_$${corner%/*}_*V_$$(echo $${corner#*/} | tr - m)C.lib || exit 1; \
	done | xargs -I{} cp {} lib/

# the four-bit carry-save slice, placed and routed into build/block
block: all
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.block

# OpenSTA at the slow corners with the path bench and its derates, on the routed slice
timing: block
	signoff extract signoff/attune.toml
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.timing

# the full adder's default grid, a benchmark outside CI
sweep: all
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.sweep fa --pratio 0.5:3:6 --nratio 0.5:3:6 --corners tt,ss --temps -40,27,125

# two points for CI: the latch nMOS at half the pass width flips, at the full width it does not
sweep-ci: all
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.sweep fa --pratio 1:1:1 --nratio 0.5:1:2 --corners tt --temps 27 --out build/sweep-ci

# the CPU time of each core cell's plan, planned afresh; a benchmark outside CI
plan-times: $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.floorplan attune_inv_x1 attune_tap attune_srpl_xor2_x1 attune_srpl_fa_x1 attune_srpl_in_x1

wiring: all
	signoff extract signoff/attune.toml
	$(PYTEST) -m extracted tests
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m attune.wiring core

.PHONY: all cell views test grid wiring lib lib-install block timing sweep sweep-ci plan-times
