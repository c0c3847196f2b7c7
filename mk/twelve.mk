TWELVE_CELLS := $(LAYOUT_CELLS)
TWELVE_LOGIC_CELLS := $(EXTRACT_CELLS)
TWELVE_MAG := build/mag/12t
TWELVE_MAGS := $(TWELVE_CELLS:%=$(TWELVE_MAG)/%.mag)
# the retargeter and the modules it imports
RETARGETER := $(addprefix merta/,__main__.py retarget.py magfile.py rules.py geometry.py layout.py placer.py schematic.py)

TWELVE_LEF := $(LEF_BUILD)/merta_12t.lef
TWELVE_SITE_LEF := $(LEF_BUILD)/merta_12t_site.lef

TWELVE_EXTRACTED := build/extracted/12t
TWELVE_EXTRACTED_NETLISTS := $(TWELVE_LOGIC_CELLS:%=$(TWELVE_EXTRACTED)/%.spice)
TWELVE_LIBS := $(LIB_CORNERS:%=$(LIB_BUILD)/merta_12t__%.lib)

TWELVE_VERILOG_LIBERTY := lib/merta_12t__tt.lib
TWELVE_VERILOG_BUILD := build/verilog/12t
TWELVE_VERILOG_FILES := $(VERILOG_CELLS:%=$(TWELVE_VERILOG_BUILD)/%.v)

.PHONY: mag-12t lef-12t extracted-12t lib-12t verilog-12t lef-12t-commit lib-12t-commit verilog-12t-commit

# layouts
mag-12t: $(TWELVE_MAGS)

# The retargeter writes no file at all when one input is bad. The old layouts are removed first,
# so that signoff never judges layouts of an earlier retargeter after a failed run.
$(TWELVE_MAGS) &: $(LAYOUT_MAGS) $(RETARGETER)
	@rm -f $(TWELVE_MAGS)
	$(PYTHON) -m merta retarget --to 12t --out $(TWELVE_MAG) $(LAYOUT_MAGS)

# LEF
lef-12t: $(TWELVE_LEF) $(TWELVE_SITE_LEF)

$(TWELVE_LEF): $(TWELVE_MAGS) $(NETLISTS) magic/lef.tcl $(VIEW_CHECKS)
	$(call magic-views,lef,merta_12t,$(TWELVE_MAG),$(TWELVE_CELLS),$@)

$(TWELVE_SITE_LEF): merta/lef.py merta/rules.py
	$(PYTHON) -m merta.lef site --template 12t --out $@

lef-12t-commit: $(TWELVE_LEF) $(TWELVE_SITE_LEF)
	cp $(TWELVE_LEF) $(TWELVE_SITE_LEF) lef/

# extraction
extracted-12t: $(TWELVE_EXTRACTED)/.stamp

$(TWELVE_EXTRACTED)/.stamp $(TWELVE_EXTRACTED_NETLISTS) &: $(TWELVE_MAGS) $(NETLISTS) signoff/merta_12t.toml
	@mkdir -p $(TWELVE_EXTRACTED)
	$(SIGNOFF) extract signoff/merta_12t.toml $(TWELVE_LOGIC_CELLS) --to $(TWELVE_EXTRACTED) --out build/extract/12t
	@for cell in $(TWELVE_LOGIC_CELLS); do test -s $(TWELVE_EXTRACTED)/$$cell.spice \
		|| { echo "signoff extract wrote no $(TWELVE_EXTRACTED)/$$cell.spice" >&2; exit 1; }; done
	@touch $(TWELVE_EXTRACTED)/.stamp

# Liberty
lib-12t: $(TWELVE_LIBS)

$(TWELVE_LIBS) &: $(TWELVE_EXTRACTED)/.stamp $(TWELVE_EXTRACTED_NETLISTS) lef/merta_12t.lef $(CHARACTERISER)
	$(PYTHON) -m merta.characterise --library merta_12t --out $(LIB_BUILD)

lib-12t-commit: $(TWELVE_LIBS)
	@mkdir -p lib
	cp $(TWELVE_LIBS) lib/

# Verilog
verilog-12t: $(TWELVE_VERILOG_FILES)

$(TWELVE_VERILOG_FILES) &: $(TWELVE_VERILOG_LIBERTY) merta/verilog.py merta/threshold.py merta/liberty.py \
		merta/schematic.py
	$(PYTHON) -m merta.verilog --library merta_12t --liberty $(TWELVE_VERILOG_LIBERTY) \
		--out $(TWELVE_VERILOG_BUILD) $(VERILOG_CELLS)

verilog-12t-commit: $(TWELVE_VERILOG_FILES)
	@mkdir -p verilog/12t
	cp $(TWELVE_VERILOG_FILES) verilog/12t/
