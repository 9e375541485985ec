# Waveform measurements of the unaset benches, read from the wrdata file of one ngspice run
import argparse
import os
import sys

import numpy as np

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
ARRAY_BITS = WORDS * BITS
BAND = 0.1
FS_START_DROP = 0.010

# Columns each bench must write (names as ngspice writes them)
MACRO_PINS = (["time", "v(csb)", "v(web)"]
              + [f"v(a{bit})" for bit in range(ADDRESS_BITS)]
              + [f"v(d{bit})" for bit in range(BITS)]
              + [f"v(q{bit})" for bit in range(BITS)])
COLUMNS = {
    "pattern": MACRO_PINS,
    "access": (MACRO_PINS + [f"v(xdut.wl{word})" for word in range(WORDS)]
               + ["v(xdut.set)", "v(xdut.wlf)", "v(xdut.cyc)"]),
    "split": ["time", "v(bl)", "v(blb)", "v(set)", "v(fs)"],
    "energy": ["time", "i(vdd_macro)", "v(csb)"] + [f"v(q{bit})" for bit in range(BITS)],
    "leakage": ["time", "i(vcell)", "i(vpre)"],
}
# Read when present: fastset and tailvt_col in split, i(vdd_macro) in leakage


class MeasureError(Exception):
    pass


# Wave file
def read_waves(path, required):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # wrdata ends every row with a newline, so a file without one was cut off mid-row
    if not text.endswith("\n"):
        raise MeasureError(f"{path} is truncated")

    names = [name.lower() for name in lines[0]]
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {' '.join(missing)}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two time points")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    waves = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    if waves["time"][-1] <= waves["time"][0]:
        raise MeasureError(f"{path} spans no time")
    return waves


# Waveform helpers
def crossings(time, values, level, direction):
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def before(time, values, moment):
    # The last sample at or before the moment, so a strobe never sees the edge that ends its cycle
    index = max(np.searchsorted(time, moment, side="right") - 1, 0)
    return float(values[index])


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return float(np.sum((points[1:] + points[:-1]) * np.diff(span)) / 2)


def settle_time(time, values, start, stop, rail, vdd):
    # The last entry into the band around the rail before stop. The caller makes sure that the wave
    # starts on the other side of vdd/2, so it always starts outside the band.
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([at(time, values, start)], values[inside], [before(time, values, stop)]))
    last = np.nonzero(np.abs(points - rail) > BAND * vdd)[0][-1]
    if last == len(points) - 1:
        return None
    edge = rail + BAND * vdd if points[last] > rail else rail - BAND * vdd
    fraction = (edge - points[last]) / (points[last + 1] - points[last])
    return float(span[last] + fraction * (span[last + 1] - span[last]))


def csb_falls(waves, vdd):
    falls = crossings(waves["time"], waves["v(csb)"], vdd / 2, -1)
    if len(falls) == 0:
        raise MeasureError("CSB never falls")
    return falls


# Cycles of the macro
def macro_cycles(waves, vdd):
    time = waves["time"]
    falls = csb_falls(waves, vdd)
    if len(falls) < 2:
        raise MeasureError("CSB falls only once, so the cycle period is unknown")
    period = float(np.median(np.diff(falls)))
    if time[-1] - falls[-1] < period:
        raise MeasureError("the record ends less than one cycle period after the last CSB fall")

    def word(prefix, width, moment):
        bits = [at(time, waves[f"v({prefix}{bit})"], moment) > vdd / 2 for bit in range(width)]
        return sum(1 << bit for bit, high in enumerate(bits) if high)

    cycles = []
    for index, fall in enumerate(falls):
        strobe = falls[index + 1] if index + 1 < len(falls) else time[-1]
        cycles.append({
            "fall": fall,
            "strobe": strobe,
            "write": at(time, waves["v(web)"], fall) < vdd / 2,
            "address": word("a", ADDRESS_BITS, fall),
            "data": word("d", BITS, fall),
        })
    return cycles


def check_reads(waves, vdd, cycles):
    # Memory model, and the count of bits each read got right
    memory = {}
    correct = []
    for cycle in cycles:
        if cycle["write"]:
            memory[cycle["address"]] = cycle["data"]
            continue
        stored = memory.get(cycle["address"])
        if stored is None:
            correct.append(0)
            continue
        count = 0
        for bit in range(BITS):
            rail = vdd if stored >> bit & 1 else 0.0
            level = before(waves["time"], waves[f"v(q{bit})"], cycle["strobe"])
            if abs(level - rail) <= BAND * vdd:
                count += 1
        correct.append(count)
    return correct


