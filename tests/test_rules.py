import dataclasses
import os
import re
from pathlib import Path

import pytest

from merta import rules
from merta.rules import HD, TWELVE, RuleError


def test_hd_landmarks_map_onto_12t():
    source = HD.landmarks()
    target = TWELVE.landmarks()
    assert source.keys() == target.keys()
    for name, y in source.items():
        assert rules.stretch(y) == target[name], name


def test_inserts_are_whole_tracks_and_fill_the_height():
    inserts = [channel.insert for channel in HD.channels]
    assert all(insert % HD.track_pitch == 0 for insert in inserts)
    assert HD.height + sum(inserts) == TWELVE.height


def test_tracks_stay_on_tracks():
    for y in HD.pin_tracks():
        assert TWELVE.on_track(rules.stretch(y))


def test_bands_inside_channels_and_wells():
    for template in (HD, TWELVE):
        lower, middle, upper = template.channels
        assert lower.top == template.n_band.bottom
        assert middle.bottom == template.n_band.top
        assert middle.top == template.nwell.bottom
        assert template.nwell.bottom < template.p_band.bottom
        assert upper.bottom == template.p_band.top
        assert upper.top == template.height - template.rail_li1_width // 2
        assert template.vpwr_centre == template.height


def test_site_widths_agree():
    assert HD.site_width == TWELVE.site_width


@pytest.mark.parametrize("name, template", [("hd", HD), ("12t", TWELVE), ("merta_hd", HD), ("merta_12t", TWELVE)])
def test_known_templates(name, template):
    assert rules.template(name) is template
    assert (template.library, template.height, template.site) == {
        "hd": ("merta_hd", 2720, "unithd"), "12t": ("merta_12t", 4080, "merta12t")}[template.name]


def test_unknown_template_refused():
    with pytest.raises(RuleError, match="nokit"):
        rules.template("nokit")


@pytest.mark.parametrize("channel", range(3))
def test_stretch_line_just_outside_channel_refused(channel):
    lines = [c.bottom for c in HD.channels]
    lines[channel] = HD.channels[channel].bottom - rules.GRID_NM
    with pytest.raises(RuleError, match="outside"):
        rules.stretch(1000, lines)
    lines[channel] = HD.channels[channel].top + rules.GRID_NM
    with pytest.raises(RuleError, match="outside"):
        rules.stretch(1000, lines)
    lines[channel] = HD.channels[channel].top
    rules.stretch(1000, lines)


def test_stretch_line_count_checked():
    with pytest.raises(RuleError):
        rules.stretch(1000, [85, 885])


def test_y_on_a_line_stays():
    line = HD.channels[0].bottom
    assert rules.stretch(line) == line
    assert rules.stretch(line + rules.GRID_NM) == line + rules.GRID_NM + HD.channels[0].insert


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def test_devices_at_limits_accepted():
    assert rules.check_device(NFET, 420, 150)
    assert rules.check_device(PFET, 420, 150)
    assert rules.check_device(NFET, 360, 150, simulate=False)


@pytest.mark.parametrize(
    "model, w, l, simulate, standardc, message",
    [
        (NFET, 355, 150, False, True, "drawing rule of 360"),
        (NFET, 415, 150, False, False, "drawing rule of 420"),
        (PFET, 415, 150, False, True, "drawing rule of 420"),
        (NFET, 415, 150, True, True, "simulation floor"),
        (NFET, 360, 150, True, True, "simulation floor"),
        (NFET, 420, 145, True, True, "L = 145"),
        (PFET, 420, 145, True, True, "L = 145"),
        (NFET, 422, 150, True, True, "grid"),
        ("sky130_fd_pr__nfet_01v8_lvt", 420, 150, True, True, "model"),
    ],
)
def test_devices_just_past_limits_refused(model, w, l, simulate, standardc, message):
    with pytest.raises(RuleError, match=message):
        rules.check_device(model, w, l, standardc=standardc, simulate=simulate)


def test_units():
    assert rules.nm(0.42) == 420
    assert rules.magic_units(2720) == 544
    with pytest.raises(RuleError):
        rules.magic_units(2722)
    with pytest.raises(RuleError):
        rules.nm(0.4201)


def test_library_names():
    assert rules.library("merta_hd") is HD and rules.library("merta_12t") is TWELVE
    for name in ("nokit", "hd", "12t", ""):
        with pytest.raises(RuleError, match="is not in the rule table"):
            rules.library(name)


# routing tracks

def kit_tracks():
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "make_tracks.tcl"
    found = re.findall(r"^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$",
                       path.read_text(), re.M)
    assert len(found) == 6, f"{path} holds {len(found)} make_tracks lines"
    return [rules.Tracks(layer, *map(rules.nm, map(float, numbers))) for layer, *numbers in found]


def test_tracks_are_the_kits():
    assert list(rules.tracks(HD)) == kit_tracks()


def test_li1_and_met1_tracks_follow_the_template():
    moved = dataclasses.replace(HD, track_pitch=HD.track_pitch + 2 * rules.GRID_NM, track_offset=HD.track_offset + rules.GRID_NM,
                                li1_x_pitch=HD.li1_x_pitch + 2 * rules.GRID_NM, li1_x_offset=HD.li1_x_offset + rules.GRID_NM)
    li1, met1, *upper = rules.tracks(moved)
    assert li1 == rules.Tracks("li1", moved.li1_x_offset, moved.li1_x_pitch, moved.track_offset, moved.track_pitch)
    assert met1 == rules.Tracks("met1", moved.track_offset, moved.track_pitch, moved.track_offset, moved.track_pitch)
    assert tuple(upper) == rules.UPPER_TRACKS


@pytest.mark.parametrize("template", [HD, TWELVE])
def test_rows_hold_whole_tracks(template):
    for tracks in rules.tracks(template)[:2]:
        assert template.height % tracks.y_pitch == 0
    for tracks in rules.tracks(template):
        assert all(value % rules.GRID_NM == 0 for value in (tracks.x_offset, tracks.x_pitch, tracks.y_offset, tracks.y_pitch))
