.PHONY: cells-report

# the report names the commit it was made on, so the run and the report go together
cells-report: all
	$(SIGNOFF) run signoff/merta_hd.toml
	$(PYTHON) -m merta.report --run build/signoff/merta_hd --out reports/cells.md
