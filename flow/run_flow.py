#!/usr/bin/env python3
"""Stock ORFS flow of the host port and its self-test: slack, route figures and a gate-level reset run."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
RESULTS = "results/ihp-sg13g2/unaset_host/base"
REPORTS = "reports/ihp-sg13g2/unaset_host/base"
LOGS = "logs/ihp-sg13g2/unaset_host/base"
RTL = ("rtl/unaset_port.sv", "rtl/unaset_bist.sv", "rtl/unaset_host.sv")

# Synthesis flattens the top, so the port's CSB gate is named after its instance
CSB_GATE = "port.csb_gate"

# CSB is a clock output, so it is the one endpoint without a check
CLOCK_OUTPUTS = {"csb"}

# Warnings that the flow and the timing runs may give, each with the reason it is harmless.
# Any other line with a warning fails the run.
LISTED_WARNINGS = [
    (r"\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\. Skipping for layer \w+",
     "via enclosure rules of the kit's technology LEF that the detailed router can't read; it checks the rest"),
    (r"\[WARNING GUI-0010\] File path does not end with a valid extension, new path is: \S+\.webp\.png",
     "pictures of the report stage, written as PNG"),
    (r"\[WARNING GUI-0066\] Heat map \"(IR Drop|Routing Congestion)\" has not been populated with data\.",
     "pictures of maps that the flow does not compute"),
    (r"\[WARNING GUI-0076\] QStandardPaths: XDG_RUNTIME_DIR not set, defaulting to '\S+'",
     "the report stage's GUI without a display"),
    (r"\[WARNING IFP-0028\] Core area lower left \([\d.]+, [\d.]+\) snapped to \([\d.]+, [\d.]+\)\.",
     "the core's corner moved onto the placement grid"),
    (r"\[WARNING EST-0027\] no estimated parasitics\. Using wire load models\.",
     "the floorplan's timing, before anything is placed"),
    (r"\[WARNING FLW-0010\] more than one clock found\. Skipping sdc update\.",
     "the flow's SDC update after global route, which handles one clock; flow/timing.tcl reads flow/constraint.sdc"),
    (r"\[WARNING CTS-0105\] Net \"\w+\" already has clock buffer output\d+\. Skipping\.\.\.",
     "the output buffer of the csb port, which clock tree synthesis leaves in place"),
    (r"\[WARNING STA-1551\] \S+ line \d+, 'port\.csb_gate/B' is not a valid endpoint\.",
     "the multicycles of the CSB gate's data checks, which OpenSTA applies to those checks (flow/constraint.sdc)"),
    (r"Warning: There is 1 output port missing set_output_delay\.",
     "csb, the clock output, in the floorplan's check, which gives no names; the timing runs name it"),
    (r"Warning: There is 1 unconstrained endpoint\.",
     "csb, the clock output, in the floorplan's check, which gives no names; the timing runs name it"),
]

# Path groups that each corner's report must hold, in setup and in hold
PATH_GROUPS = ("clk", "csb", "asynchronous")

# Kinds of path that flow/timing.tcl reports by name, each with a setup and a hold path
PATH_KINDS = ("csb_gate", "soc_inputs", "reset", "macro_output", "macro_inputs", "soc_outputs")


class FlowError(Exception):
    pass


# Report parsing

def check_warnings(text, where):
    """Fails on any warning line of text that LISTED_WARNINGS does not hold."""
    for line in text.splitlines():
        if "warning" not in line.lower():
            continue
        if not any(re.fullmatch(pattern, line.strip()) for pattern, _ in LISTED_WARNINGS):
            raise FlowError(f"{where}: unlisted warning: {line.strip()}")


def check_logs(logs):
    """Warnings and errors in the flow's logs, from {log name: text}."""
    if not logs:
        raise FlowError("the flow left no logs")
    for name, text in sorted(logs.items()):
        check_warnings(text, name)
        error = re.search(r"^(Error|ERROR|\[ERROR).*$", text, re.M)
        if error:
            raise FlowError(f"{name}: {error.group(0)}")


