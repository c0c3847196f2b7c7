#!/usr/bin/env python3
"""Extract Table 3 of "CMOS Implementation of an Artificial Neuron Training on
Logical Threshold Functions" (bearing sets of Horner's functions of the first
type, section 4.2) from the paper's text into a JSON fixture.

usage: extract_bearing_sets.py SOURCE OUTPUT
"""

import json
import re
import sys

CAPTION = "Table 3: Bearing sets for Horner's functions of the first type"
HEADER = re.compile(r"^\$n\$\t\$T_0\$\t\$F_0\$$")
NUMBERS = r"\d+(?:, \d+)*"
ROW = re.compile(rf"^(\d+)\t({NUMBERS})\t({NUMBERS})$")
ROW_START = re.compile(r"^\s*\d+\s*\t")
GENERATOR = "make fixtures (scripts/extract_bearing_sets.py)"
TITLE = "CMOS Implementation of an Artificial Neuron Training on Logical Threshold Functions"


class ExtractionError(Exception):
    pass


def values(field, line_number):
    numbers = [int(text) for text in field.split(", ")]
    if len(set(numbers)) != len(numbers):
        raise ExtractionError(f"line {line_number}: repeated vector in {field!r}")
    return numbers


def parse(text):
    lines = text.splitlines()
    captions = [i for i, line in enumerate(lines) if line.strip() == CAPTION]
    if len(captions) != 1:
        raise ExtractionError(f"found the caption {CAPTION!r} {len(captions)} times, expected once")

    index = captions[0] + 1
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index == len(lines) or not HEADER.match(lines[index]):
        found = lines[index] if index < len(lines) else "end of file"
        raise ExtractionError(f"line {index + 1}: expected the header $n$ $T_0$ $F_0$, found {found!r}")

    rows = []
    index += 1
    while index < len(lines) and lines[index].strip():
        line = lines[index]
        match = ROW.match(line)
        if not match:
            raise ExtractionError(f"line {index + 1}: cannot parse table row {line!r}")
        n = int(match.group(1))
        true = values(match.group(2), index + 1)
        false = values(match.group(3), index + 1)
        for vector in true + false:
            if not 0 <= vector < 1 << n:
                raise ExtractionError(f"line {index + 1}: vector {vector} does not fit in n = {n} bits")
        if any(row["n"] == n for row in rows):
            raise ExtractionError(f"line {index + 1}: second row for n = {n}")
        rows.append({"n": n, "T0": true, "F0": false})
        index += 1

    if not rows:
        raise ExtractionError("the table has no rows")

    # a blank line inside the table would otherwise end it early and drop rows
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index < len(lines) and ROW_START.match(lines[index]):
        raise ExtractionError(f"line {index + 1}: table row {lines[index]!r} after the end of the table")
    return rows


def render(rows):
    lines = [
        "{",
        f'  "generated_by": {json.dumps(GENERATOR)},',
        f'  "source": {json.dumps(f"Table 3, section 4.2 of {TITLE}")},',
        '  "encoding": "vector {x1, ..., xn} is the integer sum of x_j 2^(j-1)",',
        '  "rows": [',
    ]
    body = [f"    {json.dumps(row)}" for row in rows]
    lines.append(",\n".join(body))
    lines += ["  ]", "}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, output = argv[1], argv[2]
    try:
        with open(source, encoding="utf-8") as handle:
            rows = parse(handle.read())
    except (OSError, ExtractionError) as error:
        print(f"extract_bearing_sets: {source}: {error}", file=sys.stderr)
        return 1
    with open(output, "w", encoding="utf-8") as handle:
        handle.write(render(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
