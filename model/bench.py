# Model bench: block runs at one corner, the fit, and the whole-macro access it is compared with
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import unaset_model as model  # noqa: E402

SPREAD_CELLS = 32
AMPLIFIERS = 16
OFFSET_RANGE = 0.064      # V, each end checked first
OFFSET_HALVINGS = 9       # 0.25 mV resolution
BITLINE_WINDOW = (0.05, 0.65)   # V below VDD, for the bitline's capacitance; FS's ends at the trip
BITLINE_SINK_UA = 20.0
FS_SINK_UA = 40.0
FS_START_DROP = 0.010
READ_WORD = 15
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open|no such vector|IC on non-existent node|Too (few|many) parameters|"
                    r"could not find|unknown subckt", re.I | re.M)


class BenchError(Exception):
    pass


class Run:
    """Paths and settings of this corner's run, from the environment that signoff sets."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run this through signoff")
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.cells = self.netlist.read_text()
        self.extracted = re.search(r"(?im)^\.subckt column_far\s", self.cells) is not None
        self.levels = self.folder / "levels.spice"
        self.levels.write_text(project_levels(self.cells))
        self.mismatch_header = self.folder / "header_mismatch.spice"
        self.mismatch_header.write_text(mismatch_header(self.header.read_text()))
        self.cpu = {}

    def far(self, node):
        """A far-column node as the simulated view names it."""
        return f"xfar.{node.replace('.', '_')}" if self.extracted else f"xfar.{node}"

    def simulate(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = self.cpu.get(name, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        output = log.read_text(errors="replace")
        found = ERRORS.search(output)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")
        return output

    def deck(self, template, **fills):
        text = (DECKS / template).read_text()
        fills = {"HEADER": self.header, "NETLIST": self.netlist, "LEVELS": self.levels, "ROOT": ROOT} | fills
        for key, value in fills.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise BenchError(f"{template}: nothing fills {' '.join(sorted(set(left)))}")
        return text


# Netlists
def project_levels(cells):
    """spice/unaset.spice and the levels it includes, less every subcircuit that the signoff netlist holds."""
    given = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
    lines = []

    def read(path):
        for line in path.read_text().splitlines():
            match = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line)
            if match:
                read(path.parent / match.group(1))
            else:
                lines.append(line)

    read(ROOT / "spice" / "unaset.spice")
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in given:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def mismatch_header(text):
    """The corner's header with the MOS models' mismatch section, so that every device draws its own sample."""
    pattern = re.compile(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+)\s*$")
    if not pattern.search(text):
        raise BenchError("the header loads no cornerMOSlv.lib section, so no mismatch models can be chosen")
    return pattern.sub(r"\1_mismatch", text)


def front_end_circuit():
    """The macro less its data columns 0 to 14, with the cells that those columns hang on word line 15."""
    text = (ROOT / "spice" / "unaset.spice").read_text()
    body = re.search(r"(?ms)^\.subckt unaset .*?\n(.*?)^\.ends", text)
    if not body:
        raise BenchError("spice/unaset.spice has no .subckt unaset")
    kept = [line for line in body.group(1).splitlines()
            if not re.match(r"(?i)x(col|wbl)\d+\s", line)]
    if not any(re.match(r"(?i)xfar\s", line) for line in kept):
        raise BenchError("spice/unaset.spice has no far column Xfar")
    loads = [f"Xload{column} VDD VDD WL15 VDD VSS bitcell" for column in range(15)]
    ports = "CSB WEB A0 A1 A2 A3 " + " ".join(f"D{bit}" for bit in range(16)) + " Q15 VDD VSS"
    return "\n".join([f".subckt model_front_end {ports}", *kept, "* word line 15's cells in columns 0 to 14",
                      *loads, ".ends model_front_end"]) + "\n"


def written_word():
    """The word that benches/generated/model.inc writes to word 15, from its data sources."""
    text = (ROOT / "benches" / "generated" / "model.inc").read_text()
    word = 0
    for bit in range(16):
        match = re.search(rf"(?m)^Vd{bit} d{bit}_src 0 PWL\(0\.000n (\{{vdd\}}|0)[ )]", text)
        if not match:
            raise BenchError(f"benches/generated/model.inc has no data source for bit {bit}")
        word |= (match.group(1) != "0") << bit
    return word


def level(high):
    return "{vdd}" if high else "0"


# Waveform helpers
def first(times, what):
    if len(times) == 0:
        raise BenchError(f"{what} never happens")
    return float(times[0])


def rise(waves, name, threshold, after=0.0):
    time = waves["time"]
    edges = measure.crossings(time, waves[name], threshold, +1)
    return first(edges[edges > after], f"{name} rising through {threshold:.3g} V")


def fall(waves, name, threshold, after=0.0):
    time = waves["time"]
    edges = measure.crossings(time, waves[name], threshold, -1)
    return first(edges[edges > after], f"{name} falling through {threshold:.3g} V")


def read_table(path, columns):
    """A wrdata table of a dc or op analysis, by column name."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path} lacks the columns {' '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} is not numeric")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled")
    return {name: data[:, names.index(name)] for name in names}