def parse_timing(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing report."""
    if f"flow timing corner {corner}\n" not in text:
        raise FlowError(f"timing report is not for corner {corner}")

    # check_setup names what it finds, so only the clock outputs may be unconstrained
    warnings = re.findall(r"^Warning: There (?:is|are) (\d+) (.+?)\.\n((?:  \S.*\n)*)", text, re.M)
    for count, what, names in warnings:
        names = set(names.split())
        if what.startswith("unconstrained endpoint") and names <= CLOCK_OUTPUTS and len(names) == int(count):
            continue
        raise FlowError(f"corner {corner}: {count} {what} ({' '.join(sorted(names)) or 'unnamed'})")
    check_warnings(re.sub(r"^Warning: There (?:is|are) \d+ .+?\.\n(?:  \S.*\n)*", "", text, flags=re.M),
                   f"corner {corner}")
    if re.search(r"^(Error|ERROR|\[ERROR)", text, re.M):
        raise FlowError(f"corner {corner}: the timing run reported an error")

    # The worst path of every group, in setup and in hold
    groups = set(re.findall(r"^Path Group: (\S+)\nPath Type: (max|min)$", text, re.M))
    for group in PATH_GROUPS:
        for kind in ("max", "min"):
            if (group, kind) not in groups:
                raise FlowError(f"corner {corner}: no {kind} path in group {group}")

    # Every kind of path, in setup and in hold
    sections = dict(re.findall(r"^flow paths (\w+)\n(.*?)(?=^flow |^worst slack |\Z)", text, re.M | re.S))
    for kind in PATH_KINDS:
        section = sections.get(kind, "")
        for check in ("min_delay/hold", "max_delay/setup"):
            if not re.search(rf"^{check} group \S+\n\n(?:.*\n){{3}}\S.*\s-?\d+\.\d+ \((?:MET|VIOLATED)\)$", section, re.M):
                raise FlowError(f"corner {corner}: no {check.split('/')[1]} path of kind {kind}")

    # CSB's latency at its fall, propagated through the routed clock tree
    latency = re.search(r"^flow csb latency\n.*?^\s+\S+\s+\S+\s+clock csb \(fall edge\)\n"
                        r"\s+(\S+)\s+\S+\s+clock network delay \((\w+)\)$", text, re.M | re.S)
    if not latency:
        raise FlowError(f"corner {corner}: no CSB latency in the report")
    if latency.group(2) != "propagated":
        raise FlowError(f"corner {corner}: CSB latency is {latency.group(2)}, not propagated")
    if not float(latency.group(1)) > 0:
        raise FlowError(f"corner {corner}: CSB latency is {latency.group(1)} ns")

    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"corner {corner}: expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"corner {corner}: worst slack {kind} is '{found[0]}'") from None
        if not math.isfinite(value):
            raise FlowError(f"corner {corner}: no {kind} path was timed")
        if not re.search(rf"^Path Type: {kind}$", text, re.M):
            raise FlowError(f"corner {corner}: no {kind} path in the report")
        slack[kind] = value
    return slack["max"], slack["min"]


def worst_slack(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report for {', '.join(missing)}")
    slacks = [parse_timing(reports[corner], corner) for corner in CORNERS]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def parse_route(drc_report, route_log):
    """Detailed-route violations left in the routed layout, antenna violations included."""
    count = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not (line.startswith("\tsrcs: ") or line.startswith("\tbbox = ") or line.strip() == ""):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")

    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not logged:
        raise FlowError("the route log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations and the route log {logged[-1]}")

    antennas = re.findall(r"\[INFO GRT-0012\] Found (\d+) antenna violations\.", route_log)
    if not antennas:
        raise FlowError("the route log gives no antenna check")
    return count + int(antennas[-1])


# CSB gate in the routed netlist

def instances(netlist):
    """{instance: (cell, {pin: net})} of a flat Verilog netlist of kit cells."""
    found = {}
    for cell, name, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", netlist, re.M | re.S):
        found[name.lstrip("\\")] = (cell, dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins)))
    return found


def check_csb_gate(netlist):
    """CSB must come from one kit NAND of the inverted clock and a flip-flop, through buffers only.

    Synthesis or the repair steps could otherwise split the gate or put logic after it, and
    CSB could then glitch where the gate alone cannot.
    """
    cells = instances(netlist)
    drivers = {net.strip(): (name, cell, pin) for name, (cell, pins) in cells.items()
               for pin, net in pins.items() if pin in ("X", "Y", "Q")}

    def source(net, what):
        # The first cell that is not a buffer, back from net, and its output pin
        for _ in range(8):
            if net not in drivers:
                return None, None, net
            name, cell, pin = drivers[net]
            if not re.fullmatch(r"sg13g2_buf_\d+", cell):
                return name, cell, pin
            net = cells[name][1]["A"].strip()
        raise FlowError(f"routed netlist: {what} runs through more than 8 buffers")

    gate, cell, _ = source("csb", "csb")
    if gate != CSB_GATE or not re.fullmatch(r"sg13g2_nand2b_\d+", cell or ""):
        raise FlowError(f"routed netlist: csb comes from {gate or 'no cell'} ({cell}), not the NAND {CSB_GATE}")
    pins = cells[CSB_GATE][1]
    flop, flop_cell, flop_pin = source(pins.get("B", "").strip(), "the CSB gate's B")
    if not (re.fullmatch(r"sg13g2_df\w+", flop_cell or "") and flop_pin == "Q"):
        raise FlowError(f"routed netlist: the CSB gate's B comes from {flop or 'no cell'} ({flop_cell}), not a flip-flop")
    clock, _, port = source(pins.get("A_N", "").strip(), "the CSB gate's A_N")
    if clock is not None or port != "clk":
        raise FlowError(f"routed netlist: the CSB gate's A_N comes from {clock or port}, not clk through buffers")


# Gate-level reset bench

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def icarus_sdf(text):
    """OpenSTA's SDF in a form that Icarus reads: the corner's late delays alone, no conditional paths.

    OpenSTA writes each delay as (early::late) with no typical value, which Icarus takes as
    undefined, and it can't parse the conditions of the mux select paths, whose unconditional
    path stays. Icarus finds no instance whose escaped name holds a dot, as every name from the
    flattened port and self-test does, so those dots become underscores here and in icarus_netlist.
    """
    text = re.sub(r"([-0-9.]+)::([-0-9.]+)", r"\2", text)
    text = text.replace("\\.", "_")
    return re.sub(r"\n\s*\(COND [^\n]*\n\s*\(IOPATH [^\n]*\)\)", "", text)


def icarus_netlist(text):
    """The routed netlist with the dots of its escaped names made underscores, as in icarus_sdf."""
    return re.sub(r"\\\S+", lambda name: name.group(0).replace(".", "_"), text)


def parse_runts(text):
    """CSB low pulses shorter than 0.5 ns that the gate-level reset bench counted."""
    found = re.findall(r"^csb_runts = (\d+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the gate-level reset bench printed {len(found)} csb_runts lines")
    return int(found[0])


def gate_reset(work, env):
    """Runts of CSB in the routed netlist with each corner's SDF, summed over the corners."""
    if not env.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    cells = Path(env["PDK_ROOT"]) / KIT_VERILOG
    image = work / "gate_reset_tb.vvp"
    netlist = work / "final_icarus.v"
    netlist.write_text(icarus_netlist(read(work / RESULTS / "6_final.v")))
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", "gate_reset_tb", "-o", str(image),
         str(netlist), str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v"),
         str(ROOT / "tb" / "gate_reset_tb.sv")], work / "gate_reset_build.log", work, env)
    runts = 0
    for corner in CORNERS:
        sdf = work / f"{corner}_icarus.sdf"
        sdf.write_text(icarus_sdf(read(work / f"{corner}.sdf")))
        log = work / f"gate_reset_{corner}.log"
        run(["vvp", "-n", str(image), f"+sdf={sdf}"], log, work, env)
        runts += parse_runts(read(log))
    return runts


