# Read energy of the macro by block group, from the energy bench with one supply rail a group
import argparse
import fnmatch
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# Block groups by leaf cell and place (parent subcircuit/instance, as glob patterns). The first row that
# matches wins. A leaf cell that no row matches stops the run, so a new cell gets a group before it counts.
GROUPS = [
    ("input latches A, WEB", "input_latch", "unaset/xla*"),
    ("input latches A, WEB", "input_latch", "unaset/xlwe"),
    ("input latches D", "input_latch", "unaset/xld*"),
    ("control", "control", "*/*"),
    ("predecoders", "predecoder", "*/*"),
    ("predecoders", "predecoder_enable", "*/*"),
    ("word-line drivers", "wl_driver", "*/*"),
    ("bit cells", "bitcell", "column/*"),
    ("dummy cells", "dummy_cell", "replica_column/*"),
    ("precharge", "precharge", "*/*"),
    ("sense amplifiers", "sense_amp", "*/*"),
    ("output latches", "output_latch", "*/*"),
    ("write drivers", "write_driver", "*/*"),
    ("set generators", "set_generator", "*/*"),
    ("fast set", "fast_set", "*/*"),
    ("fast set", "detector_buffer", "*/*"),
]

# Kit wire loads, with their pin counts
WIRE_LOADS = {"cparasitic": 2}

TOP = "unaset"
SUPPLY = "vdd"
SUM_TOLERANCE = 1e-3

# tt corner, as signoff writes it
CORNER = "tt"
VDD = 1.2
TEMPERATURE = 27
MODEL_LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
              ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
MODEL_INCLUDES = ["sg13g2_bondpad.lib"]
OPTIONS = "seed=1 method=gear"
KIT = "ihp-sg13g2"

DECK = ROOT / "benches" / "energy.sp"
MACRO = ROOT / "spice" / "unaset.spice"
LEAVES = ROOT / "build" / "xschem"
OUT = ROOT / "build" / "energy_breakdown"


class BreakdownError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    cell: str = ""
    params: list = field(default_factory=list)
    where: str = ""


@dataclass
class Level:
    name: str
    ports: list
    elements: list
    where: str


@dataclass
class Leaf:
    name: str
    ports: list
    nets: set
    text: str
    uses: set


@dataclass
class Placed:
    name: str
    cell: str
    nodes: list
    params: list
    group: str = ""


@dataclass
class Macro:
    name: str
    ports: list
    instances: list
    loads: list
    nets: dict
    rails: dict


