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
A[i−1:0]. BUF_X2 buf_ci takes CI to the net ci_buf, which feeds every cell that
reads the carry input. A node of the tree that takes four signals is one
AND4_X1, which gives c3 = ci_buf·A[0]·A[1]·A[2], c6 = c3·A[3]·A[4]·A[5] and
c7 = c3·p_4_3·A[5]·A[6]. A node that combines three groups is one GEN3_X1
with G2 and G1 on TIE LO, so that X = P2·P1·G0. It gives
c2 = A[1]·A[0]·ci_buf, which no longer waits for c1, and c5 = A[4]·A[3]·c3.
Every other carry is GEN2_X1 with G1 on TIE LO, P1 on the propagate of the
upper group and G0 on the carry of the lower one. The one group propagate
left, p_4_3 = A[4]·A[3], is an AND2 on level 1 and feeds c7.

c3 feeds six cells, more than any other net that a cell drives, so and_c3
drives the net c3_and and BUF_X2 buf_c3 takes it to the six loads of c3
(see Buffers for the choice).
The path to CO holds three logic cells (and_c3, and_c7 and gen_co) and the
buffers buf_ci and buf_c3, where a tree of two-input nodes needs
⌈log2 9⌉ = 4 logic cells and a ripple chain needs 8.

The table gives the cell of each carry with its inputs (P1 and G0 for a
GEN2_X1, P2, P1 and G0 for a GEN3_X1) and the level of the cell that drives
the carry.

.. list-table::
   :header-rows: 1

   * - Carry
     - Cell
     - Inputs
     - Buffer
     - Level
   * - c1
     - GEN2_X1 gen_c1
     - A[0], ci_buf
     -
     - 2
   * - c2
     - GEN3_X1 gen_c2
     - A[1], A[0], ci_buf
     -
     - 2
   * - c3
     - AND4_X1 and_c3
     - ci_buf, A[0], A[1], A[2]
     - buf_c3
     - 3
   * - c4
     - GEN2_X1 gen_c4
     - A[3], c3
     -
     - 4
   * - c5
     - GEN3_X1 gen_c5
     - A[4], A[3], c3
     -
     - 4
   * - c6
     - AND4_X1 and_c6
     - c3, A[3], A[4], A[5]
     -
     - 4
   * - c7
     - AND4_X1 and_c7
     - c3, p_4_3, A[5], A[6]
     -
     - 4
   * - CO
     - GEN2_X1 gen_co
     - A[7], c7
     -
     - 5

Each AND2 is MAJ3_X1 with its C input on LO. The nFET of C then stays off and
leaves Rt(δ/(Ā + B̄)), whose window is every k above δ, where a constant on A
or B would leave (1 + δ)/2 < k < 1 + δ. With G1 on LO a GEN2_X1 carry cell's
window likewise loses its upper bound, 1 + δ/2.

Each sum S[i] = A[i] ⊕ c\ :sub:`i` is a GEN2_X1 with G1 on set\ :sub:`i` =
¬A[i]·c\ :sub:`i` (an AND2 as above), P1 on A[i] and G0 on
¬c\ :sub:`i`. Two INV_X1 a bit give ¬A[i] and ¬c\ :sub:`i`, so each sum
settles two levels after its carry.

One TIE drives every constant input of the block (16 inputs). Its HI output
is left open.

Levels
------

The level of a cell is one more than the highest level among its inputs,
with the block's inputs and TIE on level 0. A buffer takes a level like any
other cell. The last row counts the cells of each type.

