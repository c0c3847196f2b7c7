# REFERENCES names the folder that holds the papers' text renderings
.PHONY: fixtures threshold-fixtures

fixtures: threshold-fixtures

threshold-fixtures:
	@test -n "$(REFERENCES)" || { echo "set REFERENCES to the folder of the reference papers" >&2; exit 1; }
	$(PYTHON) scripts/extract_bearing_sets.py \
		$(REFERENCES)/cmos-artificial-neuron-training-on-logical-threshold-functions.md \
		tests/fixtures/horner_bearing_sets.json
