"""Bitline split, sense margin and access time of unaset, from parameters fitted to block runs.

Units throughout: uA, fF, mV and ps, so that uA x ps / fF gives mV and fF x mV / uA gives ps.
"""
import json
import math
import sys
from dataclasses import dataclass, fields

import numpy as np

# The sense margin keeps this many offset sigmas. A one-sided 6 sigma tail is about 1e-9, so the
# 16 amplifiers of a macro fail to resolve the nominal split with odds of about 2e-8 a part.
OFFSET_SIGMAS = 6.0

# Read path stages of the model, CSB fall to the last Q within 10% of its rail. A computed stage
# comes from the model's equations, a measured one from a block run at the same corner.
STAGES = {
    "csb_to_word_line": "computed",
    "word_line_to_fs_onset": "measured",
    "fs_fall": "computed",
    "detector_to_set": "measured",
    "set_to_decision": "computed",
    "decision_to_q": "computed",
}

EDGES = ("rise", "fall")
STAGE_KEYS = ("edge", "drive_um", "drain_um", "gate_um", "wire_ff", "settle")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """One gate on a path: its output edge, the width that drives it and what hangs on its output."""
    edge: str
    drive_um: float
    drain_um: float
    gate_um: float
    wire_ff: float
    settle: bool

    @classmethod
    def from_dict(cls, data, where):
        if not isinstance(data, dict) or sorted(data) != sorted(STAGE_KEYS):
            raise ModelError(f"{where} is not a stage with {', '.join(STAGE_KEYS)}")
        if data["edge"] not in EDGES:
            raise ModelError(f"{where} has edge {data['edge']!r}, not rise or fall")
        if not isinstance(data["settle"], bool):
            raise ModelError(f"{where} has settle {data['settle']!r}, not true or false")
        values = {}
        for name in ("drive_um", "drain_um", "gate_um", "wire_ff"):
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"{where}: {name} is {value!r}, not a finite number of at least 0")
            values[name] = float(value)
        if values["drive_um"] <= 0:
            raise ModelError(f"{where}: drive_um must be positive")
        return cls(edge=data["edge"], settle=data["settle"], **values)


def read_paths(data, name):
    if not isinstance(data, dict) or not data:
        raise ModelError(f"{name} is not a table of named paths")
    paths = {}
    for path, stages in data.items():
        if not isinstance(stages, list) or not stages:
            raise ModelError(f"{name}.{path} holds no stages")
        paths[path] = tuple(Stage.from_dict(stage, f"{name}.{path}[{index}]") for index, stage in enumerate(stages))
    return paths


@dataclass(frozen=True)
class Parameters:
    cell_current_ua: float       # accessed cell into a falling bitline
    cell_sigma_ua: float         # its mismatch spread
    stack_current_ua: float      # the row's set-generator stacks into FS
    bitline_ff: float
    fs_ff: float
    coupling: float              # how far the other bitline follows the falling one, word lines off
    trip_droop_mv: float         # FS below VDD when the detector output crosses VDD/2
    detector_ps: float           # detector output to SET at the tail threshold
    onset_ps: float              # word line at VDD/2 to FS 10 mV down
    offset_sigma_mv: float
    vdd_v: float

    # gate delay per drive width, against the drain width, gate width and wire on the output
    rise_drain_ps: float
    rise_gate_ps: float
    rise_wire_ps: float
    fall_drain_ps: float
    fall_gate_ps: float
    fall_wire_ps: float
    rise_settle_ratio: float     # delay to 10% of the rail over the delay to VDD/2
    fall_settle_ratio: float

    # sense latch at its metastable point, SET high
    latch_ff: float
    latch_gm_us: float
    latch_tail_ua: float         # net discharge of both nodes, VDD to VDD/2
    latch_metastable_v: float

    front_end: dict              # CSB to the word line at the far end
    output: dict                 # sense node at VDD/2 to Q

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("the parameters are not a table of names and numbers")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        values = {}
        for name in names:
            if name in PATHS:
                continue
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} is {value!r}, not a finite number")
            values[name] = float(value)

        for name, value in values.items():
            if name.endswith("_sigma_ua") or name.endswith("_sigma_mv") or name.endswith("_drain_ps"):
                if value < 0:
                    raise ModelError(f"{name} is negative ({value:g})")
            elif name == "coupling":
                if not 0 <= value < 1:
                    raise ModelError(f"coupling is {value:g}, outside 0 to 1")
            elif name.endswith("_settle_ratio"):
                if value < 1:
                    raise ModelError(f"{name} is {value:g}, below 1")
            elif name != "onset_ps" and value <= 0:
                raise ModelError(f"{name} is {value:g}, it must be positive")
        if not 0 < values["latch_metastable_v"] < values["vdd_v"]:
            raise ModelError(f"latch_metastable_v is {values['latch_metastable_v']:g}, outside the supply")
        for name in PATHS:
            values[name] = read_paths(data[name], name)
        return cls(**values)

    def as_dict(self):
        data = {name: getattr(self, name) for name in (field.name for field in fields(self)) if name not in PATHS}
        for name in PATHS:
            data[name] = {path: [stage.__dict__ for stage in stages] for path, stages in getattr(self, name).items()}
        return data


