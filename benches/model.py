#!/usr/bin/env python3
"""Real-number model of the channel against the transistors at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402

STDCELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
TOP_LEVEL = "cells/kq_channel.spice"
PARAMETERS = "model_params.txt"

# typed from benches/spad.sp and benches/stimulus.inc
FIXTURE = (
    ("vex_v", 1.34),
    ("r_neutral_ohm", 320),
    ("c_spad_pf", 2.0),
    ("c_bump_pf", 0.5),
    ("i_latch_ua", 50),
    ("vth_v", 0.25),
)

# diode, bump and comparator input of benches/switch.sp
SWITCH_BENCH_PF = 2.6

# anode ramps of benches/comp.sp, from 0 V
RAMP_NS = 0.5
STRONG_PEAK_V = 0.7
WEAK_PEAK_V = 0.45

# the output of kq_ls_down follows its in pin, which hit_hb drives in the channel, so
# hit_n falls as hit_h rises and hit_fall_ns is the shifter bench's falling delay
DECKS = (
    ("anode", "benches/anode_ac.sp", {"c_node_pf": "c_node_pf"}),
    ("sense", "benches/sense.sp", {"path_ohm": "r_sense_ohm"}),
    ("comp", "benches/comp.sp", {
        "rise_delay_ns": "comp_rise_ns",
        "rise_delay_weak_ns": "comp_rise_weak_ns",
        "fall_delay_ns": "comp_fall_ns",
        "release_ns": "comp_release_ns",
        "late_ns": "late_ns"}),
    ("shifters", "benches/shifters.sp", {
        "up_rise_ns": "ls_up_rise_ns",
        "up_fall_ns": "ls_up_fall_ns",
        "down_fall_ns": "hit_fall_ns",
        "down_rise_ns": "hit_rise_ns"}),
    ("bias", "benches/bias.sp", {"awake_ns": "awake_ns"}),
    ("holdoff", "benches/holdoff.sp", {"holdoff_ns": "holdoff_ns", "reset_ns": "timer_reset_ns"}),
    ("switch", "benches/switch.sp", {
        "assist_ns": "assist_ns",
        "pulldown_ns": "pulldown_ns",
        "pullup_ns": "pullup_ns",
        "anode_peak_v": "switch_peak_v"}),
    ("ctrl", "benches/ctrl_pulse.sp", {
        "ctrl_stop_ns": "ctrl_stop_ns",
        "ctrl_arm_ns": "ctrl_arm_ns",
        "ctrl_disarm_ns": "ctrl_disarm_ns",
        "ctrl_ready_ns": "ctrl_ready_ns"}),
)

MODEL_SOURCES = ("model/kq_channel.sv", "rtl/kq_ctrl.sv", "benches/model_channel_tb.sv")
MODEL_FIGURES = ("detect_delay_1_ns", "detect_delay_2_ns", "reset_time_ns", "quench_time_ns",
                 "holdoff_ns", "function")

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
# a measure that finds nothing is reported by the deck as a failed figure, which
# parse_figures rejects if the model needs it
FAILED_MEASURE = re.compile(r"^\s*error:\s*measure\b", re.IGNORECASE)


class BenchError(Exception):
    pass


# decks

def rewrite_deck(text, deck_folder, includes, top_level=None):
    """The deck with its cell includes replaced by includes, placed under the title, and
    its other relative includes made absolute. The top level is included from top_level."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    written = [lines[0]] + [f".include {path}" for path in includes]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = match.group(1)
            if target.startswith("../build/cells/"):
                continue
            if target.endswith(TOP_LEVEL):
                if top_level is None:
                    raise BenchError(f"the deck includes {target}, but no top level was written")
                line = f".include {top_level}"
            elif not os.path.isabs(target):
                line = f".include {(Path(deck_folder) / target).resolve()}"
        written.append(line)
    return "\n".join(written) + "\n"