.. list-table::
   :header-rows: 1

   * - Level
     - AND4_X1
     - BUF_X2
     - GEN2_X1
     - GEN3_X1
     - INV_X1
     - MAJ3_X1
     - TIE
     - Cells
   * - 0
     -
     -
     -
     -
     -
     -
     - 1
     - 1
   * - 1
     -
     - 1
     -
     -
     - 8
     - 1
     -
     - 10
   * - 2
     - 1
     -
     - 1
     - 1
     - 1
     - 1
     -
     - 5
   * - 3
     -
     - 1
     - 1
     -
     - 2
     - 2
     -
     - 6
   * - 4
     - 2
     -
     - 3
     - 1
     - 1
     - 1
     -
     - 8
   * - 5
     -
     -
     - 2
     -
     - 4
     - 4
     -
     - 10
   * - 6
     -
     -
     - 4
     -
     -
     -
     -
     - 4
   * - all
     - 3
     - 2
     - 11
     - 2
     - 16
     - 9
     - 1
     - 44

Longest paths
-------------

The table gives, for each output, the number of cells on its longest path
from an input and the inputs at which such a path starts. Cells are counted,
not delays, and a buffer counts as a cell.

.. list-table::
   :header-rows: 1

   * - Output
     - Cells
     - From
   * - S[0]
     - 3
     - A[0], CI
   * - S[1]
     - 4
     - CI
   * - S[2]
     - 4
     - CI
   * - S[3]
     - 5
     - CI
   * - S[4]
     - 6
     - CI
   * - S[5]
     - 6
     - CI
   * - S[6]
     - 6
     - CI
   * - S[7]
     - 6
     - CI
   * - CO
     - 5
     - CI

6 cells: CI → buf_ci → and_c3 → buf_c3 → gen_c4 → and_set4 → xor_s4 → S[4]

The tables in this section and the previous one are printed by
``python3 -m merta.netlist block/inc8.v``, which reads the netlist against the
models in verilog/hd, and tests/test_inc8.py holds this page against the
netlist.

Buffers
-------

