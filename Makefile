PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

SIGNOFF ?= signoff
CONFIGS := signoff/merta_hd.toml signoff/merta_12t.toml
NPROC := $(shell nproc 2>/dev/null || echo 1)

# the pinned test environment, which make test builds when it is missing
VENV := build/venv
# The Python with KLayout's module stays the one found before the venv is put first on PATH, because the
# venv has no klayout.
PYTHON_EXE ?= $(shell command -v python3)
export PYTHON_EXE
VENV_BIN := $(CURDIR)/$(VENV)/bin
VENV_STAMP := $(VENV)/.installed

.PHONY: all test check pytest signoff pending venv clean

all: netlists lef extracted lib verilog mag-12t lef-12t extracted-12t lib-12t verilog-12t block

# the views are read in build order, because each rule's prerequisites name the variables of the ones before,
# and merta_12t, which reuses the merta_hd views' variables, comes last
include mk/xschem.mk mk/layout.mk mk/extract.mk
include $(filter-out mk/xschem.mk mk/layout.mk mk/extract.mk mk/twelve.mk,$(sort $(wildcard mk/*.mk)))
include mk/twelve.mk

# the build runs on the venv's Python too; pytest and signoff put the venv first on PATH themselves
test: $(VENV_STAMP)
	$(MAKE) check PYTHON="$(VENV_BIN)/python"

check: all pytest pending signoff

venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	@python=python3.11; command -v $$python >/dev/null 2>&1 || python=python3; \
	$$python -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
		|| { echo "make venv: $$python is not Python 3.11" >&2; exit 1; }; \
	rm -rf $(VENV) && $$python -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --disable-pip-version-check -q -e '.[test]'
	@touch $@

pytest: $(VENV_STAMP)
	PATH="$(VENV_BIN):$$PATH" $(VENV)/bin/python -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# under 4 cores the runs go one after the other to keep CI within its time; otherwise they run at once,
# each into its own folder, and each run's output is printed whole once both have ended
signoff: all $(VENV_STAMP)
ifeq ($(shell test $(NPROC) -lt 4 && echo serial),serial)
	@export PATH="$(VENV_BIN):$$PATH"; \
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status
else
	@mkdir -p build
	@export PATH="$(VENV_BIN):$$PATH"; \
	pids=""; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.out 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.out; done; exit $$status
endif

clean:
	rm -rf build
