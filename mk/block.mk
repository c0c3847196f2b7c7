OPENROAD ?= openroad
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCK_TECH_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_LAYER_MAP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).map

BLOCK := inc8
BLOCK_BUILD := build/block
BLOCK_TEMPLATE := $(BLOCK_BUILD)/merta_hd.tcl
BLOCK_ROUTED := $(BLOCK_BUILD)/$(BLOCK).odb $(BLOCK_BUILD)/$(BLOCK).def

.PHONY: block

block: $(BLOCK_ROUTED) $(BLOCK_BUILD)/$(BLOCK).gds

$(BLOCK_TEMPLATE): block/template.py merta/rules.py
	$(PYTHON) block/template.py merta_hd --out $@

# a failed run removes the block's database, DEF and GDS, so that neither make nor signoff takes an earlier block for this one
$(BLOCK_ROUTED) &: block/flow.tcl block/routed.tcl $(BLOCK_TEMPLATE) block/$(BLOCK).v lef/merta_hd.lef lib/merta_hd__tt.lib
	@mkdir -p $(BLOCK_BUILD)
	@echo "openroad block/flow.tcl: $(BLOCK) in merta_hd rows, log in $(BLOCK_BUILD)/$(BLOCK).flow.log"
	@TEMPLATE=$(BLOCK_TEMPLATE) TECH_LEF=$(BLOCK_TECH_LEF) CELL_LEF=lef/merta_hd.lef LIBERTY=lib/merta_hd__tt.lib \
		NETLIST=block/$(BLOCK).v DESIGN=$(BLOCK) OUT=$(BLOCK_BUILD) \
		$(OPENROAD) -no_init -no_splash -exit block/flow.tcl < /dev/null > $(BLOCK_BUILD)/$(BLOCK).flow.log 2>&1 \
		|| { tail -20 $(BLOCK_BUILD)/$(BLOCK).flow.log >&2; rm -f $(BLOCK_ROUTED) $(BLOCK_BUILD)/$(BLOCK).gds; exit 1; }
	@grep -E '^(Total wire length = |Total number of vias|router violations)' $(BLOCK_BUILD)/$(BLOCK).flow.log | tail -3

$(BLOCK_BUILD)/$(BLOCK).gds: $(BLOCK_BUILD)/$(BLOCK).def block/gds.py $(LAYOUT_CELLS:%=$(GDS_BUILD)/%.gds) lef/merta_hd.lef
	$(KLAYOUT_PYTHON) block/gds.py --def $< --lef $(BLOCK_TECH_LEF) --lef lef/merta_hd.lef --map $(BLOCK_LAYER_MAP) \
		--cells-gds $(GDS_BUILD) --out $@
