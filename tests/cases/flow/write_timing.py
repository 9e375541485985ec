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


for name, (setup, hold) in SLACKS.items():
    corner = name.split("_")[1]
    text = (f"# written by tests/cases/flow/write_timing.py\n"
            f"Warning: There is 1 unconstrained endpoint.\n  csb\nflow timing corner {corner}\n"
            + setup_path(setup) + hold_path(hold)
            + f"worst slack max {setup:.4f}\nworst slack min {hold:.4f}\n")
    (Path(__file__).parent / f"timing_{name}.rpt").write_text(text)
