"""Draws doc/frames_tt.png from the frames deck, run at tt on the schematic."""
import pathlib
import subprocess

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = pathlib.Path(__file__).resolve().parent.parent
subprocess.run(["tclsh", "tester/rundeck.tcl", "doc/frames.sp", "tt"], cwd=root, check=True,
               stdout=subprocess.DEVNULL)
data = np.loadtxt(root / "build/bench/frames_tt_0/frames.txt")
time_ns = data[:, 0] * 1e9
early, late, dout, vdet, win_e, win_l, strobe = (data[:, 2 * k + 1] for k in range(7))
keep = time_ns >= 52

figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
axes[0].plot(time_ns[keep], (vdet[keep] - 1.2) * 1e3, color="black")
axes[0].set_ylabel("VDET - VREP (mV)")
axes[1].plot(time_ns[keep], (late[keep] - early[keep]) * 1e3, color="tab:blue")
axes[1].set_ylabel("int_l - int_e (mV)")
axes[1].set_ylim(-15, 15)
axes[2].plot(time_ns[keep], win_e[keep], label="WIN_E", linewidth=0.8)
axes[2].plot(time_ns[keep], win_l[keep], label="WIN_L", linewidth=0.8)
axes[2].plot(time_ns[keep], strobe[keep], label="STROBE", linewidth=0.8)
axes[2].plot(time_ns[keep], dout[keep], label="DOUT", color="black")
axes[2].set_ylabel("logic (V)")
axes[2].set_xlabel("time (ns)")
axes[2].legend(loc="upper right", ncol=4, fontsize=7)
figure.suptitle("Frames 5 to 8 (bits 0, 1, 0, 0) at 1 mV pulses, tt, code 32, schematic")
figure.tight_layout()
figure.savefig(root / "doc/frames_tt.png", dpi=90)
