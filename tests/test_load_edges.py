"""Decks that compare the row-line load fixture with the whole core."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import load_edges  # noqa: E402

READSIGNAL = (ROOT / "benches" / "readsignal.sp").read_text()


def test_word_zero_holds_eight_zeros():
    print("counting the zeros of word 0 in the whole-core deck")
    bits = [load_edges.stored(column, 0) for column in range(load_edges.COLUMNS)]
    assert bits[0] and not bits[1]
    assert bits.count(False) == 8


def test_whole_core_replaces_the_fixture():
    print("checking that the whole-core deck holds sixteen columns and no fixture")
    deck = load_edges.whole_core(READSIGNAL)
    assert deck.count("erdcell_column\n") == 16
    assert deck.count("erdcell_writedriver\n") == 16
    assert "erdcell_rowload" not in deck
    assert deck.count(".ic v(xcol15.xb") == 16


def test_edges_are_measured():
    print("checking the edge measures of both decks")
    for deck in (load_edges.with_edges(READSIGNAL), load_edges.with_edges(load_edges.whole_core(READSIGNAL))):
        assert "meas tran t_rwl0 when v(rwl0)=$&half rise=1" in deck
        assert "meas tran t_sae when v(xcol0.sae)=$&half rise=1 from=3n" in deck
        assert "tran 5p 9.0n uic" in deck


def test_changed_deck_fails():
    print("feeding a readsignal deck with another transient line")
    with pytest.raises(ValueError, match="tran"):
        load_edges.with_edges(READSIGNAL.replace("tran 20p 9.0n 0 0.1n uic", "tran 10p 9.0n uic"))
