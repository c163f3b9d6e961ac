#!/usr/bin/env python3
# Tuning range over VP
import re

import numpy as np

from review_log import output, read_log

xref = 1.2
memory_at_zero = 0.2
memory_floor = (1.2 - 1) / (1.2 + 1)
resistors = {"w2l2": "W=2 L=2", "w1l4": "W=1 L=4"}



# run the one-device deck and read its measurements
log = read_log("pfet_conductance")
measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.M)}

# print the device figures at VP = 0 (VSG 1.2 V) and VP = 0.3 V (VSG 0.9 V)
print()
print("device  g_vsg0p9_us  g_vsg1p2_us  g_ratio  slope_vsg0p9_per_v  slope_vsg1p2_per_v  slope_ratio")
for device in ("w2l2", "w1l4", "w4l0p15"):
    low, high = measured[f"g_{device}_vsg0p9"], measured[f"g_{device}_vsg1p2"]
    slope_low, slope_high = measured[f"slope_{device}_vsg0p9"], measured[f"slope_{device}_vsg1p2"]
    print(f"{device}  {low * 1e6:.4f}  {high * 1e6:.3f}  {high / low:.3f}  "
          f"{slope_low:.3f}  {slope_high:.3f}  {slope_low / slope_high:.4f}")

# load the multiplier sweep
data = np.loadtxt(output / "pfet_conductance_w4l0p15.dat")
vsg, multiplier = data[:, 0], data[:, 1]
relative_slope = np.gradient(multiplier, vsg) / multiplier

# reduce each resistor's sweep to the swing ratio and the highest VP
print()
print("resistor  tuning_ratio  highest_vp_v")
for device, name in resistors.items():
    resistor = np.loadtxt(output / f"pfet_conductance_{device}.dat")[:, 1]

    # scale d with resistor conductance times multiplier slope, from 0.2 at VP = 0
    product = resistor * relative_slope
    memory = memory_at_zero * product / np.interp(xref, vsg, product)
    swing = product * multiplier
    tuning = np.interp(xref, vsg, swing) / np.interp(xref - 0.3, vsg, swing)

    # find where d falls to the floor, interpolated between sweep points
    above = np.flatnonzero(memory >= memory_floor)[0]
    lowest_vsg = np.interp(memory_floor, memory[above - 1:above + 1], vsg[above - 1:above + 1])
    print(f"{name}  {tuning:.2f}  {xref - lowest_vsg:.3f}")
