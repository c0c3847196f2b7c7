PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

SIGNOFF ?= signoff
CONFIGS := signoff/merta_hd.toml

.PHONY: all test pytest signoff pending clean

all: netlists lef

include $(sort $(wildcard mk/*.mk))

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
