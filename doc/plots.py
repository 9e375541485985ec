"""Datasheet plots, written to doc/plots/ from recorded runs (make plots)."""
import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def read_values(path):
    """Rows of signoff's spec/values.csv as {row: [(where, value)]}."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    values = defaultdict(list)
    for row in rows:
        try:
            values[row["row"]].append((row["where"], float(row["value"])))
        except (KeyError, ValueError) as error:
            raise PlotError(f"{path}: bad line {row}") from error
    return values


def corner_of(where):
    return where.split()[0].split(",")[0]


def split_plot(values, label, png):
    samples = defaultdict(list)
    for where, value in values.get("split", []):
        samples[corner_of(where)].append(value)
    missing = [corner for corner in CORNERS if not samples[corner]]
    if missing:
        raise PlotError(f"no split samples at {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        points = samples[corner]
        axes.scatter([index] * len(points), points, s=12, color="tab:blue", alpha=0.6)
        axes.plot([index - 0.25, index + 0.25], [min(points)] * 2, color="tab:red")
    axes.axhline(80, color="black", linestyle="--", linewidth=1)
    axes.text(len(CORNERS) - 0.6, 90, "limit 80 mV", ha="right")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("split at SET (mV)")
    axes.set_ylim(0, None)
    axes.set_title(f"Bitline split, 25 mismatch samples a corner ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def access_plot(values, label, png):
    by_temperature = defaultdict(dict)
    for where, value in values.get("access", []):
        match = re.search(r"temp=(-?\d+)", where)
        if not match:
            raise PlotError(f"access entry without a temperature: {where}")
        by_temperature[int(match.group(1))][corner_of(where)] = value
    if not by_temperature:
        raise PlotError("no access figures")

    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.35
    for offset, temperature in zip((-width / 2, width / 2), sorted(by_temperature)):
        heights = [by_temperature[temperature].get(corner, float("nan")) for corner in CORNERS]
        axes.bar([index + offset for index in range(len(CORNERS))], heights, width, label=f"{temperature} C")
    axes.axhline(5.0, color="black", linestyle="--", linewidth=1)
    axes.text(len(CORNERS) - 0.6, 4.7, "limit 5 ns", ha="right", va="top")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("access (ns)")
    axes.legend(fontsize=8)
    axes.set_title(f"Read access, CSB fall to the last Q ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def butterfly_plot(folder, corner, png):
    curves = snm.read_curves(Path(folder) / corner / snm.FILE)
    figure, axes = plt.subplots(figsize=(4.0, 4.0))
    axes.plot(curves["a_in"], curves["a_out"], color="tab:blue", label="half A")
    axes.plot(curves["b_out"], curves["b_in"], color="tab:orange", label="half B")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=8)
    axes.set_title(f"Read butterfly at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def read_energy_table(path):
    """(group, pJ) pairs from the table that benches/energy_breakdown.py writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    groups = []
    for line in lines:
        match = re.match(r"^(\S.*?)\s{2,}(\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)%$", line.strip())
        if match and match.group(1) != "sum of groups":
            groups.append((match.group(1), float(match.group(3))))
    if not groups:
        raise PlotError(f"{path} holds no group lines")
    return groups


def energy_plot(path, png):
    groups = sorted(read_energy_table(path), key=lambda item: item[1])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.barh([name for name, _ in groups], [value for _, value in groups], color="tab:green")
    axes.set_xlabel("energy a read (pJ)")
    axes.tick_params(axis="y", labelsize=8)
    axes.set_title(f"Read energy by block group, tt, schematic core, make energy-breakdown ({sum(v for _, v in groups):.2f} pJ)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def read_records(paths):
    """Model records {(corner, vdd, temp): (access_ns, margin_mv)} from the tables of make model-records.

    A later file replaces the points of an earlier one."""
    points = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error}") from error
        for line in lines:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 7 or cells[0] not in CORNERS:
                continue
            try:
                key = (cells[0], float(cells[1]), float(cells[2]))
                points[key] = (float(cells[3]), float(cells[6]))
            except ValueError:
                continue
    missing = [corner for corner in CORNERS if not any(key[0] == corner for key in points)]
    if missing:
        raise PlotError(f"no model records at {', '.join(missing)}")
    return points


def model_access_plot(points, png):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in zip(CORNERS, ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")):
        for temperature, style in ((-40, "-"), (105, "--")):
            curve = sorted((vdd, values[0]) for (name, vdd, temp), values in points.items()
                           if name == corner and temp == temperature)
            if len(curve) >= 2:
                axes.plot([v for v, _ in curve], [a for _, a in curve], style, color=color, marker="o",
                          label=f"{corner}, {temperature} C")
    axes.axhline(5.0, color="black", linestyle=":", linewidth=1)
    axes.axvspan(1.08, 1.32, color="grey", alpha=0.12)
    axes.set_xlabel("VDD (V), specified range shaded")
    axes.set_ylabel("access (ns)")
    axes.set_ylim(0, 5.5)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title("Read access over supply and temperature (model, make model-records)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of a whole signoff run")
    parser.add_argument("--label", required=True, help="the run that made the values, for the titles")
    parser.add_argument("--snm", required=True, help="spec/snm folder of a signoff run of the snm bench")
    parser.add_argument("--energy", required=True, help="table.txt of make energy-breakdown")
    parser.add_argument("--records", required=True, nargs="+", help="tables of make model-records, later ones first in force")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        split_plot(values, args.label, OUT / "split.png")
        access_plot(values, args.label, OUT / "access.png")
        butterfly_plot(args.snm, "fs_hot", OUT / "butterfly.png")
        energy_plot(args.energy, OUT / "energy.png")
        model_access_plot(read_records(args.records), OUT / "access_model.png")
    except (PlotError, snm.CurveError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
