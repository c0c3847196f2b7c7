"""Rule table of the merta_hd and merta_12t templates.

Every length is an integer number of nanometres. Magic's internal unit at
magscale 1 2 on sky130A is 5 nm, so every entry is a multiple of 5.
"""

from dataclasses import dataclass, field

GRID_NM = 5
MAGIC_UNIT_NM = 5


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    bottom: int
    top: int

    @property
    def height(self):
        return self.top - self.bottom


@dataclass(frozen=True)
class Channel:
    name: str
    bottom: int
    top: int
    insert: int


@dataclass(frozen=True)
class DeviceLimits:
    # drawing rules (difftap.2 and its standard-cell exception)
    nfet_min_w: int
    nfet_min_w_standardc: int
    pfet_min_w: int
    min_l: int
    # nfet_01v8 and pfet_01v8 have no model bin below this width in libs.tech/combined
    sim_min_w: int
    models: tuple = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


@dataclass(frozen=True)
class Template:
    name: str
    library: str
    height: int
    site: str
    site_width: int
    site_lef: str
    rail_met1_width: int
    rail_li1_width: int
    vgnd_centre: int
    vpwr_centre: int
    rail_stack_reach: int
    nwell: Band
    nwell_overhang_x: int
    nsdm_top: int
    psdm_bottom: int
    n_band: Band
    p_band: Band
    channels: tuple
    track_pitch: int
    track_offset: int
    li1_x_pitch: int
    li1_x_offset: int
    tap_distance: int
    limits: DeviceLimits = field(repr=False)

    def pin_track(self, index):
        return self.track_offset + index * self.track_pitch

    def pin_tracks(self):
        tracks = []
        y = self.track_offset
        while y < self.height:
            tracks.append(y)
            y += self.track_pitch
        return tracks

    def on_track(self, y):
        return (y - self.track_offset) % self.track_pitch == 0

    def landmarks(self):
        marks = {
            "height": self.height,
            "vgnd_centre": self.vgnd_centre,
            "vpwr_centre": self.vpwr_centre,
            "nwell_bottom": self.nwell.bottom,
            "nwell_top": self.nwell.top,
            "nsdm_top": self.nsdm_top,
            "psdm_bottom": self.psdm_bottom,
            "n_band_bottom": self.n_band.bottom,
            "n_band_top": self.n_band.top,
            "p_band_bottom": self.p_band.bottom,
            "p_band_top": self.p_band.top,
        }
        for channel in self.channels:
            marks[f"{channel.name}_bottom"] = channel.bottom
            marks[f"{channel.name}_top"] = channel.top
        return marks


LIMITS = DeviceLimits(
    nfet_min_w=420,
    nfet_min_w_standardc=360,
    pfet_min_w=420,
    min_l=150,
    sim_min_w=420,
)

HD = Template(
    name="hd",
    library="merta_hd",
    height=2720,
    site="unithd",
    site_width=460,
    site_lef="",
    rail_met1_width=480,
    rail_li1_width=170,
    vgnd_centre=0,
    vpwr_centre=2720,
    rail_stack_reach=240,
    nwell=Band(1305, 2910),
    nwell_overhang_x=190,
    nsdm_top=1015,
    psdm_bottom=1355,
    n_band=Band(235, 885),
    p_band=Band(1485, 2485),
    channels=(
        Channel("lower", 85, 235, 340),
        Channel("middle", 885, 1305, 680),
        Channel("upper", 2485, 2635, 340),
    ),
    track_pitch=340,
    track_offset=170,
    li1_x_pitch=460,
    li1_x_offset=230,
    tap_distance=14000,
    limits=LIMITS,
)

TWELVE = Template(
    name="12t",
    library="merta_12t",
    height=4080,
    site="merta12t",
    site_width=460,
    site_lef="lef/merta_12t_site.lef",
    rail_met1_width=480,
    rail_li1_width=170,
    vgnd_centre=0,
    vpwr_centre=4080,
    rail_stack_reach=240,
    nwell=Band(2325, 4270),
    nwell_overhang_x=190,
    nsdm_top=2035,
    psdm_bottom=2375,
    n_band=Band(575, 1225),
    p_band=Band(2505, 3505),
    channels=(
        Channel("lower", 85, 575, 0),
        Channel("middle", 1225, 2325, 0),
        Channel("upper", 3505, 3995, 0),
    ),
    track_pitch=340,
    track_offset=170,
    li1_x_pitch=460,
    li1_x_offset=230,
    tap_distance=14000,
    limits=LIMITS,
)

