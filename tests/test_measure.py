# Tests of benches/measure.py on synthetic waveforms with known answers
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VDD = 1.2
PERIOD = 5e-9
STEP = 10e-12
NS = 1e-9


def write_waves(path, columns):
    # Laid out as ngspice wrdata does it, with padded fields and a trailing blank on each line
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


def failed(capsys, *argv):
    code, figures = run(capsys, *argv)
    return code != 0 and not figures


def pwl(time, points):
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


# Macro records
def macro_record(cycles, tail=1.5 * NS):
    """Cycles are (write, address, data, q, delay); q holds 16 target volts or None to hold Q.

    Cycle k starts at k * PERIOD, CSB falls from 1.0 to 1.1 ns into it (crossing at 1.05 ns)
    and Q ramps linearly over 0.2 ns from fall + delay.
    """
    end = len(cycles) * PERIOD + tail
    time = np.arange(int(round(end / STEP)) + 1) * STEP
    columns = {"time": time}

    csb = [(0.0, VDD)]
    for index in range(len(cycles)):
        start = index * PERIOD
        csb += [(start + 1.0 * NS, VDD), (start + 1.1 * NS, 0.0),
                (start + 3.0 * NS, 0.0), (start + 3.1 * NS, VDD)]
    columns["v(csb)"] = pwl(time, csb + [(end, VDD)])

    def stepped(values):
        points = [(0.0, values[0])]
        for index, value in enumerate(values):
            start = index * PERIOD
            points += [(start, points[-1][1]), (start + 0.05 * NS, value)]
        return pwl(time, points + [(end, values[-1])])

    columns["v(web)"] = stepped([0.0 if write else VDD for write, *_ in cycles])
    for bit in range(4):
        columns[f"v(a{bit})"] = stepped([VDD * (address >> bit & 1) for _, address, *_ in cycles])
    for bit in range(16):
        columns[f"v(d{bit})"] = stepped([VDD * (data >> bit & 1) for _, _, data, *_ in cycles])

    for bit in range(16):
        points = [(0.0, 0.0)]
        for index, (_, _, _, q, delay) in enumerate(cycles):
            if q is None:
                continue
            begin = index * PERIOD + 1.05 * NS + delay
            points += [(begin, points[-1][1]), (begin + 0.2 * NS, q[bit])]
        columns[f"v(q{bit})"] = pwl(time, points + [(end, points[-1][1])])

    # One word-line pulse a cycle on the addressed word, 0.3 to 0.8 ns after CSB falls
    for line in range(16):
        points = [(0.0, 0.0)]
        for index, (_, address, *_) in enumerate(cycles):
            if address == line:
                rise = index * PERIOD + 1.05 * NS + 0.3 * NS
                points += [(rise, 0.0), (rise + 0.05 * NS, VDD), (rise + 0.5 * NS, VDD), (rise + 0.55 * NS, 0.0)]
        columns[f"v(xdut.wl{line})"] = pwl(time, points + [(end, 0.0)])

    # SET rises 0.6 ns after CSB falls, over 0.1 ns, and WLF is low while a word line is high
    set_points, wlf_points = [(0.0, 0.0)], [(0.0, VDD)]
    for index in range(len(cycles)):
        fall = index * PERIOD + 1.05 * NS
        set_points += [(fall + 0.6 * NS, 0.0), (fall + 0.7 * NS, VDD), (fall + 1.2 * NS, VDD), (fall + 1.3 * NS, 0.0)]
        wlf_points += [(fall + 0.3 * NS, VDD), (fall + 0.35 * NS, 0.0), (fall + 0.8 * NS, 0.0), (fall + 0.85 * NS, VDD)]
    columns["v(xdut.set)"] = pwl(time, set_points + [(end, 0.0)])
    columns["v(xdut.wlf)"] = pwl(time, wlf_points + [(end, VDD)])

    # CYC high from 0.2 to 1.5 ns after CSB falls
    cyc_points = [(0.0, 0.0)]
    for index in range(len(cycles)):
        fall = index * PERIOD + 1.05 * NS
        cyc_points += [(fall + 0.2 * NS, 0.0), (fall + 0.25 * NS, VDD), (fall + 1.5 * NS, VDD), (fall + 1.55 * NS, 0.0)]
    columns["v(xdut.cyc)"] = pwl(time, cyc_points + [(end, 0.0)])
    return columns


