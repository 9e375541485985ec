#!/usr/bin/env python3
"""Build and run the Icarus benches of the host port and its self-test and print their figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/unaset_port.sv", "rtl/unaset_macro.sv", "rtl/unaset_bist.sv", "rtl/unaset_host.sv"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

MARCH_CLASSES = ("stuck_at", "transition", "word_inversion", "word_idempotent", "bit_inversion",
                 "bit_idempotent", "decoder_shared", "decoder_none", "read_destructive")

# Bench top, its files and the figures it prints
BENCHES = [
    ("logic_tb", ["tb/logic_tb.sv"], ("logic.failures",)),
    ("reset_tb", ["tb/reset_tb.sv"], ("logic.reset_unknowns",)),
    ("timing_tb", ["tb/timing_tb.sv"], ("logic.timing_failures",)),
    ("march_tb", ["tb/march_macro.sv", "tb/march_tb.sv"],
     tuple(f"logic.march_{name}_detected" for name in MARCH_CLASSES) + (
         "logic.march_faults", "logic.march_detected", "logic.march_expected_misses",
         "logic.march_unexpected_misses", "logic.march_clocks", "logic.march_failures")),
]

FIGURE = re.compile(r"logic\.[a-z_]+ = \d+")


class BenchError(Exception):
    pass


def parse_figures(text, figures):
    """{figure: value} from a bench's output, which must print each of figures exactly once as 'name = count'."""
    values = {figure: [] for figure in figures}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("logic."):
            continue
        if not FIGURE.fullmatch(line):
            raise BenchError(f"garbled figure line: {line!r}")
        name, value = line.split(" = ")
        if name not in values:
            raise BenchError(f"unexpected figure {name}")
        values[name].append(int(value))
    for figure, found in values.items():
        if not found:
            raise BenchError(f"no {figure} line, so the bench did not reach its end")
        if len(found) > 1:
            raise BenchError(f"{figure} printed {len(found)} times")
    return {figure: found[0] for figure, found in values.items()}


def parse(text, figure):
    """The value of figure in the output of a bench that prints it alone."""
    return parse_figures(text, (figure,))[figure]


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


def run_bench(top, bench, figures, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *SOURCES, str(kit_cells(work)), *bench],
        work / f"{top}.build.log")
    output = run(["vvp", "-n", str(image)], work / f"{top}.log")
    return parse_figures(output, figures)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        for top, bench, names in BENCHES:
            figures.extend(run_bench(top, bench, names, work).items())
    except (BenchError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1
    # signoff takes the bench's name from the configuration, so the prefix is dropped
    for figure, value in figures:
        print(f"{figure.removeprefix('logic.')} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
