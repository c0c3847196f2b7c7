VERILOG_CELLS := INV_X1 BUF_X2 MAJ3_X1 GEN2_X1 GEN3_X1 AND4_X1 TIE TAP FILL
VERILOG_LIBERTY := lib/merta_hd__tt.lib
VERILOG_BUILD := build/verilog/hd
VERILOG_FILES := $(VERILOG_CELLS:%=$(VERILOG_BUILD)/%.v)

.PHONY: verilog verilog-commit

verilog: $(VERILOG_FILES)

# one run writes every model, and writes none when the Liberty cannot be read
$(VERILOG_FILES) &: $(VERILOG_LIBERTY) merta/verilog.py merta/threshold.py merta/liberty.py merta/schematic.py
	$(PYTHON) -m merta.verilog --liberty $(VERILOG_LIBERTY) --out $(VERILOG_BUILD) $(VERILOG_CELLS)

verilog-commit: $(VERILOG_FILES)
	@mkdir -p verilog/hd
	cp $(VERILOG_FILES) verilog/hd/
