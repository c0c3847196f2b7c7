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
   * - BUF_X2
     - X = A
     - two complementary stages, the second at twice INV_X1's widths
     - 8
     - buf_2 (4)
   * - MAJ3_X1
     - X = AB + AC + BC
     - Rt((C + δ)/(Ā + B̄))
     - 11
     - maj3_1 (8)
   * - GEN2_X1
     - X = G1 + P1·G0
     - Rt((2 G1 + δ)/(P̄1 + Ḡ0))
     - 15
     - a21o_1 (6)
   * - GEN3_X1
     - X = G2 + P2·(G1 + P1·G0)
     - Rt((5 G2 + 2 G1 + δ)/(3 P̄2 + P̄1 + Ḡ0))
     - 19
     - two a21o_1 in series (12)
   * - AND4_X1
     - X = ABCD
     - Rt(δ/(Ā + B̄ + C̄ + D̄))
     - 10
     - and4_1 (7)
   * - TIE
     - HI = 1, LO = 0
     - cross-coupled pFET and nFET
     - 3
     - conb_1 (3)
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

Ports follow the kit's order: inputs, VGND, VNB, VPB, VPWR, then
the outputs. TIE's pFET ties HI to VPWR and its nFET ties LO to VGND, each with
its gate on the other output, so no gate is wired to a rail. Its Liberty cell
has no arcs and states no leakage, because ngspice finds none above its 1 pA
tolerance with both devices on and no voltage across them. Every device is a sky130_fd_pr__nfet_01v8 or
sky130_fd_pr__pfet_01v8 at W ≥ 0.42 µm, because nfet_01v8 has no model bin
below that width in libs.tech/combined.

The window of a ratio form is the range of k, the ratio of p to n unit
conductance, over which every vector is decided correctly. merta/threshold.py
computes it from the bearing sets T0 and F0 (section 4.1 of the neuron
training paper). The range is closed at its low end k_lo and open at its high
end k_hi, because Rt needs the numerator strictly above k times the
denominator. For GEN2_X1, S = {P1, G0} gives δ ≤ k < 1 + δ/2, which is wider
than S = {G1} at every realisable δ. Every MAJ3_X1 form has a 2:1 window.
AND4_X1 has one form, S = {A, B, C, D}, whose window is every k above δ,
because no pFET is on against its one true vector.

The weights of each ratio cell are the least realisation of its truth table,
the one with the least sum of weights and threshold. merta/weights.py finds it
with an integer program that OR-Tools' CP-SAT solves for positive tables of 8
or fewer inputs. The program has one constraint for each input vector and integer
weights from 0 up to Muroga's bound of (n + 1)^((n + 1)/2)/2^n, and
it runs on one worker with a fixed seed and a limit of 100,000 conflicts. Only
a proven optimum is taken. An infeasible program means that the table is not a
threshold function, and a solve stopped by the limit is an error. The result is
then confirmed by merta.threshold.least_realisations, which enumerates every
realisation whose weights are at most the solver's total, and the solver's
function must be one of the least ones it finds. For GEN3_X1 this gives
Sign(5 G2 + 3 P2 + 2 G1 + P1 + G0 − 5), the Horner function of the first type
in five variables of section 4.2 of the neuron training paper. The command
``build/venv/bin/python -m merta.weights`` prints the realisation of every
ratio cell. It needs the venv, because the system Python has no OR-Tools.

Sizes
-----

INV_X1 is sized by the sizing sweep in reports/sizing.md (``make sizing``),
which keeps the least ΔV at 100 mV or more at tt 25 °C and ss 100 °C and then
minimises the rise/fall imbalance. BUF_X2's output stage has twice INV_X1's
widths (n 1.1 µm in two fingers, p 3.2 µm in four), and the sweep sizes its
first stage for the least imbalance (n 0.42 µm, p 1.4 µm in two fingers).
The sweep sizes AND4_X1 as well, holding it to a least ΔV of 100 mV at all
fifteen corners of the screen below and to 100 µA at tt and ss before it ranks
the points by imbalance. Its output pFET is then widened from the sweep's
0.8 µm to 1.2 µm, because δ alone pulls its comparator node down, and the
drain junctions and wiring on that node, which the schematic netlists leave
out, made the extracted cell's output rise 15 % slower than its fall. MAJ3_X1 and GEN2_X1 are sized by the
long-channel study of the same report, which starts from the sweep's sizes.
Among the points that keep the least ΔV at 100 mV or more at tt and ss and
the cell imbalance at 15 % or less, it takes the least static current whose
worst delay at tt, with four INV_X1 loads, is no slower than the kit twin's.
Where that point draws more than 100 µA, the fastest point within 100 µA is
taken instead. Both run on the schematic netlists without parasitics, each
point written out with its own sizes and its fingers as parallel devices,
as Magic extracts them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Comparator (W/L, µm)
     - δ (W/L, µm)
     - Output inverter (W/L, µm)
   * - MAJ3_X1
     - A, B: p 2.1/0.3 in three fingers; C: n 1.26/1 in two
     - 1.26/2 in two fingers
     - n 0.42/0.15, p 1.2/0.15 in two fingers
   * - GEN2_X1
     - P1, G0: p 0.42/0.3; G1: n 0.84/1 in two fingers
     - 0.42/3
     - n 0.65/0.15, p 0.6/0.15
   * - AND4_X1
     - A, B, C, D: p 0.7/0.15
     - 0.42/1.5
     - n 0.42/0.15, p 1.2/0.15 in two fingers

