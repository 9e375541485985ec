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
    assert figures["fall_ratio"] == pytest.approx((300 / 60) / (50 / 25), rel=1e-12)


# Known answer of the gates: short path (10 x 4 + 5 x 6 + 3 x 10) / 2 = 50 ps, long path
# (6 x 1 + 2 x 2 + 2 x 5) / 0.5 + 50 = 90 ps, output (10 + 5 + 3 x 5) / 1 x 2 = 60 ps
def test_gate_paths_of_the_known_case(known):
    assert model.path_ps(known, known.front_end["short"]) == pytest.approx(50.0, rel=1e-12)
    assert model.path_ps(known, known.front_end["long"]) == pytest.approx(90.0, rel=1e-12)
    assert model.slowest_path_ps(known, known.front_end) == pytest.approx(90.0, rel=1e-12)
    assert model.slowest_path_ps(known, known.output) == pytest.approx(60.0, rel=1e-12)
    assert model.gate_capacitance_ff_um(known) == pytest.approx((5 / 3 + 2 / 2) / 2, rel=1e-12)


# Known answer of the latch: tau = 20 fF / 200 uS = 100 ps, common mode 2 x 20 x 0.6 / 120 = 200 ps,
# regeneration 100 ln(600 / 320)
def test_latch_of_the_known_case(known):
    assert model.latch_tau_ps(known) == pytest.approx(100.0, rel=1e-12)
    assert model.common_mode_fall_ps(known) == pytest.approx(200.0, rel=1e-12)
    assert model.regeneration_ps(known) == pytest.approx(100.0 * np.log(600 / 320), rel=1e-12)
    assert model.regeneration_ps(known, split=300.0) > model.regeneration_ps(known)
    with pytest.raises(model.ModelError):
        model.regeneration_ps(known, split=0.0)


def test_access_is_the_sum_of_the_model_stages(known):
    stages = model.stage_delays_ps(known)
    assert stages == pytest.approx({"csb_to_word_line": 90.0, "word_line_to_fs_onset": 20.0, "fs_fall": 120.0,
                                    "detector_to_set": 80.0, "set_to_decision": 200.0 + 100.0 * np.log(600 / 320),
                                    "decision_to_q": 60.0}, rel=1e-12)
    assert model.access_ns(known) == pytest.approx((570.0 + 100.0 * np.log(600 / 320)) / 1000, rel=1e-12)
    assert model.figures(known)["access_ns"] == model.access_ns(known)


def test_every_stage_says_how_it_was_found(known):
    assert set(model.STAGES) == set(model.stage_delays_ps(known))
    assert set(model.STAGES.values()) == {"computed", "measured"}
    table = model.stage_table(known)
    assert len(table) == len(model.STAGES) + 1
    assert all(line.split()[-1] in ("computed", "measured") for line in table[:-1])


def test_parameters_survive_their_own_table(known):
    assert model.Parameters.from_dict(known.as_dict()) == known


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


@pytest.mark.parametrize("change, words", [({"edge": "up"}, "not rise or fall"), ({"drive_um": 0.0}, "positive"),
                                           ({"gate_um": -1.0}, "gate_um"), ({"settle": 1}, "settle"),
                                           ({"extra": 1.0}, "not a stage")])
def test_bad_stages_fail(change, words):
    data = json.loads((CASES / "known_answer.json").read_text())
    data["output"]["read_one"][0] |= change
    with pytest.raises(model.ModelError) as caught:
        model.Parameters.from_dict(data)
    assert words in str(caught.value)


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


# Bench measurements on synthetic waveforms
VDD = 1.2


