Design review findings
======================

The plan of the library was reviewed once before design work began. The table
below restates each finding in the project's terms, with the change that was
made and the test or run that now covers it. A finding whose part is not built
yet says so, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - MAJ3_X1 at tt, 0.1 ns ramp, four INV_X1 loads: arc A rises in 46 ps and
       falls in 166 ps, arc C the other way round. Inputs on pFETs are slow to
       make X fall and inputs on nFETs slow to make it rise, so no single knob
       balances every arc, and a per-arc 15 % bound cannot be met.
     - high
     - tpLH and tpHL are the cell's largest rise and fall delays over all arcs,
       and the imbalance bound applies to them. The worst single arc is a
       stretch row and the second objective of the sizing sweep.
       balanced_share_pct counts cells within 15 %.
     - The balance bench (``merta.benches.balance``) prints tpLH, tpHL, the
       cell and worst-arc imbalance of every drawn logic cell and of its kit
       equivalent on the extracted netlists, and signoff binds the cell rows
       at tt and prints the worst-arc rows as stretch rows. balanced_share_pct
       is printed once all six logic cells are drawn. tests/test_benches.py
       picks the largest delays and the worst arc with unequal values in both
       orders, counts 15.0 % and refuses 15.01 % in the share, and compares
       the delays of a switched test cell with a hand calculation. The sizing
       sweep uses the same definitions (``merta.cells``) and reports/sizing.md
       gives both figures.
   * - 2
     - A δ device drawn at the width its weight implies (0.105 or 0.21 µm)
       or at the 0.36 µm drawing rule has no nfet_01v8 model bin in
       libs.tech/combined, and Magic extracts a narrower sc nFET as
       special_nfet_01v8. Every ratio cell would fail in simulation.
     - high
     - Every device is drawn at W ≥ 0.42 µm. The rule table keeps 0.36 µm as
       the drawing rule and 0.42 µm as the simulation floor. δ is set by
       length at W = 0.42 µm.
     - tests/test_rules.py refuses a device just under each limit.
       tests/test_device_models.py runs every sized device of the schematics
       once through ngspice and shows the missing bin at W = 0.36 µm.
       tests/test_layout.py reads every drawn device's W and L back from the
       layouts. signoff lvs compares them with the schematics.
   * - 3
     - The rail stacks of an hd cell overlap the edges of the diffusion
       bands, so a stretch line below the n band crosses either diffusion or
       the rail, and the retargeter stops. No 12t view would be written.
     - high
     - The rail stacks, wells and boundary belong to the template. They are
       removed before mapping and drawn from the target's rule table. Each
       stretch line is picked inside the rule table's channel where no rigid
       shape crosses.
     - tests/test_rules.py maps every hd landmark through the stretch plan onto
       the 12t entry and refuses a line just outside each channel.
       tests/test_layout.py checks that every merta_hd layout leaves a free line
       in each channel. tests/test_retarget.py retargets every merta_hd layout,
       finds each line at its channel's bottom, keeps every W and L, and
       measures on every layer that no width or spacing shrinks. Its cases of
       the line search are a rigid shape ending at a channel's bottom, one
       passing it by one grid step, one leaving one grid step free at the
       top, one reaching the top, and two meeting in either order.
       ``signoff run signoff/merta_12t.toml`` passes drc, lvs, pex, lef and
       abutment for INV_X1, MAJ3_X1, GEN2_X1, TAP and FILL.
   * - 4
     - The width and rail faults planted where the retargeter's guard sees
       them stop the build, which signoff counts as a crash. Under a layout
       fault signoff only reaches labelled inner nets.
     - medium
     - The width fault sits in the writer after the guard and the rail fault
       changes the rule table consistently. Every comparator node is labelled
       ``cmp`` in the top cell.
     - tests/test_layout.py checks the ``cmp`` label on li1 in MAJ3_X1 and
       GEN2_X1, and tests/test_retarget.py that the retargeter keeps every
       label. The guard's own cases (a gate widened by one grid step, the VPWR
       rail 0.08 µm off its mapped centre, a band edge off the table) stop
       the run and write no file. tests/test_faults.py retargets every cell
       with each fault patch applied and shows that the guard lets both
       through.
   * - 5
     - Rounding a finger of a two-finger pFET moves its width by 1 %, inside
       LVS's tolerance, and rounding the output inverter's pFET leaves the
       comparator node where it was.
     - medium
     - The fault names a single-finger comparator pFET of the T0 vector with
       the least ΔV at ss whose width grows by at least 0.05 µm when rounded
       up to a 0.17 µm grid (half the 0.34 µm track), with two entries (lvs
       and the dv_change row). The full track would widen MAJ3_X1's 0.7 µm
       finger to 1.02 µm, past the HVTP opening, where Magic extracts a
       sliver as an hvt device that no model bin covers and the dv bench
       cannot run.
     - The fault rounds MAJ3_X1's pFET on B from 0.7 to 0.85 µm. B conducts
       in vector 101, the T0 vector that the dv bench reports with the least
       ΔV at ss (011 ties with it). In signoff's faults check lvs fails on
       XMPB (W = 0.7 in the schematic, 0.85 in the layout) and the spec row
       MAJ3_X1_dv_change reads 12.5 % at tt and 225.9 % at ss. The second
       simulation that matched the earlier sizes (0.85 to 1.02 µm) was not
       repeated for these.
   * - 6
     - With the 12t VPWR rail at 4.00 µm the rails of flipped neighbours
       overlap and merge, so no rail spacing error appears. The merged mcons
       do break rule ct.1.
     - medium
     - The fault stays at 4.00 µm and must fail abutment. If abutment misses
       it, the miss is listed and a case at 3.80 µm is added.
     - In the fault's run abutment fails on rows_4.08um/ct.1_b (828 KLayout
       markers of mcons longer than 0.17 µm, where the VPWR mcons of flipped
       rows merge) and rows_4.08um/psdm.2 (1 marker), so the case holds. signoff's
       faults check still counts no catch, because it matches items by name
       and the clean run's passing item is rows_4.08um. The fault stays in
       the configuration with a ``tool:`` row on ``signoff/pending``, and
       tests/test_faults.py stacks each patched cell under its flipped copy
       and finds the merged 0.33 µm mcons in its stead. The 3.80 µm case was
       not added, because abutment does not miss the 4.00 µm one.
   * - 7
     - Characterising 38 arcs and side states on a full grid at two corners
       for two libraries takes 13 to 52 minutes on 2 cores.
     - medium
     - Every side state is simulated at one point and the full grid only for
       the slowest one, with a fixed 10 ps step.
     - ``merta.characterise`` screens every side state at the four corners
       and the middle of the 7 × 7 grid and runs the full grid only for the
       slowest state of each output edge, plus any state that is more than
       1 % slower than it at a screened point. The step is fixed at 10 ps,
       and tests/test_characterise.py compares one grid point with a 2 ps
       run. In ``bash .ci/run`` on a clean clone of commit 54e797f,
       ``make lib`` printed 183 s of ngspice CPU time (59 s of wall time) for
       both corners, on a machine shared with other runs.
   * - 8
     - One Verilog model per cell for both libraries would carry one
       library's delays into the other.
     - low
     - verilog/hd/ and verilog/12t/ come from their own typical Liberty.
     - ``make verilog`` writes verilog/hd/ from lib/merta_hd__tt.lib, and
       signoff's rebuilt check compares the committed models with it.
       signoff's liberty check finds every specify delay within its table's
       range, and tests/test_verilog.py checks each delay against the table
       entry that it names. ``make verilog-12t`` writes verilog/12t/ from
       lib/merta_12t__tt.lib, tests/test_verilog.py checks each of its delays
       against that Liberty and each function against the Sign form, and the
       rebuilt and liberty checks pass in ``signoff run
       signoff/merta_12t.toml``.

