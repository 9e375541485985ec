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
INVERTER_N_UM = 1.0
INVERTER_P_UM = 2.0
GATE_WIRE_FF = 20.0
LATCH_STEP_MV = 5.0
MINIMUM_LENGTH_UM = 0.13
Q_LOAD_FF = 10.0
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


# Flat netlist
class Flat:
    """Devices and capacitors of a subcircuit with every level below it expanded, nets named by path."""

    def __init__(self, text, top):
        self.subckts = {}
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                self.subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                self.subckts[current][1].append(words)
        self.devices = []
        self.capacitors = {}
        if top.lower() not in self.subckts:
            raise BenchError(f"no subcircuit {top} to flatten")
        self.expand(top.lower(), {}, "")

    def expand(self, name, ports, prefix):
        formal, body = self.subckts[name]

        def net(node):
            node = node.lower()
            if node in ("0", "gnd"):
                return "0"
            return ports.get(node, prefix + node)

        for words in body:
            element = words[0].lower()
            settings = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
            nodes = [word for word in words[1:] if "=" not in word]
            if element.startswith("x"):
                model = nodes[-1].lower()
                nodes = nodes[:-1]
                if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    width = spice_number(settings["w"]) * 1e6 * float(settings.get("m", "1"))
                    length = spice_number(settings["l"]) * 1e6
                    drain, gate, source, _ = (net(node) for node in nodes)
                    self.devices.append({"name": prefix + element, "drain": drain, "gate": gate, "source": source,
                                         "width": width, "length": length})
                elif model == "cparasitic":
                    self.add_capacitor(net(nodes[0]), net(nodes[1]), spice_number(settings["c"]))
                elif model in self.subckts:
                    inner = dict(zip(self.subckts[model][0], (net(node) for node in nodes)))
                    self.expand(model, inner, f"{prefix}{element}.")
                else:
                    raise BenchError(f"{prefix}{element} is a {model}, which the load count does not know")
            elif element.startswith("c") and len(nodes) >= 3:
                self.add_capacitor(net(nodes[0]), net(nodes[1]), spice_number(nodes[2]))
            elif not element.startswith("."):
                raise BenchError(f"{prefix}{element} is an element that the load count does not know")

    def add_capacitor(self, first, second, farads):
        for node in (first, second):
            self.capacitors[node] = self.capacitors.get(node, 0.0) + farads * 1e15

    def device(self, name):
        for device in self.devices:
            if device["name"] == name.lower():
                return device
        raise BenchError(f"the flat netlist has no device {name}")

    def load(self, net):
        """Gate width (scaled to the minimum length), drain width and wire capacitance on a net."""
        net = net.lower()
        if not any(net in (device["drain"], device["gate"], device["source"]) for device in self.devices):
            raise BenchError(f"no device touches net {net}")
        gate = sum(device["width"] * device["length"] / MINIMUM_LENGTH_UM
                   for device in self.devices if device["gate"] == net)
        drain = sum(device["width"] for device in self.devices
                    if net in (device["drain"], device["source"]) and device["gate"] != net)
        return gate, drain, self.capacitors.get(net, 0.0)


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


DUT = "xdut."


def stage(flat, net, edge, drivers, settle=False, extra_ff=0.0):
    """A gate stage from its output net and the devices in series that pull it, named in the flat netlist."""
    widths = [flat.device(DUT + name)["width"] for name in drivers]
    gate, drain, wire = flat.load(net if net == "q0" else DUT + net)
    return {"edge": edge, "drive_um": 1.0 / sum(1.0 / width for width in widths), "drain_um": drain,
            "gate_um": gate, "wire_ff": wire + extra_ff, "settle": settle}


# Read of word 15 from standby: the rails of A0 and A1 go through the low predecoder and its
# WLEN stack, those of A2 and A3 through the high one, and the slower branch sets the word line.
CONTROL_STAGES = [("xctl.csbb", "rise", ["xctl.xmp0"]),
                  ("xctl.startb", "fall", ["xctl.xmn5a", "xctl.xmn5b", "xctl.xmn5c"]),
                  ("xctl.n3", "rise", ["xctl.xmp6a"]),
                  ("relb", "fall", ["xctl.xmn14a", "xctl.xmn14b"])]
