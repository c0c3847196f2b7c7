import math

from merta import threshold
from merta.sizing.common import CORNERS, DV_FLOOR_MV, SCREEN, SizingError, meets_floor, within_limit
from merta.sizing.decks import full_figures


def screens(cell, netlist, inverter, inverter_size, points, corners=SCREEN):
    """Least Delta V and its vector of each point at every screen corner."""
    found = full_figures(cell, netlist, inverter, inverter_size, points, corners)
    return [{name: {"least_dv": data["least_dv"], "least_vector": data["least_vector"]}
             for name, data in entry["corners"].items()} for entry in found]


def screen_figures(cell, netlist, inverter, inverter_size, point, corners=SCREEN):
    """Least Delta V and its vector of one point at every screen corner."""
    return screens(cell, netlist, inverter, inverter_size, [point], corners)[0]


def keeps_floor_everywhere(least_dv):
    """Least Delta V, in mV by corner name, at the floor at every screen corner."""
    missing = [corner.name for corner in SCREEN if corner.name not in least_dv]
    if missing:
        raise SizingError(f"no least Delta V at {', '.join(missing)}")
    return all(meets_floor(least_dv[corner.name]) for corner in SCREEN)


def within_bounds(least_dv, static_max):
    """The floor at every screen corner, and the largest static current, in uA by corner name, within the
    limit at tt and ss."""
    missing = [corner.name for corner in CORNERS if corner.name not in static_max]
    if missing:
        raise SizingError(f"no static current at {', '.join(missing)}")
    return keeps_floor_everywhere(least_dv) and all(within_limit(static_max[corner.name]) for corner in CORNERS)


def corners_below(screen, limit_mv):
    """Names of the screen corners whose least Delta V is under the limit, the least first."""
    order = [corner.name for corner in SCREEN]
    unknown = sorted(set(screen) - set(order))
    if unknown:
        raise SizingError(f"{', '.join(unknown)} is not a screen corner")
    below = [(data["least_dv"], order.index(name), name) for name, data in screen.items()
             if data["least_dv"] < limit_mv]
    return [name for _, _, name in sorted(below)]


def wrong_corners(screen):
    return corners_below(screen, 0.0)


def thin_corners(screen):
    """Corners decided rightly but with a least Delta V under the floor."""
    wrong = wrong_corners(screen)
    return [name for name in corners_below(screen, DV_FLOOR_MV) if name not in wrong]


def open_windows(cell, delta_lengths, weights):
    """Window of a cell whose true vectors turn every pull-up off, so that k_hi is infinite."""
    form = threshold.CELLS[cell]
    rows = []
    for length, weight in zip(delta_lengths, weights):
        window = form.function.ratio_form(form.subset, threshold.exact(round(weight, 3))).window()
        if window.high != math.inf:
            raise SizingError(f"{cell}: the window at L_d = {length} nm closes at k = {float(window.high):.3f}")
        rows.append({"subset": list(form.subset), "ld": length, "delta": round(weight, 3), "low": float(window.low)})
    return rows


def windows(cell, delta_lengths, weights):
    """Window of every S at every realisable delta, and the widest choice."""
    function = threshold.CELLS[cell].function
    deltas = [threshold.exact(round(weight, 3)) for weight in weights]
    rows = []
    for subset in function.ratio_subsets():
        for length, delta in zip(delta_lengths, deltas):
            window = function.ratio_form(subset, delta).window()
            rows.append({"subset": list(subset), "ld": length, "delta": float(delta),
                         "low": float(window.low), "high": float(window.high),
                         "width": float(window.width)})
    choice = threshold.widest_window(function, deltas)
    return rows, list(choice.form.subset), float(choice.form.delta)