GEN3_X1 is sized by a study of its own (``python3 -m merta.sizing gen3``,
part of ``make sizing``), because its weights are the largest of the library
and its window the narrowest. The window of every S whose weights sum to 5 is
computed from the measured δ weights first. S = {P2, G1} and S = {P2, P1, G0}
tie at every δ, up to 0.692 < k < 1.015 (1.47:1) at L_d = 4 µm, and S = {G2}
reaches only 1.24:1. The tie goes to S = {P2, P1, G0}, whose window stays
open above when G2 and G1 are held at 0, as inc8 uses the cell. A grid of
that form is then screened at all fifteen corners, and a point must keep
the least ΔV at 100 mV or more at tt 25 °C and ss 100 °C. For each comparator
the output inverter with the most margin is kept, and the survivors are run
as transients in order of static current. No balanced survivor draws less
than 520 µA, so the fastest point whose cell imbalance at tt is 15 % or less
is chosen.

.. list-table::
   :header-rows: 1

   * - Cell
     - Comparator (W/L, µm)
     - δ (W/L, µm)
     - Output inverter (W/L, µm)
   * - GEN3_X1
     - P2: p 3.3/0.18 in four fingers; P1, G0: p 1.1/0.18 in two; G2: n 2.1/0.15
       in four; G1: n 0.84/0.15 in two
     - 0.42/2
     - n 0.42/0.15, p 1.2/0.15 in two fingers

On the schematic it keeps 162 mV at tt and 176 mV at ss, with a cell
imbalance of 13.7 % and a worst delay of 379 ps, against 314 ps for two
a21o_1 in series in the same bench. The short channels that the window needs
make it draw 747 µA at most at tt, over the 100 µA stretch limit. The unit
devices' k spreads 2.55:1 over sf and fs at −40 and 100 °C, wider than any
window of the cell, so no sizing of its form decides every vector at those
four corners. With the chosen sizes GEN3_X1 decides a vector wrongly at
sf −40, sf 25 and fs 100 °C and at tt, ff and ss at −40 °C. The figures and
the fifteen-corner screen are in reports/sizing.md, section GEN3_X1 study.

GEN2_X1 draws 71 µA, but no point of the study within 100 µA is as fast as
a21o_1: it takes 370 ps against 190 ps, and the two points no slower than
a21o_1 draw 245 µA. The long channels make GEN2_X1 15 sites wide, against 6
for a21o_1.

Mismatch
~~~~~~~~

The comparator node of a ratio cell sits on a ratio of currents, so the
threshold mismatch of its small devices moves it far more than it moves the
output of a logic gate. The mismatch step of ``make sizing``
(``python3 -m merta.sizing mismatch``) draws every bearing vector of every
ratio cell with the kit's tt_mm and ss_mm models (local mismatch on, process
variation off) at tt 25 °C and ss 100 °C, each sample and each finger its own
instance. A cell holds when every bearing vector keeps a mean ΔV of 4 σ or more
at both corners, with no wrong output and no ΔV below 0. A cell that misses is
widened by whole factors, its comparator (inputs and δ) by one and its output
inverter by another no larger, which keeps every length and every ratio of
widths. A scaled cell must still fit between two taps, keep every delay of the
balance bench above 0 and keep its imbalance within 15 %. MAJ3_X1 holds at
three times its comparator widths. It is 27 sites wide and draws 236 µA at
most at tt on the schematic, three times as much as before, and its worst
delay is 259 ps against 321 ps for maj3_1. GEN3_X1 holds at no scale that
can be drawn: at three times its comparator widths, with its output inverter
at one, two or three times, one arc switches before its input's midpoint or
the cell is 44 % out of balance, and a fourth time would not fit between two
taps. It keeps the study's sizes and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Scale (comparator, output)
     - Worst vector
     - Mean ΔV (mV)
     - σ (mV)
     - Mean/σ
   * - MAJ3_X1
     - 3, 1
     - 011 at ss
     - 204
     - 35.7
     - 5.7
   * - GEN2_X1
     - 1, 1
     - 100 at ss
     - 235
     - 29.4
     - 8.0
   * - GEN3_X1
     - 1, 1
     - 01100 at ss
     - 168
     - 100.0
     - 1.7
   * - AND4_X1
     - 1, 1
     - 1110 at tt
     - 683
     - 31.0
     - 22.0

