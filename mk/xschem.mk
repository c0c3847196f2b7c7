PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_CELLS := INV_X1 BUF_X2 MAJ3_X1 GEN2_X1 GEN3_X1 AND4_X1 TIE TAP FILL
XSCHEM_BUILD := build/xschem
XSCHEM_MAKEFILE := $(lastword $(MAKEFILE_LIST))

# bespice_listen_port is cleared so that no run opens the kit's TCP port 2022
XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}; set lvs_netlist 1; set top_is_subckt 1

NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# every run gets its own HOME and output folder, because xschem creates
# HOME/.xschem when it is missing and rewrites recent_files there on every run.
# xschem prints nothing under -q, so its log (-l) is shown when a run fails, and any line of it
# past the start-up lines fails the run. The run folder is removed on every way out.
# XSCHEM_TMP_DIR is the run folder too: xschem names its temporary folder from rand() seeded with the
# second it started and gives up after five names, so a sixth run started in the same second fails.
XSCHEM_ROUTINE := -e '^$$' -e '^Using run time directory ' -e '^Sourcing .* init file$$'

$(XSCHEM_BUILD)/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_MAKEFILE)
	@mkdir -p $(XSCHEM_BUILD)
	@echo "xschem -n -s $< -> $@"
	@run=$$(mktemp -d $(abspath $(XSCHEM_BUILD))/run.$*.XXXXXX) || exit 1; \
	trap 'rm -rf "$$run"' EXIT; trap 'exit 1' HUP INT TERM; \
	fail() { echo "$<: $$1" >&2; cat "$$run/xschem.log" "$$run/xschem.out" 2>/dev/null \
		| grep -v $(XSCHEM_ROUTINE) | sed 's/^/    /' >&2; exit 1; }; \
	mkdir -p "$$run/home/.xschem"; \
	status=0; \
	HOME="$$run/home" PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) \
		$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl "$(XSCHEM_TCL); set XSCHEM_TMP_DIR $$run" -l "$$run/xschem.log" -o "$$run" $< \
		< /dev/null > "$$run/xschem.out" 2>&1 || status=$$?; \
	test $$status -eq 0 || fail "xschem exited $$status"; \
	test -s "$$run/$*.spice" || fail "xschem wrote no $*.spice"; \
	! grep -n 'IS MISSING' "$$run/$*.spice" >&2 || fail "xschem dropped a device of $* (symbol not found)"; \
	grep -q '^\.subckt $* ' "$$run/$*.spice" || fail "xschem wrote no .subckt $* line"; \
	! grep -o '^[Xx][^ ]*' "$$run/$*.spice" | sort | uniq -d | grep . >&2 || fail "xschem wrote a device name twice"; \
	! cat "$$run/xschem.log" "$$run/xschem.out" | grep -q -v $(XSCHEM_ROUTINE) || fail "xschem reported problems"; \
	mv -f "$$run/$*.spice" $@