def top_level_body(text):
    """The top level without its includes of the blocks, which the netlist supplies."""
    return "\n".join(line for line in text.splitlines() if not INCLUDE.match(line)) + "\n"


def defined_subcircuits(text):
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def used_stdcells(*texts):
    names = set()
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                names.update(word.lower() for word in words[1:] if re.fullmatch(r"sg13g2_\w+", word, re.IGNORECASE))
    return names


def stdcell_subcircuits(library, wanted):
    """The .subckt blocks of wanted cells, copied from the kit's stdcell netlist."""
    copied, current, found = [], None, set()
    for line in library.splitlines():
        words = line.split()
        if current is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            current = words[1].lower()
        if current is not None:
            copied.append(line)
            if words and words[0].lower() == ".ends":
                found.add(current)
                current = None
    missing = sorted(set(wanted) - found)
    if missing:
        raise BenchError(f"the kit's stdcells lack {', '.join(missing)}")
    return "\n".join(copied) + "\n"


def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def add_before_end_of_control(text, lines):
    place = [index for index, line in enumerate(text.splitlines()) if line.strip().lower() == ".endc"]
    if len(place) != 1:
        raise BenchError("the deck needs exactly one .endc")
    rows = text.splitlines()
    return "\n".join(rows[:place[0]] + lines + rows[place[0]:]) + "\n"


# results

