import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402


def run(bench, case):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), bench, str(case)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values.setdefault(name, []).append(value)
    return done.returncode, values


def number(values, name, index=0):
    return float(values[name][index])


def test_channel_known_answer():
    code, values = run("channel", CASES / "channel_known.dat")
    assert code == 0
    assert [float(value) for value in values["detect_delay_ns"]] == pytest.approx([2.045, 2.045], abs=1e-3)
    assert [float(value) for value in values["quench_time_ns"]] == pytest.approx([3.918, 3.918], abs=1e-3)
    assert number(values, "reset_time_ns") == pytest.approx(3.0, abs=1e-3)
    assert number(values, "holdoff_ns") == pytest.approx(30.0, abs=1e-3)
    assert number(values, "function") == 1


def test_reset_takes_the_later_event_in_either_order():
    ready_last = figures.load(CASES / "channel_known.dat")
    anode_last = figures.load(CASES / "reset_anode_last.dat")
    for waves, expected in ((ready_last, 13.05 - 10.05), (anode_last, 12.0 + 3.2 / 3.3 - 10.05)):
        found = figures.reset_time(waves["time"], waves["gate"], waves["anode"], waves["ready"], 1.2)
        assert found * 1e9 == pytest.approx(expected, abs=1e-3)


def test_inverted_stop_is_no_detection():
    waves = figures.load(CASES / "channel_known.dat")
    inverted = 1.2 - waves["stop"]
    delays = figures.detect_delays(waves["time"], waves["trigger"], inverted, 1.2)
    assert delays[0] is None or delays[0] > 20e-9
    assert figures.function(waves["time"], waves["trigger"], inverted, waves["anode"], 1.2, 3.3) == 0


def test_function_fails_on_a_missing_or_extra_stop():
    waves = figures.load(CASES / "channel_known.dat")
    time = np.arange(0, 160e-9, 10e-12)
    trigger, stop, anode = (np.interp(time, waves["time"], waves[name]) for name in ("trigger", "stop", "anode"))
    assert figures.function(time, trigger, stop, anode, 1.2, 3.3) == 1
    single = np.where(time > 60e-9, 0.0, stop)
    assert figures.function(time, trigger, single, anode, 1.2, 3.3) == 0
    extra = stop + np.interp(time, [70e-9, 70.1e-9, 75e-9, 75.1e-9], [0, 1.2, 1.2, 0])
    assert figures.function(time, trigger, extra, anode, 1.2, 3.3) == 0


def test_function_fails_when_the_anode_stays_up():
    waves = figures.load(CASES / "channel_known.dat")
    anode = np.maximum(waves["anode"], 3.3 * (waves["time"] > 50e-9))
    assert figures.function(waves["time"], waves["trigger"], waves["stop"], anode, 1.2, 3.3) == 0


def test_power_known_answer():
    code, values = run("power", CASES / "power_known.dat")
    assert code == 0
    assert number(values, "sleep_uw") == pytest.approx(0.45, rel=1e-3)
    assert number(values, "average_uw") == pytest.approx(2.0967, rel=1e-3)


def test_sleep_known_answer():
    code, values = run("sleep", CASES / "sleep_known.dat")
    assert code == 0
    assert number(values, "vdd_ua") == pytest.approx(0.3, rel=1e-3)
    assert number(values, "vddh_ua") == pytest.approx(0.05, rel=1e-3)
    assert number(values, "current_ua") == pytest.approx(0.35, rel=1e-3)


def test_false_ready_counts_only_ready_above_threshold():
    time = np.linspace(0, 10e-9, 11)
    ready = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0, 0, 1.2, 1.2, 0])
    anode = np.array([3, 3, 0, 0, 0.31, 3, 3, 0.29, 0.29, 3, 3])
    assert figures.false_ready(time, ready, anode, np.full(11, 0.25), 1.2) == 2


def test_missing_file_fails():
    code, values = run("channel", CASES / "no_such_file.dat")
    assert code != 0 and not values


def test_garbled_file_fails():
    code, values = run("channel", CASES / "garbled.dat")
    assert code != 0 and not values


def test_missing_vector_fails():
    code, values = run("channel", CASES / "power_known.dat")
    assert code != 0 and not values


def test_missing_event_prints_failed():
    code, values = run("channel", CASES / "reset_anode_last.dat")
    assert code == 0
    assert values["detect_delay_ns"] == ["failed"]
    assert values["function"] == ["0"]


def test_arming_counts_stops_between_the_avalanches():
    waves = figures.load(CASES / "channel_known.dat")
    code, values = run("arming", CASES / "channel_known.dat")
    assert code == 0
    assert number(values, "stops_while_arming") == 1
    assert number(values, "late_stops") == 0
    assert number(values, "arming_detect_delay_ns") == pytest.approx(2.045, abs=1e-3)
    late = np.where(waves["time"] > 80e-9, 0.0, waves["stop"])
    assert figures.detect_delays(waves["time"], waves["trigger"], late, 1.2)[1] is None


def test_arming_counts_a_stop_after_the_detect_limit_as_late(capsys):
    time = np.arange(0, 100e-9, 10e-12)
    trigger = np.interp(time, [10e-9, 10.05e-9, 10.55e-9, 10.6e-9, 60e-9, 60.05e-9, 60.55e-9, 60.6e-9],
                        [0, 1, 1, 0, 0, 1, 1, 0], left=0, right=0)
    second = np.interp(time, [62e-9, 62.1e-9, 90e-9, 90.1e-9], [0, 1.2, 1.2, 0], left=0, right=0)
    found = {}
    for name, delay in (("late", 3.5e-9), ("early", 2.5e-9)):
        first = np.interp(time, [10e-9 + delay, 10.1e-9 + delay, 40e-9, 40.1e-9], [0, 1.2, 1.2, 0], left=0, right=0)
        figures.arming({"time": time, "trigger": trigger, "stop": np.maximum(first, second), "vdd": np.full(len(time), 1.2)})
        values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        found[name] = (values["late_stops"], values["stops_while_arming"], float(values["arming_detect_delay_ns"]))
    assert found["late"][:2] == ("1", "1")
    assert found["early"][:2] == ("0", "1")
    assert found["late"][2] == pytest.approx(2.025, abs=1e-3)


def test_weak_known_answer_and_a_miss():
    code, values = run("weak", CASES / "weak_known.dat")
    assert code == 0
    assert number(values, "detected") == 1
    assert number(values, "anode_peak_v") == pytest.approx(0.45, abs=1e-6)
    assert number(values, "detect_delay_ns") == pytest.approx(1.045, abs=1e-3)
    waves = figures.load(CASES / "weak_known.dat")
    assert figures.first_after(figures.crossings(waves["time"], 1.2 - waves["hit_n"], 0.6, "fall"), 20e-9) is None
