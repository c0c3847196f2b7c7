.PHONY: sizing

# the sweep chooses, apply writes the schematics, and the report reruns the
# chosen sizes on the netlists made from them
sizing: netlists
	$(PYTHON) -m merta.sizing sweep
	$(PYTHON) -m merta.sizing apply
	$(MAKE) netlists
	$(PYTHON) -m merta.sizing study
	$(PYTHON) -m merta.sizing report