def harmonic_mean(voltages, currents, low, high):
    """I such that C (high - low) / I is the time to move C from high to low at the current I(V)."""
    inside = (voltages >= low) & (voltages <= high)
    if np.sum(inside) < 3:
        raise BenchError(f"the current sweep holds too few points from {low:.3g} to {high:.3g} V")
    if np.any(currents[inside] <= 0):
        raise BenchError(f"the current is not positive everywhere from {low:.3g} to {high:.3g} V")
    volts, amps = voltages[inside], currents[inside]
    return (volts[-1] - volts[0]) / np.trapezoid(1.0 / amps, volts)


# Block runs
def currents(run):
    run.simulate("currents", run.deck("currents.sp", LOW=f"{run.vdd - 1.0:.3f}", VDD=f"{run.vdd:.3f}"))
    cell = read_table(run.folder / "cell.txt", ["v-sweep", "i(vbl)"])
    stack = read_table(run.folder / "stack.txt", ["v-sweep", "i(vfs)"])

    # ngspice counts a source's current into its positive node, so a line that is pulled down reads negative
    return (cell["v-sweep"], -cell["i(vbl)"] * 1e6), (stack["v-sweep"], -stack["i(vfs)"] * 1e6)


def capacitance(run, droop):
    states = []
    for row in range(16):
        one = row % 2
        states.append(f".ic v({run.far(f'xdata.xcell{row}.q')})={level(one)} v({run.far(f'xdata.xcell{row}.qb')})={level(not one)}")
    run.simulate("capacitance", run.deck("capacitance.sp", BL_UA=BITLINE_SINK_UA, FS_UA=FS_SINK_UA,
                                         CELL_STATES="\n".join(states)))
    waves = measure.read_waves(run.folder / "capacitance.txt", ["time", "v(bl)", "v(blb)", "v(fs)"])

    def window(name, top, bottom):
        start = fall(waves, name, run.vdd - top)
        return start, fall(waves, name, run.vdd - bottom, after=start)

    # uA x ns / V is fF
    start, stop = window("v(bl)", *BITLINE_WINDOW)
    bitline = BITLINE_SINK_UA * (stop - start) * 1e9 / (BITLINE_WINDOW[1] - BITLINE_WINDOW[0])
    time = waves["time"]
    follow = ((measure.at(time, waves["v(blb)"], start) - measure.at(time, waves["v(blb)"], stop))
              / (measure.at(time, waves["v(bl)"], start) - measure.at(time, waves["v(bl)"], stop)))
    start, stop = window("v(fs)", BITLINE_WINDOW[0], droop)
    fs = FS_SINK_UA * (stop - start) * 1e9 / (droop - BITLINE_WINDOW[0])
    return bitline, fs, follow