PATHS = ("front_end", "output")


def read_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error.msg} at line {error.lineno}")
    return Parameters.from_dict(data)


# Replica timing
def stack_ratio(p):
    """k: how many cell currents the row's stacks put on FS."""
    return p.stack_current_ua / p.cell_current_ua


def fs_fall_ps(p):
    return p.fs_ff * p.trip_droop_mv / p.stack_current_ua


def replica_word_line_to_set_ps(p):
    return p.onset_ps + fs_fall_ps(p) + p.detector_ps


# Bitline split at the tail threshold
def bitline_drop_mv(p, cell_current_ua=None):
    """(C_FS / C_BL)(dV_FS / k) + I_cell t_det / C_BL.

    The replica's timing does not follow the accessed cell, so a weaker cell (cell_current_ua)
    gives a smaller drop in proportion.
    """
    current = p.cell_current_ua if cell_current_ua is None else cell_current_ua
    k = p.stack_current_ua / current
    return (p.fs_ff / p.bitline_ff) * (p.trip_droop_mv / k) + current * p.detector_ps / p.bitline_ff


def split_mv(p, cell_current_ua=None):
    """The falling bitline pulls its partner down through their coupling, which takes that share off the split."""
    return (1.0 - p.coupling) * bitline_drop_mv(p, cell_current_ua)


def margin_mv(split, offset_sigma_mv, sigmas=OFFSET_SIGMAS):
    return split - sigmas * offset_sigma_mv


# Gate delays
def gate_ps(p, stage):
    """(A W_drain + B W_gate + R C_wire) / W_drive for the stage's output edge, to VDD/2 or, for a
    settling stage, to 10% of the rail."""
    drain, gate, wire = (getattr(p, f"{stage.edge}_{name}_ps") for name in ("drain", "gate", "wire"))
    delay = (drain * stage.drain_um + gate * stage.gate_um + wire * stage.wire_ff) / stage.drive_um
    return delay * getattr(p, f"{stage.edge}_settle_ratio") if stage.settle else delay


def path_ps(p, stages):
    return sum(gate_ps(p, stage) for stage in stages)


def slowest_path_ps(p, paths):
    return max(path_ps(p, stages) for stages in paths.values())


def gate_capacitance_ff_um(p):
    """Gate capacitance per um, B / R, the mean of the two edges' fits."""
    return (p.rise_gate_ps / p.rise_wire_ps + p.fall_gate_ps / p.fall_wire_ps) / 2


# Sense latch
def latch_tau_ps(p):
    """C / gm of the cross-coupled pair at its metastable point; fF / uS is ns."""
    return p.latch_ff / p.latch_gm_us * 1000.0


def common_mode_fall_ps(p):
    """Both sense nodes fall together from VDD to VDD/2 on the latch's net discharge current.

    The split only starts to grow in the next term, although the pair already gains during this
    fall, so the sum of the two is on the slow side.
    """
    return 2 * p.latch_ff * (p.vdd_v / 2) * 1000.0 / p.latch_tail_ua


