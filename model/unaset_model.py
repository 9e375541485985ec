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

# Read path stages, CSB fall to the last Q within 10% of its rail
STAGES = ("csb_to_cyc", "cyc_to_rails", "rails_to_word_line", "word_line_to_set", "set_to_q")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    cell_current_ua: float       # accessed cell into a falling bitline
    cell_sigma_ua: float         # its mismatch spread
    stack_current_ua: float      # the row's set-generator stacks into FS
    bitline_ff: float
    fs_ff: float
    coupling: float              # how far the other bitline follows the falling one
    trip_droop_mv: float         # FS below VDD when the detector output crosses VDD/2
    detector_ps: float           # detector output to SET at the tail threshold
    onset_ps: float              # word line at VDD/2 to FS 10 mV down
    offset_sigma_mv: float
    csb_to_cyc_ps: float
    cyc_to_rails_ps: float
    rails_to_word_line_ps: float
    word_line_to_set_ps: float
    set_to_q_ps: float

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
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} is {value!r}, not a finite number")
            values[name] = float(value)

        # A stage may come out negative where its end is driven ahead of its start (the rails are
        # released two gates ahead of CYC), so only the sum of the stages must be positive
        for name, value in values.items():
            if name.endswith("_sigma_ua") or name.endswith("_sigma_mv"):
                if value < 0:
                    raise ModelError(f"{name} is negative ({value:g})")
            elif name == "coupling":
                if not 0 <= value < 1:
                    raise ModelError(f"coupling is {value:g}, outside 0 to 1")
            elif name != "onset_ps" and name.removesuffix("_ps") not in STAGES and value <= 0:
                raise ModelError(f"{name} is {value:g}, it must be positive")
        if sum(values[f"{stage}_ps"] for stage in STAGES) <= 0:
            raise ModelError("the stages add up to no positive access time")
        return cls(**values)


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


# Access
def stage_delays_ps(p):
    return {stage: getattr(p, f"{stage}_ps") for stage in STAGES}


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
    return {
        "split_mv": split,
        "bitline_drop_mv": bitline_drop_mv(p),
        "margin_mv": margin_mv(split, p.offset_sigma_mv),
        "offset_sigma_mv": p.offset_sigma_mv,
        "stack_ratio": stack_ratio(p),
        "fall_ratio": (p.stack_current_ua / p.fs_ff) / (p.cell_current_ua / p.bitline_ff),
        "fs_fall_ps": fs_fall_ps(p),
        "replica_word_line_to_set_ps": replica_word_line_to_set_ps(p),
        "access_ns": access_ns(p),
    }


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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
