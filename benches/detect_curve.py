#!/usr/bin/env python3
"""Anode peak and detect delay of every run of the detect-curve deck, printed and written as CSV.

Usage: detect_curve.py FOLDER CURVE.csv, where FOLDER holds detect_curve_*.dat
"""

import sys

import figures


def curve(runs):
    """(anode peak in V, detect delay in s or None) of each run, in the order of the runs."""
    return [figures.weak_detection(waves) for _, waves in runs]


def write(points, path):
    with open(path, "w") as handle:
        handle.write("anode_peak_v,detect_delay_ns\n")
        for peak, delay in points:
            handle.write(f"{peak:.6g},{'failed' if delay is None else f'{delay * 1e9:.6g}'}\n")


def main(argv):
    if len(argv) != 3:
        print("usage: detect_curve.py FOLDER CURVE.csv", file=sys.stderr)
        return 2
    try:
        points = curve(figures.load_sweep(argv[1], "detect_curve"))
    except figures.WaveError as error:
        print(f"detect_curve: {error}", file=sys.stderr)
        return 1
    for index, (peak, delay) in enumerate(points):
        figures.show(f"anode_peak_v_{index}", peak)
        figures.show(f"detect_delay_ns_{index}", delay, 1e9)
    write(points, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
