"""Report parsing of flow/run_flow.py."""
import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
_spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(_spec)
_writes = sys.dont_write_bytecode
sys.dont_write_bytecode = True  # leave no __pycache__ beside the flow
try:
    _spec.loader.exec_module(run_flow)
finally:
    sys.dont_write_bytecode = _writes

FlowError = run_flow.FlowError


def reports(name):
    return {corner: (CASES / f"timing_{name}_{corner}.rpt").read_text() for corner in ("slow", "fast")}


# Known answers

def test_single_corner_figures():
    assert run_flow.parse_timing(reports("first")["slow"], "slow") == (-0.1234, 0.5432)
    assert run_flow.parse_timing(reports("first")["fast"], "fast") == (0.6876, 0.1111)


def test_setup_from_slow_and_hold_from_fast():
    assert run_flow.worst_slack(reports("first")) == (-0.1234, 0.1111)


def test_setup_from_fast_and_hold_from_slow():
    assert run_flow.worst_slack(reports("second")) == (0.2654, -0.0321)


def test_recorded_routed_reports():
    routed = reports("routed")
    assert run_flow.parse_timing(routed["slow"], "slow") == (0.7794, 0.2357)
    assert run_flow.parse_timing(routed["fast"], "fast") == (1.0738, 0.1084)
    assert run_flow.worst_slack(routed) == (0.7794, 0.1084)


@pytest.mark.parametrize("name", ["unlisted_warning", "missing_group", "zero_latency"])
def test_faulty_report_fails(name):
    with pytest.raises(FlowError):
        run_flow.parse_timing((CASES / f"timing_{name}_slow.rpt").read_text(), "slow")


@pytest.mark.parametrize("old, new", [
    ("0.5239    6.7739   clock network delay (propagated)", "0.5239    6.7739   clock network delay (ideal)"),
    ("flow paths soc_outputs\n", "flow paths soc_output\n"),
    ("flow paths macro_output\nmin_delay/hold group clk\n", "flow paths macro_output\nNo paths found.\n"),
    ("flow csb latency\n", ""),
])
def test_routed_report_without_latency_or_kind_fails(old, new):
    text = reports("routed")["slow"]
    assert text.count(old) == 1
    with pytest.raises(FlowError):
        run_flow.parse_timing(text.replace(old, new), "slow")


def test_recorded_log_warnings_pass():
    run_flow.check_logs({"flow_warnings.log": (CASES / "flow_warnings.log").read_text()})


@pytest.mark.parametrize("line", [
    "[WARNING RSZ-0062] Unable to repair all setup violations.",
    "Warning: Resizing cell $auto$ with no liberty model.",
    "[WARNING STA-1551] constraint.sdc line 3, 'web' is not a valid endpoint.",
    "[ERROR GRT-0118] Routing congestion too high.",
])
def test_unlisted_log_warning_or_error_fails(line):
    text = (CASES / "flow_warnings.log").read_text() + line + "\n"
    with pytest.raises(FlowError):
        run_flow.check_logs({"flow_warnings.log": text})


def test_no_logs_fails():
    with pytest.raises(FlowError):
        run_flow.check_logs({})


def test_every_listed_warning_has_a_reason():
    for pattern, reason in run_flow.LISTED_WARNINGS:
        assert pattern and len(reason.split()) >= 4


def test_recorded_csb_gate():
    run_flow.check_csb_gate((CASES / "routed_csb.v").read_text())


@pytest.mark.parametrize("old, new", [
    ("sg13g2_nand2b_2 \\port.csb_gate", "sg13g2_nand2_2 \\port.csb_gate"),
    ("sg13g2_nand2b_2 \\port.csb_gate", "sg13g2_nand2b_2 \\port.csb_nand"),
    ("sg13g2_nand2b_2 \\port.csb_gate", "sg13g2_nand2b_2 csb_gate"),
    ("sg13g2_buf_1 output85", "sg13g2_inv_1 output85"),
    ("sg13g2_buf_8 clkbuf_1_0__f_clk", "sg13g2_inv_1 clkbuf_1_0__f_clk"),
    ("sg13g2_dfrbpq_1 \\port.launched$_DFF_PN0_  (.RESET_B(\\bist.reset_sync[1] ),\n    .D(_131_),\n"
     "    .Q(\\port.launched )",
     "sg13g2_mux2_1 \\port.launched$_DFF_PN0_  (.S(\\bist.reset_sync[1] ),\n    .A0(_131_),\n"
     "    .X(\\port.launched )"),
])
def test_csb_not_from_one_gate_fails(old, new):
    text = (CASES / "routed_csb.v").read_text()
    assert old in text
    with pytest.raises(FlowError):
        run_flow.check_csb_gate(text.replace(old, new))


