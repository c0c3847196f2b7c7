EXTRACT_CELLS := INV_X1 BUF_X2 MAJ3_X1 GEN2_X1 GEN3_X1 AND4_X1 TIE
KIT_TWINS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__a21o_1 \
	sky130_fd_sc_hd__and4_1 sky130_fd_sc_hd__conb_1
EXTRACTED := build/extracted/hd
EXTRACTED_NETLISTS := $(EXTRACT_CELLS:%=$(EXTRACTED)/%.spice)
KIT_EXTRACTED_NETLISTS := $(KIT_TWINS:%=$(EXTRACTED)/kit/%.spice)

.PHONY: extracted

extracted: $(EXTRACTED)/.stamp

# signoff's own extraction, so that the characteriser sees the netlist that the arcs check simulates. The
# netlists are targets too, so that a rule reading one rebuilds when it changes.
$(EXTRACTED)/.stamp $(EXTRACTED_NETLISTS) $(KIT_EXTRACTED_NETLISTS) &: $(LAYOUT_MAGS) $(NETLISTS) \
		signoff/merta_hd.toml mk/extract.mk
	@mkdir -p $(EXTRACTED)/kit
	$(SIGNOFF) extract signoff/merta_hd.toml $(EXTRACT_CELLS) --to $(EXTRACTED) --out build/extract/hd
	$(SIGNOFF) extract signoff/merta_hd.toml $(KIT_TWINS) --to $(EXTRACTED)/kit --out build/extract/kit
	@for cell in $(EXTRACT_CELLS); do test -s $(EXTRACTED)/$$cell.spice \
		|| { echo "signoff extract wrote no $(EXTRACTED)/$$cell.spice" >&2; exit 1; }; done
	@touch $(EXTRACTED)/.stamp
