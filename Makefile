PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

SIGNOFF ?= signoff
CONFIGS := signoff/merta_hd.toml signoff/merta_12t.toml
NPROC := $(shell nproc 2>/dev/null || echo 1)

.PHONY: all test pytest signoff pending clean

all: netlists lef extracted lib verilog mag-12t lef-12t extracted-12t lib-12t verilog-12t block

# the views are read in build order, because each rule's prerequisites name the variables of the ones before,
# and merta_12t, which reuses the merta_hd views' variables, comes last
include mk/xschem.mk mk/layout.mk mk/extract.mk
include $(filter-out mk/xschem.mk mk/layout.mk mk/extract.mk mk/twelve.mk,$(sort $(wildcard mk/*.mk)))
include mk/twelve.mk

test: all pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# under 4 cores the runs go one after the other to keep CI within its time; otherwise they run at once,
# each into its own folder, and each run's output is printed whole once both have ended
signoff: all
ifeq ($(shell test $(NPROC) -lt 4 && echo serial),serial)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status
else
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.out 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.out; done; exit $$status
endif

clean:
	rm -rf build
