import os
from dataclasses import dataclass
from pathlib import Path

from merta import cells
from merta.benches import common
from merta.characterise import CORNERS, KIT, KIT_LEF, KIT_NETLISTS, KIT_TIES

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT_LIBERTY = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
FOLDER = ROOT / "build" / "timing"

VDD = 1.8
INPUT_SLEW_NS = 0.1
LOAD_INVERTERS = common.LOADS
# each input toggles with this probability in every cycle of the clock that would feed the block
ACTIVITY = 0.1
FREQUENCY_MHZ = 100.0
DENSITY_PER_NS = ACTIVITY * FREQUENCY_MHZ * 1e-3

OWN_TIES = {name: dict(levels) for name, levels in cells.TIES.items()}
KIT_TIE_LEVELS = {name: dict(levels) for name, levels in KIT_TIES.items()}


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    title: str
    design: str
    netlist: Path
    odb: Path
    spef: Path
    liberty: dict
    inverter: str
    extracted: Path
    ties: dict
    lef: Path

    def liberty_path(self, corner):
        try:
            return self.liberty[corner]
        except KeyError:
            raise TimingError(f"{self.title} has no Liberty at corner {corner}") from None


BLOCKS = {
    "hd": Block("hd", "merta_hd", "inc8", ROOT / "block" / "inc8.v", ROOT / "build" / "block" / "inc8.odb",
                ROOT / "build" / "block" / "inc8.spef",
                {"tt": ROOT / "lib" / "merta_hd__tt.lib", "ss": ROOT / "lib" / "merta_hd__ss.lib"},
                "INV_X1", ROOT / "build" / "extracted" / "hd", OWN_TIES, ROOT / "lef" / "merta_hd.lef"),
    "12t": Block("12t", "merta_12t", "inc8", ROOT / "block" / "inc8.v", ROOT / "build" / "block" / "12t" / "inc8.odb",
                 ROOT / "build" / "block" / "12t" / "inc8.spef",
                 {"tt": ROOT / "lib" / "merta_12t__tt.lib", "ss": ROOT / "lib" / "merta_12t__ss.lib"},
                 "INV_X1", ROOT / "build" / "extracted" / "12t", OWN_TIES, ROOT / "lef" / "merta_12t.lef"),
    "kit": Block("kit", "kit twin", "inc8_kit", ROOT / "block" / "inc8_kit.v",
                 ROOT / "build" / "block" / "kit" / "inc8_kit.odb", ROOT / "build" / "block" / "kit" / "inc8_kit.spef",
                 {"tt": KIT_LIBERTY, "ss": FOLDER / "kit" / f"{KIT}__ss.lib"},
                 cells.KIT_INVERTER, KIT_NETLISTS, KIT_TIE_LEVELS, KIT_LEF),
}


def find_block(name):
    try:
        return BLOCKS[name]
    except KeyError:
        raise TimingError(f"no block {name!r} (known: {', '.join(BLOCKS)})") from None


def find_corner(name):
    for found in CORNERS:
        if found.name == name:
            return found
    raise TimingError(f"no corner {name!r} (known: {', '.join(found.name for found in CORNERS)})")


def report_path(folder, block_name, corner_name):
    return Path(folder) / f"inc8_{block_name}.{corner_name}.rpt"


def read_netlist_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise TimingError(f"no extracted netlist {path}") from None
