# Tests of the unaset model and the bench's own helpers, on hand-worked cases without ngspice
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import unaset_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture
def known():
    return model.read_parameters(CASES / "known_answer.json")


# Known answer: k = 300 / 50 = 6, drop = (60 / 25)(600 / 6) + 50 x 80 / 25 = 240 + 160 = 400 mV
def test_split_of_the_known_case(known):
    assert model.stack_ratio(known) == pytest.approx(6.0, rel=1e-12)
    assert model.bitline_drop_mv(known) == pytest.approx(400.0, rel=1e-12)
    assert model.split_mv(known) == pytest.approx(320.0, rel=1e-12)


def test_margin_and_timing_of_the_known_case(known):
    figures = model.figures(known)
    assert figures["margin_mv"] == pytest.approx(320.0 - 6 * 8.0, rel=1e-12)
    assert figures["fs_fall_ps"] == pytest.approx(120.0, rel=1e-12)
    assert figures["replica_word_line_to_set_ps"] == pytest.approx(220.0, rel=1e-12)
    assert figures["access_ns"] == pytest.approx(1.25, rel=1e-12)
    assert figures["fall_ratio"] == pytest.approx((300 / 60) / (50 / 25), rel=1e-12)


def test_weaker_cell_gives_a_proportionally_smaller_split(known):
    assert model.split_mv(known, cell_current_ua=25.0) == pytest.approx(160.0, rel=1e-12)


def test_error_is_relative_to_the_transistors():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0, rel=1e-12)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


def test_draws_without_spread_are_the_nominal_split(known):
    splits, margins = model.split_draws(known, draws=50, seed=3)
    assert np.allclose(splits, 320.0)
    assert np.all(margins < splits)


def test_draws_repeat_with_their_seed(known):
    spread = model.Parameters.from_dict(json.loads((CASES / "known_answer.json").read_text()) | {"cell_sigma_ua": 5.0})
    first, _ = model.split_draws(spread, draws=200, seed=7)
    second, _ = model.split_draws(spread, draws=200, seed=7)
    assert np.array_equal(first, second)
    # sigma of the split is 320 mV x 5 / 50 within the sampling error of 200 draws
    assert np.std(first, ddof=1) == pytest.approx(32.0, rel=0.15)


# Worst point, unequal values in both orders
@pytest.mark.parametrize("order", [[1.3, 2.1], [2.1, 1.3]])
def test_worst_picks_the_slowest_and_the_thinnest(order):
    points = [{"access_ns": value, "margin_mv": 500 - 100 * value} for value in order]
    assert model.worst(points, "access_ns", highest=True)["access_ns"] == 2.1
    assert model.worst(points, "margin_mv", highest=False)["access_ns"] == 2.1
    assert model.worst(points, "access_ns", highest=False)["access_ns"] == 1.3


def test_worst_of_nothing_or_a_gap_fails():
    with pytest.raises(model.ModelError):
        model.worst([], "access_ns", highest=True)
    with pytest.raises(model.ModelError):
        model.worst([{"access_ns": 1.0}, {"split_mv": 3.0}], "access_ns", highest=True)


# Missing or garbled inputs
@pytest.mark.parametrize("case, words", [("missing_detector.json", "detector_ps"),
                                         ("capacitance_as_text.json", "bitline_ff"),
                                         ("truncated.json", "not JSON"),
                                         ("absent.json", "cannot read")])
def test_bad_parameter_files_fail(case, words):
    with pytest.raises(model.ModelError) as caught:
        model.read_parameters(CASES / case)
    assert words in str(caught.value)


@pytest.mark.parametrize("name, value", [("bitline_ff", 0.0), ("fs_ff", -60.0), ("coupling", 1.2),
                                         ("offset_sigma_mv", -1.0), ("trip_droop_mv", float("nan"))])
def test_values_out_of_range_fail(name, value):
    data = json.loads((CASES / "known_answer.json").read_text()) | {name: value}
    with pytest.raises(model.ModelError):
        model.Parameters.from_dict(data)


def test_command_line_fails_on_a_bad_file(capsys):
    assert model.main([str(CASES / "missing_detector.json")]) == 1
    assert model.main([str(CASES / "known_answer.json")]) == 0
    assert "split_mv = 320" in capsys.readouterr().out


# Bench helpers
def test_harmonic_mean_of_a_known_current():
    volts = np.linspace(0.0, 1.0, 2001)
    assert bench.harmonic_mean(volts, np.full_like(volts, 40.0), 0.2, 0.8) == pytest.approx(40.0, rel=1e-9)
    # I = 1 + V from 0 to 1 V: 1 / ln 2
    assert bench.harmonic_mean(volts, 1.0 + volts, 0.0, 1.0) == pytest.approx(1 / np.log(2), rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.harmonic_mean(volts, volts - 0.5, 0.0, 1.0)


def test_mismatch_header_swaps_only_the_mos_section():
    text = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
            ".lib /kit/cornerCAP.lib cap_wcs\n.option seed=1\n")
    swapped = bench.mismatch_header(text)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n" in swapped
    assert ".lib /kit/cornerMOShv.lib mos_ss\n" in swapped
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(".lib /kit/cornerMOShv.lib mos_tt\n")


def test_levels_leave_out_what_the_netlist_gives():
    levels = bench.project_levels(".subckt column_far BL BLB\n.ends column_far\n")
    assert ".subckt column " in levels.lower()
    assert ".subckt column_far" not in levels.lower()
    assert ".subckt unaset " in levels.lower()


def test_front_end_keeps_the_far_column_only():
    circuit = bench.front_end_circuit()
    assert "Xfar " in circuit and "Xctl " in circuit
    assert "Xcol0 " not in circuit and "Xwbl0 " not in circuit
    assert circuit.count(" WL15 VDD VSS bitcell") == 15


def test_written_word_is_read_from_the_stimulus():
    assert bench.written_word() == 0x5555


def test_start_state_takes_the_branch_of_the_far_column_view():
    extracted = bench.start_state(True)
    schematic = bench.start_state(False)
    assert any("xfar.xdata_xcell0_q" in line for line in extracted)
    assert not any("xfar.xdata.xcell0.q" in line for line in extracted)
    assert any("xfar.xdata.xcell0.q" in line for line in schematic)
    assert not any("xfar.xdata_xcell0_q" in line for line in schematic)
    assert not any(line.split()[0].lower() in (".if", ".else", ".endif") for line in extracted + schematic)
    assert any("xdut.xctl." in line for line in extracted) and any("xdut.xctl." in line for line in schematic)
