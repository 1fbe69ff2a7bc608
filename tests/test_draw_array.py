import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import check_implants  # noqa: E402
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
    data = ("bitcell", "bitcell_left")
    assert sum(counts[name] for name in data) == netlist.count(" bitcell\n")
    assert counts["replica_cell"] == netlist.count(" replica_cell\n")
    loads = sum(count for name, count in counts.items() if name not in data + ("replica_cell",))
    assert loads == netlist.count(" replica_load\n")


def test_rwlr_carries_a_full_word_line_of_read_gates():
    rows = range(draw_array.ROWS + 1)
    cols = range(draw_array.COLS + 1)
    on_rwlr = sum(1 for row in rows for col in cols
                  if draw_array.kind_at(row, col) in ("replica_cell", "dummy_rwlr", "dummy_rwlr_end", "dummy_replica"))
    assert on_rwlr == draw_array.COLS


def flat(layout, top, layer):
    return check_implants.flat_region(layout, top, layer)


def test_every_diffusion_and_tap_has_its_implants_enclosure(drawn):
    layout, top = drawn
    found = check_implants.violations(layout, top)
    assert sorted(found) == ["nsdm around diffusion", "nsdm around tap", "psdm around diffusion", "psdm around tap"]
    assert all(region.is_empty() for region in found.values())


def test_tap_rows_stop_short_only_at_the_arrays_sides(drawn):
    layout, top = drawn
    tap = flat(layout, top, draw_array.TAP)
    width = (draw_array.COLS + 1) * draw_array.WIDTH
    dbu = layout.dbu
    rows = sorted(tap.each(), key=lambda polygon: polygon.bbox().bottom)
    assert len(rows) == draw_array.ROWS + 2
    for polygon in rows:
        box = polygon.bbox()
        assert polygon.is_box()
        assert box.left * dbu == pytest.approx(draw_array.TAP_END)
        assert box.right * dbu == pytest.approx(width - draw_array.TAP_END)


def test_every_tap_contact_lies_in_its_tap_with_room_along_the_row(drawn):
    layout, top = drawn
    tap = flat(layout, top, draw_array.TAP)
    cuts = flat(layout, top, draw_array.LICON) & tap
    room = round(draw_array.TAP_CUT_END / layout.dbu)
    along = db.Region([db.Box(box.left - room, box.bottom, box.right + room, box.top)
                       for box in (polygon.bbox() for polygon in cuts.each())])
    assert cuts.count() == (draw_array.ROWS + 2) * (draw_array.COLS + 1) * 15
    assert (along - tap).is_empty()


def tap_implant_check(tmp_path, shift_um):
    """A tap row in nsdm, its left end `shift_um` inside the implant's edge, through the command."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    box(draw_array.NWELL, -1, -1, 6, 2)
    box(draw_array.NSDM, 0, 0, 5, 0.5)
    box(draw_array.TAP, shift_um, 0.125, 4.875, 0.375)
    box(draw_array.PSDM, 0, 1.0, 5, 1.6)
    box(draw_array.DIFF, 0.2, 1.125, 4.8, 1.475)
    gds = tmp_path / "probe.gds"
    layout.write(str(gds))
    return check(gds)


def check(gds):
    return subprocess.run([sys.executable, str(ROOT / "scripts/check_implants.py"), str(gds)],
                          capture_output=True, text=True)


def test_the_command_counts_a_tap_that_ends_on_its_implants_edge(tmp_path):
    result = tap_implant_check(tmp_path, 0.0)
    assert result.returncode == 0
    assert "nsdm around tap: 1 short of 0.125 um at (-0.063, 0.25)" in result.stdout
    assert result.stdout.splitlines()[-1] == "implant_enclosure_errors = 1"


def test_the_command_counts_a_tap_short_by_five_nanometres(tmp_path):
    result = tap_implant_check(tmp_path, 0.12)
    assert result.stdout.splitlines()[-1] == "implant_enclosure_errors = 1"


def test_the_command_passes_a_tap_enclosed_by_the_rule(tmp_path):
    result = tap_implant_check(tmp_path, 0.125)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["implant_enclosure_errors = 0"]


def test_the_command_fails_on_a_missing_layout(tmp_path):
    result = check(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "implant_enclosure_errors" not in result.stdout


def test_the_command_fails_on_a_layout_without_diffusion(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*draw_array.MET1)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    result = check(gds)
    assert result.returncode != 0
    assert "no diffusion" in result.stderr


def test_the_planted_tap_to_array_edge_fault_is_caught(tmp_path):
    """tests/faults/tap_to_array_edge.patch, applied to a copy of the drawing script."""
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    for name in ("draw_array.py", "gen_netlists.py", "check_implants.py"):
        (scripts / name).write_text((ROOT / "scripts" / name).read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/tap_to_array_edge.patch")],
                   cwd=tmp_path, check=True)
    gds = tmp_path / "sram_array.gds"
    subprocess.run([sys.executable, str(scripts / "draw_array.py"), str(gds), "--cell-gds", str(tmp_path / "cell.gds")],
                   cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run([sys.executable, str(scripts / "check_implants.py"), str(gds)],
                            capture_output=True, text=True, check=True)
    # both ends of each of the 18 tap rows
    assert result.stdout.splitlines()[-1] == "implant_enclosure_errors = 36"