# SPICE text
def logical_lines(path):
    """Pairs of line number and text, with continuations joined and comment lines left as they are."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error.strerror}")
    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            code = [index for index, (_, line) in enumerate(lines) if not line.lstrip().startswith("*")]
            if not code:
                raise BreakdownError(f"{path}:{number}: continuation with no line to continue")
            last = code[-1]
            lines[last] = (lines[last][0], lines[last][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, text.rstrip()))
    return lines


def strip_comment(text):
    return text.split(";", 1)[0].strip()


def split_instance(tokens, where):
    """Name, nodes, cell and parameters of an X line."""
    tokens = [token for token in tokens if token.lower() != "params:"]
    if any(token == "=" or token.startswith("=") or token.endswith("=") for token in tokens):
        raise BreakdownError(f"{where}: write parameters as name=value without spaces")
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[1:first]
    if len(positional) < 1:
        raise BreakdownError(f"{where}: instance {tokens[0]} names no subcircuit")
    nodes = [node.lower() for node in positional[:-1]]
    return tokens[0].lower(), nodes, positional[-1].lower(), tokens[first:]


# Hand-written levels
def read_levels(path, levels=None, seen=None):
    """Subcircuits of a SPICE file and the files it includes, by lower-case name."""
    levels = {} if levels is None else levels
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return levels
    seen.add(path)
    if not path.is_file():
        raise BreakdownError(f"{path} does not exist")

    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        line = strip_comment(text)
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        if keyword == ".include":
            if len(tokens) != 2:
                raise BreakdownError(f"{where}: .include takes one file")
            target = (path.parent / tokens[1].strip("\"'")).resolve()
            if not target.is_file():
                raise BreakdownError(f"{where}: included file {tokens[1]} does not exist")
            read_levels(target, levels, seen)
        elif keyword == ".subckt":
            if current is not None:
                raise BreakdownError(f"{where}: .subckt inside {current.name}")
            if any("=" in token or token.lower() == "params:" for token in tokens[2:]):
                raise BreakdownError(f"{where}: subcircuit {tokens[1]} has parameters, which the flattener does not handle")
            current = Level(tokens[1].lower(), [port.lower() for port in tokens[2:]], [], where)
        elif keyword == ".ends":
            if current is None:
                raise BreakdownError(f"{where}: .ends without .subckt")
            if current.name in levels:
                raise BreakdownError(f"{where}: subcircuit {current.name} is defined twice, first at {levels[current.name].where}")
            levels[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise BreakdownError(f"{where}: {tokens[0]} is not handled in the hand-written levels")
        elif current is None:
            raise BreakdownError(f"{where}: element {tokens[0]} outside a subcircuit")
        elif keyword[0] == "x":
            name, nodes, cell, params = split_instance(tokens, where)
            current.elements.append(Element(name, nodes, cell, params, where))
        elif keyword[0] in "rcl":
            if len(tokens) < 4:
                raise BreakdownError(f"{where}: {tokens[0]} needs two nodes and a value")
            current.elements.append(Element(keyword, [node.lower() for node in tokens[1:3]], "", tokens[3:], where))
        else:
            raise BreakdownError(f"{where}: element {tokens[0]} is of a kind the flattener does not handle")
    if current is not None:
        raise BreakdownError(f"{path}: subcircuit {current.name} has no .ends")
    return levels


# Leaf cells from xschem
def device_nodes(tokens, where):
    kind = tokens[0][0].lower()
    if kind == "x":
        return split_instance(tokens, where)[1]
    if kind == "m":
        return [node.lower() for node in tokens[1:5]]
    if kind in "rcldvi":
        return [node.lower() for node in tokens[1:3]]
    return []


def read_leaves(folder):
    paths = sorted(path for path in Path(folder).glob("*.spice") if not path.name.endswith(".raw.spice"))
    if not paths:
        raise BreakdownError(f"{folder} holds no leaf netlists; run make netlists first")
    leaves = {}
    for path in paths:
        current = None
        for number, text in logical_lines(path):
            where = f"{path}:{number}"
            line = strip_comment(text)
            tokens = line.split()
            if not tokens:
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = Leaf(tokens[1].lower(), [port.lower() for port in tokens[2:] if "=" not in port], set(), "", set())
                body = [text]
            elif current is None:
                continue
            elif keyword == ".ends":
                body.append(text)
                current.text = "\n".join(body) + "\n"
                current.nets -= set(current.ports)
                if current.name in leaves:
                    raise BreakdownError(f"{where}: leaf cell {current.name} is defined twice")
                leaves[current.name] = current
                current = None
            else:
                body.append(text)
                if not line.startswith("*") and not keyword.startswith("."):
                    current.nets.update(device_nodes(tokens, where))
                    if keyword[0] == "x":
                        current.uses.add(split_instance(tokens, where)[2])
    return leaves


# Flattening
def group_of(cell, parent, instance):
    for group, pattern, place in GROUPS:
        parents, instances = place.split("/")
        if fnmatch.fnmatchcase(cell, pattern) and fnmatch.fnmatchcase(parent, parents) \
                and fnmatch.fnmatchcase(instance, instances):
            return group
    return None


def rail_name(group):
    return "vdd_" + re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")


def flatten(levels, leaves, top=TOP, supply=SUPPLY):
    # Flattened instances and nets take the dotted names that ngspice gives them in the plain deck, so
    # the bench's node names carry over and only need a check
    if top not in levels:
        raise BreakdownError(f"subcircuit {top} is not defined in the hand-written levels")
    clash = sorted(set(levels) & set(leaves))
    if clash:
        raise BreakdownError(f"subcircuits {', '.join(clash)} are both hand-written and leaf netlists")
    macro = Macro(top, list(levels[top].ports), [], [], {}, {})
    if supply not in macro.ports:
        raise BreakdownError(f"{top} has no {supply} port")
    grouped = {cell for _, cell, _ in GROUPS}

    def walk(level, prefix, netmap, stack):
        for element in level.elements:
            name = prefix + element.name
            if prefix and not element.cell:
                # A plain device keeps its kind letter in front, or ngspice would read it as an instance
                name = element.name[0] + "." + name
            nodes = [netmap[node] if node in netmap else node for node in element.nodes]
            where = f"{element.where} ({name})"

            # Wire loads and plain passives
            if not element.cell or element.cell in WIRE_LOADS:
                if element.cell and len(nodes) != WIRE_LOADS[element.cell]:
                    raise BreakdownError(f"{where}: {element.cell} has {WIRE_LOADS[element.cell]} pins, not {len(nodes)}")
                if supply in nodes:
                    raise BreakdownError(f"{where}: a wire load on {supply} would draw from the supply outside every group")
                macro.loads.append(Placed(name, element.cell, nodes, element.params))
                continue

            # Hand-written level below
            if element.cell in levels:
                child = levels[element.cell]
                if child.name in stack:
                    raise BreakdownError(f"{where}: {child.name} instances itself")
                if element.params:
                    raise BreakdownError(f"{where}: parameters on a hand-written level are not handled")
                if len(nodes) != len(child.ports):
                    raise BreakdownError(f"{where}: {len(nodes)} nodes for the {len(child.ports)} pins of {child.name}")
                inner = {"0": "0"}
                inner.update(zip(child.ports, nodes))
                for local in child_nets(child):
                    if local not in inner:
                        inner[local] = name + "." + local
                        macro.nets[name + "." + local] = inner[local]
                walk(child, name + ".", inner, stack + [child.name])
                continue

            # Leaf cell
            if element.cell in leaves:
                leaf = leaves[element.cell]
                if len(nodes) != len(leaf.ports):
                    raise BreakdownError(f"{where}: {len(nodes)} nodes for the {len(leaf.ports)} pins of {leaf.name}")
                group = group_of(element.cell, level.name, element.name)
                if group is None and element.cell not in grouped:
                    raise BreakdownError(f"{where}: leaf cell {element.cell} is in no block group; "
                                         "give it a row in GROUPS of benches/energy_breakdown.py")
                if group is None:
                    raise BreakdownError(f"{where}: leaf cell {element.cell} as {element.name} in {level.name} "
                                         "matches no place in GROUPS of benches/energy_breakdown.py")
                rail = rail_name(group)
                macro.rails[group] = rail
                nodes = [rail if node == supply else node for node in nodes]
                macro.instances.append(Placed(name, element.cell, nodes, element.params, group))
                continue

            raise BreakdownError(f"{where}: subcircuit {element.cell} is defined neither in the hand-written "
                                 "levels nor in the leaf netlists, and is no kit wire load")

    top_level = levels[top]
    netmap = {"0": "0"}
    netmap.update((port, port) for port in top_level.ports)
    for local in child_nets(top_level):
        if local not in netmap:
            netmap[local] = local
            macro.nets[local] = local
    walk(top_level, "", netmap, [top])

    # Rails must be new nets
    used = set(macro.ports) | set(macro.nets.values())
    for group, rail in macro.rails.items():
        if rail in used:
            raise BreakdownError(f"rail {rail} of group {group} is already a net of {top}")
    return macro


def child_nets(level):
    nets = []
    for element in level.elements:
        nets.extend(node for node in element.nodes if node not in nets)
    return nets


def macro_netlist(macro):
    lines = [f"* {macro.name} flattened to its leaf cells, one supply rail a block group, "
             "generated by benches/energy_breakdown.py",
             f".subckt {macro.name} {' '.join(macro.ports)}"]
    for rail in macro.rails.values():
        lines.append(f"V{rail[1:]} {rail} {SUPPLY} 0")
    for placed in macro.instances + macro.loads:
        if placed.cell:
            parts = [placed.name] + placed.nodes + [placed.cell] + placed.params
        else:
            parts = [placed.name] + placed.nodes + placed.params
        lines.append(" ".join(parts))
    lines.append(f".ends {macro.name}")
    return "\n".join(lines) + "\n"


def map_node(macro, leaves, node):
    """Flattened name of a node below the macro instance, as ngspice would name it in the plain deck."""
    node = node.lower()
    if node in macro.nets:
        return macro.nets[node]
    owner, separator, net = node.rpartition(".")
    placed = {instance.name: instance for instance in macro.instances}
    if separator and owner in placed:
        leaf = leaves[placed[owner].cell]
        if net in leaf.nets:
            return owner + "." + net
        if net in leaf.ports:
            raise BreakdownError(f"node {node} is a pin of {leaf.name}, which ngspice does not keep as a node")
    if node in macro.ports:
        raise BreakdownError(f"node {node} is a pin of {macro.name}, which ngspice does not keep as a node")

    # The start state names the drawn far column's nodes as its extraction does (xfar.xdata_xcell0_q),
    # and this deck simulates the schematic, where the same node is xfar.xdata.xcell0.q
    if "_" in net:
        try:
            return map_node(macro, leaves, owner + separator + net.replace("_", "."))
        except BreakdownError:
            pass
    raise BreakdownError(f"node {node} is not in the macro")


# Deck
def expand(path, macro_file, out=None, seen=()):
    """Logical lines of a deck with its includes inlined. The macro's own include becomes None."""
    out = [] if out is None else out
    path = Path(path).resolve()
    if path in seen:
        raise BreakdownError(f"{path} includes itself")
    for number, text in logical_lines(path):
        tokens = strip_comment(text).split()
        if tokens and tokens[0].lower() == ".include":
            # Includes resolve from the project root, as they do in signoff's runs
            target = (ROOT / tokens[1].strip("\"'")).resolve()
            if not target.is_file():
                raise BreakdownError(f"{path}:{number}: included file {tokens[1]} does not exist")
            if target == Path(macro_file).resolve():
                out.append(None)
            else:
                expand(target, macro_file, out, seen + (path,))
        else:
            out.append(text)
    return out


