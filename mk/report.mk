.PHONY: cells-report

# reads the out folder of the last whole `signoff run signoff/merta_hd.toml`
cells-report:
	$(PYTHON) -m merta.report --run build/signoff/merta_hd --out reports/cells.md