The figures are those of the mismatch step on the schematic netlists with
every finger drawn apart, 100 samples for MAJ3_X1 and 200 for the others
(reports/sizing.md, section Mismatch). signoff's mismatch rows hold the
extracted cells of both libraries to no wrong output and no ΔV below 0 in
100 samples at tt and at ss.

The same report screens the ratio cells at the process corners tt, ff, ss,
sf and fs, each at −40, 25 and 100 °C. AND4_X1 is held to 100 mV at all of
them, and the others are screened for information. MAJ3_X1 decides
vector 001 wrongly at sf, ss, tt and ff at −40 °C, by −264 mV at worst, and
holds only 16 mV at fs 100 °C. No MAJ3 form can cover sf −40 °C and
fs 100 °C together, because the k spread between them is wider than 2:1,
and neither output inverter sizing nor channel lengths matched to the
comparator's kept MAJ3_X1 correct at sf −40 °C. GEN2_X1 decides correctly at
all fifteen, with 97 mV at its worst (sf −40 °C). Each of these corners
stands on ``signoff/pending``.

Layout
------

The layouts are generated from the schematic netlists by merta/layout.py.
A ratio cell is drawn as one n row and one p row over a shared row of gate
contacts. The n inputs come first, in the order of the netlist, and each has
one gate contact, which carries its pin, and a poly bar over the contact row
that joins its fingers. δ and the output inverter follow. The p inputs start
over the left end of δ. Where δ is a series stack and a p input has several
fingers, they start past the stack's last poly bridge instead, because the
bar of that input would otherwise pass within a poly spacing of the bridge.
mag/hd/README.md describes the rows of the template, the HVTP frame that keeps
the cells clean beside the kit's high-Vt cells and limits a pFET finger to
0.865 µm, and the ports. The template's landmarks are held in merta/rules.py.

A δ of several fingers is drawn as one row, with a contact between each pair
of fingers. These contacts alternate between cmp and VGND as those of the n
inputs do, so the n row still ends on VGND. Poly bridges just above the n
band join the fingers, and the first finger carries the one gate contact,
which is tied to VPWR. The p inputs start over the left end of δ here too,
with each bar drawn as a strip of poly one poly width tall under its gates,
so that it keeps a poly spacing above the bridges. That holds for δ fingers
up to 0.535 µm wide. Over wider fingers the p inputs start past the last
bridge, as over a stack.

The cells have no taps of their own. In signoff's drc check each cell stands
between two TAP cells, and Magic's latch-up rules LU.2 and LU.3 fail where a
diffusion lies 15 µm or more from both of them. In a block, tapcell lays the
taps of a row 28 µm apart, so no cell may be wider than 59 sites.

Measurements
------------

Every figure of the specification is measured on the netlists that
``signoff extract`` writes, with the kit's models from libs.tech/combined, by
benches that signoff runs as commands at tt and ss. The dv, balance and static
benches run one ngspice session a corner on one thread and also measure the kit
equivalents (inv_1, maj3_1, a21o_1), so reports/cells.md can set the cells side
by side. The mismatch bench runs one session for each corner and mismatch
sample, with the sample's models and seed in the header that signoff writes.
Each instance in its deck draws its own mismatch, so every vector and the
switching point are taken on separate copies of the cell.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures per cell
     - Definition
   * - dv
     - CELL_least_dv_mv
     - DC level of ``cmp`` at every vector of the bearing sets, against the
       switching point V_M of the output inverter found by forcing ``cmp``.
       INV_X1 and the kit's cells have no comparator node and print none.
   * - balance
     - CELL_tplh_ps, CELL_tphl_ps, CELL_imbalance_pct,
       CELL_arc_imbalance_pct, CELL_energy_fj, balanced_share_pct
     - 0.1 ns ramp from 20 % to 80 %, four inverter loads of the same
       library, delays at 50 % over every arc and side state. tpLH and tpHL
       are the largest rise and fall delays. The energy is taken from VPWR per
       output transition with the static current of the settled states
       taken out. balanced_share_pct is printed once all six logic cells are
       drawn.
   * - static
     - CELL_static_max_ua, CELL_static_mean_ua
     - DC current from VPWR over every input vector.
   * - mismatch
     - CELL_least_dv_mv, CELL_wrong_outputs
     - The dv deck under the kit's tt_mm and ss_mm models, once for each of
       100 samples at tt and ss. V_M is found by a 10 mV sweep of ``cmp`` and
       a 1 mV sweep around its crossing. CELL_wrong_outputs counts the
       bearing vectors whose unloaded output X is not on the due side of
       VDD/2. The ratio cells only.