def macro_prefix(lines, top):
    found = []
    for text in lines:
        tokens = strip_comment(text or "").split()
        if tokens and tokens[0][0].lower() == "x":
            name, _, cell, _ = split_instance(tokens, "bench")
            if cell == top:
                found.append(name)
    if len(found) != 1:
        raise BreakdownError(f"the bench instances {top} {len(found)} times, not once")
    return found[0]


def map_ic(text, prefix, macro, leaves):
    def replace(match):
        node = match.group(1).lower()
        if not node.startswith(prefix + "."):
            return match.group(0)
        return f"v({prefix}.{map_node(macro, leaves, node[len(prefix) + 1:])})"
    return re.sub(r"v\(\s*([^)\s]+)\s*\)", replace, text, flags=re.IGNORECASE)


def kit_cells(names, library):
    text = Path(library).read_text()
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE):
        cells[match.group(1).lower()] = match.group(0) + "\n"
    missing = sorted(set(names) - set(cells))
    if missing:
        raise BreakdownError(f"kit cells {', '.join(missing)} are not in {library}")
    return [cells[name] for name in sorted(names)]


def leaf_closure(cells, leaves):
    needed = []
    pending = sorted(cells)
    while pending:
        name = pending.pop(0)
        if name in needed or name not in leaves:
            continue
        needed.append(name)
        pending.extend(sorted(leaves[name].uses))
    return needed


