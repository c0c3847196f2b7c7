merta_hd library
================

merta_hd holds β-driven threshold cells on a 2.72 µm template that abuts
sky130_fd_sc_hd. A logic cell is a ratioed comparator followed by an output
inverter. The pFETs of the inputs in the subset S pull the comparator node
``cmp`` up from VPWR, the nFETs of the other inputs and the always-on δ device
pull it down to VGND, and each device's width is its weight. The node falls
below the output inverter's switching point when the weighted n conductance
exceeds the weighted p conductance, so the output is the threshold function
Sign(Σ w·x − T). The ratio form and the δ shift follow section I of "CMOS based
β-Driven Threshold Elements with Functional Inputs" and section 2.1 of "CMOS
Implementation of an Artificial Neuron Training on Logical Threshold
Functions".

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ratio form
     - Width (sites)
     - Kit equivalent (sites)
   * - INV_X1
     - Y = !A
     - complementary inverter
     - 3
     - inv_1 (3)
   * - MAJ3_X1
     - X = AB + AC + BC
     - Rt((C + δ)/(Ā + B̄))
     - 8
     - maj3_1 (8)
   * - GEN2_X1
     - X = G1 + P1·G0
     - Rt((2 G1 + δ)/(P̄1 + Ḡ0))
     - 9
     - a21o_1 (6)
   * - TAP
     - well ties
     -
     - 1
     - tapvpwrvgnd_1 (1)
   * - FILL
     - rails and wells
     -
     - 1
     - fill_1 (1)

GEN3_X1, AND4_X1, BUF_X2 and TIE are listed in the sign-off configuration but
are not drawn yet. Ports follow the kit's order: inputs, VGND, VNB, VPB, VPWR,
then the output. Every device is a sky130_fd_pr__nfet_01v8 or
sky130_fd_pr__pfet_01v8 at W ≥ 0.42 µm, because nfet_01v8 has no model bin
below that width in libs.tech/combined.

The window of a ratio form is the range of k, the ratio of p to n unit
conductance, over which every vector is decided correctly. merta/threshold.py
computes it from the bearing sets T0 and F0 (section 4.1 of the neuron
training paper). For GEN2_X1, S = {P1, G0} gives δ < k < 1 + δ/2, which is
wider than S = {G1} at every realisable δ. Every MAJ3_X1 form has a 2:1 window.

Sizes
-----

The sizes come from the sizing sweep in reports/sizing.md (``make sizing``),
which keeps the least ΔV at 100 mV or more at tt 25 °C and ss 100 °C and then
minimises the cell's rise/fall imbalance. The sweep runs on the schematic
netlists without parasitics. The same report lists the skewed corners sf and
fs at −40 °C and 100 °C, where MAJ3_X1 fails at sf −40 °C. No MAJ3 form can
cover that corner and fs 100 °C together, because the k spread between them is
wider than 2:1. That miss stands on ``signoff/pending``.

Layout
------

The layouts are generated from the schematic netlists by merta/layout.py.
mag/hd/README.md describes the rows of the template, the HVTP frame that keeps
the cells clean beside the kit's high-Vt cells and limits a pFET finger to
0.865 µm, and the ports. The template's landmarks are held in merta/rules.py.

Sign-off
--------

``signoff run signoff/merta_hd.toml`` judges the library. In the run that
``bash .ci/run`` makes, drc, lvs, pex, lef and abutment pass for INV_X1,
MAJ3_X1, GEN2_X1, TAP and FILL, and original passes for the three logic cells.
original has no item for TAP and FILL, which hold no devices. Every other
failing item, and every part of the specification that is not built yet,
stands on ``signoff/pending`` with its reason.
