merta_12t library and the retargeter
====================================

merta_12t holds the cells of merta_hd on a 12-track template, 4.08 µm tall
(12 × 0.34 µm), on the site merta12t of lef/merta_12t_site.lef. Its layouts
are not drawn. The retargeter makes each of them from the merta_hd layout of
the same cell and keeps every transistor's W and L, because the widths are the
weights of the threshold function, and every x, because both sites are
0.46 µm wide.

::

    python3 -m merta retarget --to 12t --out build/mag/12t mag/hd/INV_X1.mag ...

It runs from the project's root, and ``make mag-12t`` runs it into build/mag/12t/, which
is never committed. The LEF, the extracted netlists, the Liberty and the
Verilog models of merta_12t are made from these layouts as those of merta_hd
are made from mag/hd/.

Template
--------

The two templates are data in merta/rules.py. The 12t values come from the hd
values through the stretch plan, and tests/test_rules.py maps each hd landmark
onto its 12t entry.

.. list-table::
   :header-rows: 1

   * - Landmark
     - merta_hd (µm)
     - merta_12t (µm)
   * - height, VPWR rail centre
     - 2.72
     - 4.08
   * - n diffusion band
     - 0.235 to 0.885
     - 0.575 to 1.225
   * - p diffusion band
     - 1.485 to 2.485
     - 2.505 to 3.505
   * - nwell
     - 1.305 to 2.91
     - 2.325 to 4.27
   * - lower channel, insert
     - 0.085 to 0.235, 0.34
     - 0.085 to 0.575
   * - middle channel, insert
     - 0.885 to 1.305, 0.68
     - 1.225 to 2.325
   * - upper channel, insert
     - 2.485 to 2.635, 0.34
     - 3.505 to 3.995

Each insert is a whole number of 0.34 µm tracks, so a pin that crosses a met1
track in merta_hd crosses one in merta_12t, and the inserts add up to the
1.36 µm between the two heights.

Method
------

The rail stacks (met1 and li1 rails with their mcons), the nwell, the pwell
and the outline belong to the template. They are taken out of the source
layout and drawn again from the target's entries, because each rail stack
overlaps the edge of a diffusion band and would otherwise have to stretch.

Height is then inserted at one stretch line in each channel of the source
template. Diffusion, gates, taps and every cut are rigid, and the line of a
channel is the lowest y in it that no rigid shape crosses or starts at. A
point above a line moves up by the line's insert, so a shape above it moves
and a shape across it grows. Labels and the implant and HVTP boxes of the
``MASKHINTS_*`` properties are mapped in the same way, and ``LEFsite``
becomes merta12t. Widths and spacings can only grow under such a map, so a
DRC-clean source gives a DRC-clean cell, and rules between neighbours are left
to signoff's abutment check. Every present cell has its lines at the bottoms
of the three channels.

Before anything is written, a guard compares the result with the target's
rule table and with the source:

- the rail centres, nwell edges and diffusion band edges of the source,
  mapped through the chosen lines, must equal the target's entries;
- every n diffusion, p diffusion and gate must lie in the target's bands;
- the VGND and VPWR labels must sit on the target's rails;
- the transistors read back from the result (model, W, L and gate net) must
  equal those of the source.

Any difference stops the run. So do the following inputs:

- a .mag that is missing, unreadable, a folder, cut off or not UTF-8;
- an unknown layer, or a damaged, empty or inverted rectangle;
- a .mag without a ``<< labels >>`` section or with an unreadable FIXED_BBOX;
- two sources of one cell name, or an ``--out`` that names a file or cannot
  be made;
- a channel with no free line, a site or a target that the rule table does
  not hold, a pair of templates without a stretch plan, or a cell without its
  met1 rails.

The retargeter then prints the reason on one line, with the file and line
(``path:line: ...``) where the reader gives them. It exits with status 1 and
writes no file even for the inputs that were good. tests/test_retarget.py and
tests/test_retarget_inputs.py hold a case for each.

Faults
------

Two faults of merta_12t are planted by signoff's faults check in a copy of
the project, each with the build ``make mag-12t``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must fail
   * - retarget_rounds_width
     - The writer, after the guard, rounds the width of MAJ3_X1's pFET on B
       up to a 0.17 µm grid (0.7 to 0.85 µm). B conducts in vector
       A B C = 101, the T0 vector with the least ΔV at ss.
     - lvs, and the spec row MAJ3_X1_dv_change
   * - rail_off_pitch
     - The rule table centres the 12t VPWR rail stack at 4.00 µm with the
       outline kept at 4.08 µm, and changes the upper insert to 0.26 µm so
       that the guard lets it through.
     - abutment

The design review's faults of a retargeted library are discussed in the
design-review table (findings 4 to 6).

Sign-off
--------

``signoff run signoff/merta_12t.toml`` judges the library with the same checks
and benches as merta_hd, and with the retarget bench, which prints
CELL_dv_change_pct, the change of a ratio cell's least ΔV from its extracted
merta_hd netlist to its extracted merta_12t netlist at the same corner. Its
rows hold that change within 10 % for every ratio cell at tt and ss, and the
runs that ``bash .ci/run`` makes find 0 % for each, so the least ΔV of a
merta_12t cell is that of its merta_hd cell in reports/cells.md, which names
the sign-off run that made it. Delays and imbalance differ slightly with the
wiring, and each library's rows judge them on its own extracted netlists.

The least ΔV does not move because the extracted devices of the two
libraries are equal in W, L and diffusion, and a DC level does not depend on
the wiring capacitance, which is all that the retargeting changes. The taller
cells are 0.2 to 2.5 % slower than merta_hd's at a 0.1 ns slew and 12.5 fF
(``make lib-12t`` against ``make lib``). The faults check catches
retarget_rounds_width in lvs and in MAJ3_X1_dv_change (12.5 % at tt, 225.9 %
at ss), and rail_off_pitch in the abutment of the 4.08 µm rows (psdm.2,
with GEN3_X1 in the library, in the sign-off run of commit c31e65d). Before
GEN3_X1 the faults check did not count that catch, and the fault stood on
``signoff/pending`` with a ``tool:`` row.

The retargeter handles GEN2_X1, the largest cell, in 0.16 s including the
start of Python (``time merta retarget --out /tmp/rt1 mag/hd/GEN2_X1.mag``),
and all five cells in 0.27 s.
