"""Pattern bench cycle list."""

from dataclasses import dataclass

PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
INPUT_DELAY_NS = 0.4
WORDS = 16
BITS = 16
CHECKERBOARD = (0x5555, 0xAAAA)


@dataclass(frozen=True)
class Cycle:
    op: str
    address: int = 0
    data: int = 0
    counted: bool = False

    @property
    def write(self):
        return self.op == "write"

    @property
    def enabled(self):
        return self.op in ("write", "read")


def checkerboard(word):
    return CHECKERBOARD[word % 2]


def inverse(word):
    return checkerboard(word) ^ 0xFFFF


def cycles():
    """Return the cycles in order, one per rising CLK edge.

    The ascending pass reads each word and writes its inverse over it, so
    a decoder that maps two addresses to one row reads back the wrong word
    there or in the descending pass, which only reads.
    """
    sequence = [Cycle("idle")]

    # write the checkerboard
    for word in range(WORDS):
        sequence.append(Cycle("write", word, checkerboard(word)))

    # set Q to the opposite of the first counted read
    sequence.append(Cycle("read", WORDS - 1, checkerboard(WORDS - 1)))

    # read the checkerboard and write its inverse, ascending
    for word in range(WORDS):
        sequence.append(Cycle("read", word, checkerboard(word), counted=True))
        sequence.append(Cycle("write", word, inverse(word)))

    # read the inverse, descending
    for word in reversed(range(WORDS)):
        sequence.append(Cycle("read", word, inverse(word), counted=True))

    sequence.append(Cycle("idle"))
    return sequence


def edge_ns(index):
    """Return the time of the rising CLK edge of cycle index."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def stop_ns():
    return edge_ns(len(cycles()))
