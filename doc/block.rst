inc8 incrementer
================

inc8 adds a carry input to an 8-bit operand, {CO, S[7:0]} = A[7:0] + CI, and
is written in block/inc8.v as instances of the library's cells only. It is
the block in which the libraries are placed and routed, and the same netlist
serves merta_hd and merta_12t because the cell names are the same in both.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - A
     - input
     - 8
     - operand
   * - CI
     - input
     - 1
     - carry in
   * - S
     - output
     - 8
     - sum
   * - CO
     - output
     - 1
     - carry out

Structure
---------

The carries come from a Sklansky prefix tree over nine positions, CI and
A[0] to A[7]. With no second operand every bit generate is 0 and every bit
propagate is A[i], so the carry c\ :sub:`i` into bit i is the AND of CI and
A[i−1:0]. A group propagate is then an AND2: p_2_1 = A[2]·A[1],
p_4_3 = A[4]·A[3] and p_6_5 = A[6]·A[5] on level 1, and p_5_3 = A[5]·p_4_3
and p_6_3 = p_6_5·p_4_3 on level 2. A carry is GEN2_X1 with G1 on TIE LO, P1
on the propagate of the upper group and G0 on the carry of the lower one,
with c\ :sub:`0` = CI. The tree needs ⌈log2 9⌉ = 4 levels to CO, where a
ripple chain needs 8.

.. list-table::
   :header-rows: 1

   * - Carry
     - P1
     - G0
     - Level
   * - c1
     - A[0]
     - CI
     - 1
   * - c2
     - A[1]
     - c1
     - 2
   * - c3
     - p_2_1
     - c1
     - 2
   * - c4
     - A[3]
     - c3
     - 3
   * - c5
     - p_4_3
     - c3
     - 3
   * - c6
     - p_5_3
     - c3
     - 3
   * - c7
     - p_6_3
     - c3
     - 3
   * - CO
     - A[7]
     - c7
     - 4

Each AND2 is MAJ3_X1 with its C input on LO. The nFET of C then stays off and
leaves Rt(δ/(Ā + B̄)), whose window is every k above δ, where a constant on A
or B would leave (1 + δ)/2 < k < 1 + δ. With G1 on LO a carry cell's window
likewise loses its upper bound, 1 + δ/2.

Each sum S[i] = A[i] ⊕ c\ :sub:`i` is a GEN2_X1 with G1 on set\ :sub:`i` =
¬A[i]·c\ :sub:`i` (an AND2 as above), P1 on A[i] and G0 on
¬c\ :sub:`i`. Two INV_X1 a bit give ¬A[i] and ¬c\ :sub:`i`, so each sum
settles two levels after its carry.

One TIE drives every constant input of the block (21 inputs). Its HI output
is left open.

Levels
------

The level of a cell is one more than the highest level among its inputs,
with the block's inputs and TIE on level 0. The last row counts the cells of
each type.

.. list-table::
   :header-rows: 1

   * - Level
     - GEN2_X1
     - INV_X1
     - MAJ3_X1
     - TIE
     - Cells
   * - 0
     -
     -
     -
     - 1
     - 1
   * - 1
     - 1
     - 9
     - 3
     -
     - 13
   * - 2
     - 2
     - 1
     - 4
     -
     - 7
   * - 3
     - 6
     - 2
     - 2
     -
     - 10
   * - 4
     - 3
     - 4
     - 4
     -
     - 11
   * - 5
     - 4
     -
     -
     -
     - 4
   * - all
     - 16
     - 16
     - 13
     - 1
     - 46

Longest paths
-------------

The table gives, for each output, the number of cells on its longest path
from an input and the inputs at which such a path starts. Cells are counted,
not delays.

.. list-table::
   :header-rows: 1

   * - Output
     - Cells
     - From
   * - S[0]
     - 3
     - A[0]
   * - S[1]
     - 3
     - A[1:0], CI
   * - S[2]
     - 4
     - A[0], CI
   * - S[3]
     - 4
     - A[2:0], CI
   * - S[4]
     - 5
     - A[2:0], CI
   * - S[5]
     - 5
     - A[2:0], CI
   * - S[6]
     - 5
     - A[4:0], CI
   * - S[7]
     - 5
     - A[6:0], CI
   * - CO
     - 4
     - A[6:0], CI

The longest path of the block runs through 5 cells: A[0] → gen_c1 → gen_c3 → gen_c4 → and_set4 → xor_s4 → S[4].

