#!/usr/bin/env python3
"""Figures of the channel benches, read from the waveforms that each deck writes with wrdata.

Usage: figures.py BENCH WAVES.dat, or figures.py BENCH FOLDER for the swept benches,
which read every BENCH_*.dat of one sweep in that folder

Every figure is printed as 'name = value'. A figure whose event is missing from the
waveforms is printed as 'name = failed', and a file that can't be read stops the script
with a non-zero exit, so that no old or made-up value is ever printed.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ANODE_LOW = 0.1
QUENCH_MARGIN = 0.2
FALSE_READY_OVERDRIVE = 0.05
SETTLE_AFTER_STOP = 20e-9
DETECT_LIMIT = 3e-9
FRAME = 1e-3
RUNT_LOW = 0.1
RUNT_HIGH = 0.9
FULL_STOP = 20e-9


class WaveError(Exception):
    pass


def load(path):
    """{vector name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"can't read {path}: {error.strerror}") from None
    if not names or names[0] != "time":
        raise WaveError(f"{path} has no header of vector names starting with time")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path} holds a line that is not {len(names)} numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise WaveError(f"{path} has no table of {len(names)} columns")
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise WaveError(f"{path} has time going backwards or values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveError(f"the waveforms lack {', '.join(missing)}")
    return [waves[name] for name in names]


def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising or falling, linearly interpolated."""
    above = wave > level
    if edge == "rise":
        places = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        places = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    start, stop = wave[places], wave[places + 1]
    share = (level - start) / (stop - start)
    return time[places] + share * (time[places + 1] - time[places])


def first_after(times, start, end=math.inf):
    later = [value for value in times if start <= value < end]
    return later[0] if later else None


def onsets(time, trigger):
    return list(crossings(time, trigger, 0.5, "rise"))


def detect_delays(time, trigger, stop, vdd):
    """Onset of each avalanche to the first Stop rise after it and before the next onset."""
    starts = onsets(time, trigger)
    rises = crossings(time, stop, vdd / 2, "rise")
    found = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else math.inf
        edge = first_after(rises, start, end)
        found.append(None if edge is None else edge - start)
    return found


def quench_times(time, trigger, anode, vddh):
    """Onset of each avalanche until the anode is within the margin of vddh."""
    starts = onsets(time, trigger)
    tops = crossings(time, anode, vddh - QUENCH_MARGIN, "rise")
    found = []
    for start in starts:
        edge = first_after(tops, start)
        found.append(None if edge is None else edge - start)
    return found


def reset_time(time, gate, anode, ready, vdd, end=math.inf):
    """Gate rise to the later of the anode below ANODE_LOW and ready rising, both before
    end (the first onset), so that a later re-arm is never taken for the first arming."""
    if end < math.inf:
        # a bench that fires its avalanche from ready has both cross within one time step
        end = time[min(np.searchsorted(time, end), len(time) - 1)]
    gate_rise = first_after(crossings(time, gate, vdd / 2, "rise"), time[0])
    if gate_rise is None:
        return None
    low = first_after(crossings(time, anode, ANODE_LOW, "fall"), gate_rise, end)
    armed = first_after(crossings(time, ready, vdd / 2, "rise"), gate_rise, end)
    if low is None or armed is None:
        return None
    return max(low, armed) - gate_rise


def stop_edges(time, stop, vdd):
    return crossings(time, stop, vdd / 2, "rise"), crossings(time, stop, vdd / 2, "fall")


def function(time, trigger, stop, anode, vdd, vddh):
    """1 when each avalanche gives exactly one Stop, the anode re-armed below ANODE_LOW
    between avalanches, there is no other Stop, and the anode is back within the
    margin of vddh SETTLE_AFTER_STOP after the last Stop falls; else 0."""
    starts = onsets(time, trigger)
    rises, falls = stop_edges(time, stop, vdd)
    if not starts or len(rises) != len(starts) or len(falls) != len(rises):
        return 0
    if stop[0] > vdd / 2 or stop[-1] > vdd / 2 or any(fall < rise for rise, fall in zip(rises, falls)):
        return 0
    bounds = starts[1:] + [math.inf]
    for start, end in zip(starts, bounds):
        if sum(start <= edge < end for edge in rises) != 1:
            return 0
    for start, end in zip(starts, starts[1:]):
        if first_after(crossings(time, anode, ANODE_LOW, "fall"), start, end) is None:
            return 0
    settled = falls[-1] + SETTLE_AFTER_STOP
    if settled > time[-1]:
        return 0
    return int(np.interp(settled, time, anode) >= vddh - QUENCH_MARGIN)


def false_ready(time, ready, anode, vth, vdd):
    """Number of samples in which ready is high while the anode is above vth plus overdrive."""
    return int(np.count_nonzero((ready > vdd / 2) & (anode > vth + FALSE_READY_OVERDRIVE)))


def energy(time, power):
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(time)))


def window_mean(time, wave, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise WaveError(f"the window {start:g} to {end:g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, wave)
    return energy(grid, values) / (end - start)


def show(name, value, scale=1.0):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        print(f"{name} = failed")
    else:
        print(f"{name} = {value * scale:.6g}")


def channel(waves):
    time, trigger, stop, anode, gate, ready, vdd, vddh = need(
        waves, "time", "trigger", "stop", "anode", "gate", "ready", "vdd", "vddh")
    vdd, vddh = float(np.median(vdd)), float(np.median(vddh))
    delays = detect_delays(time, trigger, stop, vdd)
    if not delays:
        delays = [None]
    for delay in delays:
        show("detect_delay_ns", delay, 1e9)
    for quench in quench_times(time, trigger, anode, vddh) or [None]:
        show("quench_time_ns", quench, 1e9)
    starts = onsets(time, trigger)
    first_onset = starts[0] if starts else math.inf
    show("reset_time_ns", reset_time(time, gate, anode, ready, vdd, first_onset), 1e9)
    rises, falls = stop_edges(time, stop, vdd)
    show("holdoff_ns", falls[0] - rises[0] if len(rises) and len(falls) and falls[0] > rises[0] else None, 1e9)
    show("stop_edges", len(rises))
    show("function", function(time, trigger, stop, anode, vdd, vddh))


def gate_open(waves):
    time, stop, anode, ready, vth, vdd = need(waves, "time", "stop", "anode", "ready", "vth", "vdd")
    vdd = float(np.median(vdd))
    show("false_stops", len(crossings(time, stop, vdd / 2, "rise")))
    show("false_ready", false_ready(time, ready, anode, vth, vdd))


def empty_gate(waves):
    time, stop, vdd = need(waves, "time", "stop", "vdd")
    show("false_stops", len(crossings(time, stop, float(np.median(vdd)) / 2, "rise")))


def weak_detection(waves):
    """Anode peak of the one avalanche of a weak-bench run, and the delay from its onset to
    hit_n falling, None where the comparator does not report it."""
    time, trigger, hit_n, anode, vdd = need(waves, "time", "trigger", "hit_n", "anode", "vdd")
    vdd = float(np.median(vdd))
    starts = onsets(time, trigger)
    if len(starts) != 1:
        raise WaveError(f"the weak bench needs one avalanche, not {len(starts)}")
    edge = first_after(crossings(time, hit_n, vdd / 2, "fall"), starts[0])
    peak = float(np.max(anode[time >= starts[0]]))
    return peak, None if edge is None else edge - starts[0]


def weak(waves):
    """Whether the comparator reports an avalanche, with the anode's peak and the delay beside it."""
    peak, delay = weak_detection(waves)
    show("detected", int(delay is not None))
    show("anode_peak_v", peak)
    show("detect_delay_ns", delay, 1e9)


def longest(time, flags):
    """Longest run of time during which flags hold, edges taken at the samples."""
    best, start = 0.0, None
    for moment, flag in zip(time, flags):
        if flag and start is None:
            start = moment
        elif not flag and start is not None:
            best, start = max(best, moment - start), None
    if start is not None:
        best = max(best, time[-1] - start)
    return best


def ctrl_pulse(waves):
    """Longest time in ready with hit_n low and no Stop, the lock-up a missed edge would leave."""
    time, hit_n, stop, ready, vdd = need(waves, "time", "hit_n", "stop", "ready", "vdd")
    half = float(np.median(vdd)) / 2
    show("stops", len(crossings(time, stop, half, "rise")))
    show("locked_ns", longest(time, (ready > half) & (hit_n < half) & (stop < half)), 1e9)


def arming(runs):
    """Onsets swept across the arming window. Each run must give a Stop within the detect
    limit of its swept onset or none, and bring the anode back within the margin of vddh.
    In arming_first_* runs the swept onset comes first, and one of them goes on to a
    normal avalanche at the re-arm; in arming_rearm_* runs it follows a normal avalanche."""
    late, stopped, quench, next_delays = 0, 0, [], []
    for name, waves in runs:
        time, trigger, stop, anode, vdd, vddh = need(waves, "time", "trigger", "stop", "anode", "vdd", "vddh")
        vdd, vddh = float(np.median(vdd)), float(np.median(vddh))
        starts = onsets(time, trigger)
        rearm = name.startswith("arming_rearm_")
        if len(starts) != 2 if rearm else len(starts) not in (1, 2):
            raise WaveError(f"{name} holds {len(starts)} avalanches")
        onset = starts[1] if rearm else starts[0]
        end = starts[1] if len(starts) == 2 and not rearm else math.inf
        rises = [edge for edge in crossings(time, stop, vdd / 2, "rise") if onset <= edge < end]
        stopped += bool(rises)
        late += sum(edge > onset + DETECT_LIMIT for edge in rises)
        top = first_after(crossings(time, anode, vddh - QUENCH_MARGIN, "rise"), onset)
        quench.append(None if top is None else top - onset)
        if end < math.inf:
            next_delays.append(detect_delays(time, trigger, stop, vdd)[1])
    show("arming_runs", len(runs))
    show("stops_while_arming", stopped)
    show("late_stops", late)
    show("arming_quench_ns", None if None in quench else max(quench), 1e9)
    show("arming_detect_delay_ns", next_delays[0] if len(next_delays) == 1 else None, 1e9)


def excursions(time, wave, level):
    """(start, end, peak) of each stretch of wave above level; a stretch still open at the
    end of the run ends there."""
    above = wave > level
    found, start = [], None
    for index, flag in enumerate(above):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((time[start], time[index], float(np.max(wave[start:index]))))
            start = None
    if start is not None:
        found.append((time[start], time[-1], float(np.max(wave[start:]))))
    return found


def hang(time, latch, vdd):
    """Longest stretch in which the Stop latch sits between RUNT_LOW and RUNT_HIGH of vdd."""
    middle = (latch > RUNT_LOW * vdd) & (latch < RUNT_HIGH * vdd)
    return longest(time, middle)


def gate_edge(runs):
    """Stop runts over the runs of the bisection: an excursion above RUNT_LOW of vdd that
    does not reach RUNT_HIGH or lasts under FULL_STOP."""
    runts, stops, longest_hang = 0, 0, 0.0
    for name, waves in runs:
        time, trigger, stop, latch, vdd = need(waves, "time", "trigger", "stop", "latch", "vdd")
        vdd = float(np.median(vdd))
        if len(onsets(time, trigger)) != 1:
            raise WaveError(f"{name} needs one avalanche")
        for start, end, peak in excursions(time, stop, RUNT_LOW * vdd):
            full = peak >= RUNT_HIGH * vdd and end - start >= FULL_STOP
            runts += not full
            stops += full
        longest_hang = max(longest_hang, hang(time, latch, vdd))
    show("gate_edge_runs", len(runs))
    show("full_stops", stops)
    show("stop_runts", runts)
    show("hang_ns", longest_hang, 1e9)


def supply_power(waves):
    """Power drawn by the channel, with the bench reference current's share taken out."""
    vdd, vddh, idd, iddh, iref = need(waves, "vdd", "vddh", "idd", "iddh", "iref")
    return vdd * idd + vddh * iddh - vddh * iref


def power(waves):
    """Energy of one gated frame: the simulated part, then sleep at the power of its last 200 ns."""
    time, = need(waves, "time")
    total = supply_power(waves)
    sleep = window_mean(time, total, time[-1] - 200e-9, time[-1])
    frame = energy(time, total - sleep) + sleep * FRAME
    show("sleep_uw", sleep, 1e6)
    show("average_uw", frame / FRAME, 1e6)


def sleep(waves):
    time, vdd, vddh, idd, iddh, iref = need(waves, "time", "vdd", "vddh", "idd", "iddh", "iref")
    start, end = time[-1] - 1e-6, time[-1]
    vdd_current = window_mean(time, idd, start, end)
    vddh_current = window_mean(time, iddh - iref, start, end)
    show("vdd_ua", vdd_current, 1e6)
    show("vddh_ua", vddh_current, 1e6)
    show("current_ua", vdd_current + vddh_current, 1e6)


BENCHES = {"channel": channel, "ctrl_pulse": ctrl_pulse, "weak": weak, "gate_open": gate_open, "empty_gate": empty_gate, "power": power, "sleep": sleep}
SWEEPS = {"arming": arming, "gate_edge": gate_edge}


def load_sweep(folder, bench):
    """(name, waves) of every BENCH_*.dat in folder, in the order of their run numbers."""
    paths = sorted(Path(folder).glob(f"{bench}_*.dat"), key=lambda path: [
        int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.stem)])
    if not paths:
        raise WaveError(f"{folder} holds no {bench}_*.dat")
    return [(path.stem, load(path)) for path in paths]


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES and argv[1] not in SWEEPS:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} WAVES.dat, or {{{','.join(SWEEPS)}}} FOLDER", file=sys.stderr)
        return 2
    try:
        if argv[1] in SWEEPS:
            SWEEPS[argv[1]](load_sweep(argv[2], argv[1]))
        else:
            BENCHES[argv[1]](load(argv[2]))
    except WaveError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
