"""reports/cells.md from a sign-off run of merta_hd.

The row figures come from the run's report.json. The benches print more than
the specification's rows (the kit equivalents, the delays and the energy), and
signoff keeps those only in each bench's command.log beside report.json, so
they are read from there.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from merta import lef, rules
from merta.cells import KIT_TWINS, cell_spec

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "merta_hd"
REPORT = ROOT / "reports" / "cells.md"
KIT_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref"
           / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")

CELLS = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1")
CORNERS = ("tt", "ss")
# signoff runs a bench only at the corners of its rows, and every balance row is bound at tt
BENCH_CORNERS = {"dv": CORNERS, "balance": ("tt",), "static": CORNERS}
SITE_WIDTH_UM = 0.46

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class ReportError(RuntimeError):
    pass


def table(head, rows):
    """Lines of a Markdown table; every item is written with str()."""
    lines = ["| " + " | ".join(str(item) for item in head) + " |", "|" + "|".join(" --- " for _ in head) + "|"]
    return lines + ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]


def read_log(path):
    """Figures of one bench run: `name = number` lines, with comment lines starting with #."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing (run signoff run signoff/merta_hd.toml)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {text!r} is not finite")
        if name in figures:
            raise ReportError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def read_run(folder):
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing (run signoff run signoff/merta_hd.toml)") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    for key in ("version", "name", "verdict", "figures", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no {key}")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise ReportError(f"{path}: the run did not run the spec check")
    benches = {corner: {bench: read_log(folder / "spec" / bench / corner / "command.log")
                        for bench in BENCH_CORNERS if corner in BENCH_CORNERS[bench]}
               for corner in CORNERS}
    return report, benches


def kit_area(cell, path=KIT_LEF):
    """Area in um2 of a kit cell from the SIZE of its MACRO in the kit's LEF."""
    try:
        area = lef.areas(path).get(cell)
    except lef.LefError as error:
        raise ReportError(str(error)) from None
    if area is None:
        raise ReportError(f"{path} has no SIZE for {cell}")
    return area


def figure(benches, corner, bench, name):
    try:
        return benches[corner][bench][name]
    except KeyError:
        raise ReportError(f"bench {bench} printed no {name} at {corner}") from None


def column(cell, own, report, benches):
    """The report's figures of one cell; ours carry Delta V, the kit's have no comparator node."""
    if own:
        try:
            area = report["figures"][f"{cell}.area_um2"]
        except KeyError:
            raise ReportError(f"report.json has no {cell}.area_um2") from None
    else:
        area = kit_area(cell)
    height = rules.um(rules.template("hd").height)
    values = {"area": f"{area:.2f}", "sites": f"{area / height / SITE_WIDTH_UM:.0f}"}
    values["tplh"] = f"{figure(benches, 'tt', 'balance', f'{cell}_tplh_ps'):.0f}"
    values["tphl"] = f"{figure(benches, 'tt', 'balance', f'{cell}_tphl_ps'):.0f}"
    for corner in CORNERS:
        values[f"static_{corner}"] = f"{figure(benches, corner, 'static', f'{cell}_static_max_ua'):.3g}"
        name = f"{cell}_least_dv_mv"
        if name in benches[corner]["dv"]:
            values[f"dv_{corner}"] = f"{benches[corner]['dv'][name]:.0f}"
        elif own and cell_spec(cell).comparator:
            raise ReportError(f"bench dv printed no {name} at {corner}")
        else:
            values[f"dv_{corner}"] = "none"
    values["imbalance"] = f"{figure(benches, 'tt', 'balance', f'{cell}_imbalance_pct'):.1f}"
    values["arc_imbalance"] = f"{figure(benches, 'tt', 'balance', f'{cell}_arc_imbalance_pct'):.1f}"
    values["energy"] = f"{figure(benches, 'tt', 'balance', f'{cell}_energy_fj'):.1f}"
    return values


ROWS = (
    ("area", "area (um2)"),
    ("sites", "width (sites)"),
    ("tplh", "tpLH, tt (ps)"),
    ("tphl", "tpHL, tt (ps)"),
    ("imbalance", "cell imbalance, tt (%)"),
    ("arc_imbalance", "worst-arc imbalance, tt (%)"),
    ("dv_tt", "least Delta V, tt (mV)"),
    ("dv_ss", "least Delta V, ss (mV)"),
    ("static_tt", "largest static current, tt (uA)"),
    ("static_ss", "largest static current, ss (uA)"),
    ("energy", "energy per transition, tt (fJ)"),
)


def run_name(report, tree):
    return (f"`signoff run signoff/merta_hd.toml` (signoff {report['version']}, verdict "
            f"{report['verdict']}) on {tree}")


def tree_name(root=ROOT):
    """The commit that the run's sources came from, and whether the tree differed from it; git is asked not
    to refresh its index, so a report written beside other jobs takes no lock."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def render(report, benches, tree, cells=CELLS):
    columns = []
    for cell in cells:
        columns.append((cell, column(cell, True, report, benches)))
        if cell in KIT_TWINS:
            kit = KIT_TWINS[cell][0]
            columns.append((kit.removeprefix("sky130_fd_sc_hd__"), column(kit, False, report, benches)))
    out = [
        "<!-- generated by make cells-report (python3 -m merta.report) from a sign-off run; "
        "do not edit -->",
        "",
        "# merta_hd cells beside the kit",
        "",
        "Each drawn logic cell of merta_hd stands beside its equivalent in sky130_fd_sc_hd. Every "
        "electrical figure comes from the dv, balance and static benches, run by signoff on the netlists "
        "that `signoff extract` writes (Magic extraction with wiring capacitance, the kit's cells "
        "extracted from their own layouts) with the kit's models from libs.tech/combined, at tt "
        "(1.8 V, 25 C) and ss (1.8 V, 100 C).",
        "",
    ]
    for cell in cells:
        if cell not in KIT_TWINS:
            text = f"{cell} has no single equivalent in the kit and stands alone."
            if cell == "GEN3_X1":
                text += (" Its kit equivalent is two a21o_1 in series, which reports/sizing.md times beside it "
                         "in one bench.")
            out += [text, ""]
    out += [
        f"The figures were made by {run_name(report, tree)}. The areas of merta_hd come from its lvs check, "
        "and those of the kit from the SIZE of its LEF.",
        "",
    ]
    out += table(["figure", *(name for name, _ in columns)],
                 [[label, *(values[key] for _, values in columns)] for key, label in ROWS])
    out += [
        "",
        "## Definitions",
        "",
        "Delays are taken at 50 % with a straight input ramp of 0.1 ns from 20 % to 80 % and a load of "
        "four inputs of the same library's inverter (INV_X1, or inv_1 for the kit). tpLH is the largest "
        "output-rise delay over every arc and sensitising side state, tpHL the largest output-fall delay. "
        "The cell imbalance is abs(tpLH - tpHL) over their mean, and the worst-arc imbalance is the same "
        "ratio taken arc by arc. Least Delta V is the least distance of the comparator node from the output "
        "inverter's switching point over the bearing sets, so the kit's cells, which have no comparator "
        "node, have none. The static current is the largest DC current from VPWR over every input vector. "
        "The energy is the mean energy from VPWR per output transition at the delay bench's load, with the "
        "load's charge included and the static current of the settled states taken out.",
        "",
    ]
    return "\n".join(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.report")
    parser.add_argument("--run", default=str(RUN), help="out folder of the sign-off run")
    parser.add_argument("--out", default=str(REPORT))
    options = parser.parse_args(arguments)
    try:
        report, benches = read_run(options.run)
        text = render(report, benches, tree_name())
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
