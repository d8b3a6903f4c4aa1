import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = (ROOT / "rtl" / "kq_ctrl.sv").read_text()


def reset_test(tmp_path, rtl_text=None, rtl_path=None):
    if rtl_path is None:
        rtl_path = tmp_path / "kq_ctrl.sv"
        rtl_path.write_text(rtl_text)
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "logic-reset", f"CTRL_RTL={rtl_path}",
                           f"LOGIC_DIR={tmp_path / 'logic'}"], capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, values


def test_controller_has_no_unknown_output(tmp_path):
    code, values = reset_test(tmp_path, RTL)
    assert code == 0
    assert values == {"unknown_outputs": "0"}


def test_undriven_ready_is_counted_at_each_check(tmp_path):
    broken = "\n".join(line for line in RTL.splitlines() if "assign ready" not in line)
    code, values = reset_test(tmp_path, broken)
    assert code == 0
    assert values["unknown_outputs"] == "12"


def test_recovery_loop_without_reset_is_counted(tmp_path):
    broken = RTL.replace("assign recovery_clear = rst | done_hold;", "assign recovery_clear = done_hold;")
    assert broken != RTL
    code, values = reset_test(tmp_path, broken)
    assert code == 0
    # en stays known while gate is high, since gate & ~rst alone sets it
    assert values["unknown_outputs"] == "15"


def test_missing_or_garbled_rtl_fails(tmp_path):
    code, values = reset_test(tmp_path, rtl_path=tmp_path / "absent.sv")
    assert code != 0
    assert "unknown_outputs" not in values
    code, values = reset_test(tmp_path, RTL.replace("endmodule", ""))
    assert code != 0
    assert "unknown_outputs" not in values
