# ibkeep: generator, cells and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS := dom_or8_mk_1 dom_or8_1
VIEWS := mag lef cdl

NPROC := $(shell nproc)
BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
IBKEEP := $(CMAKE_BUILD)/ibkeep
VENV := $(BUILD)/venv
PYTHON ?= python3
SIGNOFF_CONFIG := signoff/ibkeep.toml
SIGNOFF_OUTPUT := $(BUILD)/signoff_ibkeep.log
STEP_TIMES := $(BUILD)/step_times

CELL_TARGETS := $(addprefix cell-,$(CELLS))

.PHONY: all generator cells $(CELL_TARGETS) test ctest pytest signoff update clean

all: cells

# generator
generator:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j $(NPROC)

# cells
cells: $(CELL_TARGETS)

# ibkeep check runs apart from gen, so a failed check stops make here
$(CELL_TARGETS): cell-%: generator
	$(IBKEEP) gen cells/$*/$*.spec -o $(BUILD)/cells/$*
	$(IBKEEP) check $(BUILD)/cells/$*

# test steps
CTEST_RUN = ctest --test-dir $(CMAKE_BUILD) --output-on-failure --no-tests=error -j $(NPROC)

# pytest exits 5 when it collects nothing, which counts as a failure here
PYTEST_RUN = ( status=0; $(VENV)/bin/pytest tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; \
	exit $$status )

# pytest runs after a ctest failure too, so one CI run reports both
TESTS_RUN = ( failed=0; $(CTEST_RUN) || failed=1; $(PYTEST_RUN) || failed=1; exit $$failed )

# Only SIGNOFF PASS or SIGNOFF OPEN on the last line, with exit 0, passes.
# Any other last line (FAIL, ERROR, PARTIAL, a crash) fails.
SIGNOFF_RUN = ( status=0; signoff run $(SIGNOFF_CONFIG) 2>&1 | tee $(SIGNOFF_OUTPUT) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; echo; \
	verdict=$$(tail -n 1 $(SIGNOFF_OUTPUT)); \
	if [ $$status -ne 0 ]; then echo "signoff exited with $$status" >&2; exit 1; fi; \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	  *) echo "signoff did not pass: $$verdict" >&2; exit 1 ;; \
	esac )

# Runs a step, prints its wall time and keeps it in build/step_times,
# where .ci/run reads it.
timed = echo "== $(1)"; status=0; $(2) || status=$$?; \
	echo "$(1) $$SECONDS" >> $(STEP_TIMES); \
	echo "== $(1) took $$SECONDS s"; \
	exit $$status

# tests
test: all $(VENV)/bin/pytest
	@: > $(STEP_TIMES)
	@$(call timed,tests,$(TESTS_RUN))
	@$(call timed,signoff,$(SIGNOFF_RUN))

ctest:
	$(CTEST_RUN)

pytest: $(VENV)/bin/pytest
	$(PYTEST_RUN)

signoff:
	mkdir -p $(BUILD)
	$(SIGNOFF_RUN)

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest

# committed views
update: all
	for cell in $(CELLS); do \
	  for view in $(VIEWS); do \
	    cp $(BUILD)/cells/$$cell/$$cell.$$view cells/$$cell/$$cell.$$view; \
	  done; \
	done

clean:
	rm -rf $(BUILD)