def pattern(waves, vdd, options):
    cycles = macro_cycles(waves, vdd)
    correct = check_reads(waves, vdd, cycles)
    if not correct:
        raise MeasureError("the record holds no read cycle")
    return [("bits_correct", str(sum(correct))),
            ("reads", str(len(correct))),
            ("writes", str(len(cycles) - len(correct)))]


def access(waves, vdd, options):
    time = waves["time"]
    cycles = macro_cycles(waves, vdd)
    correct = check_reads(waves, vdd, cycles)
    if not correct:
        raise MeasureError("the record holds no read cycle")

    # A cycle whose CSB fell early waits for READY, so its delay from CSB is no access time
    period = float(np.median(np.diff([cycle["fall"] for cycle in cycles])))
    worst = None
    counted = 0
    for index, cycle in enumerate(cycles):
        if cycle["write"]:
            continue
        if index and cycle["fall"] - cycles[index - 1]["fall"] < 0.9 * period:
            continue
        old = [at(time, waves[f"v(q{bit})"], cycle["fall"]) > vdd / 2 for bit in range(BITS)]
        new = [before(time, waves[f"v(q{bit})"], cycle["strobe"]) > vdd / 2 for bit in range(BITS)]
        if any(first == last for first, last in zip(old, new)):
            continue

        settled = cycle["fall"]
        for bit in range(BITS):
            rail = vdd if new[bit] else 0.0
            moment = settle_time(time, waves[f"v(q{bit})"], cycle["fall"], cycle["strobe"], rail, vdd)
            if moment is None:
                raise MeasureError(f"Q{bit} never settles in the read at {cycle['fall'] * 1e9:.4f} ns")
            settled = max(settled, moment)
        delay = settled - cycle["fall"]
        worst = delay if worst is None else max(worst, delay)
        counted += 1

    if counted == 0:
        raise MeasureError("no read changes every Q bit")
    return [("access_ns", f"{worst * 1e9:.4f}"),
            ("access_reads", str(counted)),
            ("bits_correct", str(sum(correct))),
            ("pulse_errors", str(pulse_errors(waves, vdd, cycles))),
            ("cycle_errors", str(cycle_errors(waves, vdd, cycles))),
            ("write_q_flips", str(write_q_flips(waves, vdd, cycles))),
            ("wlf_bump_mv", f"{wlf_bump(waves, vdd, cycles) * 1e3:.2f}")]


def wlf_bump(waves, vdd, cycles):
    """Largest rise of WLF above the lowest level it has reached since SET's 10% crossing, up to 100 ps
    after SET's 90% crossing, over the reads. WLF is still being pulled low by the selected row then,
    so a bump from SET's edge shows as a reversal of that fall; a monotonic fall gives 0."""
    time = waves["time"]
    set_line, wlf = waves["v(xdut.set)"], waves["v(xdut.wlf)"]
    starts = crossings(time, set_line, 0.1 * vdd, +1)
    ends = crossings(time, set_line, 0.9 * vdd, +1)
    worst = None
    for cycle in cycles:
        if cycle["write"]:
            continue
        begin = starts[(starts > cycle["fall"]) & (starts < cycle["strobe"])]
        finish = ends[(ends > cycle["fall"]) & (ends < cycle["strobe"])]
        if len(begin) == 0 or len(finish) == 0:
            raise MeasureError(f"SET does not rise in the read at {cycle['fall'] * 1e9:.4f} ns")
        window = (time >= begin[0]) & (time <= finish[0] + 100e-12)
        levels = np.concatenate(([at(time, wlf, begin[0])], wlf[window]))
        bump = float(np.max(levels - np.minimum.accumulate(levels)))
        worst = bump if worst is None else max(worst, bump)
    if worst is None:
        raise MeasureError("the record holds no read cycle for the WLF bump")
    return worst


def write_q_flips(waves, vdd, cycles):
    """Q bits that change in write cycles, between the CSB fall and the next one; Q holds the last read."""
    time = waves["time"]
    flips = 0
    for cycle in cycles:
        if not cycle["write"]:
            continue
        for bit in range(BITS):
            old = before(time, waves[f"v(q{bit})"], cycle["fall"]) > vdd / 2
            new = before(time, waves[f"v(q{bit})"], cycle["strobe"]) > vdd / 2
            flips += old != new
    return flips


