TIMING_BUILD := build/timing
TIMING_CORNERS := tt ss
TIMING_REPORTS := $(foreach block,hd 12t kit,$(TIMING_CORNERS:%=$(TIMING_BUILD)/inc8_$(block).%.rpt))
TIMING_SOURCES := $(wildcard merta/timing/*.py) block/sta.tcl merta/netlist.py merta/cells.py merta/liberty.py

TIMING_KIT := $(TIMING_BUILD)/kit
TIMING_KIT_LIB := $(TIMING_KIT)/sky130_fd_sc_hd_extracted__ss.lib
TIMING_KIT_TT := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: timing kit-lib inc8-report

all: timing

timing: $(TIMING_REPORTS)

# kit cells at ss, 1.8 V, 100 C, which the kit has no Liberty of
kit-lib: $(TIMING_KIT_LIB)

$(TIMING_KIT_LIB): $(EXTRACTED)/.stamp $(KIT_EXTRACTED_NETLISTS) merta/characterise.py merta/liberty.py \
		merta/spice.py merta/cells.py merta/threshold.py
	$(PYTHON) -m merta.characterise --library sky130_fd_sc_hd_extracted --corner ss --jobs 2 --out $(TIMING_KIT) \
		--summary $(TIMING_KIT)/summary.json

# OpenSTA, one block and corner a run
$(TIMING_BUILD)/inc8_hd.%.rpt: build/block/inc8.odb build/block/inc8.spef lib/merta_hd__%.lib block/inc8.v \
		$(TIMING_SOURCES)
	$(PYTHON) -m merta.timing sta hd $*

$(TIMING_BUILD)/inc8_12t.%.rpt: build/block/12t/inc8.odb build/block/12t/inc8.spef lib/merta_12t__%.lib block/inc8.v \
		$(TIMING_SOURCES)
	$(PYTHON) -m merta.timing sta 12t $*

$(TIMING_BUILD)/inc8_kit.tt.rpt: build/block/kit/inc8_kit.odb build/block/kit/inc8_kit.spef $(TIMING_KIT_TT) \
		block/inc8_kit.v $(TIMING_SOURCES)
	$(PYTHON) -m merta.timing sta kit tt

$(TIMING_BUILD)/inc8_kit.ss.rpt: build/block/kit/inc8_kit.odb build/block/kit/inc8_kit.spef $(TIMING_KIT_LIB) \
		block/inc8_kit.v $(TIMING_SOURCES)
	$(PYTHON) -m merta.timing sta kit ss

# the report names the commit of the tree it was made on, as cells-report does
inc8-report: timing
	$(PYTHON) -m merta.timing report --out reports/inc8.md