WORD_LINE_STAGES = [("xdec.xwl15.wlb", "fall", ["xdec.xwl15.xmn1a", "xdec.xwl15.xmn1b"]),
                    ("wl15", "rise", ["xdec.xwl15.xmp2"])]


def front_end_paths(flat):
    paths = {}
    for bit in range(4):
        rail = [(f"at{bit}", "rise", [f"xla{bit}.xmpta", f"xla{bit}.xmptb"])]
        if bit < 2:
            decode = [("xdec.xlow.pb3", "fall", ["xdec.xlow.xmn3a", "xdec.xlow.xmn3b", "xdec.xlow.xmn3c"]),
                      ("xdec.pl3", "rise", ["xdec.xlow.xmp3d"])]
        else:
            decode = [("xdec.xhigh.pb3", "fall", ["xdec.xhigh.xmn3a", "xdec.xhigh.xmn3b"]),
                      ("xdec.ph3", "rise", ["xdec.xhigh.xmp3d"])]
        paths[f"a{bit}"] = [stage(flat, *step) for step in CONTROL_STAGES + rail + decode + WORD_LINE_STAGES]
    return paths


def output_paths(flat, q_load_ff):
    """Sense node at VDD/2 to Q of column 0, for a read of 1 (SLB falls) and of 0 (SL falls)."""
    latch = "xcol0.xout."
    one = [(latch + "slbn", "rise", [latch + "xmp2"]),
           (latch + "setn", "fall", [latch + "xmn3", latch + "xmn4"]),
           (latch + "hold", "rise", [latch + "xmp7"]),
           (latch + "holdb", "fall", [latch + "xmn9", latch + "xmn10"])]
    zero = [(latch + "sln", "rise", [latch + "xmp1"]),
            (latch + "rstn", "fall", [latch + "xmn5", latch + "xmn6"]),
            (latch + "holdb", "rise", [latch + "xmp9"])]
    return {"read_one": [stage(flat, *step) for step in one] + [stage(flat, "q0", "rise", [latch + "xmp11"], True, q_load_ff)],
            "read_zero": [stage(flat, *step) for step in zero] + [stage(flat, "q0", "fall", [latch + "xmn11"], True, q_load_ff)]}


def macro_flat(run):
    """The macro with a kit flip-flop's D pin on Q0, as the benches load it."""
    wrapper = (".subckt model_macro q0 vdd\nXdut csb web a0 a1 a2 a3 " + " ".join(f"d{bit}" for bit in range(16)) + " q0 "
               + " ".join(f"q{bit}" for bit in range(1, 16)) + " vdd 0 unaset\nXff0 ff0 0 q0 0 vdd 0 sg13g2_dfrbpq_1\n"
               ".ends model_macro\n")
    return Flat(run.levels.read_text() + run.cells + wrapper, "model_macro")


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
    return measure_capacitance(waves, run.vdd, droop)


def measure_capacitance(waves, vdd, droop):
    """Bitline and FS capacitance from their falls on fixed currents, and how far BLB follows BL."""

    def window(name, top, bottom):
        start = fall(waves, name, vdd - top)
        return start, fall(waves, name, vdd - bottom, after=start)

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
    return measure_read_column(waves, run.vdd, word, tail)


def measure_read_column(waves, vdd, word, tail):
    """Edges, droop, split and coupling of a read of word, with SET's tail threshold tail."""
    time = waves["time"]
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
        "tail_to_q_ps": (settled - set_tail) * 1e12,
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
    return measure_front_end(waves, run.vdd)


def measure_front_end(waves, vdd):
    csb = fall(waves, "v(csb)", vdd / 2)
    cycle = rise(waves, "v(xdut.cyc)", vdd / 2, after=csb)
    rails = max(rise(waves, f"v(xdut.at{bit})", vdd / 2, after=csb) for bit in range(4))
    word_line = rise(waves, "v(xdut.wl15)", vdd / 2, after=csb)
    return {
        "csb_to_cyc_ps": (cycle - csb) * 1e12,
        "cyc_to_rails_ps": (rails - cycle) * 1e12,
        "rails_to_word_line_ps": (word_line - rails) * 1e12,
    }


