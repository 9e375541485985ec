# The committed generated decks and includes match what their scripts write now
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ioff_deck  # noqa: E402
import stimulus  # noqa: E402

INCLUDES = ["pattern", "access", "startup", "energy", "leakage", "macro_start"]


def test_ioff_deck_is_current():
    assert (ROOT / "benches" / "ioff.sp").read_text() == ioff_deck.deck()


@pytest.fixture
def fresh(tmp_path, monkeypatch):
    monkeypatch.setattr(stimulus, "OUT", tmp_path)
    stimulus.main()
    return tmp_path


@pytest.mark.parametrize("name", INCLUDES)
def test_stimulus_include_is_current(fresh, name):
    committed = ROOT / "benches" / "generated" / f"{name}.inc"
    assert committed.read_text() == (fresh / f"{name}.inc").read_text()


def test_no_stray_includes(fresh):
    committed = sorted(path.name for path in (ROOT / "benches" / "generated").glob("*.inc"))
    assert committed == sorted(path.name for path in fresh.glob("*.inc"))


def test_pattern_starts_from_the_inverse():
    # The first 16 writes must flip every cell, so the start state is the inverse checkerboard
    text = (ROOT / "benches" / "generated" / "macro_start.inc").read_text()
    word0_bit0 = "v(xdut.xcol0.xcell0.q)={vdd}"
    word0_bit1 = "v(xdut.xcol1.xcell0.q)=0"
    assert stimulus.checkerboard(0) & 1 == 0 and word0_bit0 in text
    assert stimulus.checkerboard(0) >> 1 & 1 == 1 and word0_bit1 in text


def levels(line):
    """(time_ns, high) pairs of a PWL line from stimulus.pwl."""
    fields = line[line.index("PWL(") + 4:-1].split()
    return [(float(time[:-1]), level == "{vdd}") for time, level in zip(fields[::2], fields[1::2])]


def level_at(line, moment):
    points = levels(line)
    return [high for time, high in points if time <= moment][-1]


def test_held_read_shows_a_write_of_the_complement():
    # A read of word 3 at 12 ns held low 6.25 ns: CSB rises at 18.25 ns, the next fall waits the
    # 0.5 ns high time, and from 0.6 ns after the fall until 0.3 ns before the next one the inputs
    # show a write of the complement of word 3, not of the last word written, into word 3
    cycles = [("w", 3, 0x0F0F), ("w", 5, 0x1234), ("r", 3), ("r", 3)]
    falls, end, lines = stimulus.sequence(cycles, low={2: 6.25}, wander={2})
    assert falls == [2.0, 7.0, 12.0, 18.75]
    assert end == pytest.approx(18.75 + 5.5)
    source = {line.split()[0]: line for line in lines}
    assert level_at(source["Vcsb"], 18.2) is False and level_at(source["Vcsb"], 18.5) is True
    for moment, write in ((12.65, False), (12.75, True), (18.4, True), (18.6, False)):
        assert level_at(source["Vweb"], moment) is (not write)
    word = sum(level_at(source[f"Vd{bit}"], 15.0) << bit for bit in range(16))
    assert word == 0x0F0F ^ 0xFFFF
    assert sum(level_at(source[f"Va{bit}"], 15.0) << bit for bit in range(4)) == 3


def test_held_write_is_refused():
    with pytest.raises(ValueError):
        stimulus.sequence([("w", 3, 0x0F0F), ("r", 3)], wander={0})
