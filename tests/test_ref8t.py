import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "namra_ref8t.py"
spec = importlib.util.spec_from_file_location("namra_ref8t", SCRIPT)
ref8t = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ref8t)

PRINTED = re.compile(r"^namra_ref8t ([\d.]+) x ([\d.]+) um, ([\d.]+) um2 a bit$", re.M)
RATIO = re.compile(r"^namra_bitcell / namra_ref8t area ([\d.]+)$", re.M)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ref8t")
    gds = folder / "namra_ref8t.gds"
    run = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True, check=True)
    return {"folder": folder, "gds": gds, "stdout": run.stdout}


def rails_cell(name, width, height, rails=2):
    cell = gdstk.Cell(name)
    number, datatype = ref8t.LAYERS["met1"]
    for y in (0.0, height)[:rails]:
        cell.add(gdstk.rectangle((0, y - 0.17), (width, y + 0.17), layer=number, datatype=datatype))
    cell.add(gdstk.rectangle((0.3, 0.5), (0.6, 1.5), layer=number, datatype=datatype))
    return cell


# area measure

def test_area_of_a_known_box():
    box = ref8t.rail_box(rails_cell("known", 2.0, 3.0))
    assert box == (0.0, 0.0, 2.0, 3.0)
    assert ref8t.box_area(box) == pytest.approx(6.0)


def test_one_rail_fails():
    with pytest.raises(ValueError, match="1 full-width"):
        ref8t.rail_box(rails_cell("one_rail", 2.0, 3.0, rails=1))


def test_no_metal_fails():
    with pytest.raises(ValueError, match="no met1"):
        ref8t.rail_box(gdstk.Cell("empty"))


def test_empty_box_fails():
    with pytest.raises(ValueError):
        ref8t.box_area((1.0, 0.0, 1.0, 2.0))


def test_namra_bitcell_measures_as_printed(tmp_path):
    gds = tmp_path / "namra_array.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "namra_array.py"), str(gds)], capture_output=True, check=True)
    cell = {each.name: each for each in gdstk.read_gds(str(gds)).cells}["namra_bitcell"]
    # the drawn rails span the cell that the layout script computes, and it is not the 8T cell's size
    geometry = ref8t.rules.Geometry()
    assert ref8t.rail_box(cell) == pytest.approx((0.0, 0.0, geometry.width, geometry.height), abs=0.005)
    assert ref8t.rail_box(cell)[2] > 3.0


def test_printed_area_is_the_drawn_box(built):
    printed = PRINTED.search(built["stdout"])
    assert printed, built["stdout"]
    width, height, area = map(float, printed.groups())
    cell = {each.name: each for each in gdstk.read_gds(str(built["gds"])).cells}["namra_ref8t"]
    box = ref8t.rail_box(cell)
    assert box[:2] == (0.0, 0.0)
    assert (box[2], box[3]) == pytest.approx((width, height), abs=1e-3)
    assert ref8t.box_area(box) == pytest.approx(area, abs=0.005)

    # Beyond its box the cell may hold only halves shared with its neighbours and the well and
    # implant margins, as namra_bitcell does.
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert x0 >= -0.35 and y0 >= -0.35 and x1 <= box[2] + 0.35 and y1 <= box[3] + 0.35

    namra = ref8t.rules.Geometry()
    ratio = RATIO.search(built["stdout"])
    assert ratio, built["stdout"]
    assert float(ratio.group(1)) == pytest.approx(namra.width * namra.height / ref8t.box_area(box), abs=0.005)
