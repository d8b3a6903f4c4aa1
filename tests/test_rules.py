import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECKER = ROOT / "rules" / "check_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_layouts.py"

# case: LU.b count, wide metal count, rule named on stderr
CAUGHT = {
    "lu_far": (1, 0, "LU.b"),
    "lu_diagonal": (1, 0, "LU.b"),
    "lu_uncontacted": (1, 0, "LU.b"),
    "lu_tie_in_well": (1, 0, "LU.b"),
    "m1_wide": (0, 1, "M1.e"),
    "m2_wide": (0, 1, "M2.e"),
    "m2_wide_pair": (0, 1, "M2.e"),
    "m3_huge": (0, 1, "M3.f"),
    "tm2_wide": (0, 1, "TM2.bR"),
}

NEAR_MISSES = ["m1_narrow_line", "m1_short_run", "m1_width_at_limit", "m1_run_at_limit",
               "m2_at_metal1_width", "m3_short_run", "tm2_short_run", "tm2_narrow_line"]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layouts")
    subprocess.run([PYTHON_EXE, str(GENERATOR), str(directory)], check=True)
    return directory


def run(*paths):
    done = subprocess.run([PYTHON_EXE, str(CHECKER), *map(str, paths)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures[name] = int(value)
    return done.returncode, figures, done.stderr.splitlines()


def counts(case, lu_b, wide_metal):
    return {f"{case}.lu_b_violations": lu_b, f"{case}.wide_metal_violations": wide_metal}


def test_clean_layout_passes(layouts):
    code, figures, messages = run(layouts / "clean.gds")
    assert code == 0
    assert figures == counts("clean", 0, 0)
    assert messages == []


@pytest.mark.parametrize("case", CAUGHT)
def test_violation_is_caught(layouts, case):
    lu_b, wide_metal, rule = CAUGHT[case]
    code, figures, messages = run(layouts / f"{case}.gds")
    assert code == 1
    assert figures == counts(case, lu_b, wide_metal)
    assert len(messages) == lu_b + wide_metal
    assert all(message.startswith(f"{case}: {rule} ") for message in messages)


def test_lu_b_flags_only_the_far_end(layouts):
    code, figures, messages = run(layouts / "lu_far.gds")
    assert messages == ["lu_far: LU.b Activ N+ (22.000, 0.000) to (27.000, 2.000) um "
                        "lies farther than 20 um from a substrate tie"]


@pytest.mark.parametrize("case", NEAR_MISSES)
def test_near_miss_passes(layouts, case):
    code, figures, messages = run(layouts / f"{case}.gds")
    assert code == 0
    assert figures == counts(case, 0, 0)
    assert messages == []


def test_missing_file_fails(layouts, tmp_path):
    code, figures, messages = run(tmp_path / "absent.gds")
    assert code == 2
    assert figures == {}
    assert "no such file" in messages[0]


def test_missing_file_fails_a_run_with_clean_files(layouts, tmp_path):
    code, figures, messages = run(layouts / "clean.gds", tmp_path / "absent.gds")
    assert code == 2
    assert figures == counts("clean", 0, 0)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    code, figures, messages = run(garbled)
    assert code == 2
    assert figures == {}
    assert "not a GDS" in messages[0]


def test_truncated_gds_fails(layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((layouts / "clean.gds").read_bytes()[:300] + random.Random(7).randbytes(1024))
    code, figures, messages = run(truncated)
    assert code == 2
    assert figures == {}


@pytest.mark.parametrize("case, message", [("two_tops", "expected one top cell"),
                                           ("no_checked_layers", "no shapes on")])
def test_unusable_layout_fails(layouts, case, message):
    code, figures, messages = run(layouts / f"{case}.gds")
    assert code == 2
    assert figures == {}
    assert message in messages[-1]
