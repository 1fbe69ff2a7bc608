import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import draw_array  # noqa: E402
import gen_netlists  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    top, _ = draw_array.draw_array(layout)
    return layout, top


def schematic_ports():
    header = gen_netlists.array().splitlines()[1].split()
    assert header[:2] == [".subckt", "sram_array"]
    return header[2:]


def test_every_port_is_labelled_once(drawn):
    layout, top = drawn
    labels = []
    for layer in (draw_array.MET1_LABEL, draw_array.MET2_LABEL):
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels.append(shape.text_string)
    assert sorted(labels) == sorted(schematic_ports())


def test_tiles_match_the_schematic(drawn):
    layout, top = drawn
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    netlist = gen_netlists.array()
    assert counts["bitcell"] == netlist.count(" bitcell\n")
    assert counts["replica_cell"] == netlist.count(" replica_cell\n")
    loads = sum(count for name, count in counts.items() if name not in ("bitcell", "replica_cell"))
    assert loads == netlist.count(" replica_load\n")


def test_rwlr_carries_a_full_word_line_of_read_gates():
    rows = range(draw_array.ROWS + 1)
    cols = range(draw_array.COLS + 1)
    on_rwlr = sum(1 for row in rows for col in cols
                  if draw_array.kind_at(row, col) in ("replica_cell", "dummy_rwlr", "dummy_rwlr_end", "dummy_replica"))
    assert on_rwlr == draw_array.COLS
