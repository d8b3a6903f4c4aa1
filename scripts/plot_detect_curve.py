#!/usr/bin/env python3
"""Plots detect delay against anode peak from the CSV of make detect-curve; writes doc/detect_curve.png by default."""

import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

THRESHOLD = 0.25


class CurveError(Exception):
    pass


def read_curve(path):
    """[(anode peak in V, detect delay in ns or None where the run missed)] from the CSV."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise CurveError(f"can't read {path}: {error.strerror}") from None
    if not rows or rows[0] != ["anode_peak_v", "detect_delay_ns"]:
        raise CurveError(f"{path} does not start with the header anode_peak_v,detect_delay_ns")
    points = []
    for line, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != 2:
                raise ValueError
            peak = float(row[0])
            delay = None if row[1] == "failed" else float(row[1])
        except ValueError:
            raise CurveError(f"{path} line {line} is not an anode peak and a delay") from None
        if not math.isfinite(peak) or delay is not None and not (math.isfinite(delay) and delay > 0):
            raise CurveError(f"{path} line {line} holds a value that is not a finite, positive figure")
        points.append((peak, delay))
    if not any(delay is not None for _, delay in points):
        raise CurveError(f"{path} holds no detected run")
    return points


def plot(points, target):
    detected = sorted((peak, delay) for peak, delay in points if delay is not None)
    missed = [peak for peak, delay in points if delay is None]
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot([peak for peak, _ in detected], [delay for _, delay in detected], marker="o", label="detected")
    if missed:
        axes.plot(missed, [0] * len(missed), "x", color="tab:red", label="missed")
    axes.axvline(THRESHOLD, linestyle=":", color="grey", label="vth 0.25 V")
    axes.set_xlabel("anode peak (V)")
    axes.set_ylabel("onset to hit_n falling (ns)")
    axes.set_ylim(bottom=0)
    axes.set_title("Detect delay, tt, core blocks extracted")
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    source = argv[1] if len(argv) > 1 else "build/detect_curve.csv"
    target = argv[2] if len(argv) > 2 else "doc/detect_curve.png"
    try:
        points = read_curve(source)
    except CurveError as error:
        print(f"plot_detect_curve: {error}", file=sys.stderr)
        return 1
    plot(points, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
