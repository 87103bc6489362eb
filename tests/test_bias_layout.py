# ==============================================================================
# test_bias_layout.py    drawn bias: ports, mirror order, device sizes
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

klayout = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "bias.py"
PORTS = ["iref", "pd", "pdb", "speed", "speedb", "vbc", "vbn", "vdd", "vss"]


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    gds = tmp_path_factory.mktemp("bias") / "bias.gds"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(gds)], check=True, capture_output=True, text=True)
    layout = klayout.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, (layer, datatype)
    return klayout.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell):
    """Drawn channels: poly over diffusion, as (x centre, width along x, height along y) in um."""
    channels = region(layout, cell, 66, 20) & region(layout, cell, 65, 20)
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        found.append((box.center().x / 1000, box.width() / 1000, box.height() / 1000))
    return sorted(found)


def test_ports_on_metal(cell):
    layout, top = cell
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[shape.text_string] = (info.layer, info.datatype)
    assert sorted(texts) == PORTS
    assert texts["vdd"] == texts["vss"] == (71, 5)
    for port in ("iref", "pd", "pdb", "speed", "speedb", "vbc", "vbn"):
        assert texts[port] == (69, 5)


def test_mirror_row_symmetric_about_its_axis(cell):
    layout, top = cell
    # the mirror row: five 4/0.5 um channels in a row at the bottom, dummies at both ends
    row = [g for g in gates(layout, top) if g[1] == pytest.approx(0.5) and g[2] == pytest.approx(4.0)]
    assert len(row) == 5 + 2     # D A C B D, then the VBC generator's two pfets
    mirror = row[:5]
    axis = mirror[2][0]
    for left, right in zip(mirror[:2], reversed(mirror[3:])):
        assert axis - left[0] == pytest.approx(right[0] - axis, abs=0.01)


def test_device_sizes(cell):
    layout, top = cell
    found = gates(layout, top)
    sizes = sorted((round(w, 2), round(h, 2)) for _, w, h in found)
    # 5 mirror fingers and 2 pfets at 4/0.5, the switch, two inverters, the VBC diode, 8 decoupling
    # fingers, and the power-down devices: three pull-downs and the mirror gate's pull-up
    assert sizes.count((0.5, 4.0)) == 7
    assert sizes.count((0.15, 4.0)) == 1
    assert sizes.count((0.15, 1.0)) == 2 + 4 and sizes.count((0.15, 2.0)) == 2
    assert sizes.count((1.31, 1.0)) == 1
    assert sizes.count((8.0, 10.0)) == 8
    assert len(sizes) == 25


def test_rvb_is_one_straight_leg(cell):
    layout, top = cell
    body = region(layout, top, 66, 13)
    assert body.count() == 1
    box = body.bbox()
    assert (box.width() / 1000, box.height() / 1000) == pytest.approx((0.35, 20.0))