def ramp(time, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def test_capacitance_from_known_falls():
    # 20 uA into 25 fF is 0.8 V/ns, 40 uA into 60 fF is 2/3 V/ns, BLB follows BL by 0.3
    time = np.arange(0.0, 4e-9, 1e-12)
    bl = VDD - np.clip(time - 0.5e-9, 0.0, None) * 0.8e9
    fs = VDD - np.clip(time - 0.5e-9, 0.0, None) * (2 / 3) * 1e9
    waves = {"time": time, "v(bl)": np.clip(bl, 0.0, None), "v(blb)": VDD - 0.3 * (VDD - np.clip(bl, 0.0, None)),
             "v(fs)": np.clip(fs, 0.0, None)}
    bitline, fs_ff, follow = bench.measure_capacitance(waves, VDD, 0.6)
    assert bitline == pytest.approx(25.0, rel=0.01)
    assert fs_ff == pytest.approx(60.0, rel=0.01)
    assert follow == pytest.approx(0.3, rel=0.01)


def read_column_waves(word, last_q_ns=1.60):
    time = np.arange(0.0, 4e-9, 1e-12)
    falling = np.clip(VDD - np.clip(time - 1.04e-9, 0.0, None) * 2e9, 0.0, None)
    partner = VDD - 0.3 * (VDD - falling)
    waves = {"time": time,
             "v(wl15)": ramp(time, 1.00e-9, 1.04e-9, 0.0, VDD),
             "v(fs)": np.clip(VDD - np.clip(time - 1.04e-9, 0.0, None) * 5e9, 0.0, None),
             "v(fslow)": ramp(time, 1.20e-9, 1.22e-9, 0.0, VDD),
             "v(set)": ramp(time, 1.25e-9, 1.35e-9, 0.0, VDD)}
    waves["v(bl15)"], waves["v(blb15)"] = (partner, falling) if word >> 15 & 1 else (falling, partner)
    for bit in range(16):
        one = word >> bit & 1
        start = last_q_ns * 1e-9 if bit == 7 else 1.40e-9
        waves[f"v(q{bit})"] = ramp(time, start, start + 0.1e-9, 0.0 if one else VDD, VDD if one else 0.0)
    return waves


# WL at VDD/2 1.02 ns, FS 10 mV down 1.042 ns, trip 1.21 ns at 850 mV of droop, SET at 0.4 V
# 1.28333 ns and at VDD/2 1.30 ns, last Q (bit 7) within 10% at 1.69 ns
@pytest.mark.parametrize("word", [0x5555, 0xD555])
def test_read_column_edges_and_signs(word):
    found = bench.measure_read_column(read_column_waves(word), VDD, word, 0.4)
    tail = 1.25e-9 + 0.1e-9 * 0.4 / VDD
    drop = 2e9 * (tail - 1.04e-9)
    assert found["onset_ps"] == pytest.approx(22.0, abs=0.5)
    assert found["trip_droop_mv"] == pytest.approx(850.0, abs=3.0)
    assert found["detector_ps"] == pytest.approx((tail - 1.21e-9) * 1e12, abs=0.5)
    assert found["word_line_to_set_ps"] == pytest.approx(280.0, abs=0.5)
    assert found["word_line_to_tail_ps"] == pytest.approx((tail - 1.02e-9) * 1e12, abs=0.5)
    assert found["set_to_q_ps"] == pytest.approx(390.0, abs=0.5)
    assert found["tail_to_q_ps"] == pytest.approx((1.69e-9 - tail) * 1e12, abs=0.5)
    assert found["coupling"] == pytest.approx(0.3, abs=0.005)
    assert found["split_sim_mv"] == pytest.approx(0.7 * drop * 1e3, abs=2.0)
    assert found["bitline_drop_sim_mv"] == pytest.approx((drop - 2e9 * 2e-12) * 1e3, abs=2.0)


def test_read_column_with_the_bitlines_swapped_gives_no_split():
    # The falling line is chosen from the word, so a read of the wrong polarity shows a negative split
    waves = read_column_waves(0xD555)
    waves["v(bl15)"], waves["v(blb15)"] = waves["v(blb15)"], waves["v(bl15)"]
    found = bench.measure_read_column(waves, VDD, 0xD555, 0.4)
    assert found["split_sim_mv"] < 0
    assert found["coupling"] > 1


def test_read_column_fails_when_a_q_never_settles():
    waves = read_column_waves(0x5555)
    waves["v(q3)"] = np.full_like(waves["time"], VDD * 0.5)
    with pytest.raises(bench.BenchError):
        bench.measure_read_column(waves, VDD, 0x5555, 0.4)


OFFSETS_MV = np.array([5.0, -12.3, 0.0, 30.1, -40.0, 7.7, -0.4, 18.0, -22.2, 3.3, 61.0, -61.0, 1.1, -9.9, 14.4, -2.5])


def amplifiers(offsets_mv):
    """A decision function for amplifiers that read BL as higher when the split exceeds minus their offset."""
    calls = []

    def decide(splits, step, full=False):
        calls.append(step)
        return np.asarray(splits) * 1e3 > -offsets_mv

    return decide, calls


def test_offset_bisection_finds_each_offset_and_its_sign():
    decide, calls = amplifiers(OFFSETS_MV)
    sigma, found = bench.bisect_offsets(decide, len(OFFSETS_MV))
    assert np.all(np.abs(found - OFFSETS_MV) <= 0.13)
    assert sigma == pytest.approx(np.std(OFFSETS_MV, ddof=1), abs=0.05)
    assert len(calls) == 2 + bench.OFFSET_HALVINGS


@pytest.mark.parametrize("outside", [70.0, -70.0])
def test_offset_bisection_fails_outside_its_range(outside):
    decide, _ = amplifiers(np.append(OFFSETS_MV[:15], outside))
    with pytest.raises(bench.BenchError):
        bench.bisect_offsets(decide, 16)


def test_front_end_stages_from_known_edges():
    # CSB at VDD/2 1.05 ns, CYC 1.35 ns, rails 1.30 to 1.36 ns (A2 last), word line 1.65 ns
    time = np.arange(0.0, 2.5e-9, 1e-12)
    waves = {"time": time, "v(csb)": ramp(time, 1.0e-9, 1.1e-9, VDD, 0.0),
             "v(xdut.cyc)": ramp(time, 1.33e-9, 1.37e-9, 0.0, VDD),
             "v(xdut.wl15)": ramp(time, 1.60e-9, 1.70e-9, 0.0, VDD)}
    for bit, middle in enumerate([1.30e-9, 1.32e-9, 1.36e-9, 1.34e-9]):
        waves[f"v(xdut.at{bit})"] = ramp(time, middle - 0.02e-9, middle + 0.02e-9, 0.0, VDD)
    found = bench.measure_front_end(waves, VDD)
    assert found["csb_to_cyc_ps"] == pytest.approx(300.0, abs=0.5)
    assert found["cyc_to_rails_ps"] == pytest.approx(10.0, abs=0.5)
    assert found["rails_to_word_line_ps"] == pytest.approx(290.0, abs=0.5)


def gate_waves(delays, width=20e-12):
    """Stage inputs b rise at 0.5 ns and fall at 1.5 ns; outputs c answer after the given delays."""
    time = np.arange(0.0, 2.2e-9, 0.5e-12)
    waves = {"time": time}
    for chain, (fall_delay, rise_delay) in delays.items():
        waves[f"v(b{chain})"] = (ramp(time, 0.5e-9 - width / 2, 0.5e-9 + width / 2, 0.0, VDD)
                                 - ramp(time, 1.5e-9 - width / 2, 1.5e-9 + width / 2, 0.0, VDD))
        falls = 0.5e-9 + fall_delay
        rises = 1.5e-9 + rise_delay
        waves[f"v(c{chain})"] = (VDD - ramp(time, falls - width / 2, falls + width / 2, 0.0, VDD)
                                 + ramp(time, rises - width / 2, rises + width / 2, 0.0, VDD))
    return waves


def test_gate_fit_from_known_delays():
    # Fall, 1 um NMOS: A = 6, B = 2, R = 2 gives 24, 42 and 64 ps over W_drain = W_gate = 3 um
    # (fanout 1), W_gate = 12 um (fanout 4) and 20 fF more. Rise, 2 um PMOS: A = 10, B = 5, R = 3.
    delays = {1: (24e-12, 22.5e-12), 4: (42e-12, 45e-12), 9: (64e-12, 52.5e-12)}
    found = bench.fit_gates(gate_waves(delays), VDD)
    assert found["fall_drain_ps"] == pytest.approx(6.0, rel=0.02)
    assert found["fall_gate_ps"] == pytest.approx(2.0, rel=0.02)
    assert found["fall_wire_ps"] == pytest.approx(2.0, rel=0.02)
    assert found["rise_drain_ps"] == pytest.approx(10.0, rel=0.02)
    assert found["rise_gate_ps"] == pytest.approx(5.0, rel=0.02)
    assert found["rise_wire_ps"] == pytest.approx(3.0, rel=0.02)
    # a 20 ps ramp reaches 10% of its rail 8 ps after its middle
    assert found["fall_settle_ratio"] == pytest.approx(50.0 / 42.0, rel=0.01)
    assert found["rise_settle_ratio"] == pytest.approx(53.0 / 45.0, rel=0.01)


def test_gate_fit_fails_when_a_load_does_not_slow_the_gate():
    delays = {1: (24e-12, 22.5e-12), 4: (20e-12, 45e-12), 9: (64e-12, 52.5e-12)}
    with pytest.raises(bench.BenchError):
        bench.fit_gates(gate_waves(delays), VDD)


def latch_tables(slope):
    difference = np.array([-0.005, 0.0, 0.005])
    tied = {"v-sweep": difference, "v(sl)": np.array([0.4725, 0.475, 0.4775]), "i(vtie)": slope * difference}
    levels = np.linspace(0.0, VDD, 241)
    common = {"v-sweep": levels, "i(vcommon)": -(50e-6 + 100e-6 * levels)}
    return tied, common


def test_latch_fit_from_known_tables():
    found = bench.fit_latch(*latch_tables(1.2e-4), VDD)
    assert found["latch_gm_us"] == pytest.approx(240.0, rel=1e-6)
    assert found["latch_metastable_v"] == pytest.approx(0.475, rel=1e-6)
    # 50 + 100 V uA from 0.6 to 1.2 V: 0.6 / (ln(170 / 110) / 100) uA
    assert found["latch_tail_ua"] == pytest.approx(0.6 * 100 / np.log(170 / 110), rel=1e-4)


def test_latch_fit_fails_without_regeneration():
    with pytest.raises(bench.BenchError):
        bench.fit_latch(*latch_tables(-1.2e-4), VDD)


NETLIST = """.subckt inverter a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
.subckt nand a b y vdd vss
Xna y a mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
Xnb mid b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
Xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
Xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
+ m=2
.ends
.subckt block a b q0 vdd
Xfirst a b n vdd 0 nand
Xsecond n q0 vdd 0 inverter
Xthird n q3 vdd 0 inverter
Xwire n 0 cparasitic c=4f
Cextracted n q0 2e-15
.ends
.subckt top q0 vdd
Xdut a b q0 vdd block
.ends
"""


def test_flat_netlist_loads_and_series_drive():
    flat = bench.Flat(NETLIST, "top")
    gate, drain, wire = flat.load("xdut.n")
    assert gate == pytest.approx(3.0, rel=1e-12)
    assert drain == pytest.approx(1.2 + 0.6 + 1.2, rel=1e-12)
    assert wire == pytest.approx(6.0, rel=1e-9)
    # a gate of twice the minimum length counts twice
    assert flat.load("a")[0] == pytest.approx(1.2 + 1.2, rel=1e-12)
    step = bench.stage(flat, "n", "fall", ["xfirst.xna", "xfirst.xnb"])
    assert step["drive_um"] == pytest.approx(0.6, rel=1e-12)
    assert step["gate_um"] == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(bench.BenchError):
        flat.load("xdut.nowhere")
    with pytest.raises(bench.BenchError):
        flat.device("xdut.xfirst.xnc")


@pytest.mark.parametrize("line", ["Xr n 0 rppd w=1u l=2u", "R1 n 0 1k"])
def test_flat_netlist_fails_on_an_element_it_cannot_count(line):
    with pytest.raises(bench.BenchError):
        bench.Flat(NETLIST.replace("Xwire n 0 cparasitic c=4f", line), "top")
