#!/usr/bin/env python3
"""Draw the 10T bit cell on sky130A logic rules and tile it into sram_array."""
import argparse
import math
from pathlib import Path

import klayout.db as db

# the array's shape and the dummy row's split are the schematic's
from gen_netlists import COLS, DUMMY_RWLR_FROM, REPLICA_CELLS, ROWS

# gds layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

# device sizes, as in spice/bitcell.sp
PD_W = 1.0
PG_W = 0.8
SMALL_W = 0.42
PU_L = 0.5
SENSE_P_L = 0.25
GATE_L = 0.15

CUT = 0.17
CUT_PITCH = 0.34

# rows of the tile, bottom to top: vss rail and substrate tap, nmos, the routing
# levels of the poly contacts, pmos, vdd rail and well tap
TAP_HALF = 0.125
# a tap row's end at the array's edge: inside the implant by its enclosure (nsd.5, psd.5),
# and past its last contact by the 0.12 um that a tap contact needs in one direction
TAP_END = 0.125
TAP_CUT_END = 0.12
N_BOTTOM = TAP_HALF + 0.27
READ_N_TOP = N_BOTTOM + SMALL_W
PG_TOP = N_BOTTOM + PG_W
N_TOP = N_BOTTOM + PD_W

# the read buffer's nmos is short, so its contacts sit lower than the core's
LEVEL_X = READ_N_TOP + 0.275
LEVEL_Q_READ = LEVEL_X + 0.435
LEVEL_WWL = N_TOP + 0.29
# B's contact pad clears the branch from q to C that passes under it
LEVEL_CORE = LEVEL_WWL + 0.43
LEVEL_RWL = LEVEL_WWL - 0.40
# Magic wants 0.235 um from a poly contact to p-diffusion (licon.9 with psdm.5a)
P_BOTTOM = LEVEL_CORE + 0.325
P_TOP = P_BOTTOM + SMALL_W
HEIGHT = math.ceil((P_TOP + 0.27 + TAP_HALF) * 100 - 1e-6) / 100
NWELL_BOTTOM = 2.0

# columns of the tile, left to right: read buffer (x, E, vss, F, mid, G, rbl),
# then the 6T core (wbl, A, q, B, vss, C, qb, D, wblb)
X_NODE = 0.28
GATE_E = X_NODE + 0.35
READ_VSS = GATE_E + 0.27
GATE_F = READ_VSS + 0.22
# F and G have their contact pads side by side at poly spacing
GATE_G = GATE_F + 0.48
RBL = GATE_G + 0.31
Q_JOG = RBL + 0.28
WBL = RBL + 0.56
GATE_A = WBL + 0.22
Q_NODE = GATE_A + 0.35
GATE_B = Q_NODE + 0.395
CORE_VSS = GATE_B + 0.395
GATE_C = CORE_VSS + 0.395
QB_NODE = GATE_C + 0.395
GATE_D = QB_NODE + 0.35
WBLB = GATE_D + 0.22
WIDTH = round(WBLB + 0.29, 2)

# vertical first-metal tracks
TRACK_VDD = 0.45
TRACK_RWLR = 0.95
TRACK_RBL = RBL + 0.06
TRACK_WBL = WBL - 0.15
TRACK_VSS = 3.7
TRACK_WBLB = WBLB + 0.15
TRACK_W = 0.14


