#!/usr/bin/env python3
# stands in for ngspice: a clean run in form that leaves out the first output level it was asked for
import re
import sys

deck = open(sys.argv[-1]).read()
names = re.findall(r'^echo "(\w+) = ', deck, re.MULTILINE)
left_out = next(name for name in names if name.endswith("_out"))
print("Note: Compatibility modes selected: hs a")
for name in names:
    if name != left_out:
        print(f"{name} = {1 if name == 'end_of_run' else 0.5}")
