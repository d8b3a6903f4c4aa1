import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
import model  # noqa: E402

INCLUDES = ["/run/header.spice", "/run/cells.spice", "/run/deck/stdcells.spice"]


def rewritten(top_level="/run/deck/kq_channel.spice"):
    return model.rewrite_deck((CASES / "deck.sp").read_text(), ROOT / "benches", INCLUDES, top_level).splitlines()


# deck rewriting

def test_rewrite_puts_the_corner_under_the_title():
    lines = rewritten()
    assert lines[0] == "channel with a comparator beside it"
    assert lines[1:4] == [f".include {path}" for path in INCLUDES]


def test_rewrite_drops_the_cells_and_points_at_the_top_level():
    lines = rewritten()
    includes = [line for line in lines if line.startswith(".include")]
    assert not any("build/cells" in line for line in lines)
    assert ".include /run/deck/kq_channel.spice" in includes
    assert f".include {ROOT / 'benches' / 'spad.sp'}" in includes
    assert ".include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" in includes
    assert len(includes) == 6


def test_rewrite_keeps_the_rest_of_the_deck():
    deck = (CASES / "deck.sp").read_text().splitlines()
    kept = [line for line in deck[1:] if not line.startswith(".include")]
    assert [line for line in rewritten()[1:] if not line.startswith(".include")] == kept


def test_rewrite_needs_the_top_level():
    with pytest.raises(model.BenchError):
        rewritten(top_level=None)


def test_top_level_loses_only_its_includes():
    text = (ROOT / "cells" / "kq_channel.spice").read_text()
    body = model.top_level_body(text).splitlines()
    assert not any(line.lower().startswith(".include") for line in body)
    assert "xwire_anode anode vss cparasitic c=30f" in body
    assert body[-1] == ".ends kq_channel"
    assert len(body) == len(text.splitlines()) - sum(line.startswith(".include") for line in text.splitlines())


def test_extra_lines_go_before_the_end_of_control():
    lines = model.add_before_end_of_control("\n".join(rewritten()), ["wrdata more.dat a"]).splitlines()
    assert lines[lines.index(".endc") - 1] == "wrdata more.dat a"
    with pytest.raises(model.BenchError):
        model.add_before_end_of_control("title\nr1 a 0 1k\n.end\n", ["print a"])


def test_hit_edges_follow_the_shifter_wiring():
    # kq_ls_down's out follows its in pin, so hit_n follows hit_hb
    line = next(line for line in (ROOT / "cells" / "kq_channel.spice").read_text().splitlines()
                if line.startswith("xdown_hit "))
    assert line.split()[1:4] == ["hit_hb", "hit_h", "hit_n"]
    shifters = next(wanted for name, _, wanted in model.DECKS if name == "shifters")
    assert shifters["down_fall_ns"] == "hit_fall_ns"
    assert shifters["down_rise_ns"] == "hit_rise_ns"


# stdcells

def test_stdcells_the_netlist_lacks_are_copied_whole():
    deck = (CASES / "deck.sp").read_text()
    defined = model.defined_subcircuits((CASES / "netlist.spice").read_text())
    assert defined == {"sg13g2_inv_1", "kq_comp"}
    wanted = model.used_stdcells(deck) - defined
    assert wanted == {"sg13g2_buf_2", "sg13g2_dfrbp_1"}
    copied = model.stdcell_subcircuits((CASES / "stdcells.spice").read_text(), wanted)
    assert model.defined_subcircuits(copied) == wanted
    assert copied.count(".ends") == 2
    assert "XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1" in copied
    assert "sg13g2_inv_1" not in copied


def test_a_stdcell_missing_from_the_kit_fails():
    with pytest.raises(model.BenchError, match="sg13g2_nor2_1"):
        model.stdcell_subcircuits((CASES / "stdcells.spice").read_text(), {"sg13g2_buf_2", "sg13g2_nor2_1"})


def test_spiceinit_loads_the_four_models_on_one_thread():
    lines = model.spiceinit("/opt/pdk").splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi")] == [
        f"osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
        for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]


# ngspice output

COMP = ["rise_delay_ns", "rise_delay_weak_ns", "fall_delay_ns", "release_ns", "late_ns"]