The tables in this section and the previous one are printed by
``python3 -m merta.netlist block/inc8.v``, which reads the netlist against the
models in verilog/hd, and tests/test_inc8.py holds this page against the
netlist.

Gate-level check
----------------

tests/test_inc8.py compiles block/inc8.v with the models in verilog/hd in
Icarus Verilog, under ``default_nettype none``, and applies all 512 vectors
of A and CI. The same run is made with the models in verilog/12t. Every
output is compared with A + CI, and an x or z counts as a mismatch. A missing
model, a cell with no model or a missing iverilog or vvp fails the test.

The case tests/cases/inc8/inc8_swapped_carry.v is the block with G0 of
gen_c7 taken from c1 instead of c3. It fails the check at exactly the 6
vectors counted by hand: CI, A[0] and A[6:3] at 1 and A[2:1] not both 1.
Note that no check of the function can see an exchange of A[0] and CI, or of
P1 and G0 in a carry cell, because the function is symmetric in them.

Place and route
---------------

``make block`` places and routes inc8 in merta_hd rows with OpenROAD and
writes build/block/inc8.odb, inc8.def and inc8.gds. The script
block/flow.tcl reads the kit's technology LEF (sky130_fd_sc_hd__nom.tlef),
lef/merta_hd.lef, lib/merta_hd__tt.lib and block/inc8.v. The numbers that
belong to the library (site, row height, rail width, tap distance and the
routing tracks) come from the rule table, which block/template.py writes
into build/block/merta_hd.tcl. The tracks of li1 and met1 are the template's
own and equal those of the sky130hd platform, and met2 to met5 follow the
platform.

The core is sized for 35 % utilisation at an aspect ratio of 1, with a
4 µm margin to the die edge for the pins. The 18 signal pins are placed on
met2 and met3 at the die edge. OpenROAD runs on 2 threads, and the detailed
router's seed is fixed at 42.

Taps are placed by ``tapcell`` with TAP at the rule table's distance of
14 µm, which OpenROAD lays as a checkerboard: taps are 28 µm apart within a
row and offset by 14 µm from one row to the next. TAP is also placed at both
ends of every row, because the library has no end cap and signoff's drc
check lays every cell between two taps. The gaps left after placement are
filled with FILL.

.. list-table::
   :header-rows: 1

   * - Grid layer
     - Shapes
     - Width (µm)
     - Pitch (µm)
   * - met1
     - rails of every row (followpins)
     - 0.48
     - 2.72
   * - met4
     - vertical straps, VGND at 8.14 and 24.14 µm, VPWR at 16.14 and 32.14 µm
     - 1.6
     - 16
   * - met5
     - horizontal straps and the VPWR and VGND pins, VGND at 8.94 and 22.94 µm,
       VPWR at 15.94 and 29.94 µm
     - 1.6
     - 14

The straps follow the sky130hd platform's grid, with the pitch scaled to
half the core so that each supply has two straps on each layer.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - die
     - 40.695 × 40.695 µm
   * - core
     - 32.2 × 29.92 µm at (4.14, 5.44), 11 rows of 70 unithd sites
   * - logic cells
     - 46 cells, 374.1 µm², 38.8 % of the core
   * - TAP
     - 35 (22 at row ends, 13 inside the rows)
   * - FILL
     - 436
   * - wire length
     - 880 µm (met1 388, met2 484, met3 7)
   * - vias
     - 309
   * - router violations
     - 0, reached in the fourth iteration of detailed_route

These figures were printed by OpenROAD 26Q2 in build/block/inc8.flow.log
during ``make block`` on block/inc8.v with its single TIE. The wire length
and the via count are also summed from the routed DEF by
tests/test_block_flow.py, and the area was checked by hand against the cell
widths of lef/merta_hd.lef (299 of the 770 sites). From a clean build/gds and
build/block, ``make block`` took 15.5 CPU seconds.

block/gds.py writes the block's GDS with KLayout. The wires, vias and pins
are read from the DEF through the technology LEF and the kit's KLayout layer
map, and every cell is taken whole from build/gds/CELL.gds, which Magic
writes in ``make gds``. A cell that has no GDS there stops the run, and no
GDS is written.

Sign-off
~~~~~~~~

signoff's routed check reads build/block/inc8.odb and build/block/inc8.gds.
In a run of ``signoff run --only routed`` (signoff 1.6c) on this block, every
drawn row cell was found in the block as it is now drawn, Magic and the
kit's KLayout deck found no DRC violation, and LVS matched all 208 devices.
GEN3_X1, AND4_X1 and BUF_X2 fail the check until they are drawn and the
netlist uses them.