def pulse_errors(waves, vdd, cycles):
    """Cycles without exactly one word-line pulse, on the addressed word, between their CSB fall and the next."""
    time = waves["time"]
    rises = [crossings(time, waves[f"v(xdut.wl{word})"], vdd / 2, +1) for word in range(WORDS)]
    first = cycles[0]["fall"]
    errors = 0
    if any(np.any(edges < first) for edges in rises):
        errors += 1
    for index, cycle in enumerate(cycles):
        stop = cycles[index + 1]["fall"] if index + 1 < len(cycles) else time[-1] + 1.0
        counts = [int(np.sum((edges >= cycle["fall"]) & (edges < stop))) for edges in rises]
        expected = [1 if word == cycle["address"] else 0 for word in range(WORDS)]
        if counts != expected:
            errors += 1
    return errors


def cycle_errors(waves, vdd, cycles):
    """CSB falls not followed by exactly one CYC rise before the next fall, plus one if CYC rises before
    the first fall. A fall that comes before READY counts the rise at READY, which precedes the next fall."""
    time = waves["time"]
    rises = crossings(time, waves["v(xdut.cyc)"], vdd / 2, +1)
    errors = int(np.any(rises < cycles[0]["fall"]))
    for index, cycle in enumerate(cycles):
        stop = cycles[index + 1]["fall"] if index + 1 < len(cycles) else time[-1] + 1.0
        errors += int(np.sum((rises >= cycle["fall"]) & (rises < stop))) != 1
    return errors


def split(waves, vdd, options):
    time = waves["time"]
    polarity = options.polarity
    if polarity is None:
        polarity = os.environ.get("SIGNOFF_POLARITY", "1")
    try:
        polarity = float(polarity)
    except ValueError:
        raise MeasureError(f"polarity {polarity} is not a number")
    if polarity not in (1.0, -1.0):
        raise MeasureError(f"polarity {polarity:g} is neither +1 nor -1")
    # The split counts when SET reaches the tail's threshold, before the latch amplifies
    threshold = options.set_threshold
    figures = []
    if threshold is None and "tailvt_col" in waves:
        threshold = float(waves["tailvt_col"][0])
        if not 0 < threshold < vdd:
            raise MeasureError(f"tail threshold {threshold:g} V is outside the supply")
        figures.append(("tail_vt_v", f"{threshold:.4g}"))
    if threshold is None:
        threshold = vdd / 2

    def difference_at(level):
        rises = crossings(time, waves["v(set)"], level, +1)
        if len(rises) == 0:
            raise MeasureError(f"SET never rises through {level:g} V")
        moment = rises[0]
        return moment, (at(time, waves["v(bl)"], moment) - at(time, waves["v(blb)"], moment)) * polarity

    set_time, difference = difference_at(threshold)
    figures.insert(0, ("split_mv", f"{difference * 1000:.6g}"))
    if threshold != vdd / 2:
        figures.append(("split_half_mv", f"{difference_at(vdd / 2)[1] * 1000:.6g}"))

    if "fastset" in waves:
        gate_falls = crossings(time, waves["fastset"], vdd / 2, -1)
        if len(gate_falls) == 0:
            raise MeasureError("the fast-set gate never falls")
        figures.append(("fs_trip_v", f"{at(time, waves['v(fs)'], gate_falls[0]):.6g}"))

    # Slope ratio of FS to the falling bitline
    fs = waves["v(fs)"]
    starts = crossings(time, fs, fs[0] - FS_START_DROP, -1)
    if len(starts) == 0 or starts[0] >= set_time:
        raise MeasureError("FS does not start to fall before SET rises")
    start = starts[0]
    falling = waves["v(blb)"] if polarity > 0 else waves["v(bl)"]
    bitline_drop = at(time, falling, set_time) - at(time, falling, start)
    if bitline_drop == 0:
        raise MeasureError("the falling bitline does not move before SET rises")
    fs_drop = at(time, fs, set_time) - at(time, fs, start)
    figures.append(("fall_ratio", f"{fs_drop / bitline_drop:.6g}"))
    return figures