def test_comp_log_known_answer():
    values = model.parse_figures((CASES / "comp_run.log").read_text(), COMP, "comp")
    assert values == pytest.approx({"rise_delay_ns": 0.838771, "rise_delay_weak_ns": 0.944773,
                                    "fall_delay_ns": 1.086282, "release_ns": 0.6812187, "late_ns": 1.220772})


def test_a_meas_line_gives_its_value_not_its_trig():
    values = model.parse_figures((CASES / "comp_run.log").read_text(), ["weak_s"], "comp")
    assert values["weak_s"] == pytest.approx(9.44773e-10)


@pytest.mark.parametrize("case, said", [
    ("comp_failed.log", "rise_delay_weak_ns = failed"),
    ("comp_garbled.log", "not a number"),
    ("comp_short.log", "printed no late_ns"),
])
def test_failed_garbled_or_missing_figures_fail(case, said):
    with pytest.raises(model.BenchError, match=said):
        model.parse_figures((CASES / case).read_text(), COMP, "comp")


def test_ngspice_errors_fail():
    model.check_ngspice((CASES / "comp_run.log").read_text(), 0, "comp")
    with pytest.raises(model.BenchError):
        model.check_ngspice((CASES / "comp_run.log").read_text(), 1, "comp")
    with pytest.raises(model.BenchError, match="(?i)timestep too small"):
        model.check_ngspice((CASES / "comp_aborted.log").read_text(), 0, "comp")


# comparator law

def test_overdrive_time_on_the_ramp_and_after_it():
    assert model.overdrive_time(0.045, 0.7, 0.5, 0.25) == pytest.approx(math.sqrt(0.09 / 1.4), abs=1e-9)
    assert model.overdrive_time(0.045, 0.45, 0.5, 0.25) == pytest.approx(0.5 * 0.2 / 0.45 + (0.045 - 0.2 ** 2 * 0.5 / 0.9) / 0.2)


def test_comparator_fit_known_answer():
    # 0.5 ns fixed, 0.045 V ns: the strong ramp trips on its rise, the weak one on its top
    fixed, charge = model.fit_comparator(0.25, 0.5, (0.7, 0.7535463), (0.45, 0.8361111))
    assert fixed == pytest.approx(0.5, abs=1e-5)
    assert charge == pytest.approx(0.045, abs=1e-6)


def test_comparator_fit_round_trip():
    for fixed, charge in ((0.2, 0.01), (0.56, 0.055), (0.1, 0.2)):
        delays = [fixed + model.overdrive_time(charge, peak, 0.5, 0.25) for peak in (0.7, 0.45)]
        found = model.fit_comparator(0.25, 0.5, (0.7, delays[0]), (0.45, delays[1]))
        assert found == pytest.approx((fixed, charge), rel=1e-6)


def test_comparator_fit_refuses_swapped_or_equal_ramps():
    with pytest.raises(model.BenchError):
        model.fit_comparator(0.25, 0.5, (0.7, 0.8361111), (0.45, 0.7535463))
    with pytest.raises(model.BenchError):
        model.fit_comparator(0.25, 0.5, (0.45, 0.8361111), (0.7, 0.7535463))
    with pytest.raises(model.BenchError):
        model.fit_comparator(0.25, 0.5, (0.7, 0.8), (0.45, 0.8))


def test_comparator_fit_refuses_a_negative_fixed_delay():
    with pytest.raises(model.BenchError, match="negative"):
        model.fit_comparator(0.25, 0.5, (0.7, 0.05), (0.45, 0.6))


# error between model and transistors

def test_error_is_the_larger_of_the_two_in_either_order():
    assert model.detect_error([1.60, 1.70], [1.65, 1.55]) == pytest.approx(0.15)
    assert model.detect_error([1.70, 1.60], [1.55, 1.65]) == pytest.approx(0.15)
    assert model.detect_error([1.65, 1.55], [1.60, 1.70]) == pytest.approx(0.15)
    assert model.detect_error([1.2, 1.6], [1.6, 1.61]) == pytest.approx(0.4)


