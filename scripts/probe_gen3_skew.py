"""Least dV of a GEN3 comparator across skewed n/p corners.

GEN3_X1 is not drawn yet. This probe sizes its comparator in the ratio form
Rt((5 G2 + 2 G1 + delta)/(3 P2bar + P1bar + G0bar)) with the p unit centred
between tt at 25 C and ss at 100 C, and prints the least dV over the bearing
sets at each corner given on the command line (process:temperature).
"""

import argparse
import sys
import tempfile

from merta import spice, threshold

INPUTS = ("G2", "P2", "G1", "P1", "G0")
SUBSET = ("P2", "P1", "G0")


def deck(corner, unit_n, unit_p, delta_length, vectors):
    function = threshold.CELLS["GEN3_X1"].function
    lines = ["* gen3 comparator skew probe", *corner.lines(), "vdd vpwr 0 1.8", "vf force 0 0.9"]
    for name in INPUTS:
        lines.append(f"v{name.lower()} {name.lower()} 0 0")
    for name, weight in zip(function.inputs, function.weights):
        if name in SUBSET:
            lines.append(f"xp{name.lower()} cmp {name.lower()} vpwr vpwr sky130_fd_pr__pfet_01v8 "
                         f"w={weight * unit_p:.3f} l=0.15")
        else:
            lines.append(f"xn{name.lower()} cmp {name.lower()} 0 0 sky130_fd_pr__nfet_01v8 "
                         f"w={weight * unit_n:.3f} l=0.15")
    lines += [
        f"xnd cmp vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={delta_length}",
        "xno x cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xpo x cmp vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
        "xnf y force 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xpf y force vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
    ]
    control = ["dc vf 0 1.8 0.001", "let difference = v(y) - v(force)",
               "meas dc switching_point when difference=0", "echo vm = $&switching_point"]
    for vector in vectors:
        values = function.decode(vector)
        for name in INPUTS:
            control.append(f"alter v{name.lower()} dc = {1.8 * values[name]}")
        control += ["op", f"echo node_{vector} = $&v(cmp)"]
    return "\n".join(lines + spice.control(control) + [".end"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+", help="process:temperature, e.g. fs:100")
    parser.add_argument("--unit-n", type=float, default=0.42)
    parser.add_argument("--unit-p", type=float, default=1.015)
    parser.add_argument("--delta-length", type=float, default=1.1)
    options = parser.parse_args(argv)

    function = threshold.CELLS["GEN3_X1"].function
    sets = function.bearing_sets()
    vectors = sets.true + sets.false
    print("| corner | V_M (V) | least dV over T0 (mV) | least dV over F0 (mV) |")
    print("| --- | --- | --- | --- |")
    with tempfile.TemporaryDirectory() as folder:
        jobs = []
        corners = []
        for text in options.corners:
            process, temperature = text.split(":")
            corner = spice.Corner(f"{process}_{temperature}", process, float(temperature))
            corners.append(corner)
            jobs.append((deck(corner, options.unit_n, options.unit_p, options.delta_length, vectors),
                         f"{folder}/{corner.name}", corner.name))
        for corner, output in zip(corners, spice.run_all(jobs)):
            names = ["vm"] + [f"node_{v}" for v in vectors]
            values = spice.parse(output, names)
            vm = values["vm"]
            true_dv = min(vm - values[f"node_{v}"] for v in sets.true)
            false_dv = min(values[f"node_{v}"] - vm for v in sets.false)
            print(f"| {corner.process} {corner.temp:g} C | {vm:.3f} | {1000 * true_dv:.0f} | {1000 * false_dv:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