Second review
-------------

A second reading of the plan and the specification raised two cases. Each was
checked with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Outcome
     - Rule, and where it is held
   * - 1
     - GEN3_X1 with S = {P2, P1, G0} and δ = 0.25 has a window of 0.75 < k < 1.05
       (ratio 1.40), while k moves by a factor of 1.58 between the sf and fs
       corners at 25 °C. Sizing that is centred on tt at 25 °C and ss at
       100 °C passes both of them and still decides some vectors wrongly at a
       skewed corner.
     - The case holds. ``python3 -m scripts.probe_gen3_skew tt:25 ss:100 sf:25
       fs:25 sf:-40 fs:100 sf:100 fs:-40`` (schematic-level comparator, p unit
       centred between tt 25 °C and ss 100 °C) gives a least ΔV of 158 mV at tt
       and 219 mV at ss, but −87 mV at sf 25 °C, −314 mV at sf −40 °C and 37 mV
       at fs 100 °C.
     - A ratio cell must keep its least ΔV at 100 mV or more at sf and fs at
       −40 °C and 100 °C as well as at the signed-off corners. The sizing
       report screens these corners for every ratio cell. GEN3_X1's window is
       narrower than the spread of k over them (GEN3_X1, case 5), and the
       case stands on ``signoff/pending`` with its figures.
   * - 2
     - One full grid a pin cannot carry both the slowest rise and the slowest
       fall, because the side state that slows one output edge speeds the
       other (GEN2_X1's G1 arc with S = {P1, G0}: P1 = G0 = 0 slows the rise
       and speeds the fall).
     - The case holds. The characteriser picks P1 = G0 = 0 for the rise of
       GEN2_X1's G1 arc and P1 = 0, G0 = 1 for its fall, at tt and ss.
     - The characteriser chooses the slowest side state separately for each
       output edge, comparing side states at the grid's corners as well as
       its middle, and runs a full grid for each chosen edge and state.
       tests/test_characterise.py holds the pick, and signoff's arcs check
       passes on every table of GEN2_X1 at tt and ss.

