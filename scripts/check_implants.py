#!/usr/bin/env python3
"""Count where a drawn layout's diffusion or tap lacks its implant's enclosure.

The kit's rules nsd.5 and psd.5 ask nsdm and psdm to enclose the diffusion and tap that they
dope by 0.125 um, except on an edge where tap butts diffusion. A shape
that stops on the same line as its implant, as a tap row cut at a block's edge does, has no
enclosure at all there; this check grows each doped shape by the rule and counts what of it
falls outside the implant, so such an edge is counted too.

Prints `implant_enclosure_errors = N` and the first places, in um of the top cell. Exits
non-zero when the layout can't be read or holds no diffusion.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
# the kit's gds layers, as the array's drawing names them
from draw_array import DIFF, NSDM, PSDM, TAP  # noqa: E402

ENCLOSURE_UM = 0.125
SHOWN = 6


def flat_region(layout, top, layer):
    region = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    return region


def violations(layout, top):
    """Each implant's missing enclosure of diffusion and of tap: {"nsdm around tap": region, ...}."""
    grow = round(ENCLOSURE_UM / layout.dbu)
    diff = flat_region(layout, top, DIFF)
    tap = flat_region(layout, top, TAP)
    if diff.is_empty():
        raise ValueError("the layout holds no diffusion")
    implants = {"nsdm": flat_region(layout, top, NSDM), "psdm": flat_region(layout, top, PSDM)}
    found = {}
    for name, implant in implants.items():
        # a butting edge needs no enclosure: what grows across it lies on the other
        # implant's diffusion or tap
        butted = (diff + tap) & implants["psdm" if name == "nsdm" else "nsdm"]
        for kind, shapes in (("diffusion", diff), ("tap", tap)):
            doped = shapes & implant
            # square corners: a rectangle of implant that meets the rule on each side passes
            missing = doped.sized(grow, grow, 2) - implant - butted
            missing.merge()
            found[f"{name} around {kind}"] = missing
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"check_implants: can't read {args.gds}: {error}")
    top = layout.cell(args.cell) if args.cell else layout.top_cell()
    if top is None:
        sys.exit(f"check_implants: no cell {args.cell} in {args.gds}")
    try:
        found = violations(layout, top)
    except ValueError as error:
        sys.exit(f"check_implants: {args.gds}: {error}")

    total = 0
    for rule, region in found.items():
        places = [polygon.bbox().center() for polygon in region.each()]
        total += len(places)
        if places:
            shown = ", ".join(f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
                              for point in sorted(places, key=lambda point: (point.x, point.y))[:SHOWN])
            more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
            print(f"{rule}: {len(places)} short of {ENCLOSURE_UM} um at {shown}{more}")
    print(f"implant_enclosure_errors = {total}")


if __name__ == "__main__":
    main()
