# ibkeep: generator, cells and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS := dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1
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

# family of specs beyond the library, as signoff/family.toml lists them
FAMILY_CONFIG := signoff/family.toml
FAMILY := $(shell sed -n 's/^ *"\(dom_fam_[A-Za-z0-9_]*\)",*$$/\1/p' $(FAMILY_CONFIG))
FAMILY_TARGETS := $(addprefix family-,$(FAMILY))
FAMILY_OUTPUT := $(BUILD)/signoff_family.log

.PHONY: all generator cells $(CELL_TARGETS) extract characterise char-cost constraint-report sizing sizing-sweep \
	comparison family $(FAMILY_TARGETS) test ctest pytest signoff \
	signoff-family update clean

all: characterise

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

# extraction and characterisation, on the netlist that signoff extract writes
extract: cells
	@$(call timed,extract,signoff extract $(SIGNOFF_CONFIG) $(CELLS))

# The benches' figures (leakage, hold, noise) go into the views, so they run first.
characterise: extract
	@$(call timed,benches,$(PYTHON) -m benches.report $(CELLS) --build $(BUILD) --jobs $(NPROC))
	@$(call timed,characterise,$(PYTHON) -m char $(CELLS) --build $(BUILD) --jobs $(NPROC))

# runs and ngspice seconds of the last characterisation by kind of work, with the nine-cell projection
char-cost:
	$(PYTHON) -m char.cost --build $(BUILD)

# every published constraint at ss against a full search of its pin, kept in doc/reports
constraint-report:
	mkdir -p doc/reports
	$(PYTHON) -m char.compare $(CELLS) --corner ss_100C_1v60 --build $(BUILD) --jobs $(NPROC) \
	  --output doc/reports/constraints_ss_100C_1v60.txt

# the sizing bench at the drawn sizes of every cell, and each cell's sweep over cells/NAME/sizing.toml
sizing: extract
	@$(call timed,sizing,for cell in $(CELLS); do $(PYTHON) -m benches.size $$cell --drawn --build $(BUILD) --jobs $(NPROC) > /dev/null || exit 1; done)

sizing-sweep: extract
	mkdir -p doc/reports/sizing
	for cell in $(CELLS); do \
	  $(PYTHON) -m benches.size $$cell --build $(BUILD) --jobs $(NPROC) --report doc/reports/sizing/$$cell.txt > /dev/null || exit 1; \
	done

# the central cells beside the kit logic they replace, in doc/comparison.rst
comparison: sizing
	$(PYTHON) -m benches.anchors --build $(BUILD) --jobs $(NPROC)
	$(PYTHON) -m benches.comparison --build $(BUILD)

family: $(FAMILY_TARGETS)

$(FAMILY_TARGETS): family-%: generator
	$(IBKEEP) gen tests/cases/family/$*.spec -o $(BUILD)/family/$*
	$(IBKEEP) check $(BUILD)/family/$*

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

# The family runs only the drawn checks, so its verdict is SIGNOFF PARTIAL when they all pass.
FAMILY_RUN = ( status=0; signoff run $(FAMILY_CONFIG) --only drc,abutment,lvs,lef 2>&1 | tee $(FAMILY_OUTPUT) || status=$$?; \
	verdict=$$(tail -n 1 $(FAMILY_OUTPUT)); \
	if [ $$status -ne 0 ]; then echo "signoff exited with $$status" >&2; exit 1; fi; \
	case "$$verdict" in \
	  "SIGNOFF PARTIAL"*) ;; \
	  *) echo "family sign-off did not pass: $$verdict" >&2; exit 1 ;; \
	esac )

# Runs a step, prints its wall time and keeps it in build/step_times,
# where .ci/run reads it.
timed = echo "== $(1)"; status=0; $(2) || status=$$?; \
	echo "$(1) $$SECONDS" >> $(STEP_TIMES); \
	echo "== $(1) took $$SECONDS s"; \
	exit $$status

# tests, on what make has built, so the cells are not characterised twice
test: $(VENV)/bin/pytest
	@$(call timed,family,$(MAKE) --no-print-directory -j $(NPROC) family)
	@$(call timed,tests,$(TESTS_RUN))
	@$(call timed,signoff,$(SIGNOFF_RUN))
	@$(call timed,signoff_family,$(FAMILY_RUN))

ctest:
	$(CTEST_RUN)

pytest: $(VENV)/bin/pytest
	$(PYTEST_RUN)

signoff:
	mkdir -p $(BUILD)
	$(SIGNOFF_RUN)

signoff-family: family
	$(FAMILY_RUN)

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
	mkdir -p lib doc/cells
	cp $(BUILD)/lib/ibkeep__*.lib lib/
	for cell in $(CELLS); do \
	  cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; \
	  cp $(BUILD)/doc/cells/$$cell.rst doc/cells/$$cell.rst; \
	done

clean:
	rm -rf $(BUILD)