Broken inputs and weak tests
----------------------------

The build was tried with broken input files, and the test suite was read
against the project's rules. Each case below now has a test that fails on the
broken input.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test
   * - 1
     - An empty, cut or damaged mag/hd/INV_X1.mag gave a LEF macro of class
       BLOCK, 0.005 µm square and without pins, which ``make lef-commit``
       copied into lef/, and a 110-byte GDS.
     - Magic runs in a temporary folder. ``merta.views`` reads its log for
       any line that a clean run does not print, reads each .mag back and
       compares its devices and ports with the schematic, and checks each
       macro's class, site and SIZE against the rule table. Only checked
       files are moved into build/lef or build/gds, for merta_hd and
       merta_12t alike.
     - tests/test_build_inputs.py
   * - 2
     - ``merta.lef`` took ``SIZE abc BY xyz ;`` and a three-number ``RECT``
       followed by a junk line.
     - The LEF reader refuses every line it does not know inside a macro,
       naming the file and line, and writes no output.
     - tests/test_lef_site.py
   * - 3
     - An empty or cut xschem/INV_X1.sch made ``make`` print only its exit
       status and left the run folder behind.
     - mk/xschem.mk keeps xschem's log, prints the file and the cause, and
       removes the run folder on every way out.
     - tests/test_build_inputs.py
   * - 4
     - An empty or cut sweep summary made ``python3 -m merta.sizing report``
       raise a raw JSONDecodeError.
     - Every input of ``report`` and ``apply`` is checked with a one-line
       error, and the report is written only once every figure is in hand.
     - tests/test_sizing.py
   * - 5
     - Seven tests could not fail or missed their limits: the Fibonacci
       weights checked only the test's own helper, the fixture loader lived
       in the test file, the bearing sets lacked the one-row table, the
       threshold function lacked non-integer and bool thresholds and bad
       names, the least realisation lacked a bool bound and bound 0, the
       window's edge was asserted both ways, and the template mapping
       accepted either template.
     - The least realisation of Y7 is computed by ``merta.threshold`` and
       compared with formula (9) of section 2.4 of "CMOS Implementation of an
       Artificial Neuron Training on Logical Threshold Functions" (weights 1,
       1, 2, 3, 5, 8, 13, threshold 21, sum 54). The search skips weights
       that break a strict dominance between inputs, which every realisation
       keeps, so it finishes in about a second. The loader is
       ``merta.threshold.load_bearing_table``. The window is closed at k_lo,
       because Rt needs the numerator strictly above k times the denominator.
     - tests/test_threshold.py, tests/test_rules.py
   * - 6
     - MAJ3_X1 decided wrongly at ff −40 °C too, while reports/sizing.md
       screened only sf and fs.
     - reports/sizing.md screens every ratio cell at tt, ff, ss, sf and fs at
       −40, 25 and 100 °C. With the sweep's sizes MAJ3_X1 failed at sf, ff,
       ss and tt at −40 °C and at sf 25 °C (−292, −165, −117, −106 and
       −28 mV, schematic netlists, hsa mode). With the long-channel sizes it
       fails at sf, ss, tt and ff at −40 °C (−280, −154, −150 and −140 mV).
       Each corner stands on ``signoff/pending``.
     - tests/test_sizing.py compares ff −40 °C with a second deck written by
       hand, at a tolerance of 3 mV

