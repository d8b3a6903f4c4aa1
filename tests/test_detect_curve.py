import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import plot_detect_curve  # noqa: E402


def run(folder, csv_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "detect_curve.py"), str(folder), str(csv_path)],
                          capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, values


def test_curve_known_answer(tmp_path):
    code, values = run(CASES / "detect_curve", tmp_path / "curve.csv")
    assert code == 0
    assert float(values["anode_peak_v_0"]) == pytest.approx(0.45, abs=1e-6)
    assert float(values["detect_delay_ns_0"]) == pytest.approx(1.045, abs=1e-3)
    assert float(values["anode_peak_v_1"]) == pytest.approx(0.9, abs=1e-6)
    assert float(values["detect_delay_ns_1"]) == pytest.approx(0.55, abs=1e-3)
    points = plot_detect_curve.read_curve(tmp_path / "curve.csv")
    assert [peak for peak, _ in points] == pytest.approx([0.45, 0.9, 0.35])
    assert points[0][1] == pytest.approx(1.045, abs=1e-3)
    assert points[1][1] == pytest.approx(0.55, abs=1e-3)


def test_rising_hit_n_is_a_miss(tmp_path):
    code, values = run(CASES / "detect_curve", tmp_path / "curve.csv")
    assert code == 0
    assert values["detect_delay_ns_2"] == "failed"
    assert plot_detect_curve.read_curve(tmp_path / "curve.csv")[2] == (pytest.approx(0.35), None)


def test_missing_or_garbled_runs_write_no_curve(tmp_path):
    code, values = run(tmp_path / "no_such_folder", tmp_path / "curve.csv")
    assert code != 0 and not values and not (tmp_path / "curve.csv").exists()
    (tmp_path / "detect_curve_0.dat").write_text((CASES / "detect_curve" / "detect_curve_0.dat").read_text())
    (tmp_path / "detect_curve_1.dat").write_text((CASES / "garbled.dat").read_text())
    code, values = run(tmp_path, tmp_path / "curve.csv")
    assert code != 0 and not values and not (tmp_path / "curve.csv").exists()


def test_two_onsets_in_one_run_fail(tmp_path):
    lines = (CASES / "detect_curve" / "detect_curve_0.dat").read_text().splitlines()
    lines.insert(-1, "30e-9 0 0 0.45 1.2")
    lines.insert(-1, "30.01e-9 1 0 0.45 1.2")
    (tmp_path / "detect_curve_0.dat").write_text("\n".join(lines) + "\n")
    code, values = run(tmp_path, tmp_path / "curve.csv")
    assert code != 0 and not values


@pytest.mark.parametrize("text", [
    "",
    "peak,delay\n0.45,1.0\n",
    "anode_peak_v,detect_delay_ns\n0.45\n",
    "anode_peak_v,detect_delay_ns\n0.45,fast\n",
    "anode_peak_v,detect_delay_ns\n0.45,nan\n",
    "anode_peak_v,detect_delay_ns\n0.45,-1.0\n",
    "anode_peak_v,detect_delay_ns\n0.45,failed\n",
])
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(plot_detect_curve.CurveError):
        plot_detect_curve.read_curve(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(plot_detect_curve.CurveError):
        plot_detect_curve.read_curve(tmp_path / "no_such.csv")
    assert plot_detect_curve.main(["plot", str(tmp_path / "no_such.csv"), str(tmp_path / "curve.png")]) != 0
    assert not (tmp_path / "curve.png").exists()
