import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SLOW = LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST = LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib"

# sg13g2_buf_1 from the kit's Liberty at 0.0966 ns input slew and 23.4 or 39 fF
SLOW_RISE = {0.0234: 0.217906, 0.039: 0.286162}
SLOW_FALL = {0.0234: 0.208118, 0.039: 0.266228}
FAST_RISE = {0.0234: 0.103456, 0.039: 0.131386}
FAST_FALL = {0.0234: 0.0996018, 0.039: 0.123283}


def openroad(script, env):
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=ROOT,
                          env={**os.environ, **env}, capture_output=True, text=True, timeout=120)
    values = dict(line.split(" = ") for line in done.stdout.splitlines()
                  if re.fullmatch(r"\w+ = \S+", line))
    return done.returncode, values


def make_db(tmp_path, top, markers=""):
    code, _ = openroad(CASES / "make_db.tcl", {
        "FLOW_HOME": FLOW_HOME, "NETLIST": str(CASES / f"{top}.v"), "TOP": top,
        "MARKERS": str(markers), "RESULTS_DIR": str(tmp_path)})
    assert code == 0
    assert (tmp_path / "6_final.odb").exists()


def timing(tmp_path, top, corner="slow", spef=None, **sdc):
    shutil.copy(spef or CASES / f"{top}.spef", tmp_path / "6_final.spef")
    env = {"CORNER": corner, "LIBERTY": str(SLOW if corner == "slow" else FAST),
           "RESULTS_DIR": str(tmp_path), "REPORTS_DIR": str(tmp_path),
           "SDC": str(CASES / f"{top}.sdc")}
    env.update({"TIMED_OUTPUTS": "y z", "SECOND_FROM": "b", "LOOP_BREAKS": ""})
    env.update({name.upper(): str(value) for name, value in sdc.items()})
    return openroad(ROOT / "flow" / "timing.tcl", env)


def pair(tmp_path, corner="slow", spef=None, **sdc):
    make_db(tmp_path, "pair")
    settings = {"load_y": 0.0234, "load_z": 0.039, "budget_y": 0.5, "budget_z": 0.6}
    settings.update(sdc)
    return timing(tmp_path, "pair", corner, spef, **settings)


def test_slack_is_budget_less_derated_delay(tmp_path):
    code, values = pair(tmp_path)
    assert code == 0
    assert float(values["setup_slack_slow_ns"]) == pytest.approx(0.5 - 1.05 * SLOW_RISE[0.0234], abs=0.0015)
    assert float(values["hold_slack_slow_ns"]) == pytest.approx(0.95 * SLOW_FALL[0.0234], abs=0.0015)


def test_worst_budget_is_taken_in_either_order(tmp_path):
    code, values = pair(tmp_path, budget_y=0.6, budget_z=0.5)
    assert code == 0
    assert float(values["setup_slack_slow_ns"]) == pytest.approx(0.5 - 1.05 * SLOW_RISE[0.039], abs=0.0015)


def test_worst_load_is_taken_in_either_order(tmp_path):
    code, values = pair(tmp_path, load_y=0.039, load_z=0.0234)
    assert code == 0
    assert float(values["setup_slack_slow_ns"]) == pytest.approx(0.5 - 1.05 * SLOW_RISE[0.039], abs=0.0015)
    assert float(values["hold_slack_slow_ns"]) == pytest.approx(0.95 * SLOW_FALL[0.0234], abs=0.0015)


def test_fast_corner_loads_its_own_liberty(tmp_path):
    code, values = pair(tmp_path, corner="fast")
    assert code == 0
    assert set(values) == {"setup_slack_fast_ns", "hold_slack_fast_ns"}
    assert float(values["setup_slack_fast_ns"]) == pytest.approx(0.5 - 1.05 * FAST_RISE[0.0234], abs=0.0015)
    assert float(values["hold_slack_fast_ns"]) == pytest.approx(0.95 * FAST_FALL[0.0234], abs=0.0015)


def test_budget_without_a_path_fails(tmp_path):
    code, values = pair(tmp_path, second_from="a")
    assert code != 0
    assert values == {"setup_slack_slow_ns": "failed", "hold_slack_slow_ns": "failed"}


def test_output_without_constraint_fails(tmp_path):
    code, values = pair(tmp_path, timed_outputs="y")
    assert code != 0
    assert values == {"setup_slack_slow_ns": "failed", "hold_slack_slow_ns": "failed"}


def test_loop_left_closed_fails(tmp_path):
    make_db(tmp_path, "latch")
    code, values = timing(tmp_path, "latch")
    assert code != 0
    assert values == {"setup_slack_slow_ns": "failed", "hold_slack_slow_ns": "failed"}


def test_opened_loop_times_the_path_through_the_latch(tmp_path):
    make_db(tmp_path, "latch")
    code, values = timing(tmp_path, "latch", loop_breaks="second/B")
    assert code == 0
    setup = float(values["setup_slack_slow_ns"])
    assert 0 < setup < 0.8
    report = (tmp_path / "timing_slow.rpt").read_text()
    assert "Startpoint: s (input port" in report


def test_missing_database_fails(tmp_path):
    code, values = timing(tmp_path, "pair", load_y=0.0234, load_z=0.039, budget_y=0.5, budget_z=0.6)
    assert code != 0
    assert values == {"setup_slack_slow_ns": "failed", "hold_slack_slow_ns": "failed"}


def test_garbled_parasitics_fail(tmp_path):
    code, values = pair(tmp_path, spef=CASES / "garbled.spef")
    assert code != 0
    assert values == {"setup_slack_slow_ns": "failed", "hold_slack_slow_ns": "failed"}


def route(tmp_path, markers, metrics):
    make_db(tmp_path, "pair", markers)
    if metrics is not None:
        shutil.copy(CASES / metrics, tmp_path / "5_2_route.json")
    return openroad(ROOT / "flow" / "route.tcl", {"RESULTS_DIR": str(tmp_path), "LOG_DIR": str(tmp_path)})


def test_route_violations_add_markers_and_antenna_nets(tmp_path):
    code, values = route(tmp_path, 3, "route_three.json")
    assert code == 0
    assert values == {"route_violations": "5"}


@pytest.mark.parametrize("markers, metrics", [
    (3, "route_two.json"),
    (3, "route_no_count.json"),
    (3, "route_no_antenna.json"),
    (3, "route_garbled.json"),
    (3, None),
    ("", "route_three.json"),
])
def test_route_count_that_cannot_be_read_fails(tmp_path, markers, metrics):
    code, values = route(tmp_path, markers, metrics)
    assert code != 0
    assert values == {"route_violations": "failed"}
