OPENROAD ?= openroad
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
KIT_TECH_LEF := $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_LAYER_MAP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).map
# the kit's nominal rules from its Calibre deck; doc/block.rst compares them with the others at hand
BLOCK_RCX_RULES := $(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.$(PDK).nom.calibre
BLOCK_SUPPLIES := POWER_PINS="VPWR VPB" GROUND_PINS="VGND VNB"
BLOCK_FLOW := block/flow.tcl block/routed.tcl
BLOCK_BUILD := build/block

# merta_hd
BLOCK_HD_DESIGN := inc8
BLOCK_HD_NETLIST := block/inc8.v
BLOCK_HD_OUT := $(BLOCK_BUILD)
BLOCK_HD_TEMPLATE := $(BLOCK_BUILD)/merta_hd.tcl
BLOCK_HD_TECH_LEF := $(KIT_TECH_LEF)
BLOCK_HD_CELL_LEF := lef/merta_hd.lef
BLOCK_HD_LIBERTY := lib/merta_hd__tt.lib
BLOCK_HD_TAP := TAP
BLOCK_HD_FILL := FILL
BLOCK_HD_ROWS := merta_hd
BLOCK_HD_GDS := $(BLOCK_HD_OUT)/$(BLOCK_HD_DESIGN).gds

# merta_12t
BLOCK_12T_DESIGN := inc8
BLOCK_12T_NETLIST := block/inc8.v
BLOCK_12T_OUT := $(BLOCK_BUILD)/12t
BLOCK_12T_TEMPLATE := $(BLOCK_12T_OUT)/merta_12t.tcl
# OpenROAD names a LEF library after its file, so this one must not be called merta_12t
BLOCK_12T_TECH_LEF := $(BLOCK_12T_OUT)/merta_12t_tech.tlef
BLOCK_12T_CELL_LEF := lef/merta_12t.lef
BLOCK_12T_LIBERTY := lib/merta_12t__tt.lib
BLOCK_12T_TAP := TAP
BLOCK_12T_FILL := FILL
BLOCK_12T_ROWS := merta_12t
BLOCK_12T_GDS := $(BLOCK_12T_OUT)/$(BLOCK_12T_DESIGN).gds
GDS_12T_BUILD := $(GDS_BUILD)/12t

# kit twin, in the kit's own unithd rows
BLOCK_KIT_DESIGN := inc8_kit
BLOCK_KIT_NETLIST := block/inc8_kit.v
BLOCK_KIT_OUT := $(BLOCK_BUILD)/kit
BLOCK_KIT_TEMPLATE := $(BLOCK_HD_TEMPLATE)
BLOCK_KIT_TECH_LEF := $(KIT_TECH_LEF)
BLOCK_KIT_CELL_LEF := $(KIT_HD)/lef/sky130_fd_sc_hd.lef
BLOCK_KIT_LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_KIT_TAP := sky130_fd_sc_hd__tapvpwrvgnd_1
BLOCK_KIT_FILL := sky130_fd_sc_hd__fill_1
BLOCK_KIT_ROWS := unithd
BLOCK_KIT_GDS := $(BLOCK_KIT_OUT)/$(BLOCK_KIT_DESIGN).gds
KIT_GDS := $(KIT_HD)/gds/sky130_fd_sc_hd.gds

block-routed = $(addprefix $(BLOCK_$(1)_OUT)/$(BLOCK_$(1)_DESIGN).,odb def spef)
block-inputs = $(BLOCK_FLOW) $(BLOCK_$(1)_TEMPLATE) $(BLOCK_$(1)_TECH_LEF) $(BLOCK_$(1)_CELL_LEF) \
	$(BLOCK_$(1)_LIBERTY) $(BLOCK_$(1)_NETLIST)

.PHONY: block block-hd block-12t block-kit gds-12t

block: block-hd block-12t block-kit

block-hd: $(call block-routed,HD) $(BLOCK_HD_GDS)

block-12t: $(call block-routed,12T) $(BLOCK_12T_GDS)

block-kit: $(call block-routed,KIT) $(BLOCK_KIT_GDS)

# $(call block-flow,NAME) runs block/flow.tcl on the BLOCK_NAME_ variables above.
# A failed run removes the block's files, so that neither make nor signoff takes an earlier block for this one.
define block-flow
@mkdir -p $(BLOCK_$(1)_OUT)
@echo "openroad block/flow.tcl: $(BLOCK_$(1)_DESIGN) in $(BLOCK_$(1)_ROWS) rows, log in $(BLOCK_$(1)_OUT)/$(BLOCK_$(1)_DESIGN).flow.log"
@TEMPLATE=$(BLOCK_$(1)_TEMPLATE) TECH_LEF=$(BLOCK_$(1)_TECH_LEF) CELL_LEF=$(BLOCK_$(1)_CELL_LEF) \
	LIBERTY=$(BLOCK_$(1)_LIBERTY) NETLIST=$(BLOCK_$(1)_NETLIST) DESIGN=$(BLOCK_$(1)_DESIGN) OUT=$(BLOCK_$(1)_OUT) \
	TAP_CELL=$(BLOCK_$(1)_TAP) FILL_CELLS="$(BLOCK_$(1)_FILL)" $(BLOCK_SUPPLIES) RCX_RULES=$(BLOCK_RCX_RULES) \
	$(OPENROAD) -no_init -no_splash -exit block/flow.tcl < /dev/null > $(BLOCK_$(1)_OUT)/$(BLOCK_$(1)_DESIGN).flow.log 2>&1 \
	|| { tail -20 $(BLOCK_$(1)_OUT)/$(BLOCK_$(1)_DESIGN).flow.log >&2; \
		rm -f $(call block-routed,$(1)) $(BLOCK_$(1)_GDS); exit 1; }
@grep -E '^(Total wire length = |Total number of vias|router violations|parasitics)' \
	$(BLOCK_$(1)_OUT)/$(BLOCK_$(1)_DESIGN).flow.log | tail -4
endef

# $(call block-gds,NAME,CELLS_GDS) writes the block's GDS with the cells taken from CELLS_GDS
define block-gds
$(KLAYOUT_PYTHON) block/gds.py --def $(BLOCK_$(1)_OUT)/$(BLOCK_$(1)_DESIGN).def --lef $(BLOCK_$(1)_TECH_LEF) \
	--lef $(BLOCK_$(1)_CELL_LEF) --map $(BLOCK_LAYER_MAP) --cells-gds $(2) --out $@
endef

# rule table includes and the 12t technology LEF
$(BLOCK_HD_TEMPLATE): block/template.py merta/rules.py
	$(PYTHON) block/template.py merta_hd --out $@

$(BLOCK_12T_TEMPLATE): block/template.py merta/rules.py
	$(PYTHON) block/template.py merta_12t --out $@

$(BLOCK_12T_TECH_LEF): block/techlef.py block/template.py merta/rules.py merta/lef.py $(KIT_TECH_LEF)
	$(PYTHON) block/techlef.py merta_12t --kit-lef $(KIT_TECH_LEF) --out $@

# blocks
$(call block-routed,HD) &: $(call block-inputs,HD)
	$(call block-flow,HD)

$(call block-routed,12T) &: $(call block-inputs,12T)
	$(call block-flow,12T)

$(call block-routed,KIT) &: $(call block-inputs,KIT)
	$(call block-flow,KIT)

# GDS
$(BLOCK_HD_GDS): $(BLOCK_HD_OUT)/$(BLOCK_HD_DESIGN).def block/gds.py $(LAYOUT_CELLS:%=$(GDS_BUILD)/%.gds) \
		$(BLOCK_HD_CELL_LEF)
	$(call block-gds,HD,$(GDS_BUILD))

gds-12t: $(LAYOUT_CELLS:%=$(GDS_12T_BUILD)/%.gds)

$(GDS_12T_BUILD)/%.gds: build/mag/12t/%.mag $(XSCHEM_BUILD)/%.spice magic/gds.tcl $(VIEW_CHECKS)
	$(call magic-views,gds,merta_12t,build/mag/12t,$*,$@)

$(BLOCK_12T_GDS): $(BLOCK_12T_OUT)/$(BLOCK_12T_DESIGN).def block/gds.py $(LAYOUT_CELLS:%=$(GDS_12T_BUILD)/%.gds) \
		$(BLOCK_12T_TECH_LEF) $(BLOCK_12T_CELL_LEF)
	$(call block-gds,12T,$(GDS_12T_BUILD))

# the kit twin's cells come from the kit's GDS library, read where it lies
$(BLOCK_KIT_GDS): $(BLOCK_KIT_OUT)/$(BLOCK_KIT_DESIGN).def block/gds.py $(BLOCK_KIT_CELL_LEF) $(KIT_GDS)
	$(call block-gds,KIT,$(KIT_GDS))
