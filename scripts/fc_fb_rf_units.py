#!/usr/bin/env python3
"""Print the RF unit lines of analog/fc_fb.spice: 39 rppd units in series from OUTF to FB.

The list in fc_fb.spice between the label '* RF' and '.ends' is this script's output
(python3 scripts/fc_fb_rf_units.py); the rest of that file is hand-written.
"""
UNITS = 39  # RF = 39 RG: gain 1 + RF/RG = 40
nodes = ["OUTF"] + [f"rf{i}" for i in range(1, UNITS)] + ["FB"]
for i in range(UNITS):
    print(f"XRF{i + 1:02d} {nodes[i]} {nodes[i + 1]} VSS rppd w=2u l=116u")
