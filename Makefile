PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

SIGNOFF ?= signoff
CONFIGS := signoff/merta_hd.toml

.PHONY: all test pytest signoff pending clean

all: netlists lef extracted lib verilog

# the views are read in build order, because each rule's prerequisites name the variables of the ones before
include mk/xschem.mk mk/layout.mk mk/extract.mk
include $(filter-out mk/xschem.mk mk/layout.mk mk/extract.mk,$(sort $(wildcard mk/*.mk)))

test: all pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
