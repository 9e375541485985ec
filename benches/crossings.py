# Each block's shortest bench at the crossings of the corner ranges, through signoff sim, outside CI
import hashlib
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "unaset.limits.toml"
OUT = ROOT / "build" / "crossings"
CORES = 2

CROSSINGS = ["ss_cold_bcs", "ff_hot_low", "ff_hot_low_wcs", "ff_cold_wcs"]
WIRE_CROSSING = "tt_wire_wcs"

# Bench and the row that judges it
BENCHES = [("offset", "offset"), ("snm", "read_snm"), ("leakage", "leakage"), ("startup", "startup")]

ROW_LINE = re.compile(r"^row (?P<row>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)$", re.M)
ROW_TEXT = re.compile(r"^(?P<value>\S+)(?: \S+)? \((?P<limit>[^)]*)\) at (?P<where>[^;]*)")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    crossing: str
    row: str
    nominal: bool = False

    @property
    def name(self):
        return f"{self.bench}-nominal-{self.crossing}" if self.nominal else f"{self.bench}-{self.crossing}"

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.crossing, "-j", str(CORES),
                 "--out", f"build/crossings/{self.name}"]
        if self.nominal:
            words += ["--samples", "0"]

        # The wire crossing runs on the schematic, because the extracted far column's
        # capacitances do not follow the cap corner.
        if self.crossing == WIRE_CROSSING:
            words.append("--schematic")
        return words


@dataclass
class Entry:
    run: Run
    figure: str
    value: str = ""
    limit: str = ""
    status: str = ""


def plan():
    runs = []
    for crossing in CROSSINGS + [WIRE_CROSSING]:
        runs += [Run("split", crossing, "split", nominal=True), Run("split", crossing, "split")]
    for bench, row in BENCHES:
        runs += [Run(bench, crossing, row) for crossing in CROSSINGS]
    return runs


def read_rows(path=LIMITS):
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def bound(row):
    words = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(word for word in words if word)


def describe(run, row):
    if run.nominal:
        return f"{row['figure']}, nominal"
    if row.get("samples"):
        return f"{row['figure']}, {row.get('statistic', 'worst')} of {row['samples']} samples"
    return row["figure"]


def collect(run, output, returncode, rows):
    row = rows[run.row]
    entry = Entry(run, describe(run, row))
    if returncode not in (0, 1):
        raise CrossingError(f"signoff sim exited {returncode}")
    if run.nominal:
        read_nominal(entry, output, row)
        expected = 0
    else:
        read_verdict(entry, output)
        expected = 1 if entry.status.startswith("missed") else 0
    if returncode != expected:
        raise CrossingError(f"signoff sim exited {returncode} with the row {entry.status}")
    return entry


# Nominal run, which no row judges, so the figure is compared with the row's bound here
def read_nominal(entry, output, row):
    run = entry.run
    quantity = row["figure"].rpartition(".")[2]
    summary = re.search(rf"^{re.escape(run.bench)} {re.escape(run.crossing)}: (.*)$", output, re.M)
    if not summary:
        raise CrossingError(f"no summary line for {run.bench} at {run.crossing}")
    found = re.search(rf"(?:^|, ){re.escape(quantity)}=([^,\s]+)", summary[1])
    if not found:
        raise CrossingError(f"{quantity} missing: {summary[1]}")
    try:
        value = float(found[1])
    except ValueError:
        raise CrossingError(f"{quantity} is {found[1]}") from None
    within = row.get("min", value) <= value <= row.get("max", value)
    entry.value = f"{value:.5g}"
    entry.limit = bound(row)
    entry.status = "met" if within else "missed"


def read_verdict(entry, output):
    run = entry.run
    verdicts = [line for line in ROW_LINE.finditer(output) if line["row"] == run.row]
    if len(verdicts) != 1:
        raise CrossingError(f"{len(verdicts)} verdicts of row {run.row}, expected one")
    verdict = verdicts[0]
    if not verdict["status"].startswith(("met", "missed")):
        raise CrossingError(f"row {run.row} {verdict['status']}: {verdict['text']}")
    text = ROW_TEXT.match(verdict["text"])
    if not text:
        raise CrossingError(f"unread verdict of row {run.row}: {verdict['text']}")
    if not re.match(rf"{re.escape(run.crossing)}([, ]|$)", text["where"]):
        raise CrossingError(f"row {run.row} was judged at {text['where']}, not at {run.crossing}")
    entry.value = text["value"]
    entry.limit = text["limit"]
    entry.status = verdict["status"]


def simulate(run, rows):
    print(f"crossings: {' '.join(run.command())}", flush=True)
    done = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"{run.name}.log"
    log.write_text(done.stdout + done.stderr)
    try:
        return collect(run, done.stdout, done.returncode, rows)
    except CrossingError as error:
        return Entry(run, describe(run, rows[run.row]), status=f"failed: {error}; see {log.relative_to(ROOT)}")


def table(entries):
    lines = ["| Bench | Crossing | Figure | Value | Limit | Status |", "|---|---|---|---|---|---|"]
    for entry in entries:
        cells = [entry.run.bench, entry.run.crossing, entry.figure, entry.value, entry.limit, entry.status]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(lines) + "\n"


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True).stdout


def revision():
    commit = git("log", "-1", "--format=%h").decode().strip()
    changed = git("status", "--short").decode().splitlines()
    return f"commit {commit or 'unknown'}" + (f", with {len(changed)} files changed or new in the work tree" if changed else "")


# Digest of the work tree's changes, to tell whether the circuits moved while the benches ran
def work_tree():
    digest = hashlib.sha256(git("diff", "HEAD", "--binary"))
    for name in sorted(git("ls-files", "--others", "--exclude-standard", "-z").split(b"\0")):
        digest.update(name)
        path = ROOT / name.decode()
        if name and path.is_file():
            digest.update(path.read_bytes())
    return digest.hexdigest()


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = read_rows()
    source, before = revision(), work_tree()
    entries = [simulate(run, rows) for run in plan()]
    moved = work_tree() != before
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    text = (f"# Crossings\n\nRuns of `signoff sim {CONFIG}` on {source}, {minutes:.1f} CPU-minutes in all. "
            "Signoff judges every row except the nominal split, whose figure is compared with the row's bound "
            "by benches/crossings.py."
            + " The work tree changed while the benches ran, so the runs need not share one circuit." * moved
            + "\n\n" + table(entries))
    (OUT / "table.md").write_text(text)
    print(text)
    failed = [entry for entry in entries if entry.status.startswith("failed")]
    if failed:
        print(f"crossings: {len(failed)} of {len(entries)} runs failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
