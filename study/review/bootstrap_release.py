#!/usr/bin/env python3
# Bootstrap release offset
import re

import numpy as np

from review_log import output, read_log

peak = 0.2
releases = ["-0.2", "0", "0.2"]



def pair_current(release):
    fixed = np.loadtxt(output / f"bootstrap_release_f0_r{release}.dat")
    follower = np.loadtxt(output / f"bootstrap_release_f1_r{release}.dat")
    return fixed[:, 0], fixed[:, 1] + follower[:, 1]


def sine_figures(signal, current):
    theta = np.linspace(0, 2 * np.pi, 4001)[:-1]
    wave = np.interp(peak * np.sin(theta), signal, current)
    fundamental = 2 * np.mean(wave * np.sin(theta)) / peak
    rectified = np.mean(wave)
    return fundamental, rectified


# simulate both devices of the pair at each release level
log = read_log("bootstrap_release")
threshold = float(re.search(r"\[vth\] = (\S+)", log).group(1))
overdrive = float(re.search(r"\[vgsteff\] = (\S+)", log).group(1))
print(f"resistor device W=1 L=4 at VSG 1.2 V: |Vth| {threshold:.4f} V, effective overdrive {overdrive:.4f} V")

# reduce each sweep to what a 0.2 V sine sees
figures = {}
for release in releases:
    signal, current = pair_current(release)
    fundamental, rectified = sine_figures(signal, current)
    even_order = abs(current[-1] + current[0]) / abs(current[-1] - current[0])
    figures[release] = (fundamental, rectified, even_order)

# print each release against the release at 0 V
reference = figures["0"][0]
print()
print("release_v  g_fundamental_us  g_over_release_0  rectified_na  even_order_pct")
for release in releases:
    fundamental, rectified, even_order = figures[release]
    print(f"{float(release):+.1f}  {fundamental * 1e6:.3f}  {fundamental / reference:.4f}  "
          f"{rectified * 1e9:+.2f}  {even_order * 100:.2f}")
