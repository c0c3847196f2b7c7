import re
from dataclasses import dataclass
from pathlib import Path

from merta import cells
from merta.characterise import CORNERS, RESOLVED_W
from merta.report import ReportError, table, tree_name as commit_name
from merta.timing.blocks import (ACTIVITY, BLOCKS, DENSITY_PER_NS, FOLDER, FREQUENCY_MHZ, INPUT_SLEW_NS,
                                 LOAD_INVERTERS, ROOT, TimingError, report_path)
from merta.timing.logic import block_states, structure
from merta.timing.power import Static, read_library, static_power
from merta.timing.sta import StaReport, check_coverage, read_report, relative

REPORT = ROOT / "reports" / "inc8.md"
# the report of the netlist before AND4_X1 and BUF_X2, whose worst paths the changes section compares
PREVIOUS = ROOT / "reports" / "inc8_previous.md"
COMMAND = "make inc8-report"
FANOUT_ROWS = 6


@dataclass(frozen=True)
class Result:
    report: StaReport
    static: Static
    liberty: Path


def significant(value, digits=3):
    """A number with the given significant digits and no exponent."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{places}f}"


def collect(folder=FOLDER):
    """{block: {corner: Result}} for every block and corner."""
    found = {}
    for name, chosen in BLOCKS.items():
        states = block_states(chosen)
        for chosen_corner in CORNERS:
            path = report_path(folder, name, chosen_corner.name)
            report = read_report(path)
            if report.setup["design"] != chosen.design:
                raise TimingError(f"{path} times {report.setup['design']}, not {chosen.design}")
            check_coverage(report, states[0], path)
            library_path = chosen.liberty_path(chosen_corner.name)
            wanted = relative(library_path, False)
            if report.setup["liberty"] != wanted:
                raise TimingError(f"{path} was timed with {report.setup['liberty']}, not {wanted}")
            found.setdefault(name, {})[chosen_corner.name] = Result(
                report, static_power(chosen, read_library(library_path), states), library_path)
    return found


def power_text(watts):
    return significant(watts * 1e6)


def signed(new, old):
    return f"{100 * (new - old) / old:+.0f} %"


def compared(new, old, above="above", below="below"):
    share = 100 * (new - old) / old
    return f"{abs(share):.0f} % {above if share >= 0 else below}"


def figures_table(results):
    names = list(BLOCKS)
    tt = {name: results[name]["tt"] for name in names}
    rows = [
        ["core area (µm²)"] + [f"{tt[name].report.area.core_um2:.1f}" for name in names],
        ["logic cells"] + [str(tt[name].report.area.cells["logic"][0]) for name in names],
        ["area of the logic cells (µm²)"] + [f"{tt[name].report.area.cells['logic'][1]:.1f}" for name in names],
        ["taps and fillers"] + [f"{tt[name].report.area.cells['tap'][0]} and {tt[name].report.area.cells['fill'][0]}"
                                for name in names],
    ]
    for corner_name in ("tt", "ss"):
        rows.append([f"worst delay, {corner_name} (ns)"] +
                    [f"{results[name][corner_name].report.worst().arrival:.3f}" for name in names])
        worst = {name: results[name][corner_name].report.worst() for name in names}
        rows.append([f"worst path, {corner_name}"] + [f"{worst[name].start} → {worst[name].end}" for name in names])
    for corner_name in ("tt", "ss"):
        rows.append([f"static power, {corner_name} (µW)"] +
                    [power_text(results[name][corner_name].static.mean_w) for name in names])
    for corner_name in ("tt", "ss"):
        rows.append([f"switching power, {corner_name} (µW)"] +
                    [power_text(results[name][corner_name].report.power.dynamic) for name in names])
    return table(["figure"] + [BLOCKS[name].title for name in names], rows)


def paths_table(results):
    rows = []
    for name, chosen in BLOCKS.items():
        for corner_name in ("tt", "ss"):
            worst = results[name][corner_name].report.worst()
            edges = f"{worst.start_edge} to {worst.end_edge}"
            rows.append([chosen.title, corner_name, f"{worst.arrival:.3f}",
                         route(worst), edges])
    return table(["block", "corner", "delay (ns)", "path", "edges"], rows)


def constant_nets(block, found):
    return {net for net, driver in found.driver.items()
            if driver is not None and found.instances[driver[0]].cell in block.ties}


def driver_text(found, net):
    driver = found.driver[net]
    if driver is None:
        return "input port"
    return f"{driver[0]} ({found.instances[driver[0]].cell})"


def largest_fanout(results):
    """(constant nets, [(net, loads, driver)]) of the nets of the most loads in merta_hd, constants left out."""
    chosen = BLOCKS["hd"]
    found = structure(chosen)
    constants = constant_nets(chosen, found)
    fanout = results["hd"]["tt"].report.fanout
    for name in BLOCKS:
        for corner_name in ("tt", "ss"):
            other = results[name][corner_name].report.fanout
            differing = sorted(net for net in fanout if net not in other or other[net].loads != fanout[net].loads)
            if differing:
                raise TimingError(f"{BLOCKS[name].title} at {corner_name} gives other loads of {differing[0]} "
                                  "than merta_hd")
    nets = sorted((net for net in fanout if net not in constants),
                  key=lambda net: (-fanout[net].loads, -fanout[net].capacitance, net))
    return sorted(constants), [(net, fanout[net].loads, driver_text(found, net)) for net in nets[:FANOUT_ROWS]]


def fanout_table(results):
    _, nets = largest_fanout(results)
    rows = []
    for net, loads, driver in nets:
        rows.append([net, str(loads), driver] +
                    [f"{1000 * results[name]['tt'].report.fanout[net].capacitance:.1f}" for name in BLOCKS])
    return table(["net", "loads", "driver in inc8", *(f"{BLOCKS[name].title} (fF)" for name in BLOCKS)], rows)


def fanout_text(results):
    constants, rows = largest_fanout(results)
    driven = [net for net, _, driver in rows if driver != "input port"]
    found = structure(BLOCKS["hd"])
    buffered = sorted(net for net, driver in found.driver.items()
                      if driver is not None and found.instances[driver[0]].cell == "BUF_X2")
    text = (f"The table lists the {len(rows)} nets of the most loads, leaving out the tie's constant "
            f"{'net' if len(constants) == 1 else 'nets'} {' and '.join(constants)}. The capacitance is that of "
            "OpenSTA at tt, the input pins of the loads and the routed wire.")
    if driven and len(driven) < len(rows):
        text += (f" Of these nets only {' and '.join(driven)} {'is' if len(driven) == 1 else 'are'} driven by a "
                 "cell. The others are inputs of the block, which the constraints drive with a fixed transition "
                 "whatever their load.")
    if buffered:
        text += f" BUF_X2 (buf_2 in the kit twin) drives {' and '.join(buffered)}."
    return text


def previous_paths(path=PREVIOUS):
    """(commit, {(block, corner): (delay in ns, path)}) from the worst-paths table of an earlier report."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    commit = re.search(r"^<!-- generated by .* on (commit \w+)[^;]*; do not edit -->$", text, re.M)
    if not commit:
        raise TimingError(f"{path}: no line naming the commit it was made on")
    section = re.search(r"^## Worst paths\n\n\| block \| corner \| delay \(ns\) \| path \| edges \|\n"
                        r"\|(?: --- \|)+\n((?:\|.*\|\n)+)", text, re.M)
    if not section:
        raise TimingError(f"{path}: no worst-paths table")
    found = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 5:
            raise TimingError(f"{path}: cannot read worst-path row {line!r}")
        block, corner, delay, route, _ = cells
        try:
            found[block, corner] = (float(delay), route)
        except ValueError:
            raise TimingError(f"{path}: delay {delay!r} of {block} at {corner} is not a number") from None
    wanted = [(chosen.title, corner_name) for chosen in BLOCKS.values() for corner_name in ("tt", "ss")]
    missing = [f"{block} at {corner}" for block, corner in wanted if (block, corner) not in found]
    if missing:
        raise TimingError(f"{path}: no worst path of {missing[0]}")
    return commit.group(1), found