def wire_capacitance(run, net):
    """Capacitance of the extraction's own wiring on a far-column net, in fF, read from the netlist."""
    total = 0.0
    body = re.search(r"(?ims)^\.subckt column_far\s.*?^\.ends", run.cells)
    if not body:
        return None
    for first_node, second_node, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", body.group(0)):
        if net.lower() in (first_node.lower(), second_node.lower()):
            total += float(value)
    return total * 1e15


def read_column(run, word):
    columns, loads, states, saves = [], [], [], []
    for bit in range(15):
        columns += [f"Xcell{bit} bl{bit} blb{bit} wl15 vdd 0 bitcell",
                    f"Xpre{bit} bl{bit} blb{bit} preb vdd precharge",
                    f"Xsa{bit} bl{bit} blb{bit} set sl{bit} slb{bit} vdd 0 sense_amp",
                    f"Xout{bit} sl{bit} slb{bit} rd q{bit} vdd 0 output_latch",
                    f"Xw{bit} bl{bit} blb{bit} 0 column_wires"]
    for bit in range(16):
        loads += [f"Xff{bit} ff{bit} 0 q{bit} 0 vbench 0 sg13g2_dfrbpq_1", f"Xcq{bit} q{bit} 0 cparasitic c=10f"]
        one = word >> bit & 1
        if bit == 15:
            cell, hold = run.far("xdata.xcell15"), run.far("xdata.xout")
            sep = "_" if run.extracted else "."
        else:
            cell, hold, sep = f"xcell{bit}", f"xout{bit}", "."
        states.append(f".ic v({cell}{sep}q)={level(one)} v({cell}{sep}qb)={level(not one)}"
                      f" v({hold}{sep}hold)={level(not one)} v({hold}{sep}holdb)={level(one)}")
        saves.append(f"v(q{bit})")
    for row in range(15):
        one = row % 2
        states.append(f".ic v({run.far(f'xdata.xcell{row}.q')})={level(one)} v({run.far(f'xdata.xcell{row}.qb')})={level(not one)}")
    output = run.simulate("read_column", run.deck("read_column.sp", COLUMNS="\n".join(columns), LOADS="\n".join(loads),
                                                  STATES="\n".join(states), QS=" ".join(saves)))
    match = re.search(r"(?m)^tailvt\s*=\s*(\S+)", output)
    if not match:
        raise BenchError("read_column.log holds no tail threshold")
    tail = float(match.group(1))
    if not 0 < tail < run.vdd:
        raise BenchError(f"tail threshold {tail:g} V is outside the supply")

    names = ["time", "v(wl15)", "v(fs)", "v(fslow)", "v(set)", "v(bl15)", "v(blb15)"] + saves
    waves = measure.read_waves(run.folder / "read_column.txt", names)
    time, vdd = waves["time"], run.vdd
    word_line = rise(waves, "v(wl15)", vdd / 2)
    onset = fall(waves, "v(fs)", vdd - FS_START_DROP)
    trip = rise(waves, "v(fslow)", vdd / 2, after=onset)
    set_tail = rise(waves, "v(set)", tail, after=trip)
    set_half = rise(waves, "v(set)", vdd / 2, after=trip)
    droop = vdd - measure.at(time, waves["v(fs)"], trip)

    # A cell that stores 1 pulls BLB down. Its partner is held up only by the cell's weak pull-up,
    # so it follows part of the way through their coupling.
    falling, other = ("v(blb15)", "v(bl15)") if word >> 15 & 1 else ("v(bl15)", "v(blb15)")
    drop = measure.at(time, waves[falling], onset) - measure.at(time, waves[falling], set_tail)
    follow = (measure.at(time, waves[other], onset) - measure.at(time, waves[other], set_tail)) / drop
    split = measure.at(time, waves[other], set_tail) - measure.at(time, waves[falling], set_tail)

    settled = set_half
    for bit in range(16):
        rail = vdd if word >> bit & 1 else 0.0
        moment = measure.settle_time(time, waves[f"v(q{bit})"], set_half, time[-1], rail, vdd)
        if moment is None:
            raise BenchError(f"Q{bit} never settles in the read column run")
        settled = max(settled, moment)
    return {
        "tail_vt_v": tail,
        "onset_ps": (onset - word_line) * 1e12,
        "trip_droop_mv": droop * 1e3,
        "detector_ps": (set_tail - trip) * 1e12,
        "word_line_to_set_ps": (set_half - word_line) * 1e12,
        "word_line_to_tail_ps": (set_tail - word_line) * 1e12,
        "set_to_q_ps": (settled - set_half) * 1e12,
        "split_sim_mv": split * 1e3,
        "bitline_drop_sim_mv": drop * 1e3,
        "coupling": follow,
    }