def parse_figures(output, names, source, allow_failed=False):
    """{name: float} of the wanted figures, each the last value printed under its name;
    a figure printed as failed is None where allow_failed is set."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values.setdefault(match.group(1), []).append(match.group(2))
    found = {}
    for name in names:
        printed = values.get(name)
        if not printed:
            raise BenchError(f"{source} printed no {name}")
        if printed[-1] == "failed" and allow_failed:
            found[name] = None
            continue
        if "failed" in printed:
            raise BenchError(f"{source} printed {name} = failed")
        try:
            found[name] = float(printed[-1])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {printed[-1]}, not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{source} printed {name} = {printed[-1]}")
    return found


def check_ngspice(output, code, source):
    if code != 0:
        raise BenchError(f"ngspice stopped with exit code {code} on {source}")
    for line in output.splitlines():
        if NGSPICE_ERROR.search(line) and not FAILED_MEASURE.search(line):
            raise BenchError(f"{source}: {line.strip()}")


def detect_error(model, transistors):
    """Largest |model - transistors| over the avalanches, taken in order."""
    if len(model) != len(transistors) or not model:
        raise BenchError(f"{len(model)} model and {len(transistors)} transistor detect delays")
    return max(abs(ours - theirs) for ours, theirs in zip(model, transistors))


# comparator law
# hit_h rises a fixed delay after the overdrive integral, taken from the vth crossing,
# reaches a charge in V ns

def overdrive_time(charge, peak, rise_ns, vth):
    """Time from the vth crossing of a ramp from 0 V to peak in rise_ns until the overdrive
    integral reaches charge, in V ns."""
    slope = peak / rise_ns
    ramp_left = rise_ns * (peak - vth) / peak
    ramp_charge = slope * ramp_left ** 2 / 2
    if charge <= ramp_charge:
        return math.sqrt(2 * charge / slope)
    return ramp_left + (charge - ramp_charge) / (peak - vth)


def fit_comparator(vth, rise_ns, strong, weak):
    """(fixed_ns, charge_vns) from the (peak_v, delay_ns) of a strong and a weak ramp."""
    (strong_peak, strong_delay), (weak_peak, weak_delay) = strong, weak
    if not vth < weak_peak < strong_peak:
        raise BenchError(f"ramps to {strong_peak} and {weak_peak} V do not both pass {vth} V in that order")
    spread = weak_delay - strong_delay
    if not spread > 0:
        raise BenchError(f"the weak ramp's delay {weak_delay} ns is not above the strong one's {strong_delay} ns")

    def gap(charge):
        return overdrive_time(charge, weak_peak, rise_ns, vth) - overdrive_time(charge, strong_peak, rise_ns, vth)

    low, high = 0.0, 1e-3
    for _ in range(60):
        if gap(high) >= spread:
            break
        high *= 2
    else:
        raise BenchError(f"no overdrive charge explains a spread of {spread} ns")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if gap(middle) < spread else (low, middle)
    charge = (low + high) / 2
    fixed = strong_delay - overdrive_time(charge, strong_peak, rise_ns, vth)
    if fixed < 0:
        raise BenchError(f"the comparator law fits a negative fixed delay of {fixed:.4g} ns")
    return fixed, charge


# channel on transistors

SEGMENTS = ("crossing", "comparator", "shifter", "controller")


def segments(waves, vth):
    """Per avalanche, the times in ns from the onset to the anode crossing vth, then to
    hit_h rising, hit_n falling and stop rising."""
    time, trigger, anode, hit_h, hit_n, stop, vdd, vddh = figures.need(
        waves, "time", "trigger", "anode", "hit_h", "hit_n", "stop", "vdd", "vddh")
    vdd, vddh = float(np.median(vdd)), float(np.median(vddh))
    events = (
        (anode, vth, "rise"),
        (hit_h, vddh / 2, "rise"),
        (hit_n, vdd / 2, "fall"),
        (stop, vdd / 2, "rise"),
    )
    found = []
    for start in figures.onsets(time, trigger):
        last, parts = start, []
        for (wave, level, edge), segment in zip(events, SEGMENTS):
            moment = figures.first_after(figures.crossings(time, wave, level, edge), last)
            if moment is None:
                raise BenchError(f"the channel's {segment} event after the onset at {start * 1e9:.4g} ns is missing")
            parts.append((moment - last) * 1e9)
            last = moment
        found.append(parts)
    return found


def channel_delays(waves):
    time, trigger, stop, vdd = figures.need(waves, "time", "trigger", "stop", "vdd")
    delays = figures.detect_delays(time, trigger, stop, float(np.median(vdd)))
    if len(delays) != 2:
        raise BenchError(f"the channel fired {len(delays)} avalanches, not two")
    return [None if delay is None else delay * 1e9 for delay in delays]


# runs

def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / log).write_text(done.stdout)
    return done.stdout, done.returncode


class Corner:
    def __init__(self, environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_VDDH") if not environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddh = float(environ["SIGNOFF_VDDH"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.pdk_root = environ.get("PDK_ROOT", "/opt/pdk")
        try:
            self.defined = defined_subcircuits(self.netlist.read_text())
            self.library = (Path(self.pdk_root) / STDCELL_LIBRARY).read_text()
        except OSError as error:
            raise BenchError(f"can't read {error.filename}: {error.strerror}") from None

    def simulate(self, name, deck, extra=()):
        """Output of the deck run in its own folder, through the corner's header and netlist."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck_path = ROOT / deck
        text = deck_path.read_text()
        targets = [match.group(1) for match in map(INCLUDE.match, text.splitlines()) if match]

        # the stdcells of the deck, of its fixture files and of the top level
        pieces = [text]
        top_level = None
        if any(target.endswith(TOP_LEVEL) for target in targets):
            body = top_level_body((ROOT / TOP_LEVEL).read_text())
            top_level = folder / "kq_channel.spice"
            top_level.write_text(body)
            pieces.append(body)
        for target in targets:
            if not target.startswith("../") and not os.path.isabs(target):
                pieces.append((deck_path.parent / target).read_text())
        stdcells = folder / "stdcells.spice"
        stdcells.write_text(stdcell_subcircuits(self.library, used_stdcells(*pieces) - self.defined))
        written = rewrite_deck(text, deck_path.parent, [self.header, self.netlist, stdcells], top_level)
        if extra:
            written = add_before_end_of_control(written, list(extra))
        (folder / "run.sp").write_text(written)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk_root))
        output, code = run(["ngspice", "-b", "run.sp"], folder, "run.log")
        check_ngspice(output, code, deck)
        return output