Long channels and static current
--------------------------------

Resizing the ratio cells for a static current of 100 µA or less brought up
these cases. Each has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test
   * - 1
     - The sizing decks set W, L and nf as parameters. In the kit's hsa mode a
       size given as an expression simulates unlike the same size written
       out (MAJ3_X1's comparator node at 101, ss 100 °C: 0.8313 V with MNC at
       L={1.00}, 0.8338 V with L=1.00), and a device of two fingers unlike
       the two single fingers that Magic extracts (switching point 0.9378
       against 0.9338 V). The study's first pick held 105.8 mV at ss in its
       decks and 99.99 mV on the extracted cell.
     - Every point of the sweep and the study is its own subcircuit with its
       sizes written out and a fingered device written as parallel single
       fingers. The sweep and the study were rerun.
     - tests/test_sizing.py compares the levels deck with the schematic
       netlist written out at ss, for MAJ3_X1 and GEN2_X1, within 0.1 mV
   * - 2
     - With one subcircuit a point, a transient deck of the sweep held about
       180 points and 4500 instances, and ngspice was killed at 9 GB.
     - A transient deck holds at most ten points. DC decks keep every point.
     - tests/test_sizing.py
   * - 3
     - Near its switching point a long-channel MAJ3_X1 rises slowly at ss.
       From 001 to 101 at 0.18 pF the study's first pick (output p 1.0 µm)
       settled to 2 % about 26 ns after the edge, past the characteriser's
       screening window of 23.6 ns at that load, and ``make lib`` stopped.
       The chosen cell settles in about 20 ns, at 1.72 V.
     - The screening window grows by 240 ns/pF instead of 120 ns/pF.
     - tests/test_characterise.py runs the arc with the window and with a
       16 ns window, which must fail
   * - 4
     - The retarget_rounds_width fault rounded MAJ3_X1's 0.7 µm pFET up to
       1.02 µm, past the HVTP opening, and the dv bench could not simulate
       the sliver that Magic extracted as an hvt device.
     - The fault rounds to a 0.17 µm grid (0.7 to 0.85 µm). The first table
       gives the catch.
     - tests/test_faults.py


A fresh machine, the retargeter's inputs and weak tests
-------------------------------------------------------