def start_state(extracted):
    """Lines of benches/generated/macro_start.inc that hold for this view of the far column: its
    .if branch names the schematic's nets and its .else branch the extraction's."""
    lines, branch = [], None
    for line in (ROOT / "benches" / "generated" / "macro_start.inc").read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".if":
            branch = "schematic"
        elif word == ".else":
            branch = "extracted"
        elif word == ".endif":
            branch = None
        elif branch is None or branch == ("extracted" if extracted else "schematic"):
            lines.append(line)
    if branch is not None:
        raise BenchError("benches/generated/macro_start.inc has an .if without .endif")
    return lines


def front_end(run):
    (run.folder / "front_end.spice").write_text(front_end_circuit())
    data = " ".join(f"d{bit}" for bit in range(16))
    inputs = "\n".join(f"Xbd{bit} d{bit} low_src vbench 0 sg13g2_buf_2" for bit in range(16))
    start = start_state(run.extracted)
    states = [line for line in start if re.search(r"xdut\.(xctl|xfar)\.", line)]
    if not any("xdut.xctl." in line for line in states):
        raise BenchError("benches/generated/macro_start.inc sets no control state")
    states += [f".ic v(xdut.xload{column}.q)=0 v(xdut.xload{column}.qb)={{vdd}}" for column in range(15)]
    run.simulate("front_end", run.deck("front_end.sp", FRONT_END=run.folder / "front_end.spice", DATA_INPUTS=inputs,
                                       DATA=data, STATES="\n".join(states)))
    names = ["time", "v(csb)", "v(xdut.cyc)", "v(xdut.wl15)"] + [f"v(xdut.at{bit})" for bit in range(4)]
    waves = measure.read_waves(run.folder / "front_end.txt", names)
    vdd = run.vdd
    csb = fall(waves, "v(csb)", vdd / 2)
    cycle = rise(waves, "v(xdut.cyc)", vdd / 2, after=csb)
    rails = max(rise(waves, f"v(xdut.at{bit})", vdd / 2, after=csb) for bit in range(4))
    word_line = rise(waves, "v(xdut.wl15)", vdd / 2, after=csb)
    return {
        "csb_to_cyc_ps": (cycle - csb) * 1e12,
        "cyc_to_rails_ps": (rails - cycle) * 1e12,
        "rails_to_word_line_ps": (word_line - rails) * 1e12,
    }


