"""Cycle patterns and input timing shared by the bench generator and the march checker."""

PERIOD_NS = 20.0
EDGE_NS = 0.1
RESET_CYCLES = 3
WORD_BITS = 16
ROWS = 16

CHECKER_EVEN = 0x5555
CHECKER_ODD = 0xAAAA
ALL_ONES = 0xFFFF


def checkerboard(row):
    return CHECKER_EVEN if row % 2 == 0 else CHECKER_ODD


def held_ic(node, word=checkerboard):
    """.ic lines that start every cell in the state of its row's word; node names a storage node from row, col and side."""
    lines = []
    for row in range(ROWS):
        for col in range(WORD_BITS):
            high = (word(row) >> col) & 1
            lines.append(f".ic v({node.format(row=row, col=col, side='q')})={'{vdd}' if high else '0'} "
                         f"v({node.format(row=row, col=col, side='qb')})={'0' if high else '{vdd}'}")
    return lines


def inverse(word):
    return ~word & ALL_ONES


def march(rows=ROWS):
    """Checkerboard into every row, then each row read and inverted in turn, then the inverse read from the last row down.

    Reading and rewriting row by row makes an aliased row read back wrong, and
    every read after the first flips all 16 outputs.
    """
    operations = [("write", row, checkerboard(row)) for row in range(rows)]
    for row in range(rows):
        operations.append(("read", row, checkerboard(row)))
        operations.append(("write", row, inverse(checkerboard(row))))
    operations += [("read", row, inverse(checkerboard(row))) for row in reversed(range(rows))]
    return operations


SHORT_MARCH_ROWS = 2


def power_word(row):
    """The word that the power bench holds in a row from the start: pairs of rows alternate, so even rows read in turn differ."""
    return CHECKER_EVEN if (row // 2) % 2 == 0 else CHECKER_ODD


def power():
    """Warm-up, then every row in turn, even rows read and odd rows rewritten with their inverse.

    Every measured read flips all 16 outputs, every write all 16 data inputs and the
    cells of its row, and the address walks every row, one a cycle.
    """
    warm_up = [("write", 0, power_word(0)), ("read", 2, power_word(2))]
    measured = []
    for row in range(0, ROWS, 2):
        measured += [("read", row, power_word(row)), ("write", row + 1, inverse(power_word(row + 1)))]
    return warm_up, measured


def cycle_start_ns(cycle):
    """Rising CLK edge of an operation's cycle; operations follow the reset cycles."""
    return (RESET_CYCLES + cycle) * PERIOD_NS + PERIOD_NS / 2
