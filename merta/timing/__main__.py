import argparse
import sys
from pathlib import Path

from merta.characterise import CORNERS
from merta.timing.blocks import BLOCKS, FOLDER, TimingError
from merta.timing.report import REPORT, collect, render, tree_name
from merta.timing.sta import run_sta


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.timing")
    commands = parser.add_subparsers(dest="command", required=True)
    sta = commands.add_parser("sta", help="time one block at one corner")
    sta.add_argument("block", choices=list(BLOCKS))
    sta.add_argument("corner", choices=[found.name for found in CORNERS])
    sta.add_argument("--folder", default=str(FOLDER))
    written = commands.add_parser("report", help="write reports/inc8.md from the STA reports")
    written.add_argument("--folder", default=str(FOLDER))
    written.add_argument("--out", default=str(REPORT))
    options = parser.parse_args(arguments)
    try:
        if options.command == "sta":
            worst = run_sta(options.block, options.corner, options.folder).worst()
            print(f"{BLOCKS[options.block].title} at {options.corner}: worst {worst.arrival:.4f} ns, "
                  f"{worst.start} to {worst.end}")
            return 0
        text = render(collect(options.folder), tree_name())
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