def cell_spread(run):
    middle = run.vdd - 0.25
    cells = []
    for index in range(SPREAD_CELLS):
        cells += [f"Vbl{index} bl{index} 0 {middle:.4f}", f"Xcell{index} bl{index} blb wl vdd 0 bitcell",
                  f".nodeset v(xcell{index}.q)=0 v(xcell{index}.qb)={{vdd}}"]
    prints = "\n".join(f"print i(vbl{index})" for index in range(SPREAD_CELLS))
    header = run.mismatch_header
    output = run.simulate("cell_spread", run.deck("cell_spread.sp", HEADER=header, COUNT=SPREAD_CELLS,
                                                  CELLS="\n".join(cells), PRINTS=prints))
    values = []
    for index in range(SPREAD_CELLS):
        match = re.search(rf"(?m)^i\(vbl{index}\)\s*=\s*(\S+)", output)
        if not match:
            raise BenchError(f"cell_spread.log holds no current of cell {index}")
        values.append(-float(match.group(1)) * 1e6)
    values = np.array(values)
    if np.any(values <= 0) or len(set(values)) == 1:
        raise BenchError("the sampled cell currents are not positive and distinct, so no mismatch acted")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def offset(run):
    lower = np.full(AMPLIFIERS, -OFFSET_RANGE)
    upper = np.full(AMPLIFIERS, OFFSET_RANGE)
    saves = " ".join(f"v(sl{index}) v(slb{index})" for index in range(AMPLIFIERS))

    def decide(splits, step, full=False):
        lines = []
        for index, split in enumerate(splits):
            bl = run.vdd - max(-split, 0.0)
            blb = run.vdd - max(split, 0.0)
            lines += [f"Xsense{index} bl{index} blb{index} set sl{index} slb{index} vdd 0 sense_amp",
                      f"Xlatch{index} sl{index} slb{index} rd q{index} vdd 0 output_latch",
                      f"Xcbl{index} bl{index} 0 cparasitic c=15f",
                      f"Xcblb{index} blb{index} 0 cparasitic c=15f",
                      f"Xcq{index} q{index} 0 cparasitic c=12f",
                      f".ic v(bl{index})={bl:.6f} v(blb{index})={blb:.6f} v(xlatch{index}.hold)=0"]
        run.simulate("offset", run.deck("offset.sp", HEADER=run.mismatch_header, COUNT=AMPLIFIERS,
                                        AMPLIFIERS="\n".join(lines), SAVES=saves))
        names = ["time"] + saves.split()
        waves = measure.read_waves(run.folder / "decisions.txt", names)
        if waves["time"][-1] < 1.49e-9:
            raise BenchError(f"offset step {step} stopped at {waves['time'][-1] * 1e9:.3f} ns")
        gaps = np.array([waves[f"v(sl{index})"][-1] - waves[f"v(slb{index})"][-1] for index in range(AMPLIFIERS)])
        # Near its own offset an amplifier can still be resolving at the end, so only the ends of
        # the range must give full decisions, and the halvings go by the sign
        if full and np.any(np.abs(gaps) < 0.5 * run.vdd):
            raise BenchError(f"offset at the {step}: an amplifier made no full decision")
        return gaps > 0

    if not np.all(decide(upper, "upper end", full=True)):
        raise BenchError(f"an amplifier favours BLB by more than {OFFSET_RANGE * 1e3:g} mV")
    if np.any(decide(lower, "lower end", full=True)):
        raise BenchError(f"an amplifier favours BL by more than {OFFSET_RANGE * 1e3:g} mV")
    for step in range(OFFSET_HALVINGS):
        trial = (lower + upper) / 2
        wins = decide(trial, step)
        upper = np.where(wins, trial, upper)
        lower = np.where(wins, lower, trial)
    offsets = -(lower + upper) / 2 * 1e3
    return float(np.std(offsets, ddof=1)), offsets


def macro_access(run, word):
    states = []
    for bit in range(16):
        node = run.far("xdata.xout") if bit == 15 else f"xcol{bit}.xout"
        sep = "_" if bit == 15 and run.extracted else "."
        inverse = not word >> bit & 1
        states.append(f".ic v(xdut.{node}{sep}hold)={level(inverse)} v(xdut.{node}{sep}holdb)={level(not inverse)}")
    saves = [name for name in measure.COLUMNS["access"] if name != "time"]
    run.simulate("macro", run.deck("macro.sp", STATES="\n".join(states), SAVES=" ".join(saves)))
    waves = measure.read_waves(run.folder / "macro.txt", measure.COLUMNS["access"])
    try:
        figures = dict(measure.access(waves, run.vdd, None))
    except measure.MeasureError as error:
        raise BenchError(f"macro run: {error}")
    return float(figures["access_ns"]), int(figures["bits_correct"]), int(figures["pulse_errors"])