def model_run(corner, parameters):
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    missing = [source for source in MODEL_SOURCES if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"the model lacks {', '.join(missing)}")
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    build, code = run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + sources, folder, "iverilog.log")
    if code != 0:
        raise BenchError(f"iverilog stopped with exit code {code}: {build.strip()[:300]}")
    output, code = run(["vvp", "-n", "model.vvp", f"+kq_params={parameters}"], folder, "vvp.log")
    if code != 0 or "FATAL" in output:
        raise BenchError(f"the model stopped (exit code {code}): {output.strip()[-300:]}")
    return parse_figures(output, MODEL_FIGURES, "the model", allow_failed=True)


def write_parameters(path, groups):
    lines = []
    for title, values in groups:
        lines.append(f"# {title}")
        lines += [f"{name} {value:.6g}" for name, value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def show(name, value):
    print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")


def measure(corner):
    groups = [("bench fixture of benches/spad.sp and benches/stimulus.inc", list(FIXTURE)),
              (f"corner {corner.name}", [("vddh_v", corner.vddh), ("vdd_v", corner.vdd)])]
    for name, deck, wanted in DECKS:
        print(f"model: {deck}", file=sys.stderr)
        values = parse_figures(corner.simulate(name, deck), list(wanted), deck)
        group = [(wanted[figure], values[figure]) for figure in wanted]
        if name == "switch":
            group.append(("c_switch_bench_pf", SWITCH_BENCH_PF))
        if name == "comp":
            fixed, charge = fit_comparator(dict(FIXTURE)["vth_v"], RAMP_NS,
                                           (STRONG_PEAK_V, values["rise_delay_ns"]),
                                           (WEAK_PEAK_V, values["rise_delay_weak_ns"]))
            group += [("comp_fixed_ns", fixed), ("comp_charge_vns", charge)]
        groups.append((deck, group))
    parameters = corner.folder / PARAMETERS
    write_parameters(parameters, groups)

    print("model: benches/channel.sp", file=sys.stderr)
    corner.simulate("channel", "benches/channel.sp", extra=(
        "let hit_h = v(xdut.hit_h)",
        "let hit_n = v(xdut.hit_n)",
        "wrdata segments.dat trigger anode hit_h hit_n stop vdd vddh"))
    try:
        transistors = channel_delays(figures.load(corner.folder / "channel" / "channel.dat"))
        segment_waves = figures.load(corner.folder / "channel" / "segments.dat")
    except figures.WaveError as error:
        raise BenchError(str(error)) from None

    # a detection missed on transistors leaves its segments unmeasured
    try:
        parts = segments(segment_waves, dict(FIXTURE)["vth_v"])
    except (BenchError, figures.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        parts = []

    print("model: model/kq_channel.sv", file=sys.stderr)
    model = model_run(corner, parameters)
    delays = [model["detect_delay_1_ns"], model["detect_delay_2_ns"]]
    return transistors, parts, model, delays


def main():
    try:
        corner = Corner(os.environ)
        transistors, parts, model, delays = measure(corner)
        error = None if None in delays + transistors else detect_error(delays, transistors)
    except (BenchError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        print("detect_delay_error_ns = failed")
        return 1
    show("detect_delay_error_ns", error)
    show("model_detect_delay_ns", None if None in delays else max(delays))
    show("channel_detect_delay_ns", None if None in transistors else max(transistors))
    for name in ("holdoff_ns", "reset_time_ns", "quench_time_ns", "function"):
        show(name, model[name])
    for avalanche in parts:
        for segment, value in zip(SEGMENTS, avalanche):
            show(f"channel_{segment}_ns", value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {used.ru_utime + used.ru_stime:.0f} s of CPU in ngspice and Icarus", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
