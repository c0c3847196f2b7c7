# MERTA

MERTA is a SKY130 standard-cell library of β-driven threshold elements for carry-lookahead logic. Each logic cell is a ratioed comparator followed by an output inverter. The n-devices on the comparator node `cmp` carry the numerator weights of the cell's ratio form, the p-devices carry the denominator weights, and each device's width is its weight, so the cell computes Sign(Σ w·x − T).

Two libraries are made from one set of sources:

| library | template | site | status |
| --- | --- | --- | --- |
| merta_hd | 2.72 µm, abuts sky130_fd_sc_hd | unithd | INV_X1, BUF_X2, MAJ3_X1, GEN2_X1, GEN3_X1, AND4_X1, TIE, TAP and FILL drawn, characterised at tt and ss, with Verilog models; the incrementer inc8 placed and routed in its rows (`make block`, doc/block.rst) |
| merta_12t | 4.08 µm, 12 tracks | merta12t | the same cells, retargeted from the merta_hd layouts by `python3 -m merta retarget`, characterised at tt and ss, with Verilog models |

## Fresh machine

    make          # builds both libraries' views into build/ (netlists, 12t layouts, LEF, extraction, Liberty,
                  # Verilog), routes inc8 in both libraries and as a kit twin, and times the three blocks
    make test     # makes the pinned venv in build/venv when it is missing, builds what make builds,
                  # then runs pytest and signoff on every configuration with that venv

`make test` installs the pinned packages from pyproject.toml, OR-Tools among them, into build/venv and puts build/venv/bin first on PATH for pytest and signoff, so the bench commands that signoff starts as `python3` run on the same interpreter. `make venv` makes that venv alone.

| output | where |
| --- | --- |
| cell GDS | build/gds/CELL.gds (merta_hd) and build/gds/12t/CELL.gds (merta_12t) |
| merta_12t layouts | build/mag/12t/CELL.mag |
| extracted cells | build/extracted/hd/CELL.spice and build/extracted/12t/CELL.spice |
| routed blocks | build/block/inc8.{odb,def,spef,gds} (merta_hd), build/block/12t/inc8.* (merta_12t) and build/block/kit/inc8_kit.* (kit twin), each with its router's DRC report (*.drc.rpt) |
| STA reports | build/timing/inc8_BLOCK.CORNER.rpt, for BLOCK hd, 12t and kit at tt and ss |
| sign-off runs | build/signoff/merta_hd/ and build/signoff/merta_12t/, each with its report.json |

Other targets are run by hand after a change of design:

| target | does |
| --- | --- |
| `make sizing` | reruns the sizing sweep and the long-channel study, writes the chosen sizes into xschem/ and rewrites reports/sizing.md |
| `make netlists mag` | rewrites mag/hd/ from the schematics |
| `make lef lef-commit` | rebuilds the merged LEF and copies it into lef/ |
| `make lib lib-commit` | characterises the extracted cells at tt and ss and copies the Liberty into lib/ |
| `make verilog verilog-commit` | rewrites the Verilog models from lib/merta_hd__tt.lib and copies them into verilog/hd/ |
| `make lef-12t lef-12t-commit` | retargets mag/hd/ into build/mag/12t/, rebuilds lef/merta_12t.lef and the site LEF lef/merta_12t_site.lef, and copies both into lef/ |
| `make lib-12t lib-12t-commit` | characterises the extracted merta_12t cells at tt and ss and copies the Liberty into lib/ |
| `make verilog-12t verilog-12t-commit` | rewrites the Verilog models from lib/merta_12t__tt.lib and copies them into verilog/12t/ |
| `make cells-report` | runs `signoff run signoff/merta_hd.toml` and rewrites reports/cells.md from that run |
| `make inc8-report` | times the three routed incrementers (`make block timing`, part of `make`) and rewrites reports/inc8.md |
| `make fixtures REFERENCES=DIR` | extracts the bearing-set fixture from the papers' text in DIR |

`.ci/run` installs what these need from Debian where it is missing (`make`, `patch`, `git` and Icarus Verilog) and runs `make test`.

The retargeter is run from the project's root as `python3 -m merta retarget --to 12t --out FOLDER mag/hd/CELL.mag ...`, which is what `make mag-12t` does. The venv also installs it as build/venv/bin/merta.

## Tools

The project needs the machine's EDA tools on PATH: xschem 3.4, Magic 8.3, Netgen, ngspice 45, KLayout (with its Python module in `$PYTHON_EXE`), OpenROAD and Icarus Verilog, and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk). Sign-off is the machine's `signoff` command, run as `signoff run signoff/merta_hd.toml` and `signoff run signoff/merta_12t.toml`. `make signoff` runs both, at once on 4 cores or more and one after the other below that. Only the last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending` with its reason, which `make test` prints, and no release is cut while that list holds a row.

## Layout of the repository

| folder | contents |
| --- | --- |
| merta/ | Python package: rule table, threshold arithmetic, schematic reader, sizing sweep and study (merta/sizing/), layout generator, retargeter (`python3 -m merta retarget`), LEF merge, benches (merta/benches/), characteriser, Liberty, Verilog, the block's timing and power (merta/timing/) and report writers |
| xschem/ | schematics and symbols, the source of truth |
| mag/hd/ | merta_hd layouts, generated by merta/layout.py; the merta_12t layouts are built from them into build/mag/12t/ |
| lef/, lib/, verilog/hd/, verilog/12t/ | committed LEF, Liberty and Verilog, rebuilt and compared by signoff |
| block/ | the incrementer inc8 (block/inc8.v), its OpenROAD flow (block/flow.tcl) and the KLayout GDS writer (block/gds.py) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest; tests/cases/ for inputs written here, tests/fixtures/ for files taken from elsewhere, tests/faults/ for the planted faults |
| doc/ | reference manual and the design-review table |
| reports/ | short generated reports, each naming the command that made it |