def gate_delay(run):
    """Per edge, A, B and R of (A W_drain + B W_gate + R C_wire) / W_drive from three loads of one
    inverter, and the ratio of its delay to 10% of the rail over its delay to VDD/2 at fanout 4."""
    run.simulate("gate_delay", run.deck("gate_delay.sp", N_UM=INVERTER_N_UM, P_UM=INVERTER_P_UM, WIRE_FF=GATE_WIRE_FF))
    names = ["time"] + [f"v({node}{chain})" for chain in (1, 4, 9) for node in ("b", "c")]
    waves = measure.read_waves(run.folder / "gate_delay.txt", names)
    return fit_gates(waves, run.vdd)


def fit_gates(waves, vdd):
    inverter = INVERTER_N_UM + INVERTER_P_UM
    result = {}
    for edge, drive, input_edge in (("fall", INVERTER_N_UM, rise), ("rise", INVERTER_P_UM, fall)):
        output_edge = fall if edge == "fall" else rise
        delays, settles = {}, {}
        for chain in (1, 4, 9):
            start = input_edge(waves, f"v(b{chain})", vdd / 2)
            delays[chain] = output_edge(waves, f"v(c{chain})", vdd / 2, after=start) - start
            band = 0.1 * vdd if edge == "fall" else 0.9 * vdd
            settles[chain] = output_edge(waves, f"v(c{chain})", band, after=start) - start
        if not (delays[4] > delays[1] and delays[9] > delays[1]):
            raise BenchError(f"the {edge} delay does not grow with its load")
        gate = (delays[4] - delays[1]) * 1e12 * drive / (3 * inverter)
        wire = (delays[9] - delays[1]) * 1e12 * drive / GATE_WIRE_FF
        drain = (delays[1] * 1e12 * drive - gate * inverter) / inverter
        result |= {f"{edge}_drain_ps": drain, f"{edge}_gate_ps": gate, f"{edge}_wire_ps": wire,
                   f"{edge}_settle_ratio": settles[4] / delays[4]}
    return result


def latch(run):
    run.simulate("latch", run.deck("latch.sp", STEP_MV=LATCH_STEP_MV, VDD=f"{run.vdd:.3f}"))
    tied = read_table(run.folder / "latch.txt", ["v-sweep", "v(sl)", "i(vtie)"])
    common = read_table(run.folder / "common.txt", ["v-sweep", "i(vcommon)"])
    return fit_latch(tied, common, run.vdd)


def fit_latch(tied, common, vdd):
    """Metastable level, differential transconductance and the net current that discharges both nodes.

    Vtie sets SL - SLB, and ngspice counts its current from SL through the source, so a latch that
    pushes the nodes apart makes that current rise with the difference: gm - gds is twice the slope.
    """
    difference, current = tied["v-sweep"], tied["i(vtie)"]
    middle = int(np.argmin(np.abs(difference)))
    if abs(difference[middle]) > 1e-9:
        raise BenchError("the latch sweep holds no point with the nodes tied")
    slope = np.polyfit(difference, current, 1)[0]
    if not slope > 0:
        raise BenchError(f"the latch does not regenerate at its metastable point (slope {slope:g} S)")
    discharge = harmonic_mean(common["v-sweep"], -common["i(vcommon)"] * 1e6, vdd / 2, vdd)
    return {"latch_metastable_v": float(tied["v(sl)"][middle]), "latch_gm_us": float(2 * slope * 1e6),
            "latch_tail_ua": float(discharge)}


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

    return bisect_offsets(decide, AMPLIFIERS)