def build_deck(deck, macro_file, macro, leaves, folder, pdk_root):
    lines = expand(deck, macro_file)[1:]
    prefix = macro_prefix(lines, macro.name)
    currents = [f"i(v.{prefix}.{rail})" for rail in macro.rails.values()]
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"

    # Header as signoff writes it
    header = [f"* unaset read energy by block group at {CORNER}, {VDD} V, {TEMPERATURE} C, "
              "generated by benches/energy_breakdown.py from benches/energy.sp"]
    for library, section in MODEL_LIBS:
        if not (models / library).is_file():
            raise BreakdownError(f"model library {models / library} does not exist")
        header.append(f".lib {models / library} {section}")
    for library in MODEL_INCLUDES:
        header.append(f".include {models / library}")
    header += [f".option {OPTIONS}", f".temp {TEMPERATURE}", f".param vdd={VDD}",
               f".include {folder / 'cells.spice'}"]

    # Bench with the flattened macro and the start state mapped onto it
    body = []
    in_control = False
    saves = writes = 0
    for text in lines:
        if text is None:
            body.append(f".include {folder / 'macro.spice'}")
            continue
        tokens = strip_comment(text).split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            commands = [line.strip().lower() for line in body if line.strip() and not line.lstrip().startswith("*")]
            if commands[-1] != "quit":
                body.append("quit")
            in_control = False
        elif keyword == ".ic":
            text = map_ic(text, prefix, macro, leaves)
        elif in_control and keyword == "save":
            text = " ".join([text.strip()] + currents)
            saves += 1
        elif in_control and keyword == "wrdata":
            if len(tokens) < 2 or tokens[1] != "waves.txt":
                raise BreakdownError("the bench's wrdata does not write waves.txt")
            text = " ".join([text.strip()] + currents)
            writes += 1
        body.append(text)
    if writes != 1 or saves > 1:
        raise BreakdownError(f"the bench has {writes} wrdata and {saves} save lines, "
                             "and only one wrdata with at most one save is handled")

    # Cells the deck uses besides the macro's levels
    used = set()
    for text in lines + macro_netlist(macro).splitlines():
        tokens = strip_comment(text or "").split()
        if tokens and tokens[0][0].lower() == "x":
            used.add(split_instance(tokens, "deck")[2])
    kit = sorted(cell for cell in used if cell.startswith("sg13g2_"))
    library = Path(pdk_root) / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    cells = ["* cells of the read energy breakdown, copied from the kit and build/xschem"]
    cells += kit_cells(kit, library) if kit else []
    cells += [leaves[name].text for name in leaf_closure(used, leaves)]

    return "\n".join(header + body) + "\n", "\n".join(cells), prefix


