.PHONY: sizing

# the sweep sizes INV_X1 and gives the study its starting sizes, the study sizes the ratio cells,
# apply writes merta/study_choice.toml into the schematics, and the report reruns the
# applied sizes on the netlists made from them
sizing: netlists
	$(PYTHON) -m merta.sizing sweep
	$(PYTHON) -m merta.sizing study
	$(PYTHON) -m merta.sizing apply
	$(MAKE) netlists
	$(PYTHON) -m merta.sizing report
