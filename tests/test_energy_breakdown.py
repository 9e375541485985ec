# Tests of benches/energy_breakdown.py on a small made-up macro, without ngspice
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import energy_breakdown as breakdown  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "energy_breakdown"
LEVELS = CASES / "levels"
VDD = 1.2


@pytest.fixture
def leaves():
    return breakdown.read_leaves(CASES / "leaves")


@pytest.fixture
def macro(leaves):
    return breakdown.flatten(breakdown.read_levels(LEVELS / "unaset.spice"), leaves)


def fails(leaves, name, *words):
    with pytest.raises(breakdown.BreakdownError) as caught:
        breakdown.flatten(breakdown.read_levels(LEVELS / name), leaves)
    for word in words:
        assert word in str(caught.value)


# Groups
def test_instances_land_in_their_groups(macro):
    groups = {placed.name: placed.group for placed in macro.instances}
    assert groups == {
        "xla0": "input latches A, WEB",
        "xld0": "input latches D",
        "xctl": "control",
        "xcol0.xcell0": "bit cells",
        "xcol0.xcell1": "bit cells",
        "xcol0.xpre": "precharge",
        "xcol0.xwd": "write drivers",
        "xcol1.xcell0": "bit cells",
        "xcol1.xcell1": "bit cells",
        "xcol1.xpre": "precharge",
        "xcol1.xwd": "write drivers",
        "xrep.xdummy0": "dummy cells",
        "xrep.xdummy1": "dummy cells",
        "xrep.xpre": "precharge",
    }


def test_supply_pins_go_to_the_group_rails(macro):
    nodes = {placed.name: placed.nodes for placed in macro.instances}
    assert nodes["xcol1.xcell0"] == ["bl1", "blb1", "at0", "vdd_bit_cells", "vss"]
    # The dummy cells' tied-high BLB is on their own rail too
    assert nodes["xrep.xdummy0"] == ["fs", "vdd_dummy_cells", "vss", "vdd_dummy_cells", "vss"]
    assert nodes["xcol0.xwd"] == ["bl0", "blb0", "dt0", "df0", "xcol0.sl", "vss"]
    assert nodes["xla0"][7] == "vdd_input_latches_a_web"


def test_only_the_ammeters_touch_the_supply(macro):
    netlist = breakdown.macro_netlist(macro)
    on_supply = [line for line in netlist.splitlines()[2:-1] if "vdd" in line.split()[1:]]
    assert on_supply == [f"V{rail[1:]} {rail} vdd 0" for rail in macro.rails.values()]
    assert len(on_supply) == 7


def test_wire_loads_and_passives_are_kept(macro):
    loads = {placed.name: placed.nodes for placed in macro.loads}
    assert loads == {"c.xcol0.cstub": ["xcol0.sl", "vss"], "c.xcol1.cstub": ["xcol1.sl", "vss"],
                     "xwbl0": ["bl0", "vss"], "xwbl1": ["bl1", "vss"]}


# Node names
def test_nodes_map_to_the_flattened_names(macro, leaves):
    assert breakdown.map_node(macro, leaves, "xcol1.xcell0.q") == "xcol1.xcell0.q"
    assert breakdown.map_node(macro, leaves, "XREP.XDUMMY1.QB") == "xrep.xdummy1.qb"
    assert breakdown.map_node(macro, leaves, "xctl.cycbi") == "xctl.cycbi"
    assert breakdown.map_node(macro, leaves, "xcol0.sl") == "xcol0.sl"
    assert breakdown.map_node(macro, leaves, "cyc") == "cyc"


@pytest.mark.parametrize("node", ["xcol1.xcell0.bl", "xcol1.bl", "vdd", "xcol2.xcell0.q", "xcol1.xcell0.nothere"])
def test_nodes_that_ngspice_does_not_name_fail(macro, leaves, node):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.map_node(macro, leaves, node)


def test_start_state_is_mapped_below_the_macro_only(macro, leaves):
    line = ".ic v(xdut.xcol1.xcell0.q)=0 v(xdut.xctl.cycbi)={vdd} v(csb)={vdd}"
    assert breakdown.map_ic(line, "xdut", macro, leaves) == line


# Failures
def test_unknown_leaf_cell_fails(leaves):
    fails(leaves, "unknown_cell.spice", "mystery_cell", "no block group")


def test_leaf_cell_in_an_unknown_place_fails(leaves):
    fails(leaves, "wrong_place.spice", "bitcell", "spare_column", "no place")


def test_missing_include_fails(leaves):
    fails(leaves, "missing_include.spice", "absent.spice")


def test_undefined_subcircuit_fails(leaves):
    fails(leaves, "undefined_cell.spice", "ghost_cell")


def test_wire_load_on_the_supply_fails(leaves):
    fails(leaves, "load_on_supply.spice", "xwvdd")


