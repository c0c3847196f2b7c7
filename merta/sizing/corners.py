from merta import threshold
from merta.sizing.common import DV_FLOOR_MV, SCREEN, SizingError
from merta.sizing.decks import full_figures


def screen_figures(cell, netlist, inverter, inverter_size, point, corners=SCREEN):
    """Least Delta V and its vector of one point at every screen corner."""
    found = full_figures(cell, netlist, inverter, inverter_size, [point], corners)[0]["corners"]
    return {name: {"least_dv": data["least_dv"], "least_vector": data["least_vector"]}
            for name, data in found.items()}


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