def regeneration_ps(p, split=None):
    """The split grows as exp(t / tau) until the nodes are VDD/2 apart."""
    start = split_mv(p) if split is None else split
    if not start > 0:
        raise ModelError(f"a split of {start:g} mV cannot regenerate")
    return latch_tau_ps(p) * max(math.log(p.vdd_v * 500.0 / start), 0.0)


# Access
def stage_delays_ps(p):
    return {
        "csb_to_word_line": slowest_path_ps(p, p.front_end),
        "word_line_to_fs_onset": p.onset_ps,
        "fs_fall": fs_fall_ps(p),
        "detector_to_set": p.detector_ps,
        "set_to_decision": common_mode_fall_ps(p) + regeneration_ps(p),
        "decision_to_q": slowest_path_ps(p, p.output),
    }


def access_ns(p):
    return sum(stage_delays_ps(p).values()) / 1000.0


def error_pct(model, reference):
    if not reference > 0:
        raise ModelError(f"reference {reference:g} is not positive")
    return abs(model - reference) / reference * 100.0


# Mismatch
def split_draws(p, draws=1000, seed=1):
    """Split and margin over draws of the cell current and the amplifier offset.

    The offset acts against the read in one polarity or the other, so each draw's margin is its
    split less the offset's magnitude.
    """
    generator = np.random.default_rng(seed)
    currents = generator.normal(p.cell_current_ua, p.cell_sigma_ua, draws)
    offsets = generator.normal(0.0, p.offset_sigma_mv, draws)
    if np.any(currents <= 0):
        raise ModelError("a drawn cell current is not positive; the spread is too wide for this model")
    splits = np.array([split_mv(p, current) for current in currents])
    return splits, splits - np.abs(offsets)


def summary(splits, margins):
    return {
        "split_mean_mv": float(np.mean(splits)),
        "split_sigma_mv": float(np.std(splits, ddof=1)),
        "split_min_mv": float(np.min(splits)),
        "split_p001_mv": float(np.quantile(splits, 0.001)),
        "margin_min_mv": float(np.min(margins)),
        "margin_fails": int(np.sum(margins <= 0)),
    }


def worst(points, figure, highest):
    """The point with the worst figure: the highest where highest is true, else the lowest. A tie keeps the first."""
    if not points:
        raise ModelError("no points to choose from")
    chosen = None
    for point in points:
        if figure not in point or not isinstance(point[figure], (int, float)) or not math.isfinite(point[figure]):
            raise ModelError(f"a point has no finite {figure}")
        if chosen is None or (point[figure] > chosen[figure] if highest else point[figure] < chosen[figure]):
            chosen = point
    return chosen


def figures(p):
    split = split_mv(p)
    stages = stage_delays_ps(p)
    return {
        "split_mv": split,
        "bitline_drop_mv": bitline_drop_mv(p),
        "margin_mv": margin_mv(split, p.offset_sigma_mv),
        "offset_sigma_mv": p.offset_sigma_mv,
        "stack_ratio": stack_ratio(p),
        "fall_ratio": (p.stack_current_ua / p.fs_ff) / (p.cell_current_ua / p.bitline_ff),
        "fs_fall_ps": fs_fall_ps(p),
        "replica_word_line_to_set_ps": replica_word_line_to_set_ps(p),
        "latch_tau_ps": latch_tau_ps(p),
        "gate_ff_per_um": gate_capacitance_ff_um(p),
        **{f"{stage}_ps": delay for stage, delay in stages.items()},
        "access_ns": access_ns(p),
    }


def stage_table(p):
    """Lines of the model's read path table, each stage with how it was found."""
    lines = []
    for stage, delay in stage_delays_ps(p).items():
        lines.append(f"{stage:24s} {delay:8.1f} ps  {STAGES[stage]}")
    lines.append(f"{'access':24s} {access_ns(p) * 1000:8.1f} ps")
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: unaset_model.py PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = read_parameters(argv[0])
    except ModelError as error:
        print(f"unaset_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")
    print("\n".join(stage_table(parameters)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
