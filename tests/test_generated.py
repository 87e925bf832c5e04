"""Committed generated netlists and decks against their generators."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))

import make_benches  # noqa: E402
import make_core  # noqa: E402


def test_core_netlist_is_current():
    print("comparing cells/erdcell_core.sp with cells/make_core.py")
    assert (ROOT / "cells" / "erdcell_core.sp").read_text() == make_core.core()


@pytest.mark.parametrize("name", sorted(make_benches.DECKS))
def test_deck_is_current(name):
    print(f"comparing benches/{name} with benches/make_benches.py")
    assert (ROOT / "benches" / name).read_text() == make_benches.DECKS[name]()


def test_pattern_deck_covers_every_cycle():
    print("checking the pattern deck's stop time and clock")
    import pattern_sequence as sequence
    deck = make_benches.pattern()
    assert f"tran 0.1n {sequence.stop_ns():g}n uic" in deck
    clock = next(line for line in deck.splitlines() if line.startswith("VclkSRC"))
    assert clock.count("{vdd}") == 2 * len(sequence.cycles())
