import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "finish_gds.py"

spec = importlib.util.spec_from_file_location("finish_gds", SCRIPT)
finish_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(finish_gds)

DBU = 0.001
BODY = (0.0, 0.0, 0.5, 10.0)  # PolyRes marker
HEADS = [(0.0, -0.5, 0.5, 0.2), (0.0, 9.8, 0.5, 10.5)]  # GatPoly contact heads
STRAY = (3.0, 0.0, 3.13, 2.0)  # GatPoly away from the marker
GROWN = (-0.18, -0.68, 0.68, 10.68)


def box(left, bottom, right, top):
    return db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU))


def draw(cell, layout, layer, rectangle):
    cell.shapes(layout.layer(*layer)).insert(box(*rectangle))


def resistor_cell(layout, name="rppd_a", stray=True):
    cell = layout.create_cell(name)
    draw(cell, layout, finish_gds.POLYRES, BODY)
    for head in HEADS:
        draw(cell, layout, finish_gds.GATPOLY, head)
    if stray:
        draw(cell, layout, finish_gds.GATPOLY, STRAY)
    return cell


def transistor_cell(layout, name="nmos"):
    cell = layout.create_cell(name)
    draw(cell, layout, finish_gds.GATPOLY, (0.0, -0.2, 0.13, 0.5))
    return cell


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x / DBU), round(y / DBU))))


def write(layout, path):
    layout.write(str(path))
    return path


def two_resistors(path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    resistor = resistor_cell(layout)
    transistor = transistor_cell(layout)
    place(top, resistor, 0, 0)
    place(top, resistor, 10, 0)
    place(top, transistor, 20, 0)
    return write(layout, path)


def extblock(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return db.Region(cell.shapes(layout.layer(*finish_gds.EXTBLOCK))), layout.dbu


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# EXTBLOCK IN THE RESISTOR CELL

def test_extblock_grows_the_resistor_poly(tmp_path):
    path = two_resistors(tmp_path / "two.gds")
    count = finish_gds.finish(path)
    assert count == 2

    region, dbu = extblock(path, "rppd_a")
    assert dbu == pytest.approx(DBU)
    assert region.count() == 1
    assert region.bbox() == box(*GROWN)
    union = db.Region()
    for rectangle in [BODY, *HEADS]:
        union.insert(box(*rectangle))
    assert (region ^ union.merged().sized(180)).is_empty()


def test_extblock_stays_out_of_other_cells(tmp_path):
    path = two_resistors(tmp_path / "two.gds")
    finish_gds.finish(path)
    assert extblock(path, "top")[0].is_empty()
    assert extblock(path, "nmos")[0].is_empty()


def test_resistors_count_per_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    short = resistor_cell(layout, "rppd_short", stray=False)
    long = resistor_cell(layout, "rppd_long", stray=False)
    place(top, short, 0, 0)
    for step in range(3):
        place(top, long, 10 + 10 * step, 0)
    assert finish_gds.finish(write(layout, tmp_path / "four.gds")) == 4


# COMMAND LINE

def test_command_line_finishes(tmp_path):
    path = two_resistors(tmp_path / "two.gds")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "over 2 rppd" in result.stdout
    assert extblock(path, "rppd_a")[0].bbox() == box(*GROWN)


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_layout_without_rppd_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    place(top, transistor_cell(layout), 0, 0)
    path = write(layout, tmp_path / "nmos.gds")
    result = run(path)
    assert result.returncode != 0
    assert "no rppd" in result.stderr
    assert extblock(path, "nmos")[0].is_empty()


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    assert run(path).returncode != 0


# COUNT OUTSIDE ONE LEVEL

def test_resistor_in_top_cell_counts(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    resistor_cell(layout, "top")
    path = write(layout, tmp_path / "flat.gds")
    result = run(path)
    assert extblock(path, "top")[0].bbox() == box(*GROWN)
    assert result.returncode == 0


def test_nested_resistor_counts_every_placement(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    block = layout.create_cell("block")
    place(block, resistor_cell(layout), 0, 0)
    place(top, block, 0, 0)
    place(top, block, 10, 0)
    assert finish_gds.finish(write(layout, tmp_path / "nested.gds")) == 2


def test_arrayed_resistor_counts_every_placement(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    resistor = resistor_cell(layout)
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(), db.Vector(10000, 0), db.Vector(0, 20000), 2, 1))
    assert finish_gds.finish(write(layout, tmp_path / "array.gds")) == 2