def spiceinit(pdk_root):
    text = (Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = re.sub(r"^\s*set\s+num_threads\s*=.*\n?", "", text, flags=re.MULTILINE)
    return text.rstrip("\n") + "\nset num_threads=1\n"


# Run and measurement
def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?s?", text.lower())
    if not match:
        raise BreakdownError(f"{text} is not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def stop_time(deck_text):
    for line in deck_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".tran":
            return spice_number(tokens[2])
    raise BreakdownError("the deck has no .tran line")


def run_ngspice(folder):
    if shutil.which("ngspice") is None:
        raise BreakdownError("ngspice is not on the PATH")
    environment = dict(os.environ)
    # The kit's .spiceinit finds its OSDI models through $PDK, which may name another kit here
    environment["PDK"] = KIT
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BreakdownError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    trouble = [line for line in log_text.splitlines() if re.search(r"error|too small|abort", line, re.IGNORECASE)]
    if trouble:
        raise BreakdownError(f"ngspice reported: {trouble[0].strip()} (see {folder / 'run.log'})")
    return seconds


def per_read(waves, column, vdd, run):
    # Same cycles and arithmetic as measure.energy
    charge = measure.integral(waves["time"], waves[column], run["start"], run["stop"])
    return -vdd * charge / len(run["cycles"]) * 1e12


def breakdown(waves_path, macro, prefix, vdd, stop):
    columns = {group: f"i(v.{prefix}.{rail})" for group, rail in macro.rails.items()}
    waves = measure.read_waves(waves_path, measure.COLUMNS["energy"] + list(columns.values()))
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BreakdownError(f"the record ends at {waves['time'][-1] * 1e9:g} ns, before the .tran stop")
    # The groups of the run that gives the bench's figure, the one with the larger energy per read
    _, runs = measure.energy_runs(waves, vdd)
    run = max(runs, key=lambda run: run["joules"])
    groups = {group: per_read(waves, column, vdd, run) for group, column in columns.items()}
    period = (run["stop"] - run["start"]) / len(run["cycles"])
    return groups, run["joules"] * 1e12, len(run["cycles"]), period


def table(macro, groups, total, cycles, period, seconds):
    counts = {}
    for placed in macro.instances:
        counts[placed.group] = counts.get(placed.group, 0) + 1
    summed = sum(groups.values())
    width = max(len(group) for group in groups) + 2
    lines = [f"Read energy by block group, energy bench at {CORNER} ({VDD} V, {TEMPERATURE} C), "
             f"{cycles} reads of {period * 1e9:.1f} ns, schematic with estimated wire loads",
             "",
             f"{'group':<{width}}{'instances':>10}{'pJ/read':>10}{'share':>9}"]
    for group in dict.fromkeys(group for group, _, _ in GROUPS):
        if group in groups:
            # Rounded first, so that a few attojoules of leakage print as 0.0000 and not as -0.0000
            energy = round(groups[group], 4) + 0.0
            lines.append(f"{group:<{width}}{counts[group]:>10}{energy:>10.4f}{energy / summed:>9.1%}")
    lines.append(f"{'sum of groups':<{width}}{len(macro.instances):>10}{summed:>10.4f}{1:>9.1%}")
    lines.append("")
    lines.append(f"Total supply current i(vdd_macro), integrated as the energy bench does: {total:.4f} pJ per read")
    empty = [group for group in dict.fromkeys(group for group, _, _ in GROUPS) if group not in groups]
    if empty:
        lines.append(f"Groups with no instance in the macro: {', '.join(empty)}")
    if seconds is not None:
        lines.append(f"ngspice took {seconds:.0f} CPU-seconds")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per read of the unaset macro by block group, at tt")
    parser.add_argument("--deck-only", action="store_true", help="write the deck and stop")
    options = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BreakdownError("PDK_ROOT is not set")
        leaves = read_leaves(LEAVES)
        macro = flatten(read_levels(MACRO), leaves)

        # Every run starts from an empty folder, so that no old waves get measured
        shutil.rmtree(OUT, ignore_errors=True)
        OUT.mkdir(parents=True)
        deck, cells, prefix = build_deck(DECK, MACRO, macro, leaves, OUT, pdk_root)
        (OUT / "macro.spice").write_text(macro_netlist(macro))
        (OUT / "cells.spice").write_text(cells)
        (OUT / "run.sp").write_text(deck)
        (OUT / ".spiceinit").write_text(spiceinit(pdk_root))
        if options.deck_only:
            print(f"deck written to {OUT / 'run.sp'}")
            return 0

        seconds = run_ngspice(OUT)
        groups, total, cycles, period = breakdown(OUT / "waves.txt", macro, prefix, VDD, stop_time(deck))
        report = table(macro, groups, total, cycles, period, seconds)
        (OUT / "table.txt").write_text(report)
        print(report, end="")

        summed = sum(groups.values())
        if abs(summed - total) > SUM_TOLERANCE * abs(total):
            raise BreakdownError(f"the groups sum to {summed:.4f} pJ, the supply gives {total:.4f} pJ")
    except (BreakdownError, measure.MeasureError) as error:
        print(f"energy_breakdown.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
