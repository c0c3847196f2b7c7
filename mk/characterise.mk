LIB_BUILD := build/lib
LIB_CORNERS := tt ss
LIBS := $(LIB_CORNERS:%=$(LIB_BUILD)/merta_hd__%.lib)
CHARACTERISER := merta/characterise.py merta/liberty.py merta/spice.py merta/cells.py merta/threshold.py

.PHONY: lib lib-commit

lib: $(LIBS)

# one run writes both corners from signoff's own extraction
$(LIBS) &: $(EXTRACTED)/.stamp $(EXTRACTED_NETLISTS) lef/merta_hd.lef $(CHARACTERISER)
	$(PYTHON) -m merta.characterise --out $(LIB_BUILD)

lib-commit: $(LIBS)
	@mkdir -p lib
	cp $(LIBS) lib/
