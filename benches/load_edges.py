#!/usr/bin/env python3
"""Row-line edges of the load fixture against all sixteen columns"""

import sys
from pathlib import Path

from make_benches import VREF_FRACTION

HERE = Path(__file__).resolve().parent
COLUMNS = 16
WORDS = 16

EDGES = """
meas tran t_wl_en when v(wl_en)=$&half rise=1
meas tran t_pch_n when v(pch_n)=$&half rise=1
meas tran t_rwl0 when v(rwl0)=$&half rise=1
"""


def with_edges(deck):
    """Return the deck measuring WL_EN, PCH_N and RWL0 at mid-rail, beside its SAE, on a 5 ps step."""
    for old, new in [("save v(vdd) v(xcol0.sae)", "save v(vdd) v(xcol0.sae) v(rwl0) v(pch_n) v(wl_en)"),
                     ("let half = supply / 2\n", "let half = supply / 2\n" + EDGES),
                     ("tran 20p 9.0n 0 0.1n uic", "tran 5p 9.0n uic")]:
        if old not in deck:
            raise ValueError(f"readsignal deck has no {old.strip()!r}")
        deck = deck.replace(old, new, 1)
    return deck


def stored(column, word):
    """Return the bit of the whole-core deck: column 0 reads a 1, column 1 a 0, the rest alternate."""
    if column < 2:
        return (column == 0) == (word == 0)
    return (column % 2 == 0) == (word % 2 == 0)


def whole_core(deck):
    """Return the readsignal deck with all sixteen columns and write drivers in place of the fixture."""
    start = deck.index("* column 0 reads a stored 1")
    end = deck.index("* output loads")
    rows = " ".join(f"rwl{word}" for word in range(WORDS))
    writes = " ".join(f"wwl{word}" for word in range(WORDS))
    body = ["* all sixteen columns, word 0 holding eight zeros"]
    states = []
    for column in range(COLUMNS):
        body += [f"Xwd{column} data{min(column, 1)} hold wr_en wbl{column} wblb{column} vdd 0 erdcell_writedriver",
                 f"Xcol{column} q{column} wbl{column} wblb{column}",
                 f"+ {rows}",
                 f"+ {writes} pch_n saen vref vdd vdda 0 erdcell_column"]
        for word in range(WORDS):
            high, low = ("q", "qb") if stored(column, word) else ("qb", "q")
            states.append(f".ic v(xcol{column}.xb{word}.{high})={{vdd}} v(xcol{column}.xb{word}.{low})=0")
        states.append(f".ic v(xcol{column}.rbl)={{vdd}} v(xcol{column}.xsa.ref)={{{VREF_FRACTION}*vdd}}")
    body += ["", "Xvrefc vref 0 cap_cmim w=10u l=10u", "", ""]
    deck = deck[:start] + "\n".join(body) + deck[end:]
    start = deck.index("* stored data")
    end = deck.index(".control")
    return deck[:start] + "* stored data\n" + "\n".join(states) + "\n\n" + deck[end:]


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (HERE / "readsignal.sp").read_text()
    (folder / "edges_fixture.sp").write_text(with_edges(deck))
    (folder / "edges_core.sp").write_text(with_edges(whole_core(deck)))
    print(f"load_edges: written edges_fixture.sp and edges_core.sp in {folder}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/load_edges")
