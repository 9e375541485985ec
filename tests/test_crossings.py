# Tests of benches/crossings.py on made-up signoff sim output, without ngspice
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture(scope="module")
def rows():
    return crossings.read_rows()


def collect(rows, case, bench, crossing, row, returncode=0, nominal=False):
    run = crossings.Run(bench, crossing, row, nominal)
    return crossings.collect(run, (CASES / case).read_text(), returncode, rows)


def refused(rows, case, bench, crossing, row, returncode=0, nominal=False):
    with pytest.raises(crossings.CrossingError) as caught:
        collect(rows, case, bench, crossing, row, returncode, nominal)
    return str(caught.value)


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


# Nominal split
def test_nominal_split_is_compared_with_the_row_bound(rows):
    entry = collect(rows, "split_nominal.txt", "split", "ss_cold_bcs", "split", nominal=True)
    assert (entry.value, entry.limit, entry.status) == ("412.7", "at least 80", "met")
    assert entry.figure == "split.split_mv, nominal"


def test_nominal_split_below_the_bound_is_missed(rows):
    entry = collect(rows, "split_nominal_low.txt", "split", "ff_hot_low_wcs", "split", nominal=True)
    assert (entry.value, entry.status) == ("61.2", "missed")


def test_missing_figure_fails(rows):
    assert "split_mv missing" in refused(rows, "split_nominal_absent.txt", "split", "ss_cold_bcs", "split", nominal=True)
    assert "split_mv is none" in refused(rows, "split_nominal_none.txt", "split", "ss_cold_bcs", "split", nominal=True)


def test_nominal_summary_of_another_crossing_fails(rows):
    assert "no summary line" in refused(rows, "split_nominal.txt", "split", "ff_cold_wcs", "split", nominal=True)


def test_nominal_run_that_exits_one_fails(rows):
    assert "exited 1" in refused(rows, "split_nominal.txt", "split", "ss_cold_bcs", "split", 1, nominal=True)


# Rows judged by signoff
def test_met_row_keeps_the_signoff_verdict(rows):
    entry = collect(rows, "offset_met.txt", "offset", "ff_hot_low", "offset")
    assert (entry.value, entry.limit, entry.status) == ("7.401721", "at most 12", "met on the schematic")
    assert entry.figure == "offset.offset_mv, sigma of 30 samples"


def test_worst_sample_is_read(rows):
    entry = collect(rows, "split_met_sample.txt", "split", "ss_cold_bcs", "split")
    assert (entry.value, entry.status) == ("416.169", "met on the schematic")
    assert "not at ss_cold" in refused(rows, "split_met_sample.txt", "split", "ss_cold", "split")


def test_missed_row_is_listed_not_failed(rows):
    entry = collect(rows, "split_missed.txt", "split", "ff_hot_low_wcs", "split", 1)
    assert (entry.value, entry.limit, entry.status) == ("64.3", "at least 80", "missed on the schematic")
    assert entry.figure == "split.split_mv, worst of 25 samples"


def test_exit_status_must_agree_with_the_verdict(rows):
    assert "exited 0" in refused(rows, "split_missed.txt", "split", "ff_hot_low_wcs", "split", 0)
    assert "exited 1" in refused(rows, "offset_met.txt", "offset", "ff_hot_low", "offset", 1)
    assert "exited 2" in refused(rows, "offset_met.txt", "offset", "ff_hot_low", "offset", 2)


def test_row_not_measured_fails(rows):
    assert "not measured" in refused(rows, "offset_not_measured.txt", "offset", "ff_hot_low", "offset", 1)


def test_verdict_at_another_corner_fails(rows):
    assert "not at ff_hot_low_wcs" in refused(rows, "offset_met.txt", "offset", "ff_hot_low_wcs", "offset")


def test_missing_verdict_fails(rows):
    assert "0 verdicts" in refused(rows, "split_nominal.txt", "split", "ss_cold_bcs", "split")


def test_failed_run_is_listed_in_the_table(rows):
    run = crossings.Run("snm", "ff_cold_wcs", "read_snm")
    entry = crossings.Entry(run, "snm.read_snm_mv", status="failed: signoff sim exited 2")
    assert "| snm | ff_cold_wcs | snm.read_snm_mv |  |  | failed: signoff sim exited 2 |" in crossings.table([entry])


@pytest.mark.parametrize("status, code", [("met on the schematic", 0), ("missed on the schematic", 0),
                                          ("failed: signoff sim exited 2", 1)])
def test_only_a_failed_run_fails_the_target(monkeypatch, tmp_path, capsys, status, code):
    run = crossings.Run("snm", "ff_cold_wcs", "read_snm")
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings, "plan", lambda: [run])
    monkeypatch.setattr(crossings, "simulate", lambda run, rows: crossings.Entry(run, "snm.read_snm_mv", status=status))
    assert crossings.main() == code
    assert status in (tmp_path / "table.md").read_text()
    assert status in capsys.readouterr().out


# Plan against the configurations
def test_plan_names_known_corners_benches_and_rows(rows):
    corners = {corner["name"] for corner in load(crossings.CONFIG)["corner"]}
    benches = {bench["name"] for bench in load("signoff/unaset.toml")["bench"]}
    for run in crossings.plan():
        assert run.crossing in corners
        assert run.bench in benches
        assert rows[run.row]["figure"].startswith(run.bench + ".")


def test_every_bench_runs_at_every_crossing():
    runs = {(run.bench, run.crossing, run.nominal) for run in crossings.plan()}
    for bench in ["split", "offset", "snm", "leakage", "startup"]:
        for crossing in crossings.CROSSINGS:
            assert (bench, crossing, False) in runs
    for crossing in crossings.CROSSINGS + [crossings.WIRE_CROSSING]:
        assert ("split", crossing, True) in runs


def test_wire_crossing_runs_on_the_schematic():
    for run in crossings.plan():
        assert ("--schematic" in run.command()) == (run.crossing == crossings.WIRE_CROSSING)


def test_configuration_is_valid():
    done = subprocess.run(["signoff", "validate", crossings.CONFIG], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