def route(worst):
    return " → ".join([worst.start, *worst.cells, worst.end])


def changes_table(results, previous):
    rows = []
    for name, chosen in BLOCKS.items():
        for corner_name in ("tt", "ss"):
            worst = results[name][corner_name].report.worst()
            delay, old_route = previous[chosen.title, corner_name]
            rows.append([chosen.title, corner_name, f"{delay:.3f}", f"{worst.arrival:.3f}",
                         signed(worst.arrival, delay), "same" if route(worst) == old_route else old_route])
    return table(["block", "corner", "before (ns)", "now (ns)", "change", "path before, where it differs"], rows)


def changes_text(results, previous, commit):
    moved = sum(1 for name, chosen in BLOCKS.items() for corner_name in ("tt", "ss")
                if route(results[name][corner_name].report.worst()) != previous[chosen.title, corner_name][1])
    return (f"The table compares each worst path with that of reports/inc8_previous.md, the report made on {commit} "
            "from the netlist before GEN3_X1 took the carries c2 and c5. "
            f"Of the {2 * len(BLOCKS)} worst paths, {moved} run through other cells than before.")


def conditions_table(results):
    rows = []
    for name, chosen in BLOCKS.items():
        for corner_name in ("tt", "ss"):
            result = results[name][corner_name]
            rows.append([chosen.title, corner_name, relative(result.liberty), relative(result.report.setup["spef"]),
                         f"{1000 * float(result.report.setup['load_pf']):.2f}"])
    return table(["block", "corner", "Liberty", "parasitics", "output load (fF)"], rows)


