from dataclasses import dataclass, replace
from pathlib import Path

from merta import rules, threshold
from merta.layout import Frame, finger_count
from merta.spice import Corner

ROOT = Path(__file__).resolve().parent.parent.parent
NETLISTS = ROOT / "build" / "xschem"
RUNS = ROOT / "build" / "sizing"
SCHEMATICS = ROOT / "xschem"
CHOICE = ROOT / "merta" / "sizing_choice.toml"
# the sizes that the schematics hold: INV_X1 from the sweep, the ratio cells from the long-channel study
APPLIED = ROOT / "merta" / "study_choice.toml"
REPORT = ROOT / "reports" / "sizing.md"

CORNERS = (Corner("tt", "tt", 25), Corner("ss", "ss", 100))
PROCESSES = ("tt", "ff", "ss", "sf", "fs")
TEMPERATURES = (-40, 25, 100)
# ratio cells are screened here for information only; the sweep and sign-off keep to CORNERS
SCREEN = tuple(Corner(f"{process}_{temp:g}".replace("-", "m"), process, temp)
               for process in PROCESSES for temp in TEMPERATURES)
VDD = 1.8
DV_FLOOR_MV = 100.0
STOP_NS = 2.8
STEP_PS = 10
NFET, PFET = rules.LIMITS.models
TEMPLATE = rules.template("hd")
# the drawn row limits a finger, the p row more than its band because of the HVTP strip
FINGER_LIMITS = Frame(TEMPLATE).finger_limits
UNIT_L = rules.LIMITS.min_l
DELTA_W = rules.LIMITS.sim_min_w

# the specification's stretch limit of the largest static current of a ratio cell
STATIC_LIMIT_UA = 100.0

# whole-percent comparison lets the second objective decide between near-equal cells
RANK_STEP_PCT = 1.0


class SizingError(RuntimeError):
    pass


def meets_floor(least_mv):
    return least_mv >= DV_FLOOR_MV


def within_limit(static_ua):
    return static_ua <= STATIC_LIMIT_UA


def read_input(path, kind, remedy):
    """Text of an input file, refused when it is missing, unreadable, not UTF-8 or empty."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such {kind} ({remedy})") from None
    except UnicodeDecodeError as error:
        raise SizingError(f"{path}: byte {error.start} is not UTF-8 text ({remedy})") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read the {kind} ({error.strerror})") from None
    if not text.strip():
        raise SizingError(f"{path}: the {kind} is empty ({remedy})")
    return text


# sizes

def device_size(model, width, length, name):
    count = finger_count(width, FINGER_LIMITS[model], name)
    rules.check_device(model, width // count, length, name=name)
    return (width, length, count)


@dataclass(frozen=True)
class Point:
    wn: int
    wp: int
    ln: int
    ld: int
    won: int
    wop: int
    lp: int = UNIT_L
    lo: int = UNIT_L
    # the output pFET's length where it differs from the output nFET's
    lpo: int = None
    # the delta device's width, wider than the least only in a cell scaled for mismatch
    wd: int = DELTA_W

    @property
    def output_p_length(self):
        return self.lo if self.lpo is None else self.lpo


# ratio cells: p inputs and n inputs with their weights, then MND, MNO and MPO
LAYOUT = {
    "MAJ3_X1": {"p": {"MPA": 1, "MPB": 1}, "n": {"MNC": 1}},
    "GEN2_X1": {"p": {"MPP1": 1, "MPG0": 1}, "n": {"MNG1": 2}},
    "GEN3_X1": {"p": {"MPP2": 3, "MPP1": 1, "MPG0": 1}, "n": {"MNG2": 5, "MNG1": 2}},
    "AND4_X1": {"p": {"MPA": 1, "MPB": 1, "MPC": 1, "MPD": 1}, "n": {}},
}
# the ratio cells that the long-channel study sizes; the sweep's choice of the others stands
STUDIED = ("MAJ3_X1", "GEN2_X1")
SIZED_CELLS = ("INV_X1",) + STUDIED + ("BUF_X2", "AND4_X1")
# GEN3_X1 is sized by its own study from the window up, so the sweep gives it no starting sizes
APPLIED_CELLS = SIZED_CELLS + ("GEN3_X1",)
# cells whose sweep holds the floor at every screen corner
SCREEN_BOUND = ("AND4_X1",)
# cells timed beside their kit twins in the report, GEN3_X1 beside two a21o_1 in series
KIT_COMPARED = ("BUF_X2", "AND4_X1", "GEN3_X1")
# AND4_X1's comparator node is pulled down by delta alone, so the drain junctions and wiring on it, which the
# schematic netlists leave out, slow its output rise far more than the sweep sees. With the sweep's output pFET
# of 0.8 um the extracted cell measured 248.8 / 215.5 ps (14.4 %) in merta_hd and 256.9 / 221.0 ps (15.0 %)
# in merta_12t at tt in signoff's balance bench; with 1.2 um the extracted merta_12t cell measured 227.5 / 229.8
# ps (1.0 %). The output pFET is therefore widened after the sweep's pick.
EXTRACTED_OUTPUT_P = {"AND4_X1": 1200}
# BUF_X2 drives twice INV_X1
BUFFER_DRIVE = 2


def buffer_point(wn, wp, inverter):
    """BUF_X2 with this first stage and an output stage of twice the inverter's widths."""
    return Point(wn, wp, 0, 0, BUFFER_DRIVE * inverter.won, BUFFER_DRIVE * inverter.wop)


def sizes(cell, point):
    """Device instance to (W nm, L nm, nf)."""
    if cell == "INV_X1":
        return {"MN": device_size(NFET, point.won, UNIT_L, "MN"),
                "MP": device_size(PFET, point.wop, UNIT_L, "MP")}
    if cell == "BUF_X2":
        return {"MNA": device_size(NFET, point.wn, UNIT_L, "MNA"),
                "MPA": device_size(PFET, point.wp, UNIT_L, "MPA"),
                "MNO": device_size(NFET, point.won, UNIT_L, "MNO"),
                "MPO": device_size(PFET, point.wop, UNIT_L, "MPO")}
    layout = LAYOUT[cell]
    found = {}
    for name, weight in layout["p"].items():
        found[name] = device_size(PFET, weight * point.wp, point.lp, name)
    for name, weight in layout["n"].items():
        found[name] = device_size(NFET, weight * point.wn, point.ln, name)
    found["MND"] = device_size(NFET, point.wd, point.ld, "MND")
    found["MNO"] = device_size(NFET, point.won, point.lo, "MNO")
    found["MPO"] = device_size(PFET, point.wop, point.output_p_length, "MPO")
    return found


def subset_of(cell):
    """S of a ratio cell, the inputs on pFETs, in the order of its function."""
    return tuple(name for name in threshold.CELLS[cell].function.inputs if f"MP{name}" in LAYOUT[cell]["p"])


def extracted_correction(cell, point):
    """The sweep's pick with the output pFET that the extracted cell needs, where one is given."""
    if cell not in EXTRACTED_OUTPUT_P:
        return point
    return replace(point, wop=EXTRACTED_OUTPUT_P[cell])


def delta_case(cell, point):
    """Unit n device (W, L) and delta length that give the cell's delta weight."""
    if LAYOUT[cell]["n"]:
        # a cell scaled for mismatch has its delta device as many times wider as its unit
        return (point.wn * DELTA_W // point.wd, point.ln, point.ld)
    return (DELTA_W, UNIT_L, point.ld)