# Fit
def fit(run, blocks_only=False):
    word = written_word()
    (bitline_volts, cell_amps), (fs_volts, stack_amps) = currents(run)
    column = read_column(run, word)
    droop = column["trip_droop_mv"] / 1e3
    bitline_ff, fs_ff, follow_word_line_off = capacitance(run, droop)
    follow = column["coupling"]
    stages = front_end(run)
    spread_mean, spread_sigma = cell_spread(run)
    offset_sigma, offsets = offset(run)

    stack_ua = harmonic_mean(fs_volts, stack_amps, run.vdd - droop, run.vdd)

    # The cell's current is averaged over the swing that the model itself predicts
    cell_ua = float(np.interp(run.vdd, bitline_volts, cell_amps))
    for _ in range(4):
        trial = model.Parameters.from_dict(parameters(cell_ua, spread_sigma, stack_ua, bitline_ff, fs_ff, follow,
                                                      column, stages, offset_sigma))
        swing = model.bitline_drop_mv(trial) / 1e3
        cell_ua = harmonic_mean(bitline_volts, cell_amps, run.vdd - swing, run.vdd)
    fitted = model.Parameters.from_dict(parameters(cell_ua, spread_sigma, stack_ua, bitline_ff, fs_ff, follow,
                                                   column, stages, offset_sigma))
    extra = {
        "split_sim_mv": column["split_sim_mv"],
        "word_line_to_tail_sim_ps": column["word_line_to_tail_ps"],
        "bitline_drop_sim_mv": column["bitline_drop_sim_mv"],
        "coupling_word_line_off": follow_word_line_off,
        "tail_vt_v": column["tail_vt_v"],
        "cell_sample_mean_ua": spread_mean,
        "bitline_wire_ff": wire_capacitance(run, "BL"),
        "fs_wire_ff": wire_capacitance(run, "FS"),
        "offset_samples_mv": [round(value, 4) for value in offsets],
    }
    if not blocks_only:
        access, correct, pulses = macro_access(run, word)
        extra |= {"access_sim_ns": access, "bits_correct": correct, "pulse_errors": pulses}
    return fitted, extra


def parameters(cell_ua, cell_sigma, stack_ua, bitline_ff, fs_ff, follow, column, stages, offset_sigma):
    return {
        "cell_current_ua": cell_ua, "cell_sigma_ua": cell_sigma, "stack_current_ua": stack_ua,
        "bitline_ff": bitline_ff, "fs_ff": fs_ff, "coupling": follow, "trip_droop_mv": column["trip_droop_mv"],
        "detector_ps": column["detector_ps"], "onset_ps": column["onset_ps"], "offset_sigma_mv": offset_sigma,
        "word_line_to_set_ps": column["word_line_to_set_ps"], "set_to_q_ps": column["set_to_q_ps"], **stages,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the unaset model at this corner and compare its access with the macro")
    parser.add_argument("--blocks-only", action="store_true", help="fit only, without the whole-macro run")
    options = parser.parse_args(argv)
    started = time.process_time()
    try:
        run = Run()
        fitted, extra = fit(run, options.blocks_only)
        results = model.figures(fitted)
        if not options.blocks_only:
            results["access_sim_ns"] = extra["access_sim_ns"]
            results["access_error_pct"] = model.error_pct(results["access_ns"], extra["access_sim_ns"])
    except (BenchError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    cpu = sum(run.cpu.values()) + time.process_time() - started
    record = {"corner": run.corner, "vdd": run.vdd, "temp": os.environ.get("SIGNOFF_TEMP"),
              "parameters": fitted.__dict__, "figures": results, "extra": extra,
              "cpu_s": {name: round(value, 2) for name, value in run.cpu.items()} | {"total": round(cpu, 2)}}
    (run.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    printed = results | {name: extra[name] for name in ("split_sim_mv", "bitline_drop_sim_mv", "word_line_to_tail_sim_ps")} | {name: value for name, value in fitted.__dict__.items()}
    if not options.blocks_only:
        printed |= {"bits_correct": extra["bits_correct"], "pulse_errors": extra["pulse_errors"]}
    printed["cpu_s"] = cpu
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