def remarks(results):
    hd, twelve, kit = (results[name] for name in ("hd", "12t", "kit"))
    area = {name: results[name]["tt"].report.area for name in BLOCKS}
    delay = {name: {corner_name: results[name][corner_name].report.worst().arrival for corner_name in ("tt", "ss")}
             for name in BLOCKS}
    return [
        f"The merta_12t block takes {compared(area['12t'].core_um2, area['hd'].core_um2, 'more', 'less')} core area "
        f"than the merta_hd block, and its logic cells "
        f"{compared(area['12t'].cells['logic'][1], area['hd'].cells['logic'][1], 'more', 'less')} cell area, "
        "because every cell is 1.5 times as tall at the same width. The logic cells of the kit twin take "
        f"{compared(area['kit'].cells['logic'][1], area['hd'].cells['logic'][1], 'more', 'less')} area than those "
        "of merta_hd, because the long channels of the ratio cells make MAJ3_X1, GEN2_X1 and AND4_X1 wider than "
        "maj3_1, a21o_1 and and4_1, and GEN3_X1 wider than the two a21o_1 that take its place.",
        "",
        f"At tt the worst delay of merta_12t lies {compared(delay['12t']['tt'], delay['hd']['tt'])} that of merta_hd, "
        f"and that of the kit twin {compared(delay['kit']['tt'], delay['hd']['tt'])}. From tt to ss the worst delay "
        f"changes by {signed(delay['hd']['ss'], delay['hd']['tt'])} in merta_hd, "
        f"{signed(delay['12t']['ss'], delay['12t']['tt'])} in merta_12t and "
        f"{signed(delay['kit']['ss'], delay['kit']['tt'])} in the kit twin. The kit twin's figures "
        "at tt and ss come from two sources of Liberty (the kit's own at tt, the extracted cells at ss), so its "
        "change with the corner holds the difference between the two as well.",
        "",
        "The static power of a merta block is that of its ratioed cells, whose comparator node conducts from VPWR "
        f"to VGND in most input states. It is {power_text(twelve['tt'].static.mean_w)} µW for merta_12t at tt, "
        f"where the kit twin leaks {power_text(kit['tt'].static.mean_w)} µW, and it is "
        f"{twelve['tt'].static.mean_w / twelve['tt'].report.power.dynamic:.0f} times the switching power of the "
        "same block at the stated activity.",
    ]


