#!/usr/bin/env python3
"""Writes the timing_*.rpt excerpts for tests/test_flow.py, in OpenROAD's report format."""
from pathlib import Path

SLACKS = {  # corner report: (setup, hold)
    "first_slow": (-0.1234, 0.5432),
    "first_fast": (0.6876, 0.1111),
    "second_slow": (0.4456, -0.0321),
    "second_fast": (0.2654, 0.4321),
}

RULE = "-" * 61


def state(slack):
    return "MET" if slack >= 0 else "VIOLATED"


def setup_path(slack):
    # Q captured on the rising edge after the CSB fall, the slack set by the CSB latency
    arrival = 12.7 - slack
    start = 6.25 + arrival - 11.25 - 0.3252
    return f"""Startpoint: q[5] (input port clocked by csb)
Endpoint: rdata[5]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
{RULE}
   6.2500    6.2500   clock csb (fall edge)
   {start - 6.25:.4f}    {start:.4f}   clock network delay (propagated)
   5.0000   {start + 5:.4f} v input external delay
   0.0150   {start + 5.015:.4f} v q[5] (in)
   0.1100   {start + 5.125:.4f} v input6/X (sg13g2_buf_8)
   0.2000   {start + 5.325:.4f} v _82_/X (sg13g2_mux2_2)
   0.0002   {arrival:.4f} v rdata[5]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)
            {arrival:.4f}   data arrival time

  12.5000   12.5000   clock clk (rise edge)
   0.0000   12.5000   clock source latency
   0.3800   12.8800 ^ rdata[5]$_DFFE_PN0P_/CLK (sg13g2_dfrbpq_1)
  -0.1800   12.7000   library setup time
            12.7000   data required time
{RULE}
            12.7000   data required time
           -{arrival:.4f}   data arrival time
{RULE}
{slack:>15.4f}   slack ({state(slack)})

"""


def hold_path(slack):
    # SoC input to a register, the slack set by the clock latency
    required = 0.715 - slack
    return f"""Startpoint: we (input port clocked by clk)
Endpoint: rvalid$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
{RULE}
   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock network delay (propagated)
   0.5000    0.5000 v input external delay
   0.0150    0.5150 v we (in)
   0.1200    0.6350 v input20/X (sg13g2_buf_1)
   0.0800    0.7150 ^ _61_/Y (sg13g2_nor2b_1)
   0.0000    0.7150 ^ rvalid$_DFF_PN0_/D (sg13g2_dfrbpq_1)
             0.7150   data arrival time

   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock source latency
   {required - 0.03:.4f}    {required - 0.03:.4f} ^ rvalid$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
   0.0300    {required:.4f}   library hold time
             {required:.4f}   data required time
{RULE}
             {required:.4f}   data required time
            -0.7150   data arrival time
{RULE}
{slack:>15.4f}   slack ({state(slack)})

"""


def other_groups():
    # The worst paths of the csb and asynchronous groups, far from the worst slack
    return f"""Startpoint: web$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: web (output port clocked by csb)
Path Group: csb
Path Type: max

    Delay      Time   Description
{RULE}
   0.0000    0.0000   clock clk (rise edge)
   0.5722    0.5722   clock network delay (propagated)
   0.3233    0.8955 ^ web$_DFFE_PN1P_/Q (sg13g2_dfrbpq_1)
   0.2301    1.1256 v web (out)
             1.1256   data arrival time

   6.2500    6.2500   clock csb (fall edge)
   0.4903    6.7403   clock network delay (propagated)
  -0.3000    6.4403   output external delay
             6.4403   data required time
{RULE}
             5.3147   slack (MET)

Startpoint: rst_n (input port clocked by clk)
Endpoint: reset_sync[1]$_DFF_PN0_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max

{RULE}
            10.1456   slack (MET)

Startpoint: d[10]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: d[10] (output port clocked by csb)
Path Group: csb
Path Type: min

{RULE}
             6.0374   slack (MET)

Startpoint: rst_n (input port clocked by clk)
Endpoint: reset_sync[0]$_DFF_PN0_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min

{RULE}
             0.2492   slack (MET)

"""


def kinds():
    # One setup and one hold endpoint of each kind that flow/timing.tcl reports
    text = ""
    for kind, group, hold_end, setup_end in [
        ("csb_gate", "clk", "csb_gate/B (sg13g2_nand2b_2)", "csb_gate/B (sg13g2_nand2b_2)"),
        ("soc_inputs", "clk", "d[15]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)", "d[12]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)"),
        ("reset", "asynchronous", "reset_sync[0]$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)",
         "reset_sync[1]$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)"),
        ("macro_output", "clk", "rdata[11]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)", "rdata[6]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)"),
        ("macro_inputs", "csb", "d[10] (output)", "web (output)"),
        ("soc_outputs", "clk", "rvalid (output)", "rdata[3] (output)"),
    ]:
        text += f"flow paths {kind}\n"
        for check, end in (("min_delay/hold", hold_end), ("max_delay/setup", setup_end)):
            text += (f"{check} group {group}\n\n"
                     "                                      Required    Actual\n"
                     "Endpoint                                 Delay     Delay     Slack\n"
                     f"{'-' * 66}\n{end:<38} 12.8057   13.3061    0.5004 (MET)\n\n")
    return text


def latency(value):
    return f"""flow csb latency
Startpoint: web$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: web (output port clocked by csb)
Path Group: csb
Path Type: max

    Delay      Time   Description
{RULE}
   0.0000    0.0000   clock clk (rise edge)
   0.5722    0.5722   clock network delay (propagated)
   0.5534    1.1256 v web (out)
             1.1256   data arrival time

   6.2500    6.2500   clock csb (fall edge)
   {value:.4f}    {6.25 + value:.4f}   clock network delay (propagated)
  -0.3000    {5.95 + value:.4f}   output external delay
             {5.95 + value:.4f}   data required time
{RULE}
             {5.95 + value - 1.1256:.4f}   slack (MET)

"""


def report(corner, setup, hold, csb_latency=0.4903):
    return (f"# written by tests/cases/flow/write_timing.py\n"
            f"Warning: There is 1 unconstrained endpoint.\n  csb\nflow timing corner {corner}\n"
            + setup_path(setup) + other_groups() + hold_path(hold) + kinds() + latency(csb_latency)
            + f"worst slack max {setup:.4f}\nworst slack min {hold:.4f}\n")


HERE = Path(__file__).parent
for name, (setup, hold) in SLACKS.items():
    corner = name.split("_")[1]
    (HERE / f"timing_{name}.rpt").write_text(report(corner, setup, hold))

# Reports that must fail, each from the first slow one with one fault
clean = report("slow", *SLACKS["first_slow"])
faults = {
    "unlisted_warning": clean.replace("flow timing corner slow\n", "flow timing corner slow\n"
                                      "[WARNING STA-0366] latch inferred for csb_gate\n"),
    "missing_group": clean.replace("Path Group: asynchronous\nPath Type: min", "Path Group: clk\nPath Type: min"),
    "zero_latency": report("slow", *SLACKS["first_slow"], csb_latency=0.0),
}
for name, text in faults.items():
    assert text != clean
    (HERE / f"timing_{name}_slow.rpt").write_text(text)
