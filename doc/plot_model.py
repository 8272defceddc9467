#!/usr/bin/env python3
# Model record plots for the datasheet
#
# Writes doc/gain_codes.png and doc/linearity.png from the files that
# make model-codes and make model-linearity leave in build/model, for example
#   python3 doc/plot_model.py build/model 3cfb727 [transistor_codes.txt "make codes, b60af35"]
# The optional file holds "code gain" lines measured on transistors at tt, and
# the text after it names the run that measured them.

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

folder, commit = sys.argv[1], sys.argv[2]

# Draw the gain against the code at each corner
with open(f"{folder}/codes.txt") as handle:
    corners = handle.readline().split()[1:]
codes = np.loadtxt(f"{folder}/codes.txt", skiprows=1)
figure, axis = plt.subplots(figsize=(6, 4))
for index, corner in enumerate(corners):
    axis.plot(codes[:, 0], codes[:, index + 1], marker=".", label=f"model, {corner}")
if len(sys.argv) > 3:
    measured = np.loadtxt(sys.argv[3], ndmin=2)
    run = sys.argv[4] if len(sys.argv) > 4 else "run not named"
    axis.plot(measured[:, 0], measured[:, 1], "kx", markersize=8, label=f"transistors, tt, core extracted ({run})")
axis.axhspan(38.8, 41.2, color="0.85", label="40 ps/mV within 3%")
axis.set_xlabel("trim code")
axis.set_ylabel("gain (ps/mV)")
axis.set_title(f"Gain against trim code, make model-codes, commit {commit}", fontsize=9)
axis.grid(alpha=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig("doc/gain_codes.png", dpi=80)

# Draw the deviation from the best-fit line of the 501-point sweep
rows = [line.split() for line in open(f"{folder}/linearity.txt").read().splitlines()[1:]]
figure, axis = plt.subplots(figsize=(6, 4))
for corner in corners:
    points = np.array([[float(row[1]), float(row[3])] for row in rows if row[0] == corner])
    axis.plot(points[:, 0], points[:, 1], label=f"model, {corner}")
axis.set_xlabel("differential input (mV)")
axis.set_ylabel("deviation from the best-fit line (ps)")
axis.set_title(f"501-point sweep at the trimmed code, make model-linearity, commit {commit}", fontsize=9)
axis.grid(alpha=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig("doc/linearity.png", dpi=80)