class Tile:
    """One tile, drawn in um into a klayout cell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def diff_contact(self, x, bottom, top, reach=None):
        """Licons up a diffusion column, li over them, li stretched to `reach`."""
        count = int((top - bottom - 0.12 - CUT) // CUT_PITCH) + 1
        span = (count - 1) * CUT_PITCH + CUT
        first = (bottom + top - span) / 2 + CUT / 2
        centres = [first + index * CUT_PITCH for index in range(count)]
        for y in centres:
            self.cut(LICON, x, y)
        low, high = centres[0] - CUT / 2 - 0.08, centres[-1] + CUT / 2 + 0.08
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        self.box(LI, x - 0.085, low, x + 0.085, high)
        return centres

    def poly_contact(self, x, y):
        """Licon on poly with its pad; npc comes from the bands over the routing levels."""
        self.cut(LICON, x, y)
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)

    def stack(self, x, y, via=True):
        """Poly contact up to first metal, and on to second metal if `via`."""
        self.poly_contact(x, y)
        self.box(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        self.cut(MCON, x, y)
        self.box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        if via:
            self.cut(VIA, x, y, 0.15)

    def via_on_track(self, x, y):
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.cut(VIA, x, y, 0.15)


def draw_tile(layout, name, strap=None, wwl="line", rwl="line", replica=False, rwlr_via=False,
              cut_right=False, edge=None):
    """The bit cell, or a replica or dummy tile of the same devices.

    strap: None, "vss" or "vdd" for q. wwl: "line" or "vss". rwl: "line", "track" (to the
    replica column's rwlr track) or "vss". replica: the replica column's tile, whose write
    bitlines are tied to vss and which carries the rwlr track. edge: None, "left" or "right",
    the side of the tile that is the array's edge.
    """
    tile = Tile(layout, name)
    box = tile.box

    # wells, implants and taps; the implants stop at the tile's sides, so a tap row runs on
    # into the next tile, but at the array's edge it stops short by the implants' enclosure
    # (nsd.5, psd.5)
    box(NWELL, -0.2, NWELL_BOTTOM, WIDTH + 0.2, HEIGHT + 0.4)
    implant = TAP_HALF + 0.125
    box(PSDM, 0, -implant, WIDTH, implant)
    box(NSDM, 0, implant, WIDTH, N_TOP + 0.125)
    box(PSDM, 0, P_BOTTOM - 0.125, WIDTH, HEIGHT - implant)
    box(NSDM, 0, HEIGHT - implant, WIDTH, HEIGHT + implant)
    tap_left = TAP_END if edge == "left" else 0
    tap_right = WIDTH - TAP_END if edge == "right" else WIDTH
    # the first tap contact is surrounded by 0.12 um of tap along the row where the row ends
    first_cut = tap_left + TAP_CUT_END + CUT / 2 if edge == "left" else 0.255
    for y in (0, HEIGHT):
        box(TAP, tap_left, y - TAP_HALF, tap_right, y + TAP_HALF)
        box(LI, 0, y - 0.17, WIDTH, y + 0.17)
        x = first_cut
        while x < tap_right - TAP_CUT_END - CUT / 2:
            tile.cut(LICON, x, y)
            x += CUT_PITCH

    # nmos diffusion: read stack on the left, 6T core with wider pull-downs on the right
    box(DIFF, X_NODE - 0.145, N_BOTTOM, RBL + 0.145, READ_N_TOP)
    box(DIFF, WBL - 0.145, N_BOTTOM, Q_NODE, PG_TOP)
    box(DIFF, Q_NODE, N_BOTTOM, QB_NODE, N_TOP)
    box(DIFF, QB_NODE, N_BOTTOM, WBLB + 0.145, PG_TOP)

    # pmos diffusion
    box(DIFF, X_NODE - 0.145, P_BOTTOM, READ_VSS + 0.145, P_TOP)
    box(DIFF, Q_NODE - 0.145, P_BOTTOM, QB_NODE + 0.145, P_TOP)

    # nmos-only gates
    endcap = 0.13
    for gate, top in ((GATE_A, LEVEL_WWL), (GATE_D, LEVEL_WWL), (GATE_F, LEVEL_X), (GATE_G, LEVEL_X)):
        box(POLY, gate - GATE_L / 2, N_BOTTOM - endcap, gate + GATE_L / 2, top)

    # gates through both wells, long in the pmos
    wide_bottom = P_BOTTOM - endcap - 0.06
    for gate, contact_y, length in ((GATE_B, LEVEL_CORE, PU_L), (GATE_C, LEVEL_WWL, PU_L),
                                    (GATE_E, LEVEL_Q_READ, SENSE_P_L)):
        box(POLY, gate - GATE_L / 2, N_BOTTOM - endcap, gate + GATE_L / 2, wide_bottom)
        box(POLY, gate - length / 2, wide_bottom, gate + length / 2, P_TOP + endcap)
        tile.poly_contact(gate, contact_y)

    # poly contact of the read stack, and npc over every poly contact
    tile.poly_contact(GATE_F, LEVEL_X)
    box(NPC, 0, LEVEL_X - 0.185, Q_JOG + 0.1, max(LEVEL_Q_READ + 0.185, LEVEL_WWL + 0.085))
    box(NPC, RBL + 0.1, LEVEL_WWL - 0.185, WIDTH, LEVEL_CORE + 0.185)

    # diffusion contacts
    tile.diff_contact(X_NODE, N_BOTTOM, READ_N_TOP)
    tile.diff_contact(READ_VSS, N_BOTTOM, READ_N_TOP, reach=0)
    rbl_cuts = tile.diff_contact(RBL, N_BOTTOM, READ_N_TOP)
    wbl_cuts = tile.diff_contact(WBL, N_BOTTOM, PG_TOP)
    tile.diff_contact(Q_NODE, N_BOTTOM, PG_TOP)
    tile.diff_contact(CORE_VSS, N_BOTTOM, N_TOP, reach=0)
    tile.diff_contact(QB_NODE, N_BOTTOM, PG_TOP)
    wblb_cuts = tile.diff_contact(WBLB, N_BOTTOM, PG_TOP)
    p_x = tile.diff_contact(X_NODE, P_BOTTOM, P_TOP)
    tile.diff_contact(READ_VSS, P_BOTTOM, P_TOP, reach=HEIGHT)
    p_q = tile.diff_contact(Q_NODE, P_BOTTOM, P_TOP)
    tile.diff_contact(CORE_VSS, P_BOTTOM, P_TOP, reach=HEIGHT)
    p_qb = tile.diff_contact(QB_NODE, P_BOTTOM, P_TOP)

    # storage nodes and x: li from nmos to pmos contact
    box(LI, X_NODE - 0.085, N_BOTTOM, X_NODE + 0.085, p_x[0])
    box(LI, Q_NODE - 0.085, N_BOTTOM, Q_NODE + 0.085, p_q[0])
    box(LI, QB_NODE - 0.085, N_BOTTOM, QB_NODE + 0.085, p_qb[0])

    # cross-coupling and read-buffer gates in li
    def branch(x0, x1, y):
        box(LI, x0, y - 0.085, x1, y + 0.085)

    branch(X_NODE - 0.085, GATE_F + 0.165, LEVEL_X)
    branch(GATE_E - 0.085, Q_JOG + 0.085, LEVEL_Q_READ)
    box(LI, GATE_E - 0.085, LEVEL_Q_READ - 0.165, GATE_E + 0.085, LEVEL_Q_READ + 0.165)
    box(LI, Q_JOG - 0.085, LEVEL_Q_READ, Q_JOG + 0.085, LEVEL_CORE)
    branch(Q_JOG - 0.085, Q_NODE + 0.085, LEVEL_CORE)
    branch(Q_NODE - 0.085, GATE_C + 0.085, LEVEL_WWL)
    branch(GATE_B - 0.085, QB_NODE + 0.085, LEVEL_CORE)
    for gate, y in ((GATE_B, LEVEL_CORE), (GATE_C, LEVEL_WWL)):
        box(LI, gate - 0.085, y - 0.165, gate + 0.085, y + 0.165)

    # straps of the replica and dummy tiles
    if strap == "vss":
        box(LI, Q_NODE - 0.085, 0.6, CORE_VSS + 0.085, 0.77)
    elif strap == "vdd":
        box(LI, Q_NODE - 0.085, p_q[0] - 0.085, CORE_VSS + 0.085, p_q[0] + 0.085)

    # first-metal tracks, bitline contacts and supply grid
    for x in (TRACK_VDD, TRACK_RBL, TRACK_WBL, TRACK_VSS, TRACK_WBLB):
        box(MET1, x - TRACK_W / 2, 0, x + TRACK_W / 2, HEIGHT)
    for x, cuts in ((RBL, rbl_cuts), (WBL, wbl_cuts), (WBLB, wblb_cuts)):
        y = cuts[len(cuts) // 2]
        tile.cut(MCON, x, y)
        box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
    for x, y in ((TRACK_VSS, 0), (TRACK_VDD, HEIGHT)):
        tile.cut(MCON, x, y)
        tile.via_on_track(x, y)
    box(MET2, 0, -0.16, WIDTH, 0.16)
    box(MET2, 0, HEIGHT - 0.16, WIDTH, HEIGHT + 0.16)

    # write word line
    tile.stack(GATE_A, LEVEL_WWL, via=wwl == "line")
    tile.stack(GATE_D, LEVEL_WWL, via=wwl == "line")
    if wwl == "line":
        box(MET2, 0, LEVEL_WWL - 0.13, WIDTH, LEVEL_WWL + 0.13)
    else:
        box(MET1, GATE_A, LEVEL_WWL - 0.145, GATE_D, LEVEL_WWL + 0.145)

    # read word line: the contact sits low beside the read stack, first metal climbs to the line
    tile.poly_contact(GATE_G, LEVEL_X)
    box(LI, GATE_G - 0.085, LEVEL_X - 0.175, GATE_G + 0.085, LEVEL_X + 0.175)
    tile.cut(MCON, GATE_G, LEVEL_X)
    box(MET1, GATE_G - 0.16, LEVEL_X - 0.145, GATE_G + 0.16, LEVEL_RWL + 0.16)
    if rwl == "track":
        box(MET1, TRACK_RWLR, LEVEL_X - 0.145, GATE_G, LEVEL_X + 0.145)
    else:
        tile.cut(VIA, GATE_G, LEVEL_RWL, 0.15)
        right = WIDTH - 0.07 if cut_right else WIDTH
        box(MET2, 0, LEVEL_RWL - 0.13, right, LEVEL_RWL + 0.13)
        if rwl == "vss":
            tile.via_on_track(TRACK_VSS, LEVEL_RWL)
            box(MET1, TRACK_VSS - 0.13, LEVEL_RWL, TRACK_VSS + 0.13, LEVEL_WWL)

    # replica column: unused write bitlines to vss, and the rwlr track
    if replica:
        box(MET1, TRACK_WBL, 1.1, TRACK_WBLB, 1.24)
        box(MET1, TRACK_RWLR - TRACK_W / 2, 0, TRACK_RWLR + TRACK_W / 2, HEIGHT)
        if rwlr_via:
            tile.via_on_track(TRACK_RWLR, LEVEL_RWL)

    box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return tile.cell


def tile_kinds(layout):
    """Every tile; column 0 (data and dummy) and the replica column hold the array's side edges."""
    return {
        "data": draw_tile(layout, "bitcell"),
        "data_left": draw_tile(layout, "bitcell_left", edge="left"),
        "replica_cell": draw_tile(layout, "replica_cell", strap="vss", wwl="vss", rwl="track", replica=True,
                                  edge="right"),
        "replica_load": draw_tile(layout, "replica_load", strap="vdd", wwl="vss", replica=True, edge="right"),
        "dummy_off": draw_tile(layout, "dummy_off", strap="vdd", wwl="vss", rwl="vss"),
        "dummy_off_left": draw_tile(layout, "dummy_off_left", strap="vdd", wwl="vss", rwl="vss", edge="left"),
        "dummy_off_end": draw_tile(layout, "dummy_off_end", strap="vdd", wwl="vss", rwl="vss", cut_right=True),
        "dummy_rwlr_end": draw_tile(layout, "dummy_rwlr_end", strap="vdd", wwl="vss", cut_right=True),
        "dummy_rwlr": draw_tile(layout, "dummy_rwlr", strap="vdd", wwl="vss"),
        "dummy_replica": draw_tile(layout, "dummy_replica", strap="vdd", wwl="vss", replica=True, rwlr_via=True,
                                   edge="right"),
    }


def kind_at(row, col):
    if row == ROWS:
        if col == COLS:
            return "dummy_replica"
        if col == DUMMY_RWLR_FROM - 1:
            return "dummy_off_end"
        if col == DUMMY_RWLR_FROM:
            return "dummy_rwlr_end"
        if col == 0:
            return "dummy_off_left"
        return "dummy_rwlr" if col > DUMMY_RWLR_FROM else "dummy_off"
    if col == COLS:
        return "replica_cell" if row < REPLICA_CELLS else "replica_load"
    return "data_left" if col == 0 else "data"


def placement(row, col):
    """Neighbouring columns mirror about Y and neighbouring rows about X."""
    flip_x, flip_y = col % 2 == 1, row % 2 == 1
    x = (col + 1) * WIDTH if flip_x else col * WIDTH
    y = (row + 1) * HEIGHT if flip_y else row * HEIGHT
    rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
    return db.DTrans(rotation, db.DVector(x, y))


def column_x(col, x):
    return (col + 1) * WIDTH - x if col % 2 else col * WIDTH + x


def row_y(row, y):
    return (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y


def label(top, layout, metal, pin, text, x, y, w, h):
    box = db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    drawing = {MET1_LABEL: MET1, MET2_LABEL: MET2}[metal]
    top.shapes(layout.layer(*drawing)).insert(box)
    top.shapes(layout.layer(*pin)).insert(box)
    top.shapes(layout.layer(*metal)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_array(layout):
    kinds = tile_kinds(layout)
    top = layout.create_cell("sram_array")
    for row in range(ROWS + 1):
        for col in range(COLS + 1):
            cell = kinds[kind_at(row, col)]
            top.insert(db.DCellInstArray(cell.cell_index(), placement(row, col)))

    # ports, in the schematic's order
    left = 0.3
    for row in range(ROWS):
        label(top, layout, MET2_LABEL, MET2_PIN, f"wwl{row}", left, row_y(row, LEVEL_WWL), 0.3, 0.26)
    for row in range(ROWS):
        label(top, layout, MET2_LABEL, MET2_PIN, f"rwl{row}", left, row_y(row, LEVEL_RWL), 0.3, 0.26)
    label(top, layout, MET1_LABEL, MET1_PIN, "rwlr", column_x(COLS, TRACK_RWLR), 0.3, TRACK_W, 0.3)
    for name, track in (("wbl", TRACK_WBL), ("wblb", TRACK_WBLB), ("rbl", TRACK_RBL)):
        for col in range(COLS):
            label(top, layout, MET1_LABEL, MET1_PIN, f"{name}{col}", column_x(col, track), 0.3, TRACK_W, 0.3)
    label(top, layout, MET1_LABEL, MET1_PIN, "rrbl", column_x(COLS, TRACK_RBL), 0.3, TRACK_W, 0.3)
    label(top, layout, MET2_LABEL, MET2_PIN, "vdd", left, HEIGHT, 0.3, 0.3)
    label(top, layout, MET2_LABEL, MET2_PIN, "vss", left, 0, 0.3, 0.3)

    top.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, (COLS + 1) * WIDTH, (ROWS + 1) * HEIGHT))
    return top, kinds["data"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/sram_array.gds")
    parser.add_argument("--cell-gds", default="build/gds/bitcell.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top, bitcell = draw_array(layout)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)

    # the bit cell alone, for the plots
    single = db.Layout()
    single.dbu = layout.dbu
    single.create_cell("bitcell").copy_tree(bitcell)
    single.write(args.cell_gds)

    top.flatten(True)
    for index in list(layout.each_cell_bottom_up()):
        if index != top.cell_index():
            layout.delete_cell(index)
    layout.write(args.gds)

    cell_area = WIDTH * HEIGHT
    array_area = (COLS + 1) * WIDTH * (ROWS + 1) * HEIGHT
    print(f"bit cell {WIDTH:.2f} x {HEIGHT:.2f} um = {cell_area:.2f} um2, "
          f"array {array_area:.0f} um2")


if __name__ == "__main__":
    main()
