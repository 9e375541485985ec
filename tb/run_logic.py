#!/usr/bin/env python3
"""Build and run the host port's Icarus benches and print their figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/unaset_port.sv", "rtl/unaset_macro.sv"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

# Bench top, its file and the one figure it prints
BENCHES = [
    ("logic_tb", "tb/logic_tb.sv", "logic.failures"),
    ("reset_tb", "tb/reset_tb.sv", "logic.reset_unknowns"),
    ("timing_tb", "tb/timing_tb.sv", "logic.timing_failures"),
]

FIGURE = re.compile(r"logic\.[a-z_]+ = \d+")


class BenchError(Exception):
    pass


def parse(text, figure):
    """The value of figure in a bench's output, which must print it exactly once as 'name = count'."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("logic."):
            continue
        if not FIGURE.fullmatch(line):
            raise BenchError(f"garbled figure line: {line!r}")
        name, value = line.split(" = ")
        if name != figure:
            raise BenchError(f"unexpected figure {name}")
        values.append(int(value))
    if not values:
        raise BenchError(f"no {figure} line, so the bench did not reach its end")
    if len(values) > 1:
        raise BenchError(f"{figure} printed {len(values)} times")
    return values[0]


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def kit_cells(work):
    """The kit's Verilog models of the cells that the port instantiates, in one file of the run folder.

    Only those cells are compiled, because Icarus warns about the timing checks of the others.
    """
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    library = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    names = sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", (ROOT / SOURCES[0]).read_text(), re.M)))
    models = []
    parts = library.split("`celldefine")
    for name in names:
        # Each model lies between `celldefine and `endcelldefine, under its own `timescale
        found = [index for index, part in enumerate(parts) if re.search(rf"^module {name} \(", part, re.M)]
        if len(found) != 1 or found[0] == 0:
            raise BenchError(f"{len(found)} models of {name} in {KIT_CELLS}")
        timescale = re.findall(r"^`timescale .*$", parts[found[0] - 1], re.M)
        if not timescale:
            raise BenchError(f"no timescale before the model of {name}")
        model = parts[found[0]].split("`endcelldefine")[0]
        models.append(f"{timescale[-1]}\n`celldefine{model}`endcelldefine\n")
    cells = work / "kit_cells.v"
    cells.write_text("".join(models))
    return cells


def run_bench(top, bench, figure, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *SOURCES, str(kit_cells(work)), bench],
        work / f"{top}.build.log")
    output = run(["vvp", "-n", str(image)], work / f"{top}.log")
    return parse(output, figure)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        for top, bench, figure in BENCHES:
            figures.append((figure, run_bench(top, bench, figure, work)))
    except (BenchError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1
    # signoff takes the bench's name from the configuration, so the prefix is dropped
    for figure, value in figures:
        print(f"{figure.removeprefix('logic.')} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
