#!/usr/bin/env python3
"""Plots the anode, ready and Stop of a channel run; writes doc/channel_tt.png by default."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

source = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kotan_quench.sim.channel/spec/channel/tt/channel.dat"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/channel_tt.png"

with open(source) as handle:
    names = handle.readline().split()
data = np.loadtxt(source, skiprows=1)
waves = {name: data[:, column] for column, name in enumerate(names)}
time = waves["time"] * 1e9

figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=90)
upper.plot(time, waves["anode"], label="anode")
upper.set_ylabel("V")
upper.legend(loc="upper right")
lower.plot(time, waves["gate"], label="gate")
lower.plot(time, waves["ready"], label="ready")
lower.plot(time, waves["stop"], label="stop")
lower.plot(time, waves["trigger"] * 0.6, label="avalanche onset", linestyle=":")
lower.set_ylabel("V")
lower.set_xlabel("ns")
lower.legend(loc="upper right", ncol=4, fontsize="small")
upper.set_title("channel bench, tt, core blocks extracted")
figure.tight_layout()
figure.savefig(target)