The project was built on a fresh clone with an empty HOME and no venv, the
retargeter was given broken inputs, and four tests were run against broken
copies of the product. Each case has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test
   * - 1
     - ``make test`` called ``python3 -m pytest``, and a fresh machine has no
       pytest, so only .ci/run could pass the tests. ``merta retarget``,
       which README.md named, was not on PATH after the README's commands.
     - ``make test`` makes the pinned venv in build/venv when it is missing
       and runs the build, pytest and signoff with build/venv/bin first on
       PATH. .ci/run keeps its Debian packages and calls ``make test``.
       README.md names ``python3 -m merta retarget`` and the folders of the
       cell GDS, the routed blocks and the STA reports.
     - .ci/run on a fresh clone with an empty HOME
   * - 2
     - The retargeter took a .mag with no ``<< labels >>`` section and wrote
       a cell with no ports. A byte that is not UTF-8, a folder given as the
       .mag and an ``--out`` naming a file gave tracebacks, two sources of
       one cell name left the second in place of the first, an inverted
       rectangle was reported in nm with no file, and an unreadable
       FIXED_BBOX named the cell and not the file.
     - Each stops the run with one line naming the file, and the line where
       there is one, before anything is written.
     - tests/test_retarget_inputs.py
   * - 3
     - ``make lib`` did nothing after an extracted netlist changed, because
       it depended only on the extraction's stamp. A failed ngspice run was
       reported by the deck's name and exit status alone.
     - The extracted netlists are targets of the extraction rule and
       prerequisites of the Liberty rules of merta_hd, merta_12t and the kit
       at ss. A failed run's message carries ngspice's own error lines, or
       the end of its stderr where no line reads as an error.
     - tests/test_make.py, tests/test_spice.py, tests/test_characterise.py
   * - 4
     - Four tests passed on a broken product. The check that the width
       fault sits after the guard read only the patch file. The two
       rail_off_pitch tests passed when the writer wrote no cell. The
       guard's plain-map test asserted no more than the absence of an
       exception, and the report's test of ``nan`` matched "not", which
       "cannot read" holds too.
     - The width test runs the patched retargeter and shows that the guard
       refuses the cell it wrote. The rail tests name the six cells they
       expect. The plain-map test compares the retargeted cell with the plain
       map and shows the same guard refusing one finger a grid step wider.
       The ``nan`` test matches its own message.
     - Each fails on its broken copy (guard turned into ``return``, writer
       writing nothing, a figure parser that refuses ``nan`` as unreadable)
   * - 5
     - The ``tool:`` row of rail_off_pitch stated 516 merged VPWR mcons,
       while the abutment run of the fault reports 828 markers of ct.1_b.
     - The row states the run's figures.
     - none, the row is text
   * - 6
     - merta/sizing.py and merta/timing.py had grown to 1,794 and 1,108
       lines, each holding several tools.
     - Each is a package whose modules are named for what they hold, and
       every Markdown table is written by ``merta.report.table``.
     - On the inputs of one sweep and study, ``python3 -m merta.sizing
       report`` writes reports/sizing.md and both front plots byte for byte
       as the single module did. On the same STA reports, ``python3 -m
       merta.timing report`` writes reports/inc8.md as before but for the
       commit that it names.

AND4_X1 and BUF_X2
------------------

Adding the two cells to both libraries and to inc8 brought up these cases.
Each has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test
   * - 1
     - BUF_X2's output rises in under 20 ps at the grid's fastest ramp and
       lightest load. With the characteriser's 10 ps step its slew came out
       20.4 ps in merta_12t, where signoff's arcs check found 17.8 ps and
       allows 2 ps.
     - Each grid run steps at a quarter of the output slew that the screen
       gives at its point, from 2 to 10 ps, so only the fast edges of light
       loads run finer. The screening runs keep 10 ps.
     - tests/test_characterise.py runs BUF_X2's fastest point and a MAJ3_X1
       point at the step that their screened slews give and at 1 ps. At a
       fixed 10 ps the BUF_X2 case fails.
   * - 2
     - With BUF_X2 on the carry input, a net named ci beside the port CI
       shorted the two in the path cross-check, because ngspice folds names
       to lower case. The deck failed with a device that already existed,
       where a name with no clash in its capacitor would have run shorted.
     - The net is ci_buf. The cross-check refuses nets that differ only in
       case.
     - tests/test_inc8_timing.py
   * - 3
     - With AND4_X1 in the carry tree, 32 vectors sensitise the worst path
       of merta_12t, over the cross-check's limit of 16 full-block runs,
       because A[7:3] are free on it.
     - Only the cells on the path and the cells that load its nets act on
       it, since the parasitics are capacitances to ground and the supplies
       are ideal. Vectors that agree on the block inputs of their fan-in are
       one class, and one vector of each class is simulated. The limit is
       unchanged.
     - tests/test_inc8_timing.py
   * - 4
     - At its swept sizes AND4_X1's D input falling at 1.5 ns into 0.18 pF
       in merta_12t at tt stopped at 11.595 ns with 10 ps steps. ngspice was
       left a last step of 1e-23 s, refused it as too small and dropped the
       whole session.
     - A characterisation run stops on a whole number of its steps.
     - tests/test_characterise.py runs that edge on its own, and checks the
       stop of runs just on and just past a whole step.