def test_sdf_for_icarus():
    text = run_flow.icarus_sdf((CASES / "routed_excerpt.sdf").read_text())
    assert "::" not in text and "COND" not in text
    assert "(IOPATH A_N Y (0.1162) (0.1391))" in text
    assert "(IOPATH S X (0.2121) (0.2637))" in text
    assert "(REMOVAL (posedge RESET_B) (posedge CLK) (-0.2639))" in text
    assert text.count("(CELL\n") == 4


def test_flattened_names_for_icarus():
    sdf = ("  (INSTANCE port\\.launched\\$_DFF_PN0_)\n"
           "    (INTERCONNECT port\\.launched\\$_DFF_PN0_/Q port\\.csb_gate/B (0.0003::0.0003) (0.0003::0.0003))\n")
    assert run_flow.icarus_sdf(sdf) == ("  (INSTANCE port_launched\\$_DFF_PN0_)\n"
                                        "    (INTERCONNECT port_launched\\$_DFF_PN0_/Q port_csb_gate/B (0.0003) (0.0003))\n")
    netlist = " sg13g2_nand2b_2 \\port.csb_gate  (.Y(net70),\n    .A_N(clknet_0_clk),\n    .B(\\port.launched ));\n"
    assert run_flow.icarus_netlist(netlist) == (
        " sg13g2_nand2b_2 \\port_csb_gate  (.Y(net70),\n    .A_N(clknet_0_clk),\n    .B(\\port_launched ));\n")


def test_runts_figure():
    text = "gate reset bench: 121 resets, 200 CSB falls for 200 expected, 0 shorter than 0.5 ns\ncsb_runts = 0\n"
    assert run_flow.parse_runts(text) == 0
    assert run_flow.parse_runts(text.replace("csb_runts = 0", "csb_runts = 98")) == 98


@pytest.mark.parametrize("text", ["", "csb_runts = 0\ncsb_runts = 0\n", "csb_runts = x\n"])
def test_garbled_runts_fail(text):
    with pytest.raises(FlowError):
        run_flow.parse_runts(text)


def test_route_violations_and_antennas_add():
    log = (CASES / "route_two.log").read_text()
    assert run_flow.parse_route((CASES / "route_drc_two.rpt").read_text(), log) == 3


def test_clean_route():
    log = (CASES / "route_clean.log").read_text()
    assert run_flow.parse_route((CASES / "route_drc_clean.rpt").read_text(), log) == 0


# Missing or garbled reports

def test_missing_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack({"slow": reports("first")["slow"]})


def test_report_of_other_corner_fails():
    both = reports("first")
    with pytest.raises(FlowError):
        run_flow.worst_slack({"slow": both["slow"], "fast": both["slow"]})


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.1234\n", ""),
    ("worst slack min 0.5432\n", ""),
    ("worst slack max -0.1234", "worst slack max -0.12.34"),
    ("worst slack min 0.5432", "worst slack min INF"),
    ("worst slack max -0.1234\n", "worst slack max -0.1234\nworst slack max 0.9000\n"),
    ("Path Type: min", "Path Type: mid"),
    ("  csb\n", "  csb\n  d[3]\n"),
    ("Warning: There is 1 unconstrained endpoint.\n  csb\n",
     "Warning: There is 1 input port missing set_input_delay.\n  q[2]\n"),
    ("flow timing corner slow\n", "Error: read_spef failed\nflow timing corner slow\n"),
])
def test_garbled_timing_fails(old, new):
    text = reports("first")["slow"]
    assert old in text
    with pytest.raises(FlowError):
        run_flow.parse_timing(text.replace(old, new, 1), "slow")


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        run_flow.parse_timing("", "slow")


def test_drc_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError):
        run_flow.parse_route((CASES / "route_drc_two.rpt").read_text(), (CASES / "route_clean.log").read_text())


def test_garbled_drc_report_fails():
    text = (CASES / "route_drc_two.rpt").read_text().replace("violation type: Short", "violation: Short")
    with pytest.raises(FlowError):
        run_flow.parse_route(text, (CASES / "route_two.log").read_text())


@pytest.mark.parametrize("old, new", [
    ("[INFO GRT-0012] Found 1 antenna violations.\n", ""),
    ("[INFO DRT-0199]", "[INFO DRT-0198]"),
])
def test_route_log_without_count_fails(old, new):
    log = (CASES / "route_two.log").read_text()
    assert old in log
    with pytest.raises(FlowError):
        run_flow.parse_route((CASES / "route_drc_two.rpt").read_text(), log.replace(old, new))


def test_missing_rtl_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(tmp_path / "work"),
                             "--rtl", str(tmp_path / "absent.sv")], capture_output=True, text=True,
                            env=dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    assert result.returncode != 0
    assert " = " not in result.stdout
