"""Read SNM of the 6T cell from the butterfly curves that benches/snm.sp writes.

Both halves are drawn in one plane, x = Q and y = QB: half A as (a_in, a_out), half B as
(b_out, b_in). Both fall monotonically, so a line y = x + c meets each once, at xa(c) and xb(c).
The largest square in the upper-left lobe with its diagonal on that line has side xa(c) - xb(c);
in the lower-right lobe the side is xb(c) - xa(c). With straight segments between the points of
each curve, xa(c) - xb(c) is linear in c between the c values of the points of either curve. Its
extremes lie at such values or at the ends of the range that both curves span, so evaluating it
at every point of both curves and at those two ends finds the maximum exactly.
"""
import math
import os
import sys

FILE = "snm_curves.txt"
COLUMNS = ("a_in", "a_out", "b_in", "b_out")


class CurveError(Exception):
    """The curves file is missing, garbled or unusable."""


def read_curves(path):
    """The four columns of a wrdata file as lists of floats, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if not lines:
        raise CurveError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise CurveError(f"{path} has no column {', '.join(missing)} in its header {header}")
    index = {name: header.index(name) for name in COLUMNS}
    data = {name: [] for name in COLUMNS}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise CurveError(f"{path} line {number}: {len(row)} fields, the header has {len(header)}")
        for name in COLUMNS:
            try:
                value = float(row[index[name]])
            except ValueError as error:
                raise CurveError(f"{path} line {number}: {row[index[name]]!r} is not a number") from error
            if not math.isfinite(value):
                raise CurveError(f"{path} line {number}: {name} is {value}")
            data[name].append(value)
    if len(data["a_in"]) < 3:
        raise CurveError(f"{path} has {len(data['a_in'])} rows, too few for a transfer curve")
    return data


def _crossings(points):
    """(u, x) for each point, u = y - x being the c of the line through it; sorted by u.

    A u that repeats is dropped, since _x_at divides by the step in u."""
    pairs = sorted((y - x, x) for x, y in points)
    out = []
    for u, x in pairs:
        if out and u - out[-1][0] <= 1e-15:
            continue
        out.append((u, x))
    if len(out) < 2:
        raise CurveError("a transfer curve has fewer than two distinct points")
    return out


def _x_at(pairs, c):
    """x where the line y = x + c meets the curve, by linear interpolation in u."""
    lo, hi = 0, len(pairs) - 1
    if c <= pairs[0][0]:
        return pairs[0][1]
    if c >= pairs[hi][0]:
        return pairs[hi][1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if pairs[mid][0] <= c:
            lo = mid
        else:
            hi = mid
    (u0, x0), (u1, x1) = pairs[lo], pairs[hi]
    return x0 + (x1 - x0) * (c - u0) / (u1 - u0)


def lobes(curve_a, curve_b):
    """Sides of the largest squares in the two lobes, (upper-left, lower-right), in volts.

    curve_a: (x, y) points of the curve y = fa(x); curve_b: (x, y) points of the curve x = fb(y),
    both in the plane x = Q, y = QB."""
    pa, pb = _crossings(curve_a), _crossings(curve_b)
    low = max(pa[0][0], pb[0][0])
    high = min(pa[-1][0], pb[-1][0])
    if low > high:
        raise CurveError("the two transfer curves span no common range")
    cs = sorted({u for u, _ in pa + pb if low <= u <= high} | {low, high})
    # a lobe that is not there (a cell with one stable state) stays at 0
    upper_left = lower_right = 0.0
    for c in cs:
        d = _x_at(pa, c) - _x_at(pb, c)
        upper_left = max(upper_left, d)
        lower_right = max(lower_right, -d)
    return upper_left, lower_right


def snm_from_data(data):
    """Sides of both lobes, in volts, from the columns that read_curves returns."""
    curve_a = list(zip(data["a_in"], data["a_out"]))
    curve_b = list(zip(data["b_out"], data["b_in"]))
    return lobes(curve_a, curve_b)


def snm_mv(path):
    """(read SNM, upper-left lobe, lower-right lobe) in mV; the read SNM is the smaller lobe."""
    upper_left, lower_right = snm_from_data(read_curves(path))
    return 1000 * min(upper_left, lower_right), 1000 * upper_left, 1000 * lower_right


def locate(argv):
    """The curves file: argv[1], or the one in that folder; else the one in $SIGNOFF_DIR."""
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CurveError("no file given and SIGNOFF_DIR is not set")
        path = folder
    return os.path.join(path, FILE) if os.path.isdir(path) else path


def main(argv):
    try:
        snm, upper_left, lower_right = snm_mv(locate(argv))
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"butterfly lobes in mV: upper-left {upper_left:.2f}, lower-right {lower_right:.2f}")
    print(f"read_snm_mv = {snm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
