REFERENCES ?= ../shared/references

.PHONY: fixtures threshold-fixtures

fixtures: threshold-fixtures

threshold-fixtures:
	$(PYTHON) scripts/extract_bearing_sets.py \
		$(REFERENCES)/cmos-artificial-neuron-training-on-logical-threshold-functions.md \
		tests/fixtures/horner_bearing_sets.json