def energy_runs(waves, vdd):
    """Runs of cycles with the same CSB low time, each cycle from one CSB fall to the next. A run leaves
    out its last cycle, which leads into the next run or ends the record. Returns the falls and, for
    each run, its CSB low time, the indices of its cycles and the energy per read over them."""
    time = waves["time"]
    falls = csb_falls(waves, vdd)
    rises = crossings(time, waves["v(csb)"], vdd / 2, +1)

    def low_time(fall):
        later = rises[rises > fall]
        if len(later) == 0:
            raise MeasureError(f"CSB does not rise after its fall at {fall * 1e9:.4f} ns")
        return later[0] - fall

    runs = []
    for index in range(len(falls) - 1):
        low = low_time(falls[index])
        if runs and abs(low - runs[-1]["low"]) < 0.1e-9:
            runs[-1]["cycles"].append(index)
        else:
            runs.append({"low": low, "cycles": [index]})
    for run in runs:
        run["cycles"] = run["cycles"][:-1]
        if len(run["cycles"]) < 4:
            raise MeasureError(f"the run with CSB low {run['low'] * 1e9:.3f} ns holds {len(run['cycles'])} "
                               "cycles, at least 4 are needed")
        run["start"], run["stop"] = falls[run["cycles"][0]], falls[run["cycles"][-1] + 1]
        charge = integral(time, waves["i(vdd_macro)"], run["start"], run["stop"])
        run["joules"] = -vdd * charge / len(run["cycles"])
    if not runs:
        raise MeasureError("the energy window holds no cycle")
    return falls, runs


def energy(waves, vdd, options):
    """Energy per read over each run of cycles with the same CSB low time; read_pj is the larger."""
    time = waves["time"]
    falls, runs = energy_runs(waves, vdd)
    figures = []
    counted = []
    for number, run in enumerate(runs):
        figures.append((f"run{number}_pj", f"{run['joules'] * 1e12:.6g}"))
        figures.append((f"run{number}_low_ns", f"{run['low'] * 1e9:.4g}"))
        counted += run["cycles"]

    # Bits that each read flips, Q taken just before its CSB fall and before the next
    flipped = []
    per_read = []
    for index in counted:
        start, stop = falls[index], falls[index + 1]
        old = [before(time, waves[f"v(q{bit})"], start) > vdd / 2 for bit in range(BITS)]
        new = [before(time, waves[f"v(q{bit})"], stop) > vdd / 2 for bit in range(BITS)]
        flipped.append(sum(first != last for first, last in zip(old, new)))
        per_read.append(-vdd * integral(time, waves["i(vdd_macro)"], start, stop) * 1e12)
    worst = max(run["joules"] for run in runs)
    result = [("read_pj", f"{worst * 1e12:.6g}"), ("cycles", str(len(counted))),
              ("bits_flipped_min", str(min(flipped)))]
    result += figures
    result += [(f"read{index}_pj", f"{value:.4g}") for index, value in enumerate(per_read)]
    result += [(f"read{index}_flipped", str(count)) for index, count in enumerate(flipped)]
    return result


def leakage(waves, vdd, options):
    time = waves["time"]
    start = time[0] + 0.6 * (time[-1] - time[0]) if options.start is None else options.start * 1e-9
    stop = time[-1] if options.stop is None else options.stop * 1e-9
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns is not inside the record")

    def mean(name):
        return integral(time, waves[name], start, stop) / (stop - start)

    per_bit = (abs(mean("i(vcell)")) + abs(mean("i(vpre)"))) * 1e9 / ARRAY_BITS
    figures = [("leak_na_per_bit", f"{per_bit:.6g}")]
    if "i(vdd_macro)" in waves:
        figures.append(("standby_na", f"{abs(mean('i(vdd_macro)')) * 1e9:.6g}"))
    return figures


BENCHES = {"pattern": pattern, "access": access, "split": split, "energy": energy, "leakage": leakage}


def measure(bench, path, vdd, options):
    if not vdd > 0:
        raise MeasureError(f"supply {vdd:g} V is not positive")
    waves = read_waves(path, COLUMNS[bench])
    return BENCHES[bench](waves, vdd, options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure one unaset bench from its waves.txt")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--file", help="wave file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--polarity", help="split: +1 if the accessed cell stores a 1 (default: $SIGNOFF_POLARITY or +1)")
    parser.add_argument("--set-threshold", type=float, help="split: SET level in volts (default: vdd/2)")
    parser.add_argument("--from", dest="start", type=float, help="leakage: window start in ns")
    parser.add_argument("--to", dest="stop", type=float, help="leakage: window end in ns")
    options = parser.parse_args(argv)

    try:
        path = options.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise MeasureError("neither --file nor SIGNOFF_DIR is given")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")
        vdd = options.vdd
        if vdd is None:
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise MeasureError("neither --vdd nor a numeric SIGNOFF_VDD is given")
        figures = measure(options.bench, path, vdd, options)
    except MeasureError as error:
        print(f"measure.py {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
