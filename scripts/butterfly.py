"""Static noise margins of the bit cell from the butterfly curves written by benches/snm.sp.

Each file holds three columns under a header line: the swept input, the output of
the half cell that drives q (its input is qb), and the output of the half cell that
drives qb (its input is q). The figures are printed in mV.
"""

import os
import sys
from pathlib import Path

import numpy as np

FIGURES = {
    "read_snm_mv": "snm_read.dat",
    "hold_snm_mv": "snm_hold.dat",
    "write_port_snm_mv": "snm_write.dat",
}


class BadCurve(Exception):
    pass


def read_curves(path):
    path = Path(path)
    if not path.is_file():
        raise BadCurve(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BadCurve(f"{path}: no data")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadCurve(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 20:
        raise BadCurve(f"{path}: expected three columns and at least 20 rows")
    if not np.all(np.isfinite(table)):
        raise BadCurve(f"{path}: a value is not finite")
    sweep, out_q, out_qb = table.T
    if np.any(np.diff(sweep) <= 0):
        raise BadCurve(f"{path}: the swept input does not rise")
    return sweep, out_q, out_qb


def lobes(sweep, out_q, out_qb):
    """Sides of the largest squares in the two lobes, in volts.

    Curve A is q = out_q(qb) and curve B is qb = out_qb(q), drawn on the (qb, q)
    plane. Both fall, so the largest square in a lobe has its diagonal on a line
    q = qb + c, with one corner on each curve. Along such a line the side is the
    difference of the two curves' qb coordinates.
    """
    swing = sweep[-1] - sweep[0]
    for out in (out_q, out_qb):
        if out[0] - out[-1] < swing / 2:
            raise BadCurve("a half cell does not invert across the sweep")

    # curve A: c falls with qb
    offset_a = out_q - sweep
    # curve B: c rises with q
    offset_b = sweep - out_qb
    if np.any(np.diff(offset_a) >= 0) or np.any(np.diff(offset_b) <= 0):
        raise BadCurve("a transfer curve rises faster than unity gain")

    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    offsets = np.union1d(offset_a, offset_b)
    offsets = offsets[(offsets >= low) & (offsets <= high)]
    qb_on_a = np.interp(offsets, offset_a[::-1], sweep[::-1])
    qb_on_b = np.interp(offsets, offset_b, out_qb)
    side = qb_on_a - qb_on_b
    return side.max(), (-side).max()


def noise_margin(sweep, out_q, out_qb):
    return min(lobes(sweep, out_q, out_qb))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    figures = {}
    try:
        for name, file in FIGURES.items():
            figures[name] = noise_margin(*read_curves(Path(folder) / file))
    except BadCurve as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
