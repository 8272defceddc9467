#!/usr/bin/env python3
# Gain drift plot

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

path, output = sys.argv[1:3]
print(f"plot_drift: reading {path}")

# Read the header notes and one row a process and temperature
notes, rows = {}, {}
with open(path) as handle:
    for line in handle:
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            notes[key.strip()] = value.strip()
        elif line.strip():
            process, code, temp, gain, current = line.split()
            rows.setdefault(process, []).append((float(temp), int(code), float(gain), float(current)))
for key in ("run", "commit"):
    if key not in notes:
        sys.exit(f"plot_drift: {path} has no '{key}' line")
if sorted(rows) != ["ff", "ss", "tt"] or any(len(points) != 3 for points in rows.values()):
    sys.exit(f"plot_drift: {path} does not hold three temperatures at tt, ss and ff")

figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.6))
colors = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}

# Draw the gain at each temperature
left.axhspan(38.8, 41.2, color="0.9", label="40 ps/mV within 3%")
for process in ("tt", "ss", "ff"):
    points = sorted(rows[process])
    temps = [point[0] for point in points]
    left.plot(temps, [point[2] for point in points], "o-", color=colors[process],
              label=f"{process}, code {points[0][1]}")
left.set_xlabel("temperature (C)")
left.set_ylabel("gain (ps/mV)")
left.legend(fontsize=8)
left.grid(True, alpha=0.3)

# Compare the change of gain with the change of 1/iref
for process in ("tt", "ss", "ff"):
    points = sorted(rows[process])
    room = next(point for point in points if point[0] == 27)
    temps = [point[0] for point in points]
    right.plot(temps, [100 * (point[2] / room[2] - 1) for point in points], "o-", color=colors[process],
               label=f"gain, {process}")
    right.plot(temps, [100 * (room[3] / point[3] - 1) for point in points], "x--", color=colors[process],
               label=f"1/iref, {process}")
right.set_xlabel("temperature (C)")
right.set_ylabel("change from 27 C (%)")
right.legend(fontsize=7, ncol=2)
right.grid(True, alpha=0.3)

figure.suptitle(f"Gain after a 27 C trim, core extracted (iref: bias schematic)\n"
                f"{notes['run']}, commit {notes['commit']}", fontsize=9)
figure.tight_layout()
figure.savefig(output, dpi=72)
print(f"plot_drift: wrote {output}")
