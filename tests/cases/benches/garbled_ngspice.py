#!/usr/bin/env python3
# stands in for ngspice: a clean run in form, with every echoed value garbled
import re
import sys

deck = open(sys.argv[-1]).read()
print("Note: Compatibility modes selected: hs a")
for name in re.findall(r'^echo "(\w+) = ', deck, re.MULTILINE):
    value = "1" if name == "end_of_run" else "0.8x5"
    print(f"{name} = {value}")
