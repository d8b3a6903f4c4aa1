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


def values_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_arming_sweep_known_answer():
    code, values = run("arming", CASES / "arming")
    assert code == 0
    assert number(values, "arming_runs") == 3
    assert number(values, "stops_while_arming") == 2
    assert number(values, "late_stops") == 1
    assert number(values, "arming_quench_ns") == pytest.approx(6.435, abs=1e-3)
    assert number(values, "arming_detect_delay_ns") == pytest.approx(1.975, abs=1e-3)


def pulse(time, start, end, high=1.0, edge=50e-12):
    return np.interp(time, [start, start + edge, end, end + edge], [0, high, high, 0], left=0, right=0)


def arming_run(time, onset, stop_at, back_at):
    anode = np.where((time > onset) & (time < back_at), 0.7, 3.3)
    stop = pulse(time, stop_at, time[-1]) * 1.2 if stop_at else np.zeros(len(time))
    return {"time": time, "trigger": pulse(time, onset, onset + 0.5e-9), "stop": stop, "anode": anode,
            "vdd": np.full(len(time), 1.2), "vddh": np.full(len(time), 3.3)}


def test_arming_picks_the_worst_quench_in_either_order(capsys):
    time = np.arange(0, 30e-9, 10e-12)
    short = arming_run(time, 10e-9, 12e-9, 14e-9)
    long = arming_run(time, 10e-9, None, 17e-9)
    for runs in ([("arming_first_0", short), ("arming_first_1", long)],
                 [("arming_first_0", long), ("arming_first_1", short)]):
        figures.arming(runs)
        values = values_of(capsys)
        assert float(values["arming_quench_ns"]) == pytest.approx(6.975, abs=0.01)
        assert values["stops_while_arming"] == "1"
        assert values["late_stops"] == "0"


def test_arming_counts_a_late_stop_and_a_missing_quench(capsys):
    time = np.arange(0, 30e-9, 10e-12)
    late = arming_run(time, 10e-9, 13.2e-9, 15e-9)
    stuck = arming_run(time, 10e-9, None, 40e-9)
    figures.arming([("arming_first_0", late)])
    assert values_of(capsys)["late_stops"] == "1"
    figures.arming([("arming_first_0", late), ("arming_first_1", stuck)])
    assert values_of(capsys)["arming_quench_ns"] == "failed"


def test_arming_rejects_a_rearm_run_without_its_first_avalanche():
    time = np.arange(0, 30e-9, 10e-12)
    with pytest.raises(figures.WaveError):
        figures.arming([("arming_rearm_0", arming_run(time, 10e-9, 12e-9, 14e-9))])


def test_sweep_folder_missing_empty_or_garbled_fails(tmp_path):
    code, values = run("arming", tmp_path / "no_such_folder")
    assert code != 0 and not values
    code, values = run("arming", tmp_path)
    assert code != 0 and not values
    (tmp_path / "arming_first_0.dat").write_text((CASES / "garbled.dat").read_text())
    code, values = run("arming", tmp_path)
    assert code != 0 and not values


def test_gate_edge_known_answer():
    code, values = run("gate_edge", CASES / "gate_edge")
    assert code == 0
    assert number(values, "gate_edge_runs") == 2
    assert number(values, "full_stops") == 1
    assert number(values, "stop_runts") == 0
    assert number(values, "hang_ns") == pytest.approx(0.9, abs=1e-6)


def gate_edge_run(time, stop, latch):
    return {"time": time, "trigger": pulse(time, 5e-9, 5.5e-9), "stop": stop, "latch": latch,
            "vdd": np.full(len(time), 1.2)}


def test_gate_edge_counts_low_and_short_stops_as_runts(capsys):
    time = np.arange(0, 40e-9, 10e-12)
    quiet = np.zeros(len(time))
    full = gate_edge_run(time, pulse(time, 8e-9, 39e-9, 1.2), quiet)
    low = gate_edge_run(time, pulse(time, 8e-9, 8.3e-9, 0.5), quiet)
    short = gate_edge_run(time, pulse(time, 8e-9, 18e-9, 1.2), quiet)
    figures.gate_edge([("gate_edge_0", full)])
    assert values_of(capsys)["stop_runts"] == "0"
    figures.gate_edge([("gate_edge_0", full), ("gate_edge_1", low), ("gate_edge_2", short)])
    values = values_of(capsys)
    assert values["stop_runts"] == "2"
    assert values["full_stops"] == "1"


def test_gate_edge_picks_the_longest_hang_in_either_order(capsys):
    time = np.arange(0, 40e-9, 10e-12)
    quiet = np.zeros(len(time))
    brief = gate_edge_run(time, quiet, pulse(time, 8e-9, 8.1e-9, 0.6, edge=10e-12))
    long = gate_edge_run(time, quiet, pulse(time, 8e-9, 8.5e-9, 0.6, edge=10e-12))
    for runs in ([("gate_edge_0", brief), ("gate_edge_1", long)], [("gate_edge_0", long), ("gate_edge_1", brief)]):
        figures.gate_edge(runs)
        assert float(values_of(capsys)["hang_ns"]) == pytest.approx(0.51, abs=0.02)


def test_reset_stops_at_the_first_onset():
    waves = figures.load(CASES / "reset_late_anode.dat")
    found = figures.reset_time(waves["time"], waves["gate"], waves["anode"], waves["ready"], 1.2, 20.025e-9)
    assert found is None
    code, values = run("channel", CASES / "reset_late_anode.dat")
    assert code == 0
    assert values["reset_time_ns"] == ["failed"]
    unbounded = figures.reset_time(waves["time"], waves["gate"], waves["anode"], waves["ready"], 1.2)
    assert unbounded * 1e9 == pytest.approx(55.1 + 3.2 / 3.3 * 0.9 - 10.05, abs=1e-3)


def test_reset_takes_ready_from_the_step_of_the_onset():
    waves = figures.load(CASES / "reset_ready_fires_onset.dat")
    code, values = run("channel", CASES / "reset_ready_fires_onset.dat")
    assert code == 0
    assert number(values, "reset_time_ns") == pytest.approx(13.0 + 0.6 / 0.8 * 0.01 - 10.05, abs=1e-4)
    later_step = figures.reset_time(waves["time"], waves["gate"], waves["anode"], waves["ready"], 1.2, 12.5e-9)
    assert later_step is None


def test_weak_known_answer_and_a_miss():
    code, values = run("weak", CASES / "weak_known.dat")
    assert code == 0
    assert number(values, "detected") == 1
    assert number(values, "anode_peak_v") == pytest.approx(0.45, abs=1e-6)
    assert number(values, "detect_delay_ns") == pytest.approx(1.045, abs=1e-3)
    waves = figures.load(CASES / "weak_known.dat")
    assert figures.first_after(figures.crossings(waves["time"], 1.2 - waves["hit_n"], 0.6, "fall"), 20e-9) is None