def word(value):
    return [VDD * (value >> bit & 1) for bit in range(16)]


def write(address, data):
    return (True, address, data, None, 0.0)


def read(address, q, delay=0.5 * NS):
    return (False, address, 0, q, delay)


# Pattern
def test_pattern_counts_one_wrong_bit(tmp_path, capsys):
    wrong = word(0x5A3C)
    wrong[9] = VDD - wrong[9]
    cycles = [write(3, 0xA5C3), write(12, 0x5A3C), read(3, word(0xA5C3)), read(12, wrong)]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    code, figures = run(capsys, "pattern", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures == {"bits_correct": 31, "reads": 2, "writes": 2}


def test_pattern_mid_rail_and_weak_bits_are_wrong(tmp_path, capsys):
    stuck = word(0xFFFF)
    stuck[4] = VDD / 2
    stuck[11] = 0.95
    cycles = [write(0, 0xFFFF), read(0, stuck), write(1, 0x0000), read(1, word(0x0000))]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    code, figures = run(capsys, "pattern", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures == {"bits_correct": 30, "reads": 2, "writes": 2}


def test_pattern_read_of_unwritten_word(tmp_path, capsys):
    # A3 high and A0 low, so a reversed address decode would find the word written at 3
    cycles = [write(3, 0x1234), read(12, word(0x1234)), read(3, word(0x1234)), read(3, word(0x1234))]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    code, figures = run(capsys, "pattern", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures == {"bits_correct": 32, "reads": 3, "writes": 1}


def test_pattern_strobes_before_the_next_fall(tmp_path, capsys):
    # Q of the first read only turns right after the next CSB fall
    cycles = [write(5, 0x00FF), read(5, word(0x00FF), delay=PERIOD + 0.5 * NS), read(5, None)]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    code, figures = run(capsys, "pattern", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures == {"bits_correct": 8 + 16, "reads": 2, "writes": 1}


def test_pattern_fails_without_reads(tmp_path, capsys):
    cycles = [write(1, 0x0001), write(2, 0x0002)]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    assert failed(capsys, "pattern", "--file", path, "--vdd", VDD)


def test_pattern_fails_on_short_last_cycle(tmp_path, capsys):
    cycles = [write(1, 0x0001), read(1, word(0x0001))]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles, tail=0.5 * NS))
    assert failed(capsys, "pattern", "--file", path, "--vdd", VDD)


def test_pattern_fails_without_csb_fall(tmp_path, capsys):
    columns = macro_record([write(1, 0x0001), read(1, word(0x0001))])
    columns["v(csb)"] = np.full_like(columns["time"], VDD)
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "pattern", "--file", path, "--vdd", VDD)


# Access
def access_cycles(first_delay, second_delay):
    return [write(5, 0xFFFF), write(6, 0x0000), write(7, 0x00FF),
            read(5, word(0xFFFF), first_delay),
            read(6, word(0x0000), second_delay),
            read(7, word(0x00FF), 2.0 * NS),
            read(7, word(0x00FF), 0.1 * NS)]


@pytest.mark.parametrize("delays", [(0.5 * NS, 1.0 * NS), (1.0 * NS, 0.5 * NS)])
def test_access_takes_the_slowest_full_read(tmp_path, capsys, delays):
    # The half-changing read of word 7 is the slowest and must be left out
    path = write_waves(tmp_path / "waves.txt", macro_record(access_cycles(*delays)))
    code, figures = run(capsys, "access", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(1.0 + 0.9 * 0.2, abs=1e-4)
    assert figures["access_reads"] == 2
    assert figures["bits_correct"] == 64


def test_access_counts_q_changes_in_writes(tmp_path, capsys):
    # The second write drives eight Q bits high, as a latch that took the write data would
    cycles = access_cycles(0.5 * NS, 0.5 * NS)
    cycles[1] = (True, 6, 0x0000, word(0x0F0F), 0.5 * NS)
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    code, figures = run(capsys, "access", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["write_q_flips"] == 8

    path = write_waves(tmp_path / "clean.txt", macro_record(access_cycles(0.5 * NS, 0.5 * NS)))
    code, figures = run(capsys, "access", "--file", path, "--vdd", VDD)
    assert figures["write_q_flips"] == 0


def test_access_waits_for_the_last_entry_into_the_band(tmp_path, capsys):
    columns = macro_record(access_cycles(0.5 * NS, 0.5 * NS))
    fall = 3 * PERIOD + 1.05 * NS
    time = columns["time"]
    dip = (time >= fall + 1.5 * NS - STEP / 2) & (time <= fall + 1.7 * NS + STEP / 2)
    columns["v(q3)"][dip] = 0.8 * VDD
    path = write_waves(tmp_path / "waves.txt", columns)
    code, figures = run(capsys, "access", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(1.7 + 0.005, abs=1e-4)


@pytest.mark.parametrize("figure, extra, missing", [
    # A second pulse on another word in cycle 4, and a missing pulse in cycle 5
    ("pulse_errors", ("v(xdut.wl9)", 4), "v(xdut.wl7)"),
    # A second CYC pulse in cycle 2, as a CSB held low would start, and none in cycle 5
    ("cycle_errors", ("v(xdut.cyc)", 2), "v(xdut.cyc)"),
])
def test_access_counts_pulses_per_cycle(tmp_path, capsys, figure, extra, missing):
    columns = macro_record(access_cycles(0.5 * NS, 0.5 * NS))
    path = write_waves(tmp_path / "clean.txt", columns)
    assert run(capsys, "access", "--file", path, "--vdd", VDD)[1][figure] == 0

    time = columns["time"]
    signal, cycle = extra
    columns[signal][(time >= cycle * PERIOD + 3.0 * NS) & (time <= cycle * PERIOD + 3.3 * NS)] = VDD
    columns[missing][(time >= 5 * PERIOD) & (time < 6 * PERIOD)] = 0.0
    path = write_waves(tmp_path / "waves.txt", columns)
    assert run(capsys, "access", "--file", path, "--vdd", VDD)[1][figure] == 2


def test_access_counts_a_cycle_before_the_first_fall(tmp_path, capsys):
    columns = macro_record(access_cycles(0.5 * NS, 0.5 * NS))
    time = columns["time"]
    columns["v(xdut.cyc)"][(time >= 0.3 * NS) & (time <= 0.6 * NS)] = VDD
    path = write_waves(tmp_path / "waves.txt", columns)
    assert run(capsys, "access", "--file", path, "--vdd", VDD)[1]["cycle_errors"] == 1


def test_access_fails_without_cyc(tmp_path, capsys):
    columns = macro_record(access_cycles(0.5 * NS, 0.5 * NS))
    del columns["v(xdut.cyc)"]
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "access", "--file", path, "--vdd", VDD)


def test_access_wlf_bump_at_the_set_edge(tmp_path, capsys):
    columns = macro_record(access_cycles(0.5 * NS, 0.5 * NS))
    path = write_waves(tmp_path / "clean.txt", columns)
    assert run(capsys, "access", "--file", path, "--vdd", VDD)[1]["wlf_bump_mv"] == pytest.approx(0.0, abs=1e-6)

    # In the read of cycle 4 WLF falls to 0.1 V as SET starts to rise and takes a 30 mV bump, and 200 mV well after it
    time = columns["time"]
    fall = 4 * PERIOD + 1.05 * NS
    edge = (time >= fall + 0.55 * NS) & (time <= fall + 0.8 * NS)
    columns["v(xdut.wlf)"][edge] = np.maximum(0.1, 0.5 - 0.4 * (time[edge] - (fall + 0.55 * NS)) / (0.05 * NS))
    bump = (time >= fall + 0.65 * NS - STEP / 2) & (time <= fall + 0.65 * NS + STEP / 2)
    columns["v(xdut.wlf)"][bump] += 0.030
    late = (time >= fall + 1.0 * NS) & (time <= fall + 1.1 * NS)
    columns["v(xdut.wlf)"][late] = 0.2
    path = write_waves(tmp_path / "bump.txt", columns)
    assert run(capsys, "access", "--file", path, "--vdd", VDD)[1]["wlf_bump_mv"] == pytest.approx(30.0, abs=0.01)


def test_access_leaves_out_an_early_read(tmp_path, capsys):
    # The CSB fall of the read of word 6 moves 1.05 ns earlier, inside the period, so it waits
    # for READY and its 3 ns from CSB is no access time
    cycles = access_cycles(0.5 * NS, 0.5 * NS)
    columns = macro_record(cycles)
    time = columns["time"]
    fall = 4 * PERIOD + 1.05 * NS
    shift = (time >= 4 * PERIOD) & (time < fall + 0.1 * NS)
    columns["v(csb)"][shift] = 0.0
    for bit in range(16):
        late = (time >= 4 * PERIOD) & (time < fall + 3.0 * NS)
        columns[f"v(q{bit})"][late] = VDD
    path = write_waves(tmp_path / "waves.txt", columns)
    code, figures = run(capsys, "access", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["access_reads"] == 1
    assert figures["access_ns"] == pytest.approx(0.5 + 0.9 * 0.2, abs=1e-4)


def test_access_fails_without_a_full_read(tmp_path, capsys):
    cycles = [write(7, 0x00FF), read(7, word(0x00FF)), read(7, word(0x00FF))]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    assert failed(capsys, "access", "--file", path, "--vdd", VDD)


def test_access_fails_when_a_bit_never_settles(tmp_path, capsys):
    late = word(0xFFFF)
    late[2] = 0.8 * VDD
    cycles = [write(5, 0xFFFF), read(5, late)]
    path = write_waves(tmp_path / "waves.txt", macro_record(cycles))
    assert failed(capsys, "access", "--file", path, "--vdd", VDD)


# Split
def split_record(cell_one=True, fastset=True):
    time = np.arange(201) * STEP
    high = np.full_like(time, VDD)
    # The falling bitline bends at 0.8 ns, so its mean slope depends on where FS starts
    falling = pwl(time, [(0.0, VDD), (0.5 * NS, VDD), (0.8 * NS, VDD - 0.03), (2.0 * NS, VDD - 0.03 - 0.3 * 1.2)])
    columns = {
        "time": time,
        "v(bl)": high if cell_one else falling,
        "v(blb)": falling if cell_one else high,
        "v(set)": pwl(time, [(0.0, 0.0), (1.0 * NS, 0.0), (1.2 * NS, VDD), (2.0 * NS, VDD)]),
        "v(fs)": pwl(time, [(0.0, VDD), (0.5 * NS, VDD), (2.0 * NS, VDD - 0.6 * 1.5)]),
    }
    if fastset:
        columns["fastset"] = pwl(time, [(0.0, VDD), (0.9 * NS, VDD), (1.0 * NS, 0.0), (2.0 * NS, 0.0)])
    return columns


@pytest.mark.parametrize("cell_one, polarity", [(True, "+1"), (False, "-1")])
def test_split_at_set_crossing(tmp_path, capsys, cell_one, polarity):
    path = write_waves(tmp_path / "waves.txt", split_record(cell_one))
    code, figures = run(capsys, "split", "--file", path, "--vdd", VDD, "--polarity", polarity)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(120.0, abs=1e-6)
    assert figures["fs_trip_v"] == pytest.approx(VDD - 0.6 * 0.45, abs=1e-6)
    start = 0.5 + 0.010 / 0.6
    assert figures["fall_ratio"] == pytest.approx(0.6 * (1.1 - start) / (0.1 * (0.8 - start) + 0.3 * 0.3), rel=1e-5)


@pytest.mark.parametrize("polarity, split_mv, fall_ratio", [("+1", 90.0, 2.957746), ("-1", -90.0, 12.0)])
def test_split_sign_follows_polarity(tmp_path, capsys, polarity, split_mv, fall_ratio):
    # BL sags at a quarter of the rate of BLB, so both bitlines have a slope
    columns = split_record(True, fastset=False)
    columns["v(bl)"] = pwl(columns["time"], [(0.0, VDD), (0.5 * NS, VDD), (2.0 * NS, VDD - 0.05 * 1.5)])
    path = write_waves(tmp_path / "waves.txt", columns)
    code, figures = run(capsys, "split", "--file", path, "--vdd", VDD, "--polarity", polarity)
    assert code == 0
    assert figures == {"split_mv": pytest.approx(split_mv, abs=1e-6),
                       "fall_ratio": pytest.approx(fall_ratio, rel=1e-5)}


def test_split_fails_when_the_falling_bitline_stays(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", split_record(True))
    assert failed(capsys, "split", "--file", path, "--vdd", VDD, "--polarity", "-1")


def test_split_polarity_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_POLARITY", "-1")
    path = write_waves(tmp_path / "waves.txt", split_record(False))
    code, figures = run(capsys, "split", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(120.0, abs=1e-6)


def test_split_set_threshold(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", split_record(True))
    code, figures = run(capsys, "split", "--file", path, "--vdd", VDD, "--set-threshold", 0.3)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(105.0, abs=1e-6)


def test_split_at_tail_threshold(tmp_path, capsys):
    columns = split_record(True)
    columns["tailvt_col"] = np.full_like(columns["time"], 0.3)
    path = write_waves(tmp_path / "waves.txt", columns)
    code, figures = run(capsys, "split", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(105.0, abs=1e-6)
    assert figures["split_half_mv"] == pytest.approx(120.0, abs=1e-6)
    assert figures["tail_vt_v"] == pytest.approx(0.3)


def test_split_fails_on_a_tail_threshold_above_the_supply(tmp_path, capsys):
    columns = split_record(True)
    columns["tailvt_col"] = np.full_like(columns["time"], 2.0)
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "split", "--file", path, "--vdd", VDD)


def test_split_fails_without_set_rise(tmp_path, capsys):
    columns = split_record(True)
    columns["v(set)"] = np.zeros_like(columns["time"])
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "split", "--file", path, "--vdd", VDD)


def test_split_fails_when_fast_set_gate_never_falls(tmp_path, capsys):
    columns = split_record(True)
    columns["fastset"] = np.full_like(columns["time"], VDD)
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "split", "--file", path, "--vdd", VDD)


# Energy
def energy_record(falls, current, words=None, lows=None):
    """Q takes words[k] 2 ns after fall k (default: 0x1234 and its complement in turn), and CSB is low
    for lows[k] ns (default 5 ns)."""
    time = np.arange(int(round((falls * 10 + 2) * NS / STEP)) + 1) * STEP
    csb = [(0.0, VDD)]
    lows = lows or [5.0] * falls
    for index in range(falls):
        start = index * 10 * NS + 1.0 * NS
        low = lows[index] * NS
        csb += [(start, VDD), (start + 0.1 * NS, 0.0), (start + low, 0.0), (start + low + 0.1 * NS, VDD)]
    columns = {"time": time, "i(vdd_macro)": current(time), "v(csb)": pwl(time, csb + [(time[-1], VDD)])}
    if words is None:
        words = [0x1234 ^ (0xFFFF if index % 2 else 0) for index in range(falls)]
    start_word = words[0] ^ 0xFFFF
    for bit in range(16):
        points = [(0.0, VDD * (start_word >> bit & 1))]
        level = points[0][1]
        for index, word in enumerate(words):
            edge = index * 10 * NS + 3.0 * NS
            new = VDD * (word >> bit & 1)
            points += [(edge, level), (edge + 0.1 * NS, new)]
            level = new
        columns[f"v(q{bit})"] = pwl(time, points + [(time[-1], level)])
    return columns


def test_energy_of_constant_current(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", energy_record(7, lambda time: np.full_like(time, -0.1e-3)))
    code, figures = run(capsys, "energy", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["cycles"] == 5
    assert figures["read_pj"] == pytest.approx(1.2 * 0.1e-3 * 10e-9 * 1e12, rel=1e-6)


def test_energy_of_pulse_per_cycle(tmp_path, capsys):
    # Cycle k draws (k + 1) pC of charge, so the window's mean is 3 pC per cycle
    def current(time):
        points = [(0.0, 0.0)]
        for index in range(7):
            start = index * 10 * NS + 2.0 * NS
            peak = -2e-3 * (index + 1)
            points += [(start, 0.0), (start + 0.1 * NS, peak), (start + 0.5 * NS, peak), (start + 0.6 * NS, 0.0)]
        return pwl(time, points + [(time[-1], 0.0)])

    path = write_waves(tmp_path / "waves.txt", energy_record(7, current))
    code, figures = run(capsys, "energy", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["cycles"] == 5
    assert figures["read_pj"] == pytest.approx(VDD * 3.0, rel=1e-6)


def test_energy_counts_the_bits_each_read_flips(tmp_path, capsys):
    # The third read changes only five bits, so the fourth changes the other eleven back
    words = [0x1234, 0xEDCB, 0xEDCB ^ 0x001F, 0x1234, 0xEDCB, 0x1234, 0xEDCB]
    path = write_waves(tmp_path / "waves.txt", energy_record(7, lambda time: np.full_like(time, -0.1e-3), words))
    code, figures = run(capsys, "energy", "--file", path, "--vdd", VDD)
    assert code == 0
    assert [figures[f"read{index}_flipped"] for index in range(5)] == [16, 16, 5, 11, 16]
    assert figures["bits_flipped_min"] == 5


def test_energy_of_each_read(tmp_path, capsys):
    # Unequal charge in both orders: the per-read figures follow the cycles, not a sorted list
    charges = [3, 1, 4, 1, 5, 9, 2]

    def current(time):
        points = [(0.0, 0.0)]
        for index, charge in enumerate(charges):
            start = index * 10 * NS + 2.0 * NS
            peak = -2e-3 * charge
            points += [(start, 0.0), (start + 0.1 * NS, peak), (start + 0.5 * NS, peak), (start + 0.6 * NS, 0.0)]
        return pwl(time, points + [(time[-1], 0.0)])

    path = write_waves(tmp_path / "waves.txt", energy_record(7, current))
    code, figures = run(capsys, "energy", "--file", path, "--vdd", VDD)
    assert code == 0
    assert [figures[f"read{index}_pj"] for index in range(5)] == pytest.approx([VDD * c for c in charges[:5]], rel=1e-3)
    assert figures["bits_flipped_min"] == 16


@pytest.mark.parametrize("order", [(0.5, 5.0), (5.0, 0.5)])
def test_energy_takes_the_larger_run(tmp_path, capsys, order):
    # Seven reads at each CSB low time; a read with the longer low draws 2 pC and one with the shorter
    # 1 pC, so the figure follows the longer run whichever comes first
    lows = [order[0]] * 7 + [order[1]] * 7

    def current(time):
        points = [(0.0, 0.0)]
        for index, low in enumerate(lows):
            start = index * 10 * NS + 2.0 * NS
            peak = -2e-3 * (2 if low == 5.0 else 1)
            points += [(start, 0.0), (start + 0.1 * NS, peak), (start + 0.5 * NS, peak), (start + 0.6 * NS, 0.0)]
        return pwl(time, points + [(time[-1], 0.0)])

    path = write_waves(tmp_path / "waves.txt", energy_record(14, current, lows=lows))
    code, figures = run(capsys, "energy", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["cycles"] == 11
    assert figures["read_pj"] == pytest.approx(VDD * 2.0, rel=1e-6)
    for number, low in enumerate(order):
        assert figures[f"run{number}_low_ns"] == pytest.approx(low, abs=1e-3)
        assert figures[f"run{number}_pj"] == pytest.approx(VDD * (2.0 if low == 5.0 else 1.0), rel=1e-6)


def test_energy_fails_on_a_short_run(tmp_path, capsys):
    lows = [0.5] * 4 + [5.0] * 7
    path = write_waves(tmp_path / "waves.txt",
                       energy_record(11, lambda time: np.full_like(time, -0.1e-3), lows=lows))
    assert failed(capsys, "energy", "--file", path, "--vdd", VDD)


def test_energy_fails_without_q(tmp_path, capsys):
    columns = energy_record(7, lambda time: np.full_like(time, -0.1e-3))
    del columns["v(q7)"]
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "energy", "--file", path, "--vdd", VDD)


def test_energy_fails_with_too_few_cycles(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", energy_record(5, lambda time: np.full_like(time, -0.1e-3)))
    assert failed(capsys, "energy", "--file", path, "--vdd", VDD)


# Leakage
def leakage_record(standby=True):
    time = np.arange(1001) * STEP
    settling = time < 5 * NS
    columns = {
        "time": time,
        "i(vcell)": np.where(settling, -1e-3, -2.56e-6),
        "i(vpre)": np.where(settling, -1e-3, 1.28e-6),
    }
    if standby:
        columns["i(vdd_macro)"] = np.where(settling, -1e-3, -5e-6)
    return columns


def test_leakage_over_the_default_window(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", leakage_record())
    code, figures = run(capsys, "leakage", "--file", path, "--vdd", VDD)
    assert code == 0
    assert figures["leak_na_per_bit"] == pytest.approx(15.0, rel=1e-6)
    assert figures["standby_na"] == pytest.approx(5000.0, rel=1e-6)


def test_leakage_over_a_given_window(tmp_path, capsys):
    columns = leakage_record(standby=False)
    columns["i(vcell)"] = np.where(columns["time"] > 8.5 * NS, -5.12e-6, columns["i(vcell)"])
    path = write_waves(tmp_path / "waves.txt", columns)
    code, figures = run(capsys, "leakage", "--file", path, "--vdd", VDD, "--from", 6, "--to", 8)
    assert code == 0
    assert figures == {"leak_na_per_bit": pytest.approx(15.0, rel=1e-6)}


def test_leakage_fails_outside_the_record(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", leakage_record())
    assert failed(capsys, "leakage", "--file", path, "--vdd", VDD, "--from", 6, "--to", 12)


# Broken input
def test_fails_on_missing_file(tmp_path, capsys):
    assert failed(capsys, "leakage", "--file", tmp_path / "waves.txt", "--vdd", VDD)


def test_fails_on_empty_file(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    path.write_text("")
    assert failed(capsys, "leakage", "--file", path, "--vdd", VDD)


def test_fails_on_header_only(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    path.write_text("time i(vcell) i(vpre)\n")
    assert failed(capsys, "leakage", "--file", path, "--vdd", VDD)


def test_fails_on_garbled_line(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt", leakage_record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert failed(capsys, "leakage", "--file", path, "--vdd", VDD)


@pytest.mark.parametrize("cut", [6, 30])
def test_fails_on_truncated_file(tmp_path, capsys, cut):
    # A 6-character cut leaves a last field that still reads as a number
    path = write_waves(tmp_path / "waves.txt", leakage_record())
    text = path.read_text()
    path.write_text(text[: len(text) - cut])
    assert failed(capsys, "leakage", "--file", path, "--vdd", VDD)


def test_fails_on_nan(tmp_path, capsys):
    columns = leakage_record()
    columns["i(vpre)"][900] = np.nan
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "leakage", "--file", path, "--vdd", VDD)


def test_fails_on_missing_column(tmp_path, capsys):
    columns = macro_record([write(1, 0x0001), read(1, word(0x0001))])
    del columns["v(q7)"]
    path = write_waves(tmp_path / "waves.txt", columns)
    assert failed(capsys, "pattern", "--file", path, "--vdd", VDD)


def test_fails_without_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_waves(tmp_path / "waves.txt", leakage_record())
    assert failed(capsys, "leakage", "--file", path)


# Sign-off form
def test_command_line_in_run_folder(tmp_path):
    write_waves(tmp_path / "waves.txt", leakage_record())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "benches/measure.py", "leakage"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["leak_na_per_bit = 15", "standby_na = 5000"]


def test_command_line_fails_without_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["SIGNOFF_VDD"] = "1.2"
    result = subprocess.run([sys.executable, "benches/measure.py", "leakage"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