A ratio cell draws a static current in every state where its pFETs and nFETs
fight, tens to hundreds of µA where the kit's cells leak pA. The cells and
their kit equivalents are compared in reports/cells.md,
which names the sign-off run that made its figures.

Liberty
-------

``make lib`` characterises the extracted cells into build/lib/merta_hd__tt.lib
and build/lib/merta_hd__ss.lib, and ``make lib-commit`` copies them into lib/.
The units, thresholds and templates follow sky130_fd_sc_hd: delays at 50 %,
slews from 20 % to 80 %, a straight input ramp.

.. list-table::
   :header-rows: 1

   * - Index
     - Points
   * - input slew (ns)
     - 0.01, 0.03, 0.1, 0.3, 0.55, 0.9, 1.5
   * - load (pF)
     - 0.0005, 0.002, 0.006, 0.0125, 0.02, 0.04, 0.18

Every side state of every arc is simulated at the four corners and the middle
of the grid. The full grid is run for the slowest state of each output edge
apart, because the side state that slows a rise can speed the fall (GEN2_X1's
G1 arc). Any other state that is more than 1 % slower than the chosen one at a
screened point is gridded too, and each entry takes the slower of the two. A
transition entry is that of the state with the slower delay, so another side
state can give a slower output edge. The
screening runs step at 10 ps at most. Each grid run steps at a quarter of
the output slew that the screen gives at its point, from 2 to 10 ps,
because BUF_X2's output rises in under 20 ps at the fastest ramp and
lightest load, where a 10 ps step made its slew 2.6 ps too slow in
merta_12t. Leakage is given per input state, and
internal power as the energy from VPWR and VPB less the static power of the
state after the edge and less C·V² where the output charges the load. Between
grid points the tables are less exact than at the points themselves. INV_X1's
A to Y rise delay at tt misses ngspice by more than 5 % between the slews of
0.1 and 0.3 ns and the loads of 6 and 12.5 fF, where the table is the faster,
and MAJ3_X1's A to X rise delay misses it by 6.5 % at a ramp of 1.16 ns and
28 fF (``release:case:liberty_between_points``).

Verilog
-------

``make verilog`` writes verilog/hd/CELL.v from lib/merta_hd__tt.lib. The
function of each ratio cell is written from its Sign form, for example
``(A + B + C) >= 2`` for MAJ3_X1. The supplies are ports under
``USE_POWER_PINS`` and supply nets otherwise, as in the kit. Each specify
delay is the cell_rise or cell_fall entry of its input at an input slew of
0.1 ns and a load of four INV_X1 input capacitances.

Faults
------

Two faults are planted by signoff's faults check in a copy of the project.
Each patch in tests/faults/ changes schematic and layout together, so LVS still
matches and the fault reaches the simulations.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - gen2_swap
     - G1 and P1 exchanged in GEN2_X1
     - logic
   * - maj3_no_delta
     - δ device of MAJ3_X1 deleted
     - logic, and the spec row MAJ3_X1_least_dv

Sign-off
--------

``signoff run signoff/merta_hd.toml`` judges the library. In the run that
``bash .ci/run`` makes, drc, lvs, pex, lef and abutment pass for INV_X1,
MAJ3_X1, GEN2_X1, TAP and FILL, and original passes for the three logic cells.
logic, liberty and arcs pass for the same cells at tt and ss, the spec rows of
the three logic cells pass, and the faults check catches both faults.
original has no item for TAP and FILL, which hold no devices. Every other
failing item, every unmet stretch figure and every part of the specification
that is not built yet stands on ``signoff/pending`` with its reason.