def unstated_text(results):
    corners = {}
    for name in BLOCKS:
        for corner_name in ("tt", "ss"):
            for cell in results[name][corner_name].static.unstated:
                corners.setdefault(cell, [])
                if corner_name not in corners[cell]:
                    corners[cell].append(corner_name)
    if not corners:
        return ""
    parts = [f"{cell.removeprefix(cells.KIT_PREFIX)} at {' and '.join(found)}" for cell, found in corners.items()]
    return (f"The Liberty gives no leakage for {' and for '.join(parts)}, because ngspice did not resolve it "
            f"(below {RESOLVED_W * 1e12:.1f} pW), so these cells are left out of the sum. ")


def definitions(results):
    twelve = results["12t"]["tt"]
    return [
        "Each block is constrained by one set_max_delay of 100 ns from every input to every output, with an "
        f"input transition of {INPUT_SLEW_NS:g} ns (20 to 80 %) on every input and a load of {LOAD_INVERTERS} inputs "
        "of the library's own inverter (INV_X1, or inv_1 for the kit twin) on every output, as in the benches. The "
        "worst delay is the latest arrival at an output, from the 50 % crossing of the input.",
        "",
        "The static power is the mean, over all 512 vectors of A and CI, of the sum of each logic cell's Liberty "
        "leakage in the input state that the vector gives it. " + unstated_text(results) +
        "OpenSTA's report_power weighs the states with probabilities propagated as if every net were "
        f"independent, and gives {power_text(twelve.report.power.leakage)} µW for merta_12t at tt.",
        "",
        f"The switching power is the internal and net switching power of report_power, with each input toggling "
        f"with a probability of {ACTIVITY:g} in every cycle of {FREQUENCY_MHZ:g} MHz (a transition density of "
        f"{DENSITY_PER_NS:g} per ns, duty 0.5) and the tie outputs held. The internal power of a merta cell "
        "is its supply energy per transition less its static power over the same time, so it can be below zero.",
        "",
        "The kit has no Liberty at 1.8 V and 100 C. The kit twin is therefore timed at ss with Liberty that "
        "merta/characterise.py writes from the kit's cells as `signoff extract` takes them from the kit's "
        "layouts, at ss, 1.8 V and 100 C, on the same grid and with the same definitions as the merta libraries. "
        "The kit's ss_100C_1v60 library was not used, because its supply is 0.2 V lower. At tt the kit's own "
        "tt_025C_1v80 library is used.",
    ]


def tree_name(root=ROOT):
    try:
        return commit_name(root)
    except ReportError as error:
        raise TimingError(str(error)) from None


def render(results, tree, previous_path=PREVIOUS):
    commit, previous = previous_paths(previous_path)
    lines = [
        f"<!-- generated by {COMMAND} (python3 -m merta.timing report) from the STA reports of make timing "
        f"on {tree}; do not edit -->",
        "",
        "# inc8 in merta_hd, merta_12t and the kit",
        "",
        "The incrementer inc8 is placed and routed by `make block` in merta_hd rows and in merta_12t rows, and "
        "its kit twin, the same netlist built from sky130_fd_sc_hd cells with two a21o_1 in series for each "
        "GEN3_X1, in the kit's unithd rows. OpenSTA "
        "(block/sta.tcl in OpenROAD) times each routed block at tt (1.8 V, 25 C) and ss (1.8 V, 100 C) with the "
        f"parasitics that OpenROAD extracted from its routing. The figures come from `make timing` on {tree}.",
        "",
        *figures_table(results),
        "",
        *remarks(results),
        "",
        "## Worst paths",
        "",
        *paths_table(results),
        "",
        "## Changed paths",
        "",
        *changes_table(results, previous),
        "",
        changes_text(results, previous, commit),
        "",
        "## Fan-out",
        "",
        *fanout_table(results),
        "",
        fanout_text(results),
        "",
        "## Conditions",
        "",
        *conditions_table(results),
        "",
        *definitions(results),
        "",
        "tests/test_inc8_timing.py compares the worst path of merta_12t at tt with an ngspice simulation of the "
        "whole block on its extracted cells, and the static power of merta_12t at tt with the currents of the "
        "static bench.",
        "",
    ]
    return "\n".join(lines)