def bisect_offsets(decide, count):
    """Each amplifier's offset in mV, positive where it favours BL, by halving the split range.

    decide(splits, step, full) gives, for each amplifier, whether it read BL as the higher line
    when BLB is lowered by its split (a negative split lowers BL).
    """
    lower = np.full(count, -OFFSET_RANGE)
    upper = np.full(count, OFFSET_RANGE)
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
    bitline_ff, fs_ff, follow = capacitance(run, droop)
    gates = gate_delay(run)
    sense = latch(run)
    flat = macro_flat(run)
    sense_gate, sense_drain, sense_wire = flat.load(DUT + "xcol0.sl")
    gate_ff = ((gates["rise_gate_ps"] / gates["rise_wire_ps"] + gates["fall_gate_ps"] / gates["fall_wire_ps"]) / 2)
    drain_ff = ((gates["rise_drain_ps"] / gates["rise_wire_ps"] + gates["fall_drain_ps"] / gates["fall_wire_ps"]) / 2)
    sense["latch_ff"] = gate_ff * sense_gate + drain_ff * sense_drain + sense_wire
    paths = {"front_end": front_end_paths(flat), "output": output_paths(flat, Q_LOAD_FF)}
    stages = front_end(run)
    spread_mean, spread_sigma = cell_spread(run)
    offset_sigma, offsets = offset(run)

    stack_ua = harmonic_mean(fs_volts, stack_amps, run.vdd - droop, run.vdd)
    shared = {"cell_sigma_ua": spread_sigma, "stack_current_ua": stack_ua, "bitline_ff": bitline_ff, "fs_ff": fs_ff,
              "coupling": follow, "trip_droop_mv": column["trip_droop_mv"], "detector_ps": column["detector_ps"],
              "onset_ps": column["onset_ps"], "offset_sigma_mv": offset_sigma, "vdd_v": run.vdd,
              **gates, **sense, **paths}

    # The cell's current is averaged over the swing that the model itself predicts
    cell_ua = float(np.interp(run.vdd, bitline_volts, cell_amps))
    for _ in range(4):
        trial = model.Parameters.from_dict(shared | {"cell_current_ua": cell_ua})
        swing = model.bitline_drop_mv(trial) / 1e3
        cell_ua = harmonic_mean(bitline_volts, cell_amps, run.vdd - swing, run.vdd)
    fitted = model.Parameters.from_dict(shared | {"cell_current_ua": cell_ua})

    # block runs' own stage figures, printed beside the model's and used by none of its equations
    extra = {
        "split_sim_mv": column["split_sim_mv"],
        "word_line_to_tail_sim_ps": column["word_line_to_tail_ps"],
        "word_line_to_set_sim_ps": column["word_line_to_set_ps"],
        "set_to_q_sim_ps": column["set_to_q_ps"],
        "tail_to_q_sim_ps": column["tail_to_q_ps"],
        "csb_to_word_line_sim_ps": sum(stages.values()),
        "bitline_drop_sim_mv": column["bitline_drop_sim_mv"],
        "coupling_word_line_on": column["coupling"],
        "tail_vt_v": column["tail_vt_v"],
        "cell_sample_mean_ua": spread_mean,
        "bitline_wire_ff": wire_capacitance(run, "BL"),
        "fs_wire_ff": wire_capacitance(run, "FS"),
        "offset_samples_mv": [round(value, 4) for value in offsets],
    } | {f"{name}_sim": value for name, value in stages.items()}
    if not blocks_only:
        access, correct, pulses = macro_access(run, word)
        extra |= {"access_sim_ns": access, "bits_correct": correct, "pulse_errors": pulses}
    return fitted, extra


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
              "parameters": fitted.as_dict(), "figures": results, "stages": model.STAGES, "extra": extra,
              "cpu_s": {name: round(value, 2) for name, value in run.cpu.items()} | {"total": round(cpu, 2)}}
    (run.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    (run.folder / "stages.txt").write_text("\n".join(model.stage_table(fitted)) + "\n")
    shown = ("split_sim_mv", "bitline_drop_sim_mv", "word_line_to_tail_sim_ps", "word_line_to_set_sim_ps",
             "tail_to_q_sim_ps", "csb_to_word_line_sim_ps", "coupling_word_line_on")
    printed = results | {name: extra[name] for name in shown}
    printed |= {name: value for name, value in fitted.as_dict().items() if name not in model.PATHS}
    if not options.blocks_only:
        printed |= {"bits_correct": extra["bits_correct"], "pulse_errors": extra["pulse_errors"]}
    printed["cpu_s"] = cpu
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
