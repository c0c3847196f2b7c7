#!/usr/bin/env python3
# stands in for ngspice and prints nothing
