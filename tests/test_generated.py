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
