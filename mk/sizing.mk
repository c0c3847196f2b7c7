.PHONY: sizing

# the sweep sizes INV_X1, BUF_X2 and AND4_X1 and gives the study its starting sizes, the study sizes
# MAJ3_X1 and GEN2_X1, gen3 sizes GEN3_X1 from its window up and adds it to merta/study_choice.toml,
# mismatch widens the ratio cells that mismatch samples show too close to their switching point, apply
# writes that file into the schematics, and the report reruns the applied sizes on the netlists made
# from them
sizing: netlists
	$(PYTHON) -m merta.sizing sweep
	$(PYTHON) -m merta.sizing study
	$(PYTHON) -m merta.sizing gen3
	$(PYTHON) -m merta.sizing mismatch
	$(PYTHON) -m merta.sizing apply
	$(MAKE) netlists
	$(PYTHON) -m merta.sizing report
