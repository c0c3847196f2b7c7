import functools
from pathlib import Path

import pytest

from collections import Counter

from merta import geometry, layout, lef, magfile, placer, retarget, rules, schematic
from merta.magfile import Rect

ROOT = Path(__file__).resolve().parent.parent
MAG = ROOT / "mag" / "hd"
CASES = ROOT / "tests" / "cases" / "layout"
SIZINGS = ("wide", "narrow", "corner")
RATIO_AND_INVERTER = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1")
FRAME = layout.Frame(rules.HD)
LIMITS = FRAME.finger_limits


def committed(cell):
    return magfile.read(MAG / f"{cell}.mag")


def case_netlist(sizing, cell):
    netlist = schematic.read_netlist(CASES / sizing / f"{cell}.spice", cell)
    schematic.check_ports(netlist)
    return netlist


def reread(drawn):
    return magfile.parse(layout.mag_text(drawn), drawn.name)


@functools.cache
def drawn_case(sizing, cell):
    """A case's netlist and its layout, drawn once for every test that reads it."""
    netlist = case_netlist(sizing, cell)
    return netlist, layout.draw_netlist(netlist)


def cell_of(*rects):
    return magfile.Cell("case", list(rects))


# committed layouts

@pytest.mark.parametrize("cell", layout.CELLS)
def test_committed_layout_is_what_the_generator_writes(cell):
    text = (MAG / f"{cell}.mag").read_text()
    assert text == layout.mag_text(layout.draw(cell, ROOT)), f"mag/hd/{cell}.mag is stale: run make mag"


@pytest.mark.parametrize("cell", layout.CELLS)
def test_drawn_devices_are_the_schematic_fingers(cell):
    netlist = schematic.read(cell, ROOT)
    drawn = geometry.check_devices(committed(cell), netlist, LIMITS)
    assert all(width >= rules.LIMITS.sim_min_w for _, width, _, _ in drawn)
    assert {net for *_, net in drawn} == {device.gate for device in netlist.devices}


@pytest.mark.parametrize("cell", layout.CELLS)
def test_hvtp_frame_spans_the_top_edge_and_clears_the_pfets(cell):
    drawn = committed(cell)
    width = int(drawn.properties["FIXED_BBOX"].split()[2]) * rules.MAGIC_UNIT_NM
    geometry.check_hvtp(drawn, width, rules.HD.nwell.top, FRAME.process.hvtp_width,
                        FRAME.process.hvtp_gate_spacing)


@pytest.mark.parametrize("cell", layout.CELLS)
def test_every_channel_has_a_free_line(cell):
    lines = geometry.check_channels(committed(cell), rules.HD)
    assert set(lines) == {channel.name for channel in rules.HD.channels}


@pytest.mark.parametrize("cell", layout.CELLS)
def test_outline_is_whole_sites(cell):
    x0, y0, x1, y1 = (int(value) for value in committed(cell).properties["FIXED_BBOX"].split())
    assert (x0, y0) == (0, 0)
    assert (x1 * rules.MAGIC_UNIT_NM) % rules.HD.site_width == 0
    assert y1 * rules.MAGIC_UNIT_NM == rules.HD.height


@pytest.mark.parametrize("cell", layout.CELLS)
def test_ports_numbered_in_schematic_order(cell):
    netlist = schematic.read(cell, ROOT)
    numbered = {label.text: label.port for label in committed(cell).labels if label.port}
    assert numbered == {port: number for number, port in enumerate(netlist.ports, start=1)}


@pytest.mark.parametrize("cell, net", [("MAJ3_X1", layout.COMPARATOR), ("GEN2_X1", layout.COMPARATOR),
                                       ("GEN3_X1", layout.COMPARATOR), ("AND4_X1", layout.COMPARATOR),
                                       ("BUF_X2", "an")])
def test_inner_node_is_labelled_on_li1(cell, net):
    labels = [label for label in committed(cell).labels if label.text == net]
    assert [(label.layer, label.port) for label in labels] == [("locali", 0)]


def poly_gaps(cell, spacing):
    """Gaps narrower than spacing between pieces of poly, along x in every band of y and along y in every
    band of x. The DRC decks see such a gap whatever the nets on either side."""
    boxes = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects
             if rect.layer in ("poly", "scnmos", "scpmos", "polycont")]
    found = []
    for turned in (False, True):
        spans = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes] if turned else boxes
        edges = sorted({value for span in spans for value in (span[1], span[3])})
        for low, high in zip(edges, edges[1:]):
            reach = None
            for start, end in sorted((span[0], span[2]) for span in spans if span[1] <= low and span[3] >= high):
                if reach is not None and 0 < start - reach < spacing:
                    found.append((low, reach, start))
                reach = end if reach is None else max(reach, end)
    return found


CASE_FILES = sorted(path.relative_to(CASES) for path in CASES.glob("**/*.spice"))


@pytest.mark.parametrize("cell", layout.CELLS)
def test_committed_poly_keeps_its_spacing(cell):
    assert poly_gaps(committed(cell), FRAME.process.poly_spacing) == []


@pytest.mark.parametrize("case", CASE_FILES, ids=str)
def test_case_poly_keeps_its_spacing(case):
    _, made = drawn_case(str(case.parent), case.stem)
    assert poly_gaps(reread(made), FRAME.process.poly_spacing) == []


def test_poly_gap_under_a_spacing_is_found():
    # two gates 200 nm apart, and a bar that joins them leaves no gap
    gates = [Rect("poly", 0, 0, 150, 500), Rect("poly", 350, 0, 500, 500)]
    assert poly_gaps(cell_of(*gates), 210) == [(0, 150, 350)]
    assert poly_gaps(cell_of(*gates, Rect("poly", 0, 500, 500, 600)), 210) == [(0, 150, 350)]
    assert poly_gaps(cell_of(*gates[:1], Rect("poly", 360, 0, 510, 500)), 210) == []


# other sizings

