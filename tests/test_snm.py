"""Known answers for benches/snm.py, the read SNM post script of the snm bench."""
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm.py"
_spec = importlib.util.spec_from_file_location("snm_post", SCRIPT)
snm = importlib.util.module_from_spec(_spec)
_writes = sys.dont_write_bytecode
sys.dont_write_bytecode = True  # leave no __pycache__ among the benches
try:
    _spec.loader.exec_module(snm)
finally:
    sys.dont_write_bytecode = _writes


def step(vdd, trip, n=241):
    """(input, output) points of an ideal inverter switching at trip, with its vertical edge."""
    xs = [vdd * i / (n - 1) for i in range(n)]
    points = [(x, vdd) for x in xs if x < trip] + [(trip, vdd), (trip, 0.0)]
    return points + [(x, 0.0) for x in xs if x > trip]


def smooth(vdd, trip, gain, low=0.0, n=601):
    """(input, output) points of a tanh inverter switching at trip, its low level lifted to low."""
    xs = [vdd * i / (n - 1) for i in range(n)]
    return [(x, low + (vdd - low) * 0.5 * (1 - math.tanh(gain * (x - trip)))) for x in xs]


def write(path, half_a, half_b):
    """A wrdata-like file: half A is input Q, output QB; half B is input QB, output Q."""
    assert len(half_a) == len(half_b)
    rows = ["v-sweep a_in a_out b_in b_out"]
    for i, ((a_in, a_out), (b_in, b_out)) in enumerate(zip(half_a, half_b)):
        rows.append(f" {i:.6e} {a_in:.9e} {a_out:.9e} {b_in:.9e} {b_out:.9e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def pad(points, n):
    """The same curve with its last point repeated up to n points (a file needs equal columns)."""
    return points + [points[-1]] * (n - len(points))


def pair(half_a, half_b):
    n = max(len(half_a), len(half_b))
    return pad(half_a, n), pad(half_b, n)


def brute_lobes(fa, fb, vdd, grid=241):
    """Largest squares by direct search: lower-left corner (x0, y0) on a grid, side by bisection.

    Upper-left lobe: below curve A (y <= fa(x)) and right of curve B (x >= fb(y)); a square fits
    when its lower-left corner is right of B and its upper-right corner below A. The lower-right
    lobe is the mirror: upper-right corner left of B, lower-left corner above A."""
    best_ul = best_lr = 0.0
    points = [vdd * i / (grid - 1) for i in range(grid)]
    for x0 in points:
        for y0 in points:
            if x0 >= fb(y0) and y0 <= fa(x0):
                lo, hi = 0.0, vdd
                for _ in range(40):
                    s = (lo + hi) / 2
                    if y0 + s <= fa(x0 + s) and x0 + s <= vdd:
                        lo = s
                    else:
                        hi = s
                best_ul = max(best_ul, lo)
            if x0 <= fb(y0) and y0 >= fa(x0):
                lo, hi = 0.0, vdd
                for _ in range(40):
                    s = (lo + hi) / 2
                    if x0 + s <= fb(y0 + s) and y0 + s <= vdd:
                        lo = s
                    else:
                        hi = s
                best_lr = max(best_lr, lo)
    return best_ul, best_lr


def test_symmetric_steps(tmp_path):
    # both halves switch at vdd/2: each lobe is a box 0.6 V by 0.6 V
    path = write(tmp_path / "snm_curves.txt", *pair(step(1.2, 0.6), step(1.2, 0.6)))
    value, upper_left, lower_right = snm.snm_mv(path)
    assert upper_left == pytest.approx(600, abs=1e-6)
    assert lower_right == pytest.approx(600, abs=1e-6)
    assert value == pytest.approx(600, abs=1e-6)


def test_asymmetric_steps_pick_the_smaller_lobe_in_either_order(tmp_path):
    # half A (input Q) switches at 0.3 V, half B (input QB) at 0.5 V, vdd 1.2 V.
    # Upper-left lobe: Q in [0, 0.3], QB in [0.5, 1.2] -> side min(0.3, 0.7) = 0.3 V.
    # Lower-right lobe: Q in [0.3, 1.2], QB in [0, 0.5] -> side min(0.9, 0.5) = 0.5 V.
    path = write(tmp_path / "ab.txt", *pair(step(1.2, 0.3), step(1.2, 0.5)))
    value, upper_left, lower_right = snm.snm_mv(path)
    assert (upper_left, lower_right) == (pytest.approx(300, abs=1e-6), pytest.approx(500, abs=1e-6))
    assert value == pytest.approx(300, abs=1e-6)
    # the halves exchanged: the small lobe is now the lower-right one
    path = write(tmp_path / "ba.txt", *pair(step(1.2, 0.5), step(1.2, 0.3)))
    value, upper_left, lower_right = snm.snm_mv(path)
    assert (upper_left, lower_right) == (pytest.approx(500, abs=1e-6), pytest.approx(300, abs=1e-6))
    assert value == pytest.approx(300, abs=1e-6)


def test_lobes_limited_by_the_other_side(tmp_path):
    # vdd 1.0, trips 0.8 and 0.7: upper-left min(0.8, 0.3) = 0.3, lower-right min(0.2, 0.7) = 0.2
    path = write(tmp_path / "c.txt", *pair(step(1.0, 0.8), step(1.0, 0.7)))
    value, upper_left, lower_right = snm.snm_mv(path)
    assert upper_left == pytest.approx(300, abs=1e-6)
    assert lower_right == pytest.approx(200, abs=1e-6)
    assert value == pytest.approx(200, abs=1e-6)


@pytest.mark.parametrize("trip_a, trip_b, low", [(0.6, 0.6, 0.15), (0.5, 0.62, 0.2), (0.62, 0.5, 0.1)])
def test_smooth_curves_match_a_direct_search(tmp_path, trip_a, trip_b, low):
    vdd, gain = 1.2, 12.0
    half_a, half_b = smooth(vdd, trip_a, gain, low), smooth(vdd, trip_b, gain, low)
    value, upper_left, lower_right = snm.snm_mv(write(tmp_path / "s.txt", half_a, half_b))

    def fa(x):
        return low + (vdd - low) * 0.5 * (1 - math.tanh(gain * (x - trip_a)))

    def fb(y):
        return low + (vdd - low) * 0.5 * (1 - math.tanh(gain * (y - trip_b)))

    ul, lr = brute_lobes(fa, fb, vdd)
    assert upper_left == pytest.approx(1000 * ul, abs=6)
    assert lower_right == pytest.approx(1000 * lr, abs=6)
    assert value == pytest.approx(1000 * min(ul, lr), abs=6)
    assert 50 < value < 600


def test_monostable_cell_gives_zero(tmp_path):
    # half A always high, half B always high: one crossing only, no second lobe
    n = 50
    flat_high = [(1.2 * i / (n - 1), 1.2 - 0.1 * i / (n - 1)) for i in range(n)]
    value, _, _ = snm.snm_mv(write(tmp_path / "m.txt", flat_high, smooth(1.2, 0.6, 10, n=n)))
    assert value < 1


def test_missing_file_raises(tmp_path):
    with pytest.raises(snm.CurveError):
        snm.snm_mv(tmp_path / "snm_curves.txt")


@pytest.mark.parametrize("text", [
    "",
    "v-sweep a_in a_out b_in b_out\n",
    "v-sweep a_in a_out b_in\n0 0 1.2 0\n1 1.2 0 1.2\n2 0.6 0.6 0.6\n",
    "v-sweep a_in a_out b_in b_out\n0 0 1.2 0 1.2\n1 0.6 zz 0.6 0.6\n2 1.2 0 1.2 0\n",
    "v-sweep a_in a_out b_in b_out\n0 0 1.2 0 1.2\n1 0.6 0.6 0.6\n2 1.2 0 1.2 0\n",
    "v-sweep a_in a_out b_in b_out\n0 0 1.2 0 1.2\n1 0.6 nan 0.6 0.6\n2 1.2 0 1.2 0\n",
    "\x00\x01garbage\x02\n\x03\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "snm_curves.txt"
    path.write_text(text)
    with pytest.raises(snm.CurveError):
        snm.snm_mv(path)


def run_script(env_dir=None, args=()):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


def test_script_reads_the_run_folder_and_prints_the_figure(tmp_path):
    write(tmp_path / "snm_curves.txt", *pair(step(1.2, 0.3), step(1.2, 0.5)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["read_snm_mv = 300.00"]


@pytest.mark.parametrize("content", [None, "v-sweep a_in a_out b_in b_out\n0 0 1.2 0 oops\n"])
def test_script_fails_without_a_figure(tmp_path, content):
    if content is not None:
        (tmp_path / "snm_curves.txt").write_text(content)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert result.stderr


def test_script_fails_without_a_run_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert figures(result.stdout) == []