# Flow and timing runs

def run(command, log, cwd, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def flow(work, rtl):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for path in rtl:
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # The flow's make reuses whatever it finds, so every run starts empty
    if work == ROOT or work in ROOT.parents or (work / ".git").exists():
        raise FlowError(f"{work} can't be a run folder, because it is emptied first")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # OpenMP threads spin while they wait, which made global placement of this
    # small block cost a hundred times its work on a shared machine
    env = dict(os.environ, OMP_WAIT_POLICY="passive", TMPDIR="/tmp")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"VERILOG_FILES={' '.join(str(path) for path in rtl)}", f"NUM_CORES={len(os.sched_getaffinity(0))}"]
    run(make, work / "flow.log", work, env)

    run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], work / "libraries.log", work, env)
    libraries = dict(re.findall(r"^(\w+)_LIB_FILES: (.*)$", read(work / "libraries.log"), re.M))

    reports = {}
    for corner in CORNERS:
        if not libraries.get(corner.upper(), "").strip():
            raise FlowError(f"the flow names no Liberty for corner {corner}")
        corner_env = dict(env, FLOW_CORNER=corner, FLOW_LIBERTY=libraries[corner.upper()],
                          FLOW_ODB=str(work / RESULTS / "6_final.odb"),
                          FLOW_SPEF=str(work / RESULTS / "6_final.spef"),
                          FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_SDF=str(work / f"{corner}.sdf"))
        for name in ("FLOW_ODB", "FLOW_SPEF"):
            if not Path(corner_env[name]).is_file():
                raise FlowError(f"missing {corner_env[name]}")
        report = work / f"timing_{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], report, work, corner_env)
        reports[corner] = read(report)

    check_logs({log.name: log.read_text() for log in sorted((work / LOGS).glob("*.log"))})
    setup, hold = worst_slack(reports)
    violations = parse_route(read(work / REPORTS / "5_route_drc.rpt"), read(work / LOGS / "5_2_route.log"))
    check_csb_gate(read(work / RESULTS / "6_final.v"))
    runts = gate_reset(work, env)
    return setup, hold, violations, runts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    parser.add_argument("--work", type=Path, default=default_work, help="run folder (emptied first)")
    parser.add_argument("--rtl", type=Path, nargs="+", default=[ROOT / path for path in RTL])
    args = parser.parse_args()

    start = time.monotonic()
    try:
        setup, hold, violations, runts = flow(args.work.resolve(), [path.resolve() for path in args.rtl])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"csb_runts = {runts}")
    print(f"flow run took {usage.ru_utime + usage.ru_stime:.0f} CPU-s and {time.monotonic() - start:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