@pytest.mark.parametrize("sizing", SIZINGS)
@pytest.mark.parametrize("cell", RATIO_AND_INVERTER)
def test_generator_follows_other_sizings(sizing, cell):
    netlist = case_netlist(sizing, cell)
    made = layout.draw_netlist(netlist)
    drawn = reread(made)
    geometry.check_devices(drawn, netlist, LIMITS)
    geometry.check_channels(drawn, rules.HD)
    geometry.check_hvtp(drawn, made.width, rules.HD.nwell.top, FRAME.process.hvtp_width,
                        FRAME.process.hvtp_gate_spacing)


@pytest.mark.parametrize("sizing", SIZINGS)
@pytest.mark.parametrize("cell", RATIO_AND_INVERTER)
def test_other_sizings_survive_the_retargeter(sizing, cell):
    source = reread(layout.draw_netlist(case_netlist(sizing, cell)))
    target = retarget.retarget(source, "12t")
    assert Counter(geometry.devices(target)) == Counter(geometry.devices(source))


def test_wide_devices_become_equal_fingers_on_the_grid():
    drawn = geometry.devices(reread(layout.draw_netlist(case_netlist("wide", "INV_X1"))))
    assert sorted(drawn) == [(layout.NFET, 420, 150, "A")] * 2 + [(layout.PFET, 500, 150, "A")] * 4


@pytest.mark.parametrize("width, count", [(865, 1), (870, 2), (1800, 3), (2000, 4)])
def test_finger_count(width, count):
    assert layout.finger_count(width, 865) == count


def test_device_that_splits_into_no_fingers_is_refused():
    with pytest.raises(layout.LayoutError, match="equal fingers"):
        layout.finger_count(1310, rules.HD.n_band.height)


def pfet(width, nf):
    return schematic.parse_device(f"XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W={width / 1000} nf={nf} m=1")


def test_schematic_fingers_are_drawn():
    pieces = layout.fingers(pfet(1800, 3), 865)
    assert len(pieces) == 3 and {piece.w for piece in pieces} == {600}


def test_more_fingers_than_needed_are_kept():
    assert len(layout.fingers(pfet(840, 2), 865)) == 2


def test_fewer_schematic_fingers_than_the_row_needs_are_refused():
    with pytest.raises(layout.LayoutError, match="needs nf = 2"):
        layout.fingers(pfet(870, 1), 865)
    layout.fingers(pfet(865, 1), 865)


def test_schematic_fingers_off_the_grid_are_refused():
    with pytest.raises(layout.LayoutError, match="3 equal"):
        layout.fingers(pfet(1000, 3), 865)


# long channels

LONG = [("long", "MAJ3_X1", 17), ("long", "GEN2_X1", 18), ("long/stacked", "MAJ3_X1", 17), ("long", "AND4_X1", 11),
        ("long", "GEN3_X1", 25), ("long/stacked", "GEN3_X1", 38)]
# comparators at several times their widths, as the mismatch step of the sizing widens them
SCALED = [("scaled/large", "GEN3_X1", 90), ("scaled/large", "MAJ3_X1", 36), ("scaled/small", "GEN3_X1", 46),
          ("scaled/small", "MAJ3_X1", 19)]


def long_case(sizing, cell):
    netlist = case_netlist(sizing, cell)
    return netlist, layout.draw_netlist(netlist)


def gates_on(cell, net, layer="scnmos"):
    names = geometry.nets(cell)
    return sorted((rect for rect in cell.layer(layer) if names[rect] == net), key=lambda rect: rect.x0)


@pytest.mark.parametrize("sizing, cell, sites", LONG + SCALED)
def test_long_and_scaled_cells_are_drawn_as_the_netlist_gives_them(sizing, cell, sites):
    netlist, made = long_case(sizing, cell)
    drawn = reread(made)
    wanted = Counter((finger.model, finger.w, finger.l, device.gate) for device in netlist.devices
                     for finger in layout.fingers(device, LIMITS[device.model]))
    assert Counter(geometry.check_devices(drawn, netlist, LIMITS)) == wanted
    assert set(geometry.check_channels(drawn, rules.HD)) == {channel.name for channel in rules.HD.channels}
    geometry.check_hvtp(drawn, made.width, rules.HD.nwell.top, FRAME.process.hvtp_width,
                        FRAME.process.hvtp_gate_spacing)
    assert made.width == sites * rules.HD.site_width


@pytest.mark.parametrize("sizing, cell, sites", LONG + SCALED)
def test_long_and_scaled_cells_survive_the_retargeter(sizing, cell, sites):
    source = reread(long_case(sizing, cell)[1])
    target = retarget.retarget(source, "12t")
    assert Counter(geometry.devices(target)) == Counter(geometry.devices(source))
    assert target.properties["FIXED_BBOX"].split()[2] == source.properties["FIXED_BBOX"].split()[2]


