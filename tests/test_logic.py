# Tests of tb/run_logic.py, the runner of the benches of the host port and its self-test
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run_logic  # noqa: E402

GOOD = """\
logic bench: 4991 cycles, 3521 requests, 1787 reads checked, 0 mismatches, 0 macro violations
logic.failures = 0
tb/logic_tb.sv:212: $finish called at 62387500 (1ps)
"""

FAILING = """\
unaset: setup violated at 6.250 ns
logic bench: rdata aaaa, expected 5555 at 1001.000 ns
logic bench: 4991 cycles, 3521 requests, 1787 reads checked, 1 mismatches, 1 macro violations
logic.failures = 2
tb/logic_tb.sv:212: $finish called at 62387500 (1ps)
"""


def test_known_good_output():
    assert run_logic.parse(GOOD, "logic.failures") == 0


def test_failures_are_counted_not_hidden():
    assert run_logic.parse(FAILING, "logic.failures") == 2


def test_reset_figure():
    text = "reset bench: 699 samples, unknown outputs 000100 (rdata rvalid csb web a d)\nlogic.reset_unknowns = 1\n"
    assert run_logic.parse(text, "logic.reset_unknowns") == 1


def test_timing_figure():
    text = ("unaset: setup violated at 310.510 ns\n"
            "timing bench: SETUP     0.290 ns (outside) write 1 violations  ok\n"
            "timing bench: 30 cases, 0 failed, 10 violations in all\n"
            "logic.timing_failures = 0\n")
    assert run_logic.parse(text, "logic.timing_failures") == 0


def test_benches_and_their_figures():
    assert [top for top, _, _ in run_logic.BENCHES] == ["logic_tb", "reset_tb", "timing_tb", "march_tb"]
    assert [figures for _, _, figures in run_logic.BENCHES][:3] == [
        ("logic.failures",), ("logic.reset_unknowns",), ("logic.timing_failures",)]


MARCH = (ROOT / "tests" / "cases" / "march" / "march_tb.log").read_text()
MARCH_FIGURES = run_logic.BENCHES[3][2]


def test_recorded_march_figures():
    values = run_logic.parse_figures(MARCH, MARCH_FIGURES)
    assert values["logic.march_faults"] == 7568
    assert values["logic.march_detected"] == 7056
    assert values["logic.march_expected_misses"] == 512
    assert values["logic.march_unexpected_misses"] == 0
    assert values["logic.march_read_destructive_detected"] == 0
    assert values["logic.march_clocks"] == 485
    assert values["logic.march_failures"] == 0
    classes = [name for name in MARCH_FIGURES if name.endswith("_detected") and name != "logic.march_detected"]
    assert sum(values[name] for name in classes) == values["logic.march_detected"]


def test_planted_march_misses_are_counted():
    text = (ROOT / "tests" / "cases" / "march" / "march_tb_two_backgrounds.log").read_text()
    assert run_logic.parse_figures(text, MARCH_FIGURES)["logic.march_unexpected_misses"] > 0


def test_listed_miss_upward_element():
    # The bench does not catch a fourth element that steps upwards, so this case stays as a miss
    text = (ROOT / "tests" / "cases" / "march" / "march_tb_element_upward.log").read_text()
    assert run_logic.parse_figures(text, MARCH_FIGURES)["logic.march_unexpected_misses"] == 0


@pytest.mark.parametrize("figure", ["logic.march_faults", "logic.march_unexpected_misses",
                                    "logic.march_decoder_none_detected"])
def test_march_figure_missing_fails(figure):
    text = "".join(line for line in MARCH.splitlines(keepends=True) if not line.startswith(figure + " = "))
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_figures(text, MARCH_FIGURES)


def test_march_figure_unlisted_fails():
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_figures(MARCH + "logic.march_stuck_open_detected = 0\n", MARCH_FIGURES)


@pytest.mark.parametrize("line", [
    "logic.failures = ",
    "logic.failures = x",
    "logic.failures = 3x",
    "logic.failures = -1",
    "logic.failures=0",
    "logic.failures = 1.5",
])
def test_garbled_line_fails(line):
    text = GOOD.replace("logic.failures = 0", line)
    with pytest.raises(run_logic.BenchError):
        run_logic.parse(text, "logic.failures")


def test_missing_line_fails():
    text = GOOD.replace("logic.failures = 0\n", "")
    with pytest.raises(run_logic.BenchError):
        run_logic.parse(text, "logic.failures")


def test_repeated_line_fails():
    text = GOOD + "logic.failures = 0\n"
    with pytest.raises(run_logic.BenchError):
        run_logic.parse(text, "logic.failures")


def test_other_figure_fails():
    with pytest.raises(run_logic.BenchError):
        run_logic.parse(GOOD, "logic.reset_unknowns")


def test_failed_command_fails(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.run([sys.executable, "-c", "print('logic.failures = 0'); raise SystemExit(3)"],
                      tmp_path / "run.log")


def test_missing_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "BENCHES", [("nothing_tb", ["tb/nothing_tb.sv"], ("logic.failures",))])
    assert run_logic.main() != 0
    assert capsys.readouterr().out == ""
