#!/usr/bin/env python3
# Ramp plots for the README
#
# Writes doc/ramp_waveforms.png and doc/ramp_transfer.png from the waveform
# file of a ramp run, for example
#   python3 doc/plot_ramp.py build/signoff/poisevtc/spec/ramp/tt/ramp.txt tt "core extracted"

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

path, corner = sys.argv[1], sys.argv[2]
# What the run simulated, for the titles: "schematic" or "core extracted"
source = sys.argv[3] if len(sys.argv) > 3 else "schematic"
with open(path) as handle:
    names = handle.readline().split()
data = np.loadtxt(path, skiprows=1)
column = {name: data[:, i] for i, name in enumerate(names)}
time = column["time"] * 1e9

# Take the eleven measured conversions as the last eleven of the run
conversions = int(round(time[-1] / 500))
measured = range(conversions - 11, conversions)

# Draw one conversion at +250 mV
figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
last = 500 * (conversions - 1)
window = (time > last + 240) & (time < last + 510)
axes[0].plot(time[window], column["v(clk)"][window], label="clk")
axes[0].plot(time[window], column["v(xdut.trk)"][window], label="trk")
axes[1].plot(time[window], column["v(xdut.capp)"][window], label="capp")
axes[1].plot(time[window], column["v(xdut.capn)"][window], label="capn")
axes[1].plot(time[window], column["v(xdut.bufp)"][window], ":", label="bufp")
axes[1].plot(time[window], column["v(xdut.bufn)"][window], ":", label="bufn")
axes[2].plot(time[window], column["v(outp)"][window], label="outp")
axes[2].plot(time[window], column["v(outn)"][window], label="outn")
axes[2].plot(time[window], column["v(sign)"][window], label="sign")
for axis, unit in zip(axes, ["V", "V", "V"]):
    axis.set_ylabel(unit)
    axis.legend(loc="right", fontsize=8)
    axis.grid(True, alpha=0.3)
axes[2].set_xlabel("time (ns)")
axes[0].set_title(f"One conversion at +250 mV, {source}, {corner}")
figure.tight_layout()
figure.savefig("doc/ramp_waveforms.png", dpi=80)

# Draw the time difference against the input
def crossings(values, level, start, end):
    result = []
    for i in range(1, len(values)):
        if values[i - 1] < level <= values[i] and start < time[i] < end:
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            result.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return result

level = column["v(clk)"].max() / 2
inputs, differences = [], []
for k in measured:
    start, end = 500 * k + 250, 500 * (k + 1)
    rise_p = crossings(column["v(outp)"], level, start, end)
    rise_n = crossings(column["v(outn)"], level, start, end)
    index = np.searchsorted(time, start)
    inputs.append(1000 * (column["v(vinp_src)"][index] - column["v(vinn_src)"][index]))
    differences.append(rise_p[0] - rise_n[0])
figure, axis = plt.subplots(figsize=(6, 4))
axis.plot(inputs, differences, "o-")
axis.set_xlabel("differential input (mV)")
axis.set_ylabel("t(outp) - t(outn) (ns)")
axis.set_title(f"Stepped ramp at the default code, {source}, {corner}")
axis.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig("doc/ramp_transfer.png", dpi=80)
print("wrote doc/ramp_waveforms.png and doc/ramp_transfer.png")
