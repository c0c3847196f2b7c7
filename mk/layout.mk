MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := INV_X1 MAJ3_X1 GEN2_X1 TAP FILL
LAYOUT_MAGS := $(LAYOUT_CELLS:%=mag/hd/%.mag)
LEF_BUILD := build/lef
GDS_BUILD := build/gds

.PHONY: mag lef lef-commit gds

# mag rewrites the committed layouts from the netlists; it is run by hand after a change of sizing,
# and tests/test_layout.py fails while the committed files lag behind
mag: $(LAYOUT_CELLS:%=build/xschem/%.spice)
	$(PYTHON) -m merta.layout $(LAYOUT_CELLS)

lef: $(LEF_BUILD)/merta_hd.lef

$(LEF_BUILD)/merta_hd.lef: $(LAYOUT_MAGS) magic/lef.tcl merta/lef.py
	@rm -rf $(LEF_BUILD)/cells
	@mkdir -p $(LEF_BUILD)/cells
	cd $(LEF_BUILD)/cells && MAG_DIR=$(abspath mag/hd) LEF_DIR=. CELLS="$(LAYOUT_CELLS)" \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath magic/lef.tcl) > magic.log 2>&1 \
		|| { tail -20 magic.log >&2; exit 1; }
	$(PYTHON) -m merta.lef --out $@ $(LAYOUT_CELLS:%=$(LEF_BUILD)/cells/%.lef)

lef-commit: $(LEF_BUILD)/merta_hd.lef
	cp $< lef/merta_hd.lef

gds: $(LAYOUT_CELLS:%=$(GDS_BUILD)/%.gds)

$(GDS_BUILD)/%.gds: mag/hd/%.mag magic/gds.tcl
	@mkdir -p $(GDS_BUILD)
	cd $(GDS_BUILD) && MAG_DIR=$(abspath mag/hd) GDS_DIR=. CELLS="$*" \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath magic/gds.tcl) > $*.log 2>&1 \
		|| { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@" >&2; exit 1; }
