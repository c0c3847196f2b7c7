MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := INV_X1 BUF_X2 MAJ3_X1 GEN2_X1 GEN3_X1 AND4_X1 TIE TAP FILL
LAYOUT_MAGS := $(LAYOUT_CELLS:%=mag/hd/%.mag)
LEF_BUILD := build/lef
GDS_BUILD := build/gds
# merta.views and the modules it imports
VIEW_CHECKS := $(addprefix merta/,views.py lef.py magfile.py geometry.py layout.py placer.py schematic.py rules.py)

.PHONY: mag lef lef-commit gds

# mag rewrites the committed layouts from the netlists; it is run by hand after a change of sizing,
# and tests/test_layout.py fails while the committed files lag behind
mag: $(LAYOUT_CELLS:%=build/xschem/%.spice)
	$(PYTHON) -m merta.layout $(LAYOUT_CELLS)

# $(call magic-views,KIND,LIBRARY,MAG_DIR,CELLS,OUT) runs magic/KIND.tcl in a folder of its own and has
# merta.views check Magic's log, the layouts against the schematics and the views against the layouts.
# Only then is OUT moved into place, so a failed run leaves the earlier OUT as it was.
define magic-views
@mkdir -p build
@run=$$(mktemp -d build/$(1)-$(2).XXXXXX) || exit 1; \
trap 'rm -rf "$$run"' EXIT; trap 'exit 1' HUP INT TERM; \
echo "magic $(1) write $(4) from $(3)"; \
status=0; \
(cd "$$run" && MAG_DIR=$(abspath $(3)) CELLS="$(4)" \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath magic/$(1).tcl) < /dev/null > magic.log 2>&1) \
	|| status=$$?; \
$(PYTHON) -m merta.views $(1) --library $(2) --mag-dir $(3) --netlists $(XSCHEM_BUILD) \
	--run "$$run" --magic-status $$status --out $(5) $(4)
endef

lef: $(LEF_BUILD)/merta_hd.lef

$(LEF_BUILD)/merta_hd.lef: $(LAYOUT_MAGS) $(NETLISTS) magic/lef.tcl $(VIEW_CHECKS)
	$(call magic-views,lef,merta_hd,mag/hd,$(LAYOUT_CELLS),$@)

lef-commit: $(LEF_BUILD)/merta_hd.lef
	cp $< lef/merta_hd.lef

gds: $(LAYOUT_CELLS:%=$(GDS_BUILD)/%.gds)

$(GDS_BUILD)/%.gds: mag/hd/%.mag $(XSCHEM_BUILD)/%.spice magic/gds.tcl $(VIEW_CHECKS)
	$(call magic-views,gds,merta_hd,mag/hd,$*,$@)
