"""Draws the datasheet's curves from a clean-clone run: the 256-strobe counts
of make scan, the model's trip point against the trim code from the model_dac
bench at tt, and the decision time of make decision-sweep."""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

clone = pathlib.Path(sys.argv[1]).resolve()
out = pathlib.Path(__file__).resolve().parent


def finish(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / name, dpi=110)


# COUNTS AGAINST VTEST
scan = np.loadtxt(clone / "build/model/tt_3/scan.txt", skiprows=1)
figure, axis = plt.subplots(figsize=(4.5, 3.2))
axis.plot(scan[:, 0], scan[:, 1], "o-", markersize=3, color="black")
finish(figure, axis, "VTEST - VREP (mV)", "count of 256", "make scan SEED=3, model at tt",
       "scan_counts.png")

# TRIP AGAINST TRIM CODE
trips = np.loadtxt(clone / "build/signoff/whaslice/spec/model_dac/tt/trips.txt")
figure, axis = plt.subplots(figsize=(4.5, 3.2))
axis.plot(trips[:, 0], trips[:, 1] * 1e3, ".-", markersize=4, color="black")
finish(figure, axis, "trim code", "normal-mode trip on VDET (mV)",
       "model with block-run parameters, tt, no mismatch", "trim_trips.png")

# DECISION TIME AGAINST PULSE LEVEL
levels = []
bit1 = []
bit0 = []
for line in (clone / "build/decision/ss_0/figures.txt").read_text().splitlines():
    name, _, value = line.partition(" = ")
    if name.startswith("delay_bit1_") and name.endswith("m_ns"):
        levels.append(float(name[len("delay_bit1_"):-len("m_ns")]))
        bit1.append(float(value))
    elif name.startswith("delay_bit0_") and name.endswith("m_ns"):
        bit0.append(float(value))
figure, axis = plt.subplots(figsize=(4.5, 3.2))
axis.semilogx(levels, bit1, "o-", label="bit 1", color="black")
axis.semilogx(levels, bit0, "s--", label="bit 0", color="gray")
axis.axhline(2.5, color="tab:red", linewidth=0.8)
axis.legend(fontsize=8)
finish(figure, axis, "pulse amplitude (mV)", "DOUT after WIN_L falls (ns)",
       "ss_cold, -40 C, extracted core, trimmed", "decision_time.png")