GEN3_X1
-------

Adding GEN3_X1 to both libraries and to inc8 brought up these cases. Each
has a test that fails without its fix, except the fifth, which is a bound of
the form, and GEN3_X1's part of the sixth. Both stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test
   * - 1
     - S = {P2, G1} and S = {P2, P1, G0} give GEN3_X1 the same window at every
       δ, and the widest-window rule of merta.threshold takes the S listed
       first, {P2, G1}. With G2 and G1 on TIE LO, as inc8 uses the cell,
       that form keeps a closed window of 0.625 < k < 1.125 at δ = 0.25,
       where {P2, P1, G0} is open above.
     - The GEN3_X1 study breaks the tie by the width of the window with G2
       and G1 held at 0. The schematic holds S = {P2, P1, G0}, and the study
       fails if its choice differs.
     - tests/test_gen3_sizing.py
   * - 2
     - The ratio plan drew one n input. With a p input of three or more
       fingers its gate contact leaned over a finger of its own and left a
       0.095 µm poly notch, which Magic and KLayout flag as poly.2 in the
       cell and in the routed block.
     - The plan draws any number of n inputs, each with its own bar, gate
       contact and pin. The bar of a p input reaches up to its gates.
     - tests/test_layout.py draws GEN3_X1 at several size sets and checks
       every drawn and case layout for poly gaps under the spacing rule.
   * - 3
     - Ordered by static current, the least-current balanced point of the
       first GEN3_X1 study had a worst delay of 613 ps at tt, against 314 ps
       for two a21o_1 in series, while it drew 520 µA, five times the
       stretch limit. Every point that keeps the window draws over 500 µA.
     - Where no balanced point is within the 100 µA stretch limit, the study
       takes the fastest balanced point: 379 ps at 747 µA.
     - tests/test_gen3_sizing.py picks with the current just on and just past
       the limit, and the two orders of every pick.
   * - 4
     - The timing code of inc8 took its cells' pins from the table of kit
       twins and could not read GEN3_X1, which has no single twin.
     - The pins come from every logic cell of the library and every kit
       twin. The tests that compare inc8 with its kit twin split each
       GEN3_X1 into two GEN2_X1 first.
     - tests/test_inc8_timing.py and tests/test_inc8.py read the netlist
       with GEN3_X1.
   * - 5
     - The widest window of GEN3_X1 is 1.47:1, while k of its unit devices
       spreads 2.55:1 over sf and fs at −40 and 100 °C. No sizing of the
       form decides every vector at those four corners.
     - None within the form. reports/sizing.md gives the window arithmetic
       and the screen, and release:case:skew_dv holds the figures.
     - The GEN3_X1 study measures k at all fifteen corners on every run.
   * - 6
     - Under local mismatch at ss, GEN3_X1 and MAJ3_X1 decide bearing vectors
       wrongly (1.7 and 2.4 σ).
     - Widened to 4 σ: MAJ3_X1 threefold. No drawable GEN3_X1 holds.
     - signoff's mismatch rows, tests/test_mismatch_sizing.py