TEMPLATES = {"hd": HD, "12t": TWELVE}
LIBRARIES = {t.library: t for t in TEMPLATES.values()}

STRETCH_PLAN = ("hd", "12t")


def template(name):
    found = TEMPLATES.get(name) or LIBRARIES.get(name)
    if found is None:
        known = ", ".join(sorted(TEMPLATES) + sorted(LIBRARIES))
        raise RuleError(f"template {name!r} is not in the rule table (known: {known})")
    return found


def library(name):
    """The template of a library name, merta_hd or merta_12t."""
    found = LIBRARIES.get(name)
    if found is None:
        raise RuleError(f"library {name!r} is not in the rule table (known: {', '.join(sorted(LIBRARIES))})")
    return found


def stretch(y, lines=None, source=HD):
    """Map a y of the source template through the stretch plan.

    lines gives the stretch line of each channel; the default is each
    channel's bottom edge. A y on a line stays, a y above it moves up by
    the channel's insert.
    """
    if lines is None:
        lines = [channel.bottom for channel in source.channels]
    if len(lines) != len(source.channels):
        raise RuleError(f"{len(lines)} stretch lines for {len(source.channels)} channels")
    shift = 0
    for line, channel in zip(lines, source.channels):
        if not channel.bottom <= line <= channel.top:
            raise RuleError(f"stretch line {line} nm is outside the {channel.name} channel "
                            f"({channel.bottom} to {channel.top} nm)")
        if y > line:
            shift += channel.insert
    return y + shift


def check_device(model, w, l, standardc=True, simulate=True, name="device"):
    """Refuse a device that breaks a drawing rule or has no model bin.

    w and l are in nanometres.
    """
    limits = LIMITS
    if model not in limits.models:
        raise RuleError(f"{name}: model {model!r} is not one of {', '.join(limits.models)}")
    if w % GRID_NM or l % GRID_NM:
        raise RuleError(f"{name}: W = {w} nm or L = {l} nm is off the {GRID_NM} nm grid")
    if l < limits.min_l:
        raise RuleError(f"{name}: L = {l} nm is under {limits.min_l} nm")
    if model.endswith("nfet_01v8"):
        floor = limits.nfet_min_w_standardc if standardc else limits.nfet_min_w
    else:
        floor = limits.pfet_min_w
    if w < floor:
        raise RuleError(f"{name}: W = {w} nm is under the drawing rule of {floor} nm")
    if simulate and w < limits.sim_min_w:
        raise RuleError(f"{name}: W = {w} nm is under the simulation floor of {limits.sim_min_w} nm")
    return True


def um(nm):
    return nm / 1000.0


def nm(micrometres):
    value = round(micrometres * 1000)
    if abs(value - micrometres * 1000) > 1e-6:
        raise RuleError(f"{micrometres} um is not a whole number of nanometres")
    return value


def magic_units(length_nm):
    if length_nm % MAGIC_UNIT_NM:
        raise RuleError(f"{length_nm} nm is off Magic's {MAGIC_UNIT_NM} nm grid")
    return length_nm // MAGIC_UNIT_NM


# Routing tracks

@dataclass(frozen=True)
class Tracks:
    layer: str
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


# met2 to met5 as sky130hd's platform lays them; li1 and met1 follow the template's own pitches
UPPER_TRACKS = (
    Tracks("met2", 230, 460, 230, 460),
    Tracks("met3", 340, 680, 340, 680),
    Tracks("met4", 460, 920, 460, 920),
    Tracks("met5", 1700, 3400, 1700, 3400),
)


def tracks(template):
    """Every routing layer's tracks for a block in rows of the template, li1 first."""
    return (
        Tracks("li1", template.li1_x_offset, template.li1_x_pitch, template.track_offset, template.track_pitch),
        Tracks("met1", template.track_offset, template.track_pitch, template.track_offset, template.track_pitch),
    ) + UPPER_TRACKS
