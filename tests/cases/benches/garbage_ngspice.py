#!/usr/bin/env python3
# stands in for ngspice and prints text that is no ngspice output
print("Segmentation fault (core dumped)")
print("%%%%%% 0x7ffd3c9a ]]]]]")
