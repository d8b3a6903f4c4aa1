import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = (ROOT / "rtl" / "kq_ctrl.sv").read_text()
PARAMS = ROOT / "tests" / "cases" / "model" / "typical.params"


def logic_bench(tmp_path, rtl_text, params=PARAMS):
    rtl_path = tmp_path / "kq_ctrl.sv"
    rtl_path.write_text(rtl_text)
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "logic", f"CTRL_RTL={rtl_path}",
                           f"LOGIC_DIR={tmp_path / 'logic'}", f"MODEL_PARAMS={params}"],
                          capture_output=True, text=True, timeout=600)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, values, done.stdout


def test_controller_passes_every_check(tmp_path):
    code, values, _ = logic_bench(tmp_path, RTL)
    assert code == 0
    assert values["unknown_outputs"] == "0"
    assert values["failures"] == "0"
    assert int(values["checks"]) > 500


def test_abort_without_its_guard_is_caught(tmp_path):
    broken = RTL.replace("assign abort = start_watch & late & ~hit_n;", "assign abort = 1'b0;")
    assert broken != RTL
    code, values, output = logic_bench(tmp_path, broken)
    assert code == 0
    assert int(values["failures"]) > 0
    assert "aborted avalanche" in output


def test_missing_model_parameters_fail(tmp_path):
    code, values, _ = logic_bench(tmp_path, RTL, params=tmp_path / "absent.params")
    assert code != 0
    assert "failures" not in values
