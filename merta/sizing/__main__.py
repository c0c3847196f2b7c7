import argparse
import sys

from merta import frontplot, rules, threshold
from merta.cells import CellError
from merta.sizing.choice import apply_choice
from merta.sizing.common import APPLIED, NETLISTS, REPORT, RUNS, STUDIED, SizingError
from merta.sizing.report import write_report
from merta.sizing.gen3 import gen3_study
from merta.sizing.mismatch import MISMATCH_NAME, RATIO_CELLS, mismatch_study
from merta.sizing.study import STUDY_NAME, study
from merta.sizing.sweep import first_choice_table, sweep
from merta.spice import SpiceError


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep")
    run.add_argument("--netlists", default=str(NETLISTS))
    run.add_argument("--first-choice")
    applied = commands.add_parser("apply")
    applied.add_argument("--choice")
    studied = commands.add_parser("study")
    studied.add_argument("--netlists", default=str(NETLISTS))
    studied.add_argument("--cell", action="append", choices=STUDIED)
    generate = commands.add_parser("gen3")
    generate.add_argument("--netlists", default=str(NETLISTS))
    matched = commands.add_parser("mismatch")
    matched.add_argument("--netlists", default=str(NETLISTS))
    matched.add_argument("--cell", action="append", choices=RATIO_CELLS)
    report = commands.add_parser("report")
    report.add_argument("--netlists", default=str(NETLISTS))
    report.add_argument("--study")
    options = parser.parse_args(arguments)
    try:
        if options.command == "sweep":
            summary, chosen = sweep(options.netlists, options.first_choice)
            print(first_choice_table(chosen), end="")
            print(f"ngspice CPU {summary['cpu_seconds']:.0f} s, wall {summary['wall_seconds']:.0f} s")
        elif options.command == "study":
            summary = study(options.netlists, options.cell)
            for cell, record in summary["cells"].items():
                print(f"{cell}: {record['transients']} transients, {record['eligible']} within the bounds")
            print(f"wrote {RUNS / STUDY_NAME} and {APPLIED}")
            print(f"ngspice CPU {summary['cpu_seconds']:.0f} s, wall {summary['wall_seconds']:.0f} s")
        elif options.command == "gen3":
            record = gen3_study(options.netlists)
            print(f"GEN3_X1: {record['points']} points, {record['screened']} keep the floor at tt and ss, "
                  f"{record['transients']} transients, chose {record['chosen']}")
            print(f"ngspice CPU {record['cpu_seconds']:.0f} s, wall {record['wall_seconds']:.0f} s")
        elif options.command == "mismatch":
            record = mismatch_study(options.netlists, options.cell or RATIO_CELLS)
            for cell, entry in record["cells"].items():
                worst = entry["attempts"][-1]["worst"]
                print(f"{cell}: scale {entry['scale']['comparator']} x, output {entry['scale']['output']} x, "
                      f"{'met' if entry['met'] else 'not met'}, last draw {worst['ratio']:.2f} sigma at "
                      f"{worst['corner']} {worst['vector']}")
            print(f"wrote {RUNS / MISMATCH_NAME} and {APPLIED}")
            print(f"ngspice CPU {record['cpu_seconds']:.0f} s, wall {record['wall_seconds']:.0f} s")
        elif options.command == "apply":
            for path in apply_choice(choice=options.choice):
                print(f"rewrote {path}")
        else:
            write_report(options.netlists, study=options.study)
            print(f"wrote {REPORT}")
    except (SizingError, CellError, SpiceError, rules.RuleError, threshold.ThresholdError,
            frontplot.PlotError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