The place of BUF_X2 comes from the timing run. The timing report (inc8 in
merta_hd, merta_12t and the kit, section Fan-out) lists the nets of the
most loads in the routed blocks, the tie's constant net left out. In
``make timing`` on the blocks with MAJ3_X1 at 27 sites, c3 has six loads and
ci_buf, which buf_ci drives, has five. Every other net that a cell drives
has three or fewer (c7 has three), and the other nets of four or more loads
are inputs of the block (A[3] has six, A[0] and A[4] have five, and A[1]
and A[5] have four). The constraints drive an input with a fixed transition
whatever its load, so a buffer on one adds its own delay and relieves no
driver that the timing sees. CI is buffered all the same, so that the carry input loads whatever
drives the block with one cell input (buf_ci's A) instead of the five that
ci_buf feeds, as a block's carry input usually comes from another block's
output.

Four versions of the netlist were placed, routed and timed by
block/flow.tcl and block/sta.tcl with the inputs of ``make block`` and
``make timing``, on the sources of commit f7e2568 with the buffers of
block/inc8.v and block/inc8_kit.v changed, with the first sizes of AND4_X1
and BUF_X2, before GEN3_X1 took c2 and c5. The version with CI and c3 has
the buffers of the netlist as it stands, and c7 of the last version feeds
three cells on the paths to S[7] and CO.

.. list-table::
   :header-rows: 1

   * - Buffered nets
     - merta_hd tt (ns)
     - merta_hd ss (ns)
     - merta_12t tt (ns)
     - merta_12t ss (ns)
     - kit twin tt (ns)
     - kit twin ss (ns)
   * - CI and c3
     - 1.889
     - 2.930
     - 1.920
     - 2.879
     - 1.165
     - 1.566
   * - c3
     - 1.752
     - 2.671
     - 1.810
     - 2.765
     - 1.119
     - 1.512
   * - none
     - 1.746
     - 2.645
     - 1.791
     - 2.765
     - 1.112
     - 1.506
   * - c3 and c7
     - 1.747
     - 2.654
     - 1.788
     - 2.740
     - 1.206
     - 1.634

In these runs the worst paths of the version with c3 alone start at CI or
at an input bit and run through gen_c1 and gen_c2, through and_p_4_3 and
gen_c5, or through and_p_4_3 and and_c7, none of them through c3. The buffer
on CI adds 0.05 to 0.26 ns to the worst delay in every block and corner,
which is the price of the lighter carry input. buf_c3 keeps the worst delay
within 0.03 ns of the netlist without buffers, and in merta_12t at tt it
brings S[3], S[4] and S[5] in 0.06 to 0.07 ns sooner (1.193, 1.659 and
1.628 ns against 1.249, 1.714 and 1.698 ns). A second buffer on c7 gains
less than 0.03 ns in the merta blocks and costs the kit twin 0.09 ns at tt
and 0.12 ns at ss, so no other net is buffered.

Gate-level check
----------------

tests/test_inc8.py compiles block/inc8.v with the models in verilog/hd in
Icarus Verilog, under ``default_nettype none``, and applies all 512 vectors
of A and CI. The same run is made with the models in verilog/12t. Every
output is compared with A + CI, and an x or z counts as a mismatch. A missing
model, a cell with no model or a missing iverilog or vvp fails the test.

The case tests/cases/inc8/inc8_swapped_carry.v is the block with input A of
and_c7 taken from c1 instead of c3, so c7 loses A[1] and A[2]. It fails the
check at exactly the 6 vectors counted by hand: CI, A[0] and A[6:3] at 1 and
A[2:1] not both 1. Note that no check of the function can see an exchange of
A[0] and CI, of P1 and G0 in a GEN2_X1 carry cell, of P2, P1 and G0 in a
GEN3_X1 carry cell or of two inputs of AND4_X1, because the function is
symmetric in them.

Kit twin
--------

block/inc8_kit.v holds the module inc8_kit, which is inc8 built from
sky130_fd_sc_hd cells for comparison with the merta blocks. It has the ports
of inc8, and every instance keeps its name and its nets. Only the cell and
its pin names change, as given in the table. GEN2_X1 becomes a21o_1,
X = A1·A2 + B1, with G1 on B1, P1 on A1 and G0 on A2. The kit has no cell
for GEN3_X1, which becomes two a21o_1 in series. The inner one is named
after the instance with _inner added (gen_c2_inner, gen_c5_inner) and gives
G1 + P1·G0 on its own net (c2_inner, c5_inner). The outer one keeps the
instance's name and output and takes P2 on A1, the inner net on A2 and G2
on B1. The instances connect no supply pins.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit cell
     - Pins
     - merta_hd sites
     - merta_12t sites
     - Kit sites
   * - INV_X1
     - inv_1
     - A → A, Y → Y
     - 3
     - 3
     - 3
   * - MAJ3_X1
     - maj3_1
     - A → A, B → B, C → C, X → X
     - 27
     - 27
     - 8
   * - GEN2_X1
     - a21o_1
     - G1 → B1, P1 → A1, G0 → A2, X → X
     - 15
     - 15
     - 6
   * - GEN3_X1
     - two a21o_1 in series
     - G2 → B1, P2 → A1 of the outer, G1 → B1, P1 → A1, G0 → A2 of the inner
     - 19
     - 19
     - 12
   * - AND4_X1
     - and4_1
     - A → A, B → B, C → C, D → D, X → X
     - 10
     - 10
     - 7
   * - BUF_X2
     - buf_2
     - A → A, X → X
     - 8
     - 8
     - 4
   * - TIE
     - conb_1
     - HI → HI, LO → LO
     - 3
     - 3
     - 3

A site is 0.46 µm wide in each library, and 2.72 µm tall in unithd rows and
4.08 µm in merta12t rows. The 46 cells of the twin take 242 unithd sites,
against 543 for inc8 in merta_hd with its 44 cells. MAJ3_X1 was widened
for mismatch to three times its comparator widths and is 19 sites wider than
maj3_1 (27 against 8). The long channels of the ratio cells make
GEN2_X1 9 sites wider than a21o_1, GEN3_X1 7 wider than its two a21o_1 and
AND4_X1 3 wider than and4_1. BUF_X2 takes 8 sites, and buf_2 takes 4.

The twin keeps the constant inputs of inc8. Each AND2 remains maj3_1 with C
on LO, or a21o_1 with B1 on LO, although the kit has and2_1 at 5 sites, and
gen_c2_inner is kept although it gives the same function as gen_c1, so the
comparison is between two builds of one netlist and not with the best block
that the kit could give.

tests/test_inc8.py reads both netlists with merta.netlist and holds that the
twin is inc8 with each cell and pin mapped by the table, and that it has the
levels and longest paths of inc8 with each GEN3_X1 split into two GEN2_X1.
The split puts one more cell on every path through c2 or c5, so the twin's
longest paths to S[2] and S[5] hold 5 and 7 cells, where those of inc8 hold
4 and 6. The pins of the kit cells are read from the kit's functional
models. The site counts are taken from the LEF files of the three libraries.

The 512-vector check of inc8 also runs on the twin, with the kit's own
models, primitives.v and sky130_fd_sc_hd.v, read at run time from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog. Icarus is run with
FUNCTIONAL defined, which selects the models without specify blocks, and
with UNIT_DELAY defined as #1, a macro that only the kit's flops and latches
use. Without either define Icarus warns, and the check fails. USE_POWER_PINS
is left undefined. The case tests/cases/inc8/inc8_kit_swapped_carry.v takes
A of and_c7 from c1 instead of c3 and fails at the same 6 vectors as the
inc8 case. A1 and A2 of a21o_1 are interchangeable in the function, so an
exchange of P1 and G0 is found only by the comparison of the netlists.

Place and route
---------------

``make block`` places and routes three blocks with OpenROAD: inc8 in
merta_hd rows, inc8 in merta12t rows with the merta_12t cells, and the kit
twin inc8_kit in unithd rows with the kit's own cells. Each block is built
into the files below, and these names are the interface to timing and
sign-off. The targets block-hd, block-12t and block-kit build one block
each.

.. list-table::
   :header-rows: 1

   * - Block
     - Netlist
     - Rows
     - Files
   * - merta_hd
     - block/inc8.v
     - unithd
     - build/block/inc8.odb, .def, .gds and .spef
   * - merta_12t
     - block/inc8.v
     - merta12t
     - build/block/12t/inc8.odb, .def, .gds and .spef
   * - kit twin
     - block/inc8_kit.v
     - unithd
     - build/block/kit/inc8_kit.odb, .def, .gds and .spef

The same script, block/flow.tcl, runs every block. It takes everything that
belongs to the library from the environment, which mk/block.mk sets as
follows. The supply pins are the same in all three libraries: VPWR and VPB
are joined to the net VPWR, and VGND and VNB to VGND.

.. list-table::
   :header-rows: 1

   * - Variable
     - merta_hd
     - merta_12t
     - kit twin
   * - TEMPLATE
     - build/block/merta_hd.tcl
     - build/block/12t/merta_12t.tcl
     - build/block/merta_hd.tcl
   * - TECH_LEF
     - sky130_fd_sc_hd__nom.tlef
     - build/block/12t/merta_12t_tech.tlef
     - sky130_fd_sc_hd__nom.tlef
   * - CELL_LEF
     - lef/merta_hd.lef
     - lef/merta_12t.lef
     - sky130_fd_sc_hd.lef
   * - LIBERTY
     - lib/merta_hd__tt.lib
     - lib/merta_12t__tt.lib
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - TAP_CELL
     - TAP
     - TAP
     - sky130_fd_sc_hd__tapvpwrvgnd_1
   * - FILL_CELLS
     - FILL
     - FILL
     - sky130_fd_sc_hd__fill_1

The kit's files are read where they lie under $PDK_ROOT/sky130A/libs.ref.
A missing or unset variable, or a tap or fill cell that the cell LEF lacks,
stops the flow before the floorplan.

Rows and tracks
~~~~~~~~~~~~~~~

The numbers that belong to a template (site, row height, rail width, tap
distance and the routing tracks) come from the rule table, which
block/template.py writes into the TEMPLATE include. The kit twin uses the
merta_hd include, because unithd rows and their tracks are the same for the
kit's cells. The tracks of li1 and met1 are the template's own, and met2 to
met5 follow the sky130hd platform. block/template.py refuses a template
whose row height is not a whole number of li1 and met1 pitches, whose rails
are not centred between two tracks, or whose site is not a whole number of
li1 columns, so that the pins of a flipped row land on the tracks as well.
After the floorplan, block/flow.tcl checks the same of every row that
OpenROAD has made.

The technology LEF of merta_12t is made at build time by
block/techlef.py from the kit's sky130_fd_sc_hd__nom.tlef. The kit's layers,
vias and via rules are kept as they are. Its sites unithd and unithddbl are
replaced by the SITE merta12t of lef/merta_12t_site.lef (0.46 × 4.08 µm),
so that no row of the kit's height can be made with it, and the PITCH and
OFFSET of every routing layer are written from the rule table's tracks. The
file is named merta_12t_tech.tlef because OpenROAD names a LEF library after
its file and would otherwise take it for the cell library.

Floorplan and grid
~~~~~~~~~~~~~~~~~~

Every block has the same floorplan rule, so that the areas compare. The
core is sized for 35 % utilisation at an aspect ratio of 1, with a 4 µm
margin to the die edge for the pins. The 18 signal pins are placed on met2
and met3 at the die edge. OpenROAD runs on 2 threads, and the detailed
router's seed is fixed at 42.

Taps are placed by ``tapcell`` at the rule table's distance of 14 µm, which
OpenROAD lays as a checkerboard: taps are 28 µm apart within a row and
offset by 14 µm from one row to the next. The tap cell is also placed at
both ends of every row, because merta_hd and merta_12t have no end cap and
signoff's drc check lays every cell between two taps. The gaps left after
placement are filled with the fill cell.

.. list-table::
   :header-rows: 1

   * - Grid layer
     - Shapes
     - Width (µm)
     - Pitch (µm)
   * - met1
     - rails of every row (followpins)
     - 0.48
     - row height
   * - met4
     - vertical straps
     - 1.6
     - half the core width, rounded down
   * - met5
     - horizontal straps and the VPWR and VGND pins
     - 1.6
     - half the core height, rounded down

The straps follow the sky130hd platform's grid, with the pitch scaled to
half the core so that each supply has two straps on each layer. In the
merta_hd block with MAJ3_X1 at 27 sites, the met4 straps lie at 9.39 and
30.39 µm (VGND) and 19.89 and 40.89 µm (VPWR), and the met5 straps at 10.44
and 30.44 µm (VGND) and 20.44 and 40.44 µm (VPWR).

Parasitics
~~~~~~~~~~

After detailed routing the database and DEF are written, and
extract_parasitics then extracts the signal nets with the kit's nominal
OpenRCX rules from its Calibre deck,
$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre.
The DEF is written before the extraction because extract_parasitics orders
the wires anew. write_spef writes one SPEF a block, and the flow fails
unless it holds one net for every routed signal net. The same nominal SPEF
serves both corners of the specification. The database, DEF and SPEF are
written under other names first and renamed together at the end, so a
failed run leaves none of them. A rules file that OpenROAD cannot read
makes it crash, which fails the run.

The rules were chosen on the merta_hd block of the netlist before AND4_X1
and BUF_X2, by extracting the routed block with each file at hand and
comparing the total capacitance of its 55 signal nets with a hand estimate. The estimate is the routed length on each layer, summed
from the DEF (met1 404.1 µm, met2 390.3 µm, met3 197.9 µm), times the
capacitance per µm that the sky130hd platform's setRC.tcl gives from its
correlation on several designs (0.172, 0.136 and 0.215 fF/µm). The table
gives the totals for the block with the resized ratio cells, each
extracted from its routed database by extract_parasitics in its own
OpenROAD run. The run with the Calibre rules gave the flow's SPEF of that
block again, apart from its date line.

.. list-table::
   :header-rows: 1

   * - Rules
     - Total (fF)
     - Of the estimate
   * - sky130hd platform, rcx_patterns.rules
     - 153.5
     - 0.93
   * - sky130A rules.openrcx.sky130A.nom.calibre
     - 152.2
     - 0.92
   * - sky130A rules.openrcx.sky130A.nom.spef_extractor
     - 85.8
     - 0.52
   * - sky130A rules.openrcx.sky130A.nom.magic
     - 321.1
     - 1.94
   * - hand estimate
     - 165.4
     -

The platform's rules and the kit's Calibre rules agree within 0.8 %. The
spef_extractor rules give about half the capacitance, as was also seen on
large sky130hd blocks, and the magic rules nearly twice. On the block as
routed before the ratio cells were resized (commit d1def60), the four rules
in the order of the table came to 1.02, 1.01, 0.56 and 2.41 of that block's
estimate. The Calibre rules are used because they are the kit's own and
come with a min and a max set for other RC corners. tests/test_block_flow.py
holds every built block's SPEF total within 0.8 to 1.25 of the same
estimate.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Result
     - merta_hd
     - merta_12t
     - kit twin
   * - die (µm)
     - 52.06 × 52.06
     - 61.96 × 61.96
     - 37.41 × 37.41
   * - core corners (µm)
     - (4.14, 5.44) and (47.84, 46.24)
     - (4.14, 4.08) and (57.96, 57.12)
     - (4.14, 5.44) and (33.12, 32.64)
   * - core area (µm²)
     - 1783.0
     - 2854.6
     - 788.3
   * - rows
     - 15 of 95 unithd sites each
     - 13 of 117 merta12t sites each
     - 10 of 63 unithd sites each
   * - logic cells
     - 44, 543 sites, 679.4 µm²
     - 44, 543 sites, 1019.1 µm²
     - 46, 242 sites, 302.8 µm²
   * - utilisation of the core
     - 38.1 %
     - 35.7 %
     - 38.4 %
   * - taps (at row ends)
     - 55 (30)
     - 48 (26)
     - 32 (20)
   * - fill cells
     - 827
     - 930
     - 356
   * - wire length (µm)
     - 1088 (met1 455, met2 633)
     - 1274 (met1 540, met2 733)
     - 776 (met1 338, met2 398, met3 5, met4 34)
   * - vias
     - 309
     - 306
     - 287
   * - router violations
     - 0, in the fourth iteration
     - 0, in the fourth iteration
     - 0, in the second iteration
   * - met4, met5 strap pitch (µm)
     - 21, 20
     - 26, 26
     - 14, 13
   * - SPEF nets
     - 53
     - 53
     - 55
   * - SPEF total capacitance (fF)
     - 156.2
     - 170.6
     - 123.0

The figures are those of ``make block`` with OpenROAD 26Q2 on the sources
in this tree, with MAJ3_X1 at 27 sites, and these are the blocks that the
timing report reads. The kit twin holds no merta cell, and its figures are
unchanged by the wider MAJ3_X1. The die, core, rows, utilisation, logic
cells and their area, taps, fill cells, wire length, vias, router
iterations and SPEF nets were printed in the flow logs
(build/block/inc8.flow.log, build/block/12t/inc8.flow.log and
build/block/kit/inc8_kit.flow.log). The
per-layer lengths are the log's own rounded figures, so they can miss the
total by 1 µm. The sites of the logic cells were counted from the routed DEF
with the cell sizes of the LEF, the strap pitch was read from the DEF, and
the capacitance is the sum of the SPEF's net totals. The die is sized for
the 35 % target, and the core then shrinks to whole rows and sites inside
the 4 µm margin, so the rows are a little fuller than the target.
tests/test_block_flow.py sums the wire length and the via count of each
block from its DEF and compares them with the log, and computes the
utilisation from the DEF's rows and the cell sizes of the LEF. In these runs
the DEF sums agree with the logs within 1 µm of wire and to the via, and the
utilisation from the DEF matches the log's to the third decimal.

GDS
~~~

block/gds.py writes a block's GDS with KLayout. The wires, vias and pins
are read from the DEF through the technology LEF and the kit's KLayout layer
map, and every cell is taken whole from its own GDS. For merta_hd that is
build/gds/CELL.gds, which Magic writes in ``make gds`` from mag/hd, and for
merta_12t build/gds/12t/CELL.gds, which Magic writes in ``make gds-12t``
from build/mag/12t. Before a cell's GDS is moved into place, merta.views
checks its layout against the schematic and the template, and checks that
the GDS is whole and holds the cell's shapes. For the kit twin the cells are read
from the kit's sky130_fd_sc_hd.gds where it lies. A cell that its source
lacks stops the run, and no GDS is written. The kit twin's GDS is not
checked by signoff, because its cells are not ours.

Sign-off
~~~~~~~~

signoff's routed check reads the ODB and GDS of the merta_hd and the
merta_12t block. Whole runs of signoff 1.6c on each configuration, on the
sources of commit 4e9098f and the blocks that ``make block`` built from
them, ended in SIGNOFF PASS with no check left unrun. In each block every
row cell, GEN3_X1 among them, was found as it was drawn on that commit, Magic
and the kit's KLayout deck found no DRC violation, and LVS matched all 199
devices. Those blocks had MAJ3_X1 at 11 sites, and the blocks of the Results
table are not covered by these runs. The routed check leaves out the
block's timing, antennas and density.

Timing against the netlist before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing report (inc8 in merta_hd, merta_12t and the kit, section Changed
paths) compares the worst path of each block and corner with that of the
report made on commit 21abcdf from the netlist before GEN3_X1 took c2 and
c5, with MAJ3_X1 at 11 sites. Its current figures come from ``make timing``
on the blocks of the Results table, with MAJ3_X1 at 27 sites, so each change
includes the effect of both GEN3_X1 and the wider MAJ3_X1.

Every worst path starts at CI and passes buf_ci, and_c3 and buf_c3. At tt
the worst paths of merta_hd and merta_12t run through gen_c4 to S[4],
falling at both ends, and at ss through the GEN3_X1 gen_c5 to S[5], rising
at both ends. The worst path of the kit twin is the same at both corners,
falling through gen_c5_inner and gen_c5 to S[5].

Before, the worst paths of the merta blocks at tt ran from CI through
gen_c1 and gen_c2 to S[2]. gen_c2 now takes c2 from ci_buf, A[0] and A[1]
in one cell, so that path loses a cell. The worst delay at tt falls by
11 % in merta_hd (1.849 to 1.651 ns) and by 9 % in merta_12t (1.865 to
1.697 ns). At ss it falls by 12 % in both, in merta_hd (2.866 to 2.525 ns),
whose worst path moves from gen_c4 to gen_c5, and in merta_12t (3.002 to
2.646 ns), whose worst path passes the same instances as before with gen_c5
now a GEN3_X1. Every worst path of the merta blocks passes one MAJ3_X1
(and_set4 or and_set5). In ``make timing`` on commit 7d2c7e4, whose block
and library sources are those of commit 4e9098f with GEN3_X1 in place and
MAJ3_X1 at 11 sites, the worst paths were the same, and the worst delay came
to 1.692 and 3.033 ns in merta_hd and 1.719 and 3.036 ns in merta_12t at tt
and ss. At ss it had risen by 6 % and 1 %. In the kit twin the two a21o_1
in series put one more cell on the path through c5, and the worst delay
rises by 16 % at tt (1.165 to 1.346 ns) and by 15 % at ss (1.566 to
1.800 ns).
