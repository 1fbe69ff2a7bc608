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


def checkerboard_ic(node):
    """.ic lines that start every cell in its checkerboard state; node names a storage node from row, col and side."""
    lines = []
    for row in range(ROWS):
        word = checkerboard(row)
        for col in range(WORD_BITS):
            high = (word >> col) & 1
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


def power():
    """Warm-up, then every row in turn read and rewritten with its inverse, over a checkerboard held from the start.

    Every measured read flips all 16 outputs, every write all 16 data inputs and the
    cells of its row, and the address walks every row.
    """
    warm_up = [("write", 0, checkerboard(0)), ("read", 1, checkerboard(1))]
    measured = []
    for row in range(ROWS):
        measured += [("read", row, checkerboard(row)), ("write", row, inverse(checkerboard(row)))]
    return warm_up, measured


def cycle_start_ns(cycle):
    """Rising CLK edge of an operation's cycle; operations follow the reset cycles."""
    return (RESET_CYCLES + cycle) * PERIOD_NS + PERIOD_NS / 2
