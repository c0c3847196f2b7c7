PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_CELLS := INV_X1 MAJ3_X1 GEN2_X1 TAP FILL
XSCHEM_BUILD := build/xschem
XSCHEM_MAKEFILE := $(lastword $(MAKEFILE_LIST))

# bespice_listen_port is cleared so that no run opens the kit's TCP port 2022
XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}; set lvs_netlist 1; set top_is_subckt 1

NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# every run gets its own HOME and output folder, because xschem creates
# HOME/.xschem when it is missing and rewrites recent_files there on every run
$(XSCHEM_BUILD)/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_MAKEFILE)
	@mkdir -p $(XSCHEM_BUILD)
	run=$$(mktemp -d $(abspath $(XSCHEM_BUILD))/run.$*.XXXXXX) && \
	mkdir -p $$run/home/.xschem && \
	HOME=$$run/home PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) \
		$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' -o $$run $< && \
	{ grep -q '^\.subckt $* ' $$run/$*.spice \
		|| { echo "xschem wrote no .subckt $* line" >&2; rm -rf $$run; exit 1; }; } && \
	{ ! grep -n 'IS MISSING' $$run/$*.spice >&2 \
		|| { echo "xschem dropped a device of $* (symbol not found)" >&2; rm -rf $$run; exit 1; }; } && \
	mv -f $$run/$*.spice $@ && rm -rf $$run
