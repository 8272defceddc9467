#!/usr/bin/env python3
# Conversion timing plot

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

path, output, commit = sys.argv[1:4]
print(f"plot_conversion: reading {path}")
with open(path) as handle:
    names = handle.readline().split()
data = np.loadtxt(path, skiprows=1)
column = {name: data[:, i] for i, name in enumerate(names)}
time = column["time"] * 1e9


def crossings(values, level, rising):
    before, after = values[:-1], values[1:]
    found = (before < level) & (after >= level) if rising else (before > level) & (after <= level)
    index = np.nonzero(found)[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# Place the axis on the last clock fall
half = column["v(clk)"].max() / 2
clock_fall = crossings(column["v(clk)"], half, False)[-1]
last_out = max(crossings(column[name], half, True)[-1] for name in ("v(outp)", "v(outn)"))
shown = (time > clock_fall - 5) & (time < last_out + 8)
since = time[shown] - clock_fall

# Draw the stacked panels
panels = [
    [("v(clk)", "clk"), ("v(xdut.trk)", "trk"), ("v(xdut.win)", "win")],
    [("v(xdut.capp)", "capp"), ("v(xdut.capn)", "capn")],
    [("v(xdut.donep)", "donep"), ("v(xdut.donen)", "donen")],
    [("v(outp)", "outp"), ("v(outn)", "outn"), ("v(sign)", "sign")],
]
figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(7, 7))
for axis, traces in zip(axes, panels):
    for name, label in traces:
        axis.plot(since, column[name][shown], label=label, linewidth=1.2)
    axis.set_ylabel("V")
    axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
    axis.grid(True, alpha=0.3)

# Mark the trip on the capacitor panel
for side in ("p", "n"):
    trip = crossings(column[f"v(xdut.xcore.det{side})"], half, True)[-1]
    level = np.interp(trip, time, column[f"v(xdut.cap{side})"])
    axes[1].plot(trip - clock_fall, level, "kx", markersize=6)
axes[1].text(0.99, 0.9, "x: detector trips", transform=axes[1].transAxes, ha="right", va="top", fontsize=8)

axes[-1].set_xlabel("time from the falling edge of clk (ns)")
axes[0].set_title(f"One conversion at +100 mV, tt, code 12, core extracted\n"
                  f"signoff sim benches/records.toml conversion --corner tt, commit {commit}", fontsize=9)
figure.tight_layout()
figure.savefig(output, dpi=72)
print(f"plot_conversion: wrote {output}")