def test_long_maj3_width_matches_a_hand_count_of_the_n_row():
    # margin, VGND contact, C, cmp contact, delta, VGND contact, inverter gate, X contact, margin
    process = FRAME.process
    end = process.licon_gate_spacing + process.licon + process.diff_licon_end
    between = 2 * process.licon_gate_spacing + process.licon
    row = 2 * process.margin("diff") + 2 * end + 2 * between + 2000 + 4000 + 150
    assert row == 7510
    _, made = long_case("long", "MAJ3_X1")
    assert made.width == -(-row // rules.HD.site_width) * rules.HD.site_width


def test_stacked_delta_units_share_bare_diffusion_and_one_gate_net():
    drawn = reread(long_case("long/stacked", "MAJ3_X1")[1])
    first, second = [gate for gate in gates_on(drawn, "VPWR") if gate.x1 - gate.x0 == 2000]
    joint = [rect for rect in drawn.layer("ndiff") if rect.x0 == first.x1 and rect.x1 == second.x0]
    assert len(joint) == 1 and joint[0].x1 - joint[0].x0 == FRAME.process.diff_extension
    contacts = [rect for rect in drawn.layer("ndiffc") if rect.x1 > first.x1 and rect.x0 < second.x0]
    assert contacts == []
    names = geometry.nets(drawn)
    assert len([rect for rect in drawn.layer("polycont") if names[rect] == "VPWR"]) == 1


@pytest.mark.parametrize("sizing, cell, input_net", [("long", "MAJ3_X1", "B"), ("long", "AND4_X1", "D"),
                                                     ("corner", "AND4_X1", "D")])
def test_long_p_strip_ends_on_its_own_vpwr_contact(sizing, cell, input_net):
    drawn = reread(long_case(sizing, cell)[1])
    last = gates_on(drawn, input_net, "scpmos")[-1]
    names = geometry.nets(drawn)
    beside = {names[rect] for rect in drawn.layer("pdiffc") if 0 < rect.x0 - last.x1 < 2 * FRAME.process.licon}
    assert beside == {"VPWR"}


def test_short_p_strip_still_ends_on_the_inverter_contact():
    drawn = reread(long_case("sweep", "MAJ3_X1")[1])
    last = gates_on(drawn, "B", "scpmos")[-1]
    inverter = gates_on(drawn, "cmp", "scpmos")[0]
    contacts = [rect for rect in drawn.layer("pdiffc") if last.x1 < rect.x0 < inverter.x0]
    assert len({rect.x0 for rect in contacts}) == 1


def test_short_delta_ends_on_its_own_vgnd_contact():
    drawn = reread(long_case("narrow", "AND4_X1")[1])
    delta, = gates_on(drawn, "VPWR")
    inverter, = gates_on(drawn, layout.COMPARATOR)
    names = geometry.nets(drawn)
    beside = {names[rect] for rect in drawn.layer("ndiffc") if 0 < rect.x0 - delta.x1 < 2 * FRAME.process.licon}
    assert beside == {"VGND"}
    middle = (delta.x1 + inverter.x0) // 2
    assert [rect for rect in drawn.layer("ndiff") if rect.x0 <= middle <= rect.x1] == []


@pytest.mark.xfail(reason="listed miss: MAJ3_X1 with delta in two fingers of 0.63 um leaves the p inputs past the "
                          "bridges, and its n row has two contact columns, 3.4 um apart, between delta and the inverter")
def test_long_delta_still_ends_on_the_inverter_contact():
    drawn = committed("MAJ3_X1")
    delta = gates_on(drawn, "VPWR")[-1]
    inverter = gates_on(drawn, layout.COMPARATOR)[0]
    contacts = [rect for rect in drawn.layer("ndiffc") if delta.x1 < rect.x0 < inverter.x0]
    assert len({rect.x0 for rect in contacts}) == 1


@pytest.mark.parametrize("gap, own", [(2 * FRAME.process.diff_extension - 5, False),
                                      (2 * FRAME.process.diff_extension, True)])
def test_own_end_contact_threshold(gap, own):
    assert layout.own_end_pays(gap, FRAME.process) == own


@pytest.mark.parametrize("joined, ended, chosen", [(4, 5, "joined"), (5, 4, "ended"), (4, 4, "ended")])
def test_own_end_is_kept_only_where_the_cell_grows_no_wider(joined, ended, chosen):
    drawn = {name: layout.Drawn(name, [], width * rules.HD.site_width, [], {})
             for name, width in (("joined", joined), ("ended", ended))}
    assert layout.narrower(drawn["joined"], drawn["ended"]).name == chosen


STACKED = (CASES / "long" / "stacked" / "MAJ3_X1.spice").read_text()


@pytest.mark.parametrize("change, complaint", [
    (("XMND2 delta VPWR VGND", "XMND2 delta VPWR VPWR"), "one series chain"),
    (("XMND2 delta VPWR VGND", "XMND2 cmp VPWR VGND"), "one series chain"),
    (("XMPA cmp A VPWR", "XMPA delta A VPWR"), "reaches inside the delta stack"),
    (("XMND2 delta VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=0.42",
      "XMND2 delta VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=0.5"), "differ in width"),
    (("XMND2 delta VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 nf=1",
      "XMND2 delta VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=0.84 nf=2"), "each delta device as one"),
])
def test_ratio_plan_refuses_a_delta_stack_it_cannot_draw(change, complaint):
    assert change[0] in STACKED
    with pytest.raises(layout.LayoutError, match=complaint):
        layout.draw_netlist(schematic.parse(STACKED.replace(*change), "MAJ3_X1"))


def test_ratio_plan_refuses_a_netlist_without_delta():
    text = "\n".join(line for line in STACKED.splitlines() if not line.startswith("XMND"))
    with pytest.raises(layout.LayoutError, match="a delta device or a series stack"):
        layout.draw_netlist(schematic.parse(text, "MAJ3_X1"))


AND4 = (CASES / "narrow" / "AND4_X1.spice").read_text()


@pytest.mark.parametrize("change, complaint", [
    (("XMND cmp VPWR VGND VNB", "XMND cmp VGND VGND VNB"), "a delta device or a series stack"),
    (("XMPD cmp D VPWR", "XMPD cmp D VGND"), "MPD does not reach VPWR"),
])
def test_ratio_plan_refuses_an_and4_it_cannot_draw(change, complaint):
    assert change[0] in AND4
    with pytest.raises(layout.LayoutError, match=complaint):
        layout.draw_netlist(schematic.parse(AND4.replace(*change), "AND4_X1"))


@pytest.mark.parametrize("length", ["0.15", "2.0"])
def test_and4_delta_of_two_fingers_starts_its_strip_on_vgnd(length):
    # without n inputs an even count of delta fingers leaves VGND first and cmp between the fingers; the
    # lane starts at that contact for the short delta and at the first p contact for the long one
    text = AND4.replace("XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
                        f"XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L={length} W=0.84 nf=2")
    netlist = schematic.parse(text, "AND4_X1")
    drawn = reread(layout.draw_netlist(netlist))
    geometry.check_devices(drawn, netlist, LIMITS)
    assert strip_contacts(drawn, gates_on(drawn, "VPWR")) == ["VGND", "cmp", "VGND"]
    names = geometry.nets(drawn)
    contacts = drawn.layer("ndiffc") + drawn.layer("pdiffc")
    assert {names[rect] for rect in contacts} == {"VGND", "VPWR", "cmp", "X"}


def test_ratio_plan_draws_two_n_inputs():
    text = AND4
    for name in ("XMPC cmp C", "XMPD cmp D"):
        text = text.replace(f"{name} VPWR VPB sky130_fd_pr__pfet_01v8", f"{name} VGND VNB sky130_fd_pr__nfet_01v8")
    netlist = schematic.parse(text, "AND4_X1")
    drawn = reread(layout.draw_netlist(netlist))
    assert sorted(net for *_, net in geometry.check_devices(drawn, netlist, LIMITS) if net in "CD") == ["C", "D"]


def test_ratio_plan_refuses_an_and4_without_delta():
    text = "\n".join(line for line in AND4.splitlines() if not line.startswith("XMND"))
    with pytest.raises(layout.LayoutError, match="a delta device or a series stack"):
        layout.draw_netlist(schematic.parse(text, "AND4_X1"))


# several n inputs

GEN3 = (CASES / "narrow" / "GEN3_X1.spice").read_text()
# P1 turned into a third n input of two fingers, beside G2 in five and G1 in two
THREE_N = GEN3.replace("XMPP1 cmp P1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1",
                       "XMPP1 cmp P1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2")


def n_input_cases():
    three = schematic.parse(THREE_N, "GEN3_X1")
    return [("committed", schematic.read("GEN3_X1", ROOT)), ("three", three)]


@pytest.mark.parametrize("case", ["committed", "three"])
def test_each_n_input_has_one_gate_contact_and_a_pin_on_a_track(case):
    netlist = dict(n_input_cases())[case]
    drawn = reread(layout.draw_netlist(netlist))
    assert Counter(geometry.check_devices(drawn, netlist, LIMITS)) == Counter(
        (finger.model, finger.w, finger.l, device.gate) for device in netlist.devices
        for finger in layout.fingers(device, LIMITS[device.model]))
    names = geometry.nets(drawn)
    inputs = [device for device in netlist.devices if device.model == layout.NFET
              and device.gate not in ("VPWR", layout.COMPARATOR)]
    assert len(inputs) == (2 if case == "committed" else 3)
    for device in inputs:
        assert len(gates_on(drawn, device.gate)) == device.nf > 1
        assert len([rect for rect in drawn.layer("polycont") if names[rect] == device.gate]) == 1
        label, = [label for label in drawn.labels if label.text == device.gate]
        assert label.layer == "locali" and rules.HD.on_track((label.y0 + label.y1) // 2)


def test_three_n_inputs_keep_the_order_of_the_netlist():
    netlist = schematic.parse(THREE_N, "GEN3_X1")
    order = [device.gate for device in netlist.devices if device.model == layout.NFET and device.gate[0] in "GP"]
    assert order == ["P1", "G2", "G1"]
    drawn = reread(layout.draw_netlist(netlist))
    spans = [(gates_on(drawn, net)[0].x0, gates_on(drawn, net)[-1].x1) for net in order]
    assert all(first[1] < second[0] for first, second in zip(spans, spans[1:]))


@pytest.mark.parametrize("sizing", ["committed", "narrow", "wide"])
def test_bar_of_a_p_input_reaches_its_gates(sizing):
    # P2's gate contact leans over a finger of its own, which must leave no notch under the gates
    netlist = schematic.read("GEN3_X1", ROOT) if sizing == "committed" else case_netlist(sizing, "GEN3_X1")
    made = layout.draw_netlist(netlist)
    p2 = sorted((shape for shape in made.shapes if shape.layer == "scpmos" and shape.net == "P2"),
                key=lambda shape: shape.x0)
    assert len(p2) > 2
    bottom = rules.HD.p_band.bottom - FRAME.process.poly_endcap
    bar = placer.Shape("poly", (p2[0].x0 + p2[0].x1) // 2, FRAME.pad[0], (p2[-1].x0 + p2[-1].x1) // 2, bottom, "P2")
    assert bar in made.shapes


def test_barred_p_inputs_start_past_the_bridges_of_a_delta_stack():
    made = long_case("long/stacked", "GEN3_X1")[1]
    process = FRAME.process
    bridges = [shape for shape in made.shapes if shape.layer == "poly" and shape.net == "VPWR"
               and shape.y1 - shape.y0 == process.poly_width and shape.y1 < FRAME.pad[0]]
    assert len(bridges) == 1
    first = min(shape.x0 for shape in made.shapes if shape.layer == "scpmos" and shape.net != layout.COMPARATOR)
    assert first >= bridges[0].x1 + process.poly_spacing


def test_ratio_plan_refuses_an_n_input_that_misses_vgnd():
    text = GEN3.replace("XMNG1 cmp G1 VGND", "XMNG1 cmp G1 VPWR")
    with pytest.raises(layout.LayoutError, match="MNG1 does not reach VGND"):
        layout.draw_netlist(schematic.parse(text, "GEN3_X1"))


def test_ratio_plan_refuses_an_inverter_of_two_lengths():
    text = GEN3.replace("XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15", "XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.3")
    with pytest.raises(layout.LayoutError, match="differ in L"):
        layout.draw_netlist(schematic.parse(text, "GEN3_X1"))


# comparators scaled in nf

def strip_contacts(cell, gates):
    """Nets of the n contact columns beside a row of gates, left to right: the nearest one before the first
    gate, the one between each pair and the nearest one after the last."""
    names = geometry.nets(cell)
    contacts = cell.layer("ndiffc")
    before = max(rect.x1 for rect in contacts if rect.x1 <= gates[0].x0)
    after = min(rect.x0 for rect in contacts if rect.x0 >= gates[-1].x1)
    found = [{names[rect] for rect in contacts if rect.x1 == before}]
    for left, right in zip(gates, gates[1:]):
        found.append({names[rect] for rect in contacts if left.x1 < rect.x0 and rect.x1 < right.x0})
    found.append({names[rect] for rect in contacts if rect.x0 == after})
    assert all(len(nets) == 1 for nets in found), found
    return [nets.pop() for nets in found]


def test_n_inputs_of_24_fingers_and_a_delta_of_6_fingers_at_2_um():
    drawn = reread(drawn_case("scaled/large", "GEN3_X1")[1])
    assert len(gates_on(drawn, "G2")) == 24
    delta = gates_on(drawn, "VPWR")
    assert [(rect.x1 - rect.x0, rect.y1 - rect.y0) for rect in delta] == [(2000, 420)] * 6
    names = geometry.nets(drawn)
    assert len([rect for rect in drawn.layer("polycont") if names[rect] == "VPWR"]) == 1


@pytest.mark.parametrize("sizing, cell, nets", [
    ("scaled/large", "GEN3_X1", ["VGND", "cmp", "VGND", "cmp", "VGND", "cmp", "VGND"]),
    ("scaled/large", "MAJ3_X1", ["VGND", "cmp", "VGND", "cmp", "VGND"]),
    ("scaled/small", "GEN3_X1", ["cmp", "VGND", "cmp", "VGND"]),
    ("scaled/small", "MAJ3_X1", ["VGND", "cmp", "VGND"]),
])
def test_delta_fingers_alternate_contacts_and_end_on_vgnd(sizing, cell, nets):
    drawn = reread(drawn_case(sizing, cell)[1])
    assert strip_contacts(drawn, gates_on(drawn, "VPWR")) == nets


def test_p_bars_run_under_the_gates_over_a_row_of_delta_fingers():
    made = drawn_case("scaled/large", "GEN3_X1")[1]
    process = FRAME.process
    bottom = rules.HD.p_band.bottom - process.poly_endcap
    bars = [shape for shape in made.shapes if shape.layer == "poly" and shape.net == "P2"
            and shape.x1 - shape.x0 > 2000]
    assert [(bar.y0, bar.y1) for bar in bars] == [(bottom - process.poly_width, bottom)]
    delta = [shape for shape in made.shapes if shape.layer == "scnmos" and shape.net == "VPWR"]
    p2 = [shape for shape in made.shapes if shape.layer == "scpmos" and shape.net == "P2"]
    assert min(shape.x0 for shape in p2) < max(shape.x0 for shape in delta)


def delta_of_fingers(width):
    """The scaled MAJ3_X1 with delta fingers of the given width."""
    old = "XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=1.68 nf=4"
    text = (CASES / "scaled" / "large" / "MAJ3_X1.spice").read_text()
    assert old in text
    return schematic.parse(text.replace(old, old.replace("W=1.68", f"W={4 * width / 1000:g}")), "MAJ3_X1")


@pytest.mark.parametrize("width, over", [(535, True), (540, False)])
def test_p_inputs_lie_over_the_delta_row_only_where_a_thin_bar_clears_its_bridges(width, over):
    # a bridge over fingers of 540 nm comes within a poly spacing of a bar under the p gates
    netlist = delta_of_fingers(width)
    made = layout.draw_netlist(netlist)
    geometry.check_devices(reread(made), netlist, LIMITS)
    process = FRAME.process
    rows = layout.bridge_rows(process, FRAME.span("n", width))
    bridges = [shape for shape in made.shapes if shape.layer == "poly" and shape.net == "VPWR"
               and (shape.y0, shape.y1) == rows]
    assert len(bridges) == 3
    first = min(shape.x0 for shape in made.shapes if shape.layer == "scpmos" and shape.net in ("A", "B"))
    assert (first < max(bridge.x0 for bridge in bridges)) == over
    if not over:
        assert first >= max(bridge.x1 for bridge in bridges) + process.poly_spacing


# buffer

BUFFER = (CASES / "wide" / "BUF_X2.spice").read_text()


def test_buffer_lane_passes_over_the_first_stage_rail_contacts():
    # both first-stage devices have two fingers, so the first stage ends on a VGND contact under the lane
    drawn = reread(layout.draw_netlist(case_netlist("wide", "BUF_X2")))
    names = geometry.nets(drawn)
    lane = FRAME.n_lane
    middle = [rect for rect in drawn.layer("locali") if names[rect] == "an" and rect.y0 <= lane[0] < rect.y1]
    grounds = [rect for rect in drawn.layer("locali") if names[rect] == "VGND" and rect.y1 > 0 and rect.y0 <= 0
               and any(wire.x0 < rect.x0 < wire.x1 for wire in middle)]
    assert grounds and all(rect.y1 <= lane[0] - FRAME.process.li_spacing for rect in grounds)


@pytest.mark.parametrize("change, complaint", [
    (("XMNO X an VGND", "XMNO X A VGND"), "the plan needs one"),
    (("XMPO X an VPWR", "XMPO an an VPWR"), "two inverters in series"),
    (("XMPA an A VPWR", "XMPA X A VPWR"), "two inverters in series"),
])
def test_buffer_plan_refuses_a_netlist_it_cannot_draw(change, complaint):
    assert change[0] in BUFFER
    with pytest.raises(layout.LayoutError, match=complaint):
        layout.draw_netlist(schematic.parse(BUFFER.replace(*change), "BUF_X2"))


# tie

TIE_NETLIST = (".subckt TIE VGND VNB VPB VPWR HI LO\n"
               "XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1\n"
               "XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1\n"
               ".ends\n")


@pytest.mark.parametrize("sizing", ["narrow", "corner"])
def test_tie_plan_follows_other_sizings(sizing):
    netlist = case_netlist(sizing, "TIE")
    made = layout.draw_netlist(netlist)
    drawn = reread(made)
    wanted = sorted((device.model, device.w, device.l, device.gate) for device in netlist.devices)
    assert sorted(geometry.check_devices(drawn, netlist, LIMITS)) == wanted
    geometry.check_channels(drawn, rules.HD)
    geometry.check_hvtp(drawn, made.width, rules.HD.nwell.top, FRAME.process.hvtp_width,
                        FRAME.process.hvtp_gate_spacing)


def test_tie_drains_reach_the_other_gate():
    # the n drain and the p gate contact are LO, the p drain and the n gate contact are HI
    cell = committed("TIE")
    names = geometry.nets(cell)
    found = {layer: sorted({names[rect] for rect in cell.layer(layer)}) for layer in ("ndiffc", "pdiffc", "polycont")}
    assert found == {"ndiffc": ["LO", "VGND"], "pdiffc": ["HI", "VPWR"], "polycont": ["HI", "LO"]}
    polycont = {names[rect]: rect for rect in cell.layer("polycont")}
    gates = {layer: cell.layer(layer)[0] for layer in ("scnmos", "scpmos")}
    assert polycont["HI"].x0 >= gates["scnmos"].x0 - FRAME.process.poly_licon_enclosure
    assert polycont["LO"].x1 <= gates["scpmos"].x1 + FRAME.process.poly_licon_enclosure


@pytest.mark.parametrize("pin", ["HI", "LO"])
def test_tie_outputs_are_li1_pins_across_a_met1_track(pin):
    cell = committed("TIE")
    label, = [label for label in cell.labels if label.text == pin]
    centre = (label.y0 + label.y1) // 2
    assert label.layer == "locali" and rules.HD.on_track(centre)
    # the pin's li1 plane through the label's centre holds an mcon's width of li1 on the track
    middle = (label.x0 + label.x1) // 2
    plane = geometry.LABELLED["locali"]
    spans = sorted((rect.y0, rect.y1) for rect, net in geometry.nets(cell).items()
                   if net == pin and geometry.CONDUCTORS[rect.layer] in plane and rect.x0 <= middle <= rect.x1)
    half = FRAME.process.mcon // 2
    reach = centre - half
    for bottom, top in spans:
        if bottom <= reach:
            reach = max(reach, top)
    assert reach >= centre + half


@pytest.mark.parametrize("change, complaint", [
    (("XMP HI LO VPWR", "XMP HI HI VPWR"), "the plan draws a pFET"),
    (("XMN LO HI VGND", "XMN HI LO VGND"), "the plan draws a pFET"),
    (("XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
      "XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2"), "MN has 2 fingers"),
    (("XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8", "XMN LO HI VGND VNB sky130_fd_pr__pfet_01v8"), "one sky130_fd_pr__nfet_01v8"),
])
def test_tie_plan_refuses_a_netlist_it_cannot_draw(change, complaint):
    netlist = schematic.parse(TIE_NETLIST.replace(*change), "TIE")
    with pytest.raises(layout.LayoutError, match=complaint):
        layout.draw_netlist(netlist)


def test_tie_plan_draws_the_unchanged_netlist():
    assert layout.draw_netlist(schematic.parse(TIE_NETLIST, "TIE")).width == 3 * rules.HD.site_width


# refusals

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such netlist"):
        layout.draw("INV_X1", tmp_path)
    assert layout.main(["--root", str(tmp_path), "--out", str(tmp_path / "out"), "INV_X1"]) == 1
    assert not (tmp_path / "out").exists()


def test_unknown_cell_fails():
    with pytest.raises(layout.LayoutError, match="no layout plan"):
        layout.draw("nokit_cell", ROOT)


@pytest.mark.parametrize("width", [rules.HD.site_width - 5, rules.HD.site_width + 5, 0])
def test_width_off_the_site_grid_is_refused(width):
    netlist = schematic.parse(".subckt FILL VGND VNB VPB VPWR\n.ends\n", "FILL")
    with pytest.raises(layout.LayoutError, match="whole number"):
        layout.assemble(netlist, FRAME, [], width, [])


def test_width_of_whole_sites_is_taken():
    netlist = schematic.parse(".subckt FILL VGND VNB VPB VPWR\n.ends\n", "FILL")
    drawn = layout.assemble(netlist, FRAME, [], 2 * rules.HD.site_width, [])
    assert drawn.width == 2 * rules.HD.site_width


def test_unknown_template_is_refused():
    with pytest.raises(rules.RuleError):
        layout.draw_netlist(case_netlist("narrow", "INV_X1"), template="nokit")


def test_ratio_plan_refuses_a_netlist_it_cannot_draw():
    text = (CASES / "narrow" / "MAJ3_X1.spice").read_text().replace("XMPB cmp B VPWR", "XMPB cmp B VGND")
    with pytest.raises(layout.LayoutError, match="MPB does not reach VPWR"):
        layout.draw_netlist(schematic.parse(text, "MAJ3_X1"))


# devices read back

def transistor(x, width, length, net, layer="scnmos"):
    """A gate at x with source, drain, an endcap carrying a gate contact, and a label on its li1."""
    diffusion = "ndiff" if layer == "scnmos" else "pdiff"
    rects = [Rect(diffusion, x - 100, 0, x, width), Rect(layer, x, 0, x + length, width),
             Rect(diffusion, x + length, 0, x + length + 100, width),
             Rect("poly", x, width, x + length, width + 400), Rect("polycont", x, width + 200, x + 170, width + 370),
             Rect("locali", x, width + 200, x + 170, width + 370)]
    labels = [magfile.Label("locali", x, width + 200, x + 170, width + 370, net)] if net else []
    return rects, labels


def cell_with(*gates):
    cell = magfile.Cell("case")
    for rects, labels in gates:
        cell.rects += rects
        cell.labels += labels
    return cell


def netlist_of(*lines):
    return schematic.parse(".subckt X A B C\n" + "\n".join(lines) + "\n.ends\n")


def test_device_width_and_length_follow_the_current():
    assert geometry.devices(cell_with(transistor(0, 420, 150, "B"))) == [(layout.NFET, 420, 150, "B")]
    turned = cell_of(Rect("ndiff", 0, 0, 420, 100), Rect("scnmos", 0, 100, 420, 250),
                     Rect("ndiff", 0, 250, 420, 350))
    assert geometry.devices(turned) == [(layout.NFET, 420, 150, "")]


def test_gate_without_source_and_drain_is_refused():
    with pytest.raises(geometry.GeometryError, match="opposite sides"):
        geometry.devices(cell_of(Rect("ndiff", 0, 0, 100, 420), Rect("scnmos", 100, 0, 250, 420)))


def test_two_labels_on_one_net_are_refused():
    rects, labels = transistor(0, 420, 150, "B")
    cell = cell_with((rects, labels + [magfile.Label("locali", 0, 620, 170, 790, "C")]))
    with pytest.raises(geometry.GeometryError, match="one net"):
        geometry.nets(cell)


@pytest.mark.parametrize("width", [415, 420])
def test_width_floor(width):
    cell = cell_with(transistor(0, width, 150, "B"))
    netlist = netlist_of(f"XM A B A A sky130_fd_pr__nfet_01v8 L=0.15 W={width / 1000}")
    if width < rules.LIMITS.sim_min_w:
        with pytest.raises(geometry.GeometryError, match="under"):
            geometry.check_devices(cell, netlist, LIMITS)
    else:
        assert geometry.check_devices(cell, netlist, LIMITS) == [(layout.NFET, width, 150, "B")]


@pytest.mark.parametrize("limit", [649, 650])
def test_finger_limit(limit):
    cell = cell_with(transistor(0, 650, 150, "B"))
    netlist = netlist_of("XM A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.65")
    limits = dict(LIMITS, **{layout.NFET: limit})
    if limit < 650:
        with pytest.raises(geometry.GeometryError, match="over"):
            geometry.check_devices(cell, netlist, limits)
    else:
        geometry.check_devices(cell, netlist, limits)


@pytest.mark.parametrize("drawn_l, wanted_l", [(150, 0.155), (155, 0.15)])
def test_length_differing_by_one_grid_step_is_refused(drawn_l, wanted_l):
    cell = cell_with(transistor(0, 420, drawn_l, "B"))
    with pytest.raises(geometry.GeometryError, match="in all"):
        geometry.check_devices(cell, netlist_of(f"XM A B A A sky130_fd_pr__nfet_01v8 L={wanted_l} W=0.42"), LIMITS)


def test_gate_on_the_wrong_net_is_refused():
    cell = cell_with(transistor(0, 420, 150, "C"))
    with pytest.raises(geometry.GeometryError, match="in all"):
        geometry.check_devices(cell, netlist_of("XM A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.42"), LIMITS)


@pytest.mark.parametrize("first, second", [(420, 500), (500, 420)])
def test_unequal_fingers_of_one_device_are_refused_in_either_order(first, second):
    cell = cell_with(transistor(0, first, 150, "B"), transistor(1000, second, 150, "B"))
    with pytest.raises(geometry.GeometryError, match="differ in width"):
        geometry.check_devices(cell, netlist_of("XM A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.92 nf=2"), LIMITS)


@pytest.mark.parametrize("first, second", [(420, 500), (500, 420)])
def test_unequal_devices_on_one_gate_match_in_either_order(first, second):
    cell = cell_with(transistor(0, first, 150, "B"), transistor(1000, second, 150, "B"))
    netlist = netlist_of("XM1 A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.5",
                         "XM2 C B A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.42")
    assert sorted(geometry.check_devices(cell, netlist, LIMITS)) == [
        (layout.NFET, 420, 150, "B"), (layout.NFET, 500, 150, "B")]


def test_fewer_fingers_than_nf_are_refused():
    cell = cell_with(transistor(0, 500, 150, "B"))
    with pytest.raises(geometry.GeometryError, match="asks for 2"):
        geometry.check_devices(cell, netlist_of("XM A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=2"), LIMITS)


def test_more_fingers_than_nf_are_refused():
    cell = cell_with(transistor(0, 500, 150, "B"), transistor(1000, 500, 150, "B"))
    with pytest.raises(geometry.GeometryError, match="asks for 1"):
        geometry.check_devices(cell, netlist_of("XM A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1"), LIMITS)


def test_hvtp_over_a_pfet_gate_is_refused():
    rects, labels = transistor(0, 500, 150, "B", layer="scpmos")
    cell = cell_with((rects, labels))
    cell.properties["MASKHINTS_HVTP"] = "-20 0 60 200"
    with pytest.raises(geometry.GeometryError, match="within 180"):
        geometry.check_hvtp(cell, 300, 1000, 190, 180)


@pytest.mark.parametrize("gap", [175, 180])
def test_hvtp_clearance_limit(gap):
    rects, labels = transistor(0, 500, 150, "B", layer="scpmos")
    cell = cell_with((rects, labels))
    cell.properties["MASKHINTS_HVTP"] = " ".join(str(value // rules.MAGIC_UNIT_NM)
                                                 for value in (-1000, 500 + gap, 1000, 1000))
    if gap < 180:
        with pytest.raises(geometry.GeometryError, match="within 180"):
            geometry.check_hvtp(cell, 1000, 1000, 190, 180)
    else:
        geometry.check_hvtp(cell, 1000, 1000, 190, 180)


@pytest.mark.parametrize("values", ["0 0 92", "0 0 92 x"])
def test_garbled_hvtp_hints_are_refused(values):
    cell = magfile.Cell("case", properties={"MASKHINTS_HVTP": values})
    with pytest.raises(geometry.GeometryError, match="MASKHINTS_HVTP"):
        geometry.check_hvtp(cell, 460, 2720, 190, 180)


def test_hvtp_that_stops_short_of_the_side_is_refused():
    cell = magfile.Cell("case", properties={"MASKHINTS_HVTP": "0 261 91 544"})
    with pytest.raises(geometry.GeometryError, match="stops at 455"):
        geometry.check_hvtp(cell, 460, 2720, 190, 180)


# spacing self-check and compaction

def li(x0, x1, net, y0=0, y1=500):
    return placer.Shape("locali", x0, y0, x1, y1, net)


@pytest.mark.parametrize("gap", [165, 170])
def test_li_spacing_limit(gap):
    found = placer.violations([li(0, 170, "A"), li(170 + gap, 340 + gap, "B")])
    assert bool(found) == (gap < 170)


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_nets_are_a_violation_in_either_order(order):
    assert placer.violations([li(0, 170, "A"), li(100, 270, "B")][::order])


def test_one_net_may_touch():
    assert placer.violations([li(0, 170, "A"), li(170, 340, "A")]) == []


def test_poly_beside_its_own_channel_is_free_and_beside_taller_diffusion_is_not():
    gate = placer.Shape("poly", 0, -130, 150, 550, "G", frozenset({"n0"}), frozenset({("n0", 0, 420)}))
    own = placer.Shape("ndiff", 150, 0, 300, 420, "", frozenset({"n0"}))
    taller = placer.Shape("ndiff", 200, 0, 300, 500, "", frozenset({"n0"}))
    assert placer.violations([gate, own]) == []
    assert placer.violations([gate, taller])


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_columns_are_placed_a_spacing_apart_in_either_order(first, second):
    columns = [placer.Column("one", [li(-85, 85, first)]), placer.Column("two", [li(-85, 85, second)])]
    shapes = placer.place(columns)
    assert columns[0].x == FRAME.process.margin("li") + 85
    assert columns[1].x - columns[0].x == 170 + FRAME.process.li_spacing
    assert placer.violations(shapes) == []


def test_anchor_holds_the_next_column_back():
    columns = [placer.Column("one", [li(-85, 85, "A")], anchor=500), placer.Column("two", [li(-85, 85, "A")])]
    placer.place(columns)
    assert columns[1].x == columns[0].x + 500


# stretch lines

def test_channel_filled_by_a_rigid_shape_has_no_line():
    channel = rules.HD.channels[0]
    cell = cell_of(Rect("ndiff", 0, channel.bottom, 100, channel.top))
    assert geometry.free_lines(cell, channel.bottom, channel.top) == []
    with pytest.raises(geometry.GeometryError, match="lower channel"):
        geometry.check_channels(cell, rules.HD)


def test_one_grid_step_left_free_is_a_line():
    channel = rules.HD.channels[0]
    cell = cell_of(Rect("ndiff", 0, channel.bottom + rules.GRID_NM, 100, channel.top))
    assert geometry.free_lines(cell, channel.bottom, channel.top) == [
        (channel.bottom, channel.bottom + rules.GRID_NM)]


def test_non_rigid_shapes_do_not_block():
    channel = rules.HD.channels[1]
    cell = cell_of(Rect("poly", 0, 0, 150, 2000), Rect("locali", 200, 0, 370, 2000))
    assert geometry.free_lines(cell, channel.bottom, channel.top) == [(channel.bottom, channel.top)]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_free_line_in_either_order(order):
    channel = rules.HD.channels[1]
    shapes = [Rect("polycont", 0, 1000, 170, 1170), Rect("ndiffc", 300, 900, 470, 960)][::order]
    lines = geometry.check_channels(cell_of(*shapes), rules.HD)
    assert lines["middle"] == (channel.bottom, 900)


# the .mag format

def test_mag_round_trip_keeps_rectangles_and_labels():
    drawn = layout.draw_netlist(case_netlist("narrow", "INV_X1"))
    cell = reread(drawn)
    assert cell.properties["LEFsite"] == rules.HD.site
    assert {label.text for label in cell.labels} == set(case_netlist("narrow", "INV_X1").ports)


@pytest.mark.parametrize("damage", ["cut", "rect", "scale"])
def test_garbled_mag_is_refused(tmp_path, damage):
    text = layout.mag_text(layout.draw_netlist(case_netlist("narrow", "INV_X1")))
    if damage == "cut":
        text = text[:len(text) // 2]
    elif damage == "rect":
        text = text.replace("rect ", "rect x ", 1)
    else:
        text = text.replace("magscale 1 2", "magscale 1 1")
    path = tmp_path / "INV_X1.mag"
    path.write_text(text)
    with pytest.raises(magfile.MagError):
        magfile.read(path)


def test_missing_mag_is_refused(tmp_path):
    with pytest.raises(magfile.MagError, match="no such file"):
        magfile.read(tmp_path / "INV_X1.mag")


def test_stray_poly_over_diffusion_is_refused():
    with pytest.raises(magfile.MagError, match="outside a drawn gate"):
        magfile.resolve([Rect("ndiff", 0, 0, 400, 420), Rect("poly", 100, -130, 250, 550)])


def test_unknown_layer_is_refused():
    with pytest.raises(magfile.MagError, match="unknown layer"):
        magfile.resolve([Rect("nokit", 0, 0, 100, 100)])


# LEF

def lef_file(folder, name, body="  SIZE 0.460 BY 2.720 ;\n", tail="END LIBRARY\n"):
    path = folder / f"{name}.lef"
    path.write_text(f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n{body}END {name}\n{tail}")
    return path


def test_lef_merge_keeps_the_given_order(tmp_path):
    paths = [lef_file(tmp_path, "TAP"), lef_file(tmp_path, "FILL")]
    text = lef.merge(paths, "merta_hd")
    assert text.splitlines()[0].startswith("# merta_hd: generated by `make lef`")
    assert [line for line in text.splitlines() if line.startswith("MACRO")] == ["MACRO TAP", "MACRO FILL"]
    assert text.count("END LIBRARY") == 1
    reversed_text = lef.merge(paths[::-1], "merta_hd")
    assert [line for line in reversed_text.splitlines() if line.startswith("MACRO")] == ["MACRO FILL", "MACRO TAP"]


@pytest.mark.parametrize("problem", ["missing", "cut", "renamed", "twice", "no size"])
def test_lef_merge_refuses_bad_input(tmp_path, problem):
    if problem == "missing":
        paths = [tmp_path / "TAP.lef"]
    elif problem == "cut":
        paths = [lef_file(tmp_path, "TAP", tail="")]
    elif problem == "renamed":
        path = lef_file(tmp_path, "TAP")
        paths = [path.rename(tmp_path / "FILL.lef")]
    elif problem == "twice":
        paths = [lef_file(tmp_path, "TAP")] * 2
    else:
        paths = [lef_file(tmp_path, "TAP", body="")]
    with pytest.raises(lef.LefError):
        lef.merge(paths, "merta_hd")


def test_committed_lef_names_its_command_and_holds_the_cells_in_order():
    lines = (ROOT / "lef" / "merta_hd.lef").read_text().splitlines()
    assert "generated by `make lef`" in lines[0]
    assert [line.split()[1] for line in lines if line.startswith("MACRO")] == list(layout.CELLS)
