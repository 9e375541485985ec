# Model records over supply, temperature and mismatch at every corner, through signoff sim, outside CI
import json
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import unaset_model as model  # noqa: E402

CONFIG = "model/records.toml"
BENCH = "model_blocks"
OUT = ROOT / "build" / "model_records"
CORES = 2
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SUPPLIES = [1.0, 1.4]
TEMPERATURES = [-40, 105]
DRAWS = 1000
ACCESS_LIMIT_NS = 5.0
SPLIT_LIMIT_MV = 80.0
SPECIFIED_SUPPLY = (1.08, 1.32)


class RecordError(Exception):
    pass


def simulate(corner, sweep):
    name = f"{corner}_sweep" if sweep else corner
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", str(CORES), "--out", f"build/model_records/{name}"]
    if sweep:
        words += ["--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES),
                  "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES)]
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
    points = []
    for path in sorted((OUT / name / "spec" / BENCH).glob("*/model.json")):
        record = json.loads(path.read_text())
        points.append({"corner": corner, "vdd": float(record["vdd"]), "temp": float(record["temp"]),
                       "parameters": model.Parameters.from_dict(record["parameters"]), "cpu_s": record["cpu_s"]["total"]})
    expected = len(SUPPLIES) * len(TEMPERATURES) if sweep else 1
    failed = done.returncode != 0 or len(points) != expected
    return points, failed, f"{name}: {len(points)} of {expected} runs gave a fit, signoff sim exited {done.returncode}"


def point_row(point):
    p = point["parameters"]
    split = model.split_mv(p)
    margin = model.margin_mv(split, p.offset_sigma_mv)
    access = model.access_ns(p)
    misses = []
    if access > ACCESS_LIMIT_NS:
        misses.append("access")
    if split < SPLIT_LIMIT_MV:
        misses.append("split")
    if margin <= 0:
        misses.append("margin")
    notes = [", ".join(misses) + " missed"] if misses else []
    if not SPECIFIED_SUPPLY[0] <= point["vdd"] <= SPECIFIED_SUPPLY[1]:
        notes.append("outside 1.08 to 1.32 V")
    return {"corner": point["corner"], "vdd": point["vdd"], "temp": point["temp"], "access_ns": access,
            "split_mv": split, "margin_mv": margin, "offset_sigma_mv": p.offset_sigma_mv, "note": "; ".join(notes)}


def main(corners):
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"records: no corner {' '.join(unknown)}; there are {' '.join(CORNERS)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    rows, draws, failures = [], [], []
    for corner in corners or CORNERS:
        for sweep in (False, True):
            points, failed, text = simulate(corner, sweep)
            print(text, flush=True)
            if failed:
                failures.append(text)
            for point in points:
                rows.append(point_row(point))
                if not sweep:
                    splits, margins = model.split_draws(point["parameters"], DRAWS, seed=1)
                    draws.append({"corner": corner, "vdd": point["vdd"], "temp": point["temp"]} | model.summary(splits, margins))

    lines = ["| Corner | VDD (V) | Temp (C) | Access (ns) | Split (mV) | Offset sigma (mV) | Margin (mV) | Note |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['vdd']:g} | {row['temp']:g} | {row['access_ns']:.3f} | {row['split_mv']:.0f} |"
                     f" {row['offset_sigma_mv']:.2f} | {row['margin_mv']:.0f} | {row['note']} |")
    if rows:
        slowest = model.worst(rows, "access_ns", highest=True)
        thinnest = model.worst(rows, "margin_mv", highest=False)
        lines += ["", f"Slowest: {slowest['access_ns']:.3f} ns at {slowest['corner']}, {slowest['vdd']:g} V, {slowest['temp']:g} C.",
                  f"Least margin: {thinnest['margin_mv']:.0f} mV at {thinnest['corner']}, {thinnest['vdd']:g} V, {thinnest['temp']:g} C."]
    lines += ["", f"| Corner | Split mean (mV) | Split sigma (mV) | Split 0.1% (mV) | Split least (mV) | Margin least (mV) | Draws with no margin |",
              "|---|---|---|---|---|---|---|"]
    for entry in draws:
        lines.append(f"| {entry['corner']} | {entry['split_mean_mv']:.0f} | {entry['split_sigma_mv']:.1f} | {entry['split_p001_mv']:.0f} |"
                     f" {entry['split_min_mv']:.0f} | {entry['margin_min_mv']:.0f} | {entry['margin_fails']} of {DRAWS} |")
    if failures:
        lines += ["", "Runs that failed:"] + [f"- {text}" for text in failures]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += ["", f"CPU time of the runs: {(usage.ru_utime + usage.ru_stime) / 60:.1f} minutes."]
    (OUT / f"records{'_' + '_'.join(corners) if corners else ''}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
