import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests/cases/model/typical.params"

# 1.34 V over 320 Ohm into 350 Ohm and 2.65 pF: the anode settles at 0.70 V with a time
# constant of 2.65 pF x 167 Ohm, so it passes 0.30 V after 0.248 ns
KNOWN_CROSSING_NS = 0.248
TOLERANCE_NS = 0.01


def compile_bench(folder, *sources):
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return binary


@pytest.fixture(scope="module")
def anode_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("anode"), ROOT / "model/kq_channel.sv",
                         ROOT / "rtl/kq_ctrl.sv", ROOT / "tests/model/anode_tb.sv")


@pytest.fixture(scope="module")
def channel_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("channel"), ROOT / "model/kq_channel.sv",
                         ROOT / "rtl/kq_ctrl.sv", ROOT / "benches/model_channel_tb.sv")


def run(binary, params, *extra):
    return subprocess.run(["vvp", "-n", str(binary), f"+kq_params={params}", *extra],
                          capture_output=True, text=True, timeout=120)


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def crossing(binary, params, level=0.30):
    result = run(binary, params, f"+level={level}")
    assert result.returncode == 0, result.stdout + result.stderr
    return float(figures(result.stdout)["crossing_ns"])


def edited(tmp_path, changes, drop=()):
    lines = []
    for line in TYPICAL.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in drop:
            continue
        lines.append(f"{name} {changes[name]}" if name in changes else line)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_anode_known_answer(anode_bench):
    assert crossing(anode_bench, TYPICAL) == pytest.approx(KNOWN_CROSSING_NS, abs=TOLERANCE_NS)


def test_plain_sense_path_would_be_twice_as_slow():
    tau = 2.65e-12 * 350
    plain = -tau * math.log(1 - 0.30 / 0.70)
    assert abs(plain * 1e9 - KNOWN_CROSSING_NS) > 20 * TOLERANCE_NS


@pytest.mark.parametrize("changes", [
    {"c_spad_pf": "4.0", "c_bump_pf": "1.0", "c_node_pf": "0.3", "c_switch_bench_pf": "5.3"},
    {"r_neutral_ohm": "350", "r_sense_ohm": "320"},
    {"r_neutral_ohm": "640"},
])
def test_anode_known_answer_rejects_a_wrong_node(anode_bench, tmp_path, changes):
    measured = crossing(anode_bench, edited(tmp_path, changes))
    assert abs(measured - KNOWN_CROSSING_NS) > TOLERANCE_NS


def test_anode_settles_at_the_divider(anode_bench):
    result = run(anode_bench, TYPICAL, "+level=0.30")
    settled = 0.70 * (1 - math.exp(-1.0 / (2.65e-3 * 320 * 350 / 670)))
    assert float(figures(result.stdout)["anode_after_1ns_v"]) == pytest.approx(settled, abs=0.005)


def test_channel_replay_gives_each_figure(channel_bench):
    result = run(channel_bench, TYPICAL)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["function"] == "1"
    assert float(found["holdoff_ns"]) == pytest.approx(30.15, abs=0.05)
    for name in ("detect_delay_1_ns", "detect_delay_2_ns", "reset_time_ns", "quench_time_ns"):
        assert 0.5 < float(found[name]) < 5.0


def test_slower_comparator_moves_the_detect_delay(channel_bench, tmp_path):
    base = figures(run(channel_bench, TYPICAL).stdout)
    slow = figures(run(channel_bench, edited(tmp_path, {"comp_fixed_ns": "1.0"})).stdout)
    assert float(slow["detect_delay_1_ns"]) - float(base["detect_delay_1_ns"]) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("case", ["missing_file", "garbled_value", "missing_parameter",
                                  "unknown_parameter", "negative_value", "extra_field"])
def test_bad_parameter_file_fails(channel_bench, tmp_path, case):
    if case == "missing_file":
        params = tmp_path / "absent.params"
    elif case == "garbled_value":
        params = edited(tmp_path, {"vex_v": "one"})
    elif case == "missing_parameter":
        params = edited(tmp_path, {}, drop=("r_sense_ohm",))
    elif case == "unknown_parameter":
        params = tmp_path / "unknown.params"
        params.write_text(TYPICAL.read_text() + "r_quench_ohm 100\n")
    elif case == "negative_value":
        params = edited(tmp_path, {"holdoff_ns": "-30"})
    else:
        params = edited(tmp_path, {"awake_ns": "1.5 ns"})
    result = run(channel_bench, params)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "function = 1" not in result.stdout


def test_no_parameter_file_fails(channel_bench):
    result = subprocess.run(["vvp", "-n", str(channel_bench)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