def test_error_needs_matching_avalanches():
    with pytest.raises(model.BenchError):
        model.detect_error([1.6], [1.6, 1.7])
    with pytest.raises(model.BenchError):
        model.detect_error([], [])


# channel waveforms

def test_segments_known_answer():
    parts = model.segments(figures.load(CASES / "segments.dat"), 0.25)
    assert parts == [pytest.approx([0.245, 0.80, 0.20, 0.30], abs=1e-6),
                     pytest.approx([0.195, 0.75, 0.20, 0.50], abs=1e-6)]


def test_segments_fail_on_a_missing_edge():
    waves = figures.load(CASES / "segments.dat")
    waves["hit_n"] = waves["hit_n"] * 0 + 1.2
    with pytest.raises(model.BenchError, match="shifter"):
        model.segments(waves, 0.25)


def test_channel_delays_known_answer():
    delays = model.channel_delays(figures.load(CASES / "segments.dat"))
    assert delays == pytest.approx([3.55 - 2.005, 13.65 - 12.005], abs=1e-6)


def test_channel_delay_missed_is_none_and_one_onset_fails():
    waves = figures.load(CASES / "segments.dat")
    waves["stop"] = waves["stop"] * (waves["time"] < 10e-9)
    assert model.channel_delays(waves) == pytest.approx([3.55 - 2.005, None], abs=1e-6)
    waves["trigger"] = waves["trigger"] * (waves["time"] < 10e-9)
    with pytest.raises(model.BenchError, match="not two"):
        model.channel_delays(waves)


def test_failed_figure_is_none_only_where_allowed():
    output = "detect_delay_2_ns = failed\nholdoff_ns = 56.9\n"
    found = model.parse_figures(output, ["detect_delay_2_ns", "holdoff_ns"], "the model", allow_failed=True)
    assert found == {"detect_delay_2_ns": None, "holdoff_ns": 56.9}
    with pytest.raises(model.BenchError, match="failed"):
        model.parse_figures(output, ["detect_delay_2_ns"], "the model")
    with pytest.raises(model.BenchError, match="printed no"):
        model.parse_figures(output, ["function"], "the model", allow_failed=True)


# parameter file and model

def test_every_parameter_the_model_reads_is_written():
    written = {name for name, _ in model.FIXTURE} | {"vddh_v", "vdd_v", "c_switch_bench_pf",
                                                     "comp_fixed_ns", "comp_charge_vns"}
    for _, _, wanted in model.DECKS:
        written |= set(wanted.values())
    read = {line.split()[0] for line in (CASES / "typical.params").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    assert written == read | {"comp_rise_ns", "comp_rise_weak_ns"}


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, [("fixture", [("vex_v", 1.34), ("r_neutral_ohm", 320)]),
                                  ("comp", [("comp_charge_vns", 0.0550803142)])])
    assert path.read_text().splitlines() == ["# fixture", "vex_v 1.34", "r_neutral_ohm 320",
                                             "# comp", "comp_charge_vns 0.0550803"]


def test_model_runs_on_a_parameter_file(tmp_path):
    values = model.model_run(SimpleNamespace(folder=tmp_path), CASES / "typical.params")
    assert set(values) == set(model.MODEL_FIGURES)
    assert values["function"] == 1


def test_model_on_a_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "typical.params").read_text().replace("c_node_pf 0.15", "c_node_pf 0.15 pF"))
    with pytest.raises(model.BenchError, match="stopped"):
        model.model_run(SimpleNamespace(folder=tmp_path), garbled)


def test_bench_without_its_corner_prints_a_failure():
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout.splitlines() == ["detect_delay_error_ns = failed"]


def test_failed_measure_passes_only_while_its_figure_is_not_needed():
    output = (CASES / "holdoff_long_run.log").read_text()
    model.check_ngspice(output, 0, "holdoff")
    found = model.parse_figures(output, ["holdoff_ns", "reset_ns"], "holdoff")
    assert found["holdoff_ns"] == pytest.approx(36.0)
    with pytest.raises(model.BenchError, match="failed"):
        model.parse_figures(output, ["second_holdoff_ns"], "holdoff")
    with pytest.raises(model.BenchError):
        model.check_ngspice(output + "Error: unknown subckt: kq_holdoff\n", 0, "holdoff")