def test_raw_netlists_are_not_read(leaves):
    assert sorted(leaves) == ["bitcell", "control", "dummy_cell", "input_latch", "mystery_cell", "precharge", "write_driver"]


def test_missing_leaf_netlists_fail(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="make netlists"):
        breakdown.read_leaves(tmp_path)


# Deck
@pytest.fixture
def pdk_root(tmp_path):
    models = tmp_path / "pdk" / breakdown.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for library, _ in breakdown.MODEL_LIBS:
        (models / library).write_text("")
    return tmp_path / "pdk"


def test_deck_runs_the_bench_on_the_group_rails(macro, leaves, tmp_path, pdk_root):
    deck, cells, prefix = breakdown.build_deck(CASES / "bench.sp", LEVELS / "unaset.spice", macro, leaves,
                                               tmp_path, pdk_root)
    lines = deck.splitlines()
    assert prefix == "xdut"
    assert lines[0].startswith("* unaset read energy by block group")
    assert f".include {tmp_path / 'macro.spice'}" in lines
    assert ".ic v(xdut.xctl.cycbi)={vdd} v(xdut.xcol1.xcell0.q)=0 v(xdut.xcol1.xcell0.qb)={vdd}" in lines
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert wrdata.split()[2:5] == ["v(csb)", "i(vdd_macro)", "i(v.xdut.vdd_input_latches_a_web)"]
    assert len(wrdata.split()) == 4 + len(macro.rails)
    assert lines[lines.index(".endc") - 1] == "quit"
    assert ".subckt bitcell BL BLB WL VDD VSS" in cells
    assert "mystery_cell" not in cells


def test_bench_without_the_macro_fails(macro, leaves, tmp_path, pdk_root):
    with pytest.raises(breakdown.BreakdownError, match="0 times"):
        breakdown.build_deck(CASES / "stimulus.inc", LEVELS / "unaset.spice", macro, leaves, tmp_path, pdk_root)


def test_spiceinit_runs_one_thread(pdk_root):
    init = pdk_root / breakdown.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    init.write_text("set num_threads=8\nosdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    text = breakdown.spiceinit(pdk_root)
    assert text.count("num_threads") == 1
    assert text.endswith("set num_threads=1\n")


# Measurement
def test_groups_sum_to_the_supply(tmp_path, macro):
    # Nine CSB falls 10 ns apart, two groups with charge pulses after each fall
    time = np.arange(0, 100.001e-9, 20e-12)
    csb = np.full_like(time, VDD)
    for fall in np.arange(5e-9, 95e-9, 10e-9):
        csb[(time >= fall) & (time < fall + 0.5e-9)] = 0.0
    first = 1e-4 * ((time % 10e-9) < 2e-9)
    second = 3e-4 * ((time % 10e-9) > 6e-9)
    rails = list(macro.rails.values())
    columns = {"time": time, "v(csb)": csb, "i(vdd_macro)": -(first + second)}
    for bit in range(16):
        columns[f"v(q{bit})"] = np.zeros_like(time)
    for rail in rails:
        columns[f"i(v.xdut.{rail})"] = np.zeros_like(time)
    columns[f"i(v.xdut.{rails[0]})"] = -first
    columns[f"i(v.xdut.{rails[1]})"] = -second
    path = tmp_path / "waves.txt"
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")

    groups, total, cycles, period = breakdown.breakdown(path, macro, "xdut", VDD, 100e-9)
    assert cycles == 7
    assert period == pytest.approx(10e-9, rel=1e-3)
    assert total == pytest.approx(float(dict(measure.energy(measure.read_waves(path, ["time"]), VDD, None))["read_pj"]), rel=1e-5)
    assert sum(groups.values()) == pytest.approx(total, rel=1e-5)
    assert groups[list(macro.rails)[0]] == pytest.approx(VDD * 1e-4 * 2e-9 * 1e12, rel=0.02)

    report = breakdown.table(macro, groups, total, cycles, period, None)
    assert "7 reads of 10.0 ns" in report
    assert "-0.0000" not in report
    assert report.splitlines()[-2].endswith(f"{total:.4f} pJ per read")


def test_short_record_fails(tmp_path, macro):
    path = tmp_path / "waves.txt"
    columns = (["time", "v(csb)", "i(vdd_macro)"] + [f"v(q{bit})" for bit in range(16)]
               + [f"i(v.xdut.{rail})" for rail in macro.rails.values()])
    rows = [" ".join(columns)] + [" ".join(["0"] * len(columns)), " ".join(["1e-9"] + ["0"] * (len(columns) - 1))]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(breakdown.BreakdownError, match="before the .tran stop"):
        breakdown.breakdown(path, macro, "xdut", VDD, 100e-9)
