"""Pattern sequence against decoder faults."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from pattern_sequence import BITS, WORDS, checkerboard, cycles  # noqa: E402


def wrong_counted_bits(row_of):
    """Run the sequence on an ideal array whose decoder is row_of."""
    array = {}
    wrong = 0
    for cycle in cycles():
        row = row_of(cycle.address)
        if cycle.op == "write":
            array[row] = cycle.data
        elif cycle.op == "read" and cycle.counted:
            stored = array.get(row, 0)
            wrong += bin((stored ^ cycle.data) & (2**BITS - 1)).count("1")
    return wrong


def test_good_decoder_reads_every_word_right():
    print("running the sequence on a correct decoder")
    assert wrong_counted_bits(lambda address: address) == 0


@pytest.mark.parametrize("name, row_of", [
    ("ignores A1", lambda address: address & ~0b0010),
    ("ignores A3", lambda address: address & ~0b1000),
    ("ignores A3 to A1", lambda address: address & 0b0001),
    ("ignores A0", lambda address: address & ~0b0001),
    ("A2 stuck at 1", lambda address: address | 0b0100),
    ("rows 5 and 6 shorted", lambda address: 5 if address in (5, 6) else address),
    ("rows 6 and 5 shorted", lambda address: 6 if address in (5, 6) else address),
    ("rows 0 and 15 shorted", lambda address: 15 if address in (0, 15) else address),
])
def test_aliasing_decoder_reads_wrong_bits(name, row_of):
    print(f"running the sequence on a decoder that {name}")
    assert wrong_counted_bits(row_of) > 0


def test_swapped_rows_are_not_a_fault():
    # a one-to-one decoder stores every word, so the sequence must pass it
    print("running the sequence on a decoder with rows 3 and 12 swapped")
    swap = {3: 12, 12: 3}
    assert wrong_counted_bits(lambda address: swap.get(address, address)) == 0


def test_counted_reads_toggle_every_bit():
    print("checking that each counted read inverts the previous read")
    reads = [cycle for cycle in cycles() if cycle.op == "read"]
    assert sum(cycle.counted for cycle in reads) == 2 * WORDS
    for before, after in zip(reads, reads[1:]):
        assert before.data ^ after.data == 2**BITS - 1
    assert reads[0].data == checkerboard(WORDS - 1)


def test_descending_pass_only_reads():
    print("checking the cycle count and the read-only descending pass")
    sequence = cycles()
    assert len(sequence) == 67
    last_write = max(index for index, cycle in enumerate(sequence) if cycle.write)
    descending = [cycle for cycle in sequence[last_write + 1:] if cycle.counted]
    assert [cycle.address for cycle in descending] == list(reversed(range(WORDS)))
