# ==============================================================================
# test_offset_loop_layout.py    geometry of the drawn offset loop and its straps
# ==============================================================================

import re

import pytest

klayout = pytest.importorskip("klayout.db")

import drawing  # noqa: E402


def load_script():
    return drawing.load_script("offset_loop")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return drawing.draw("offset_loop", tmp_path_factory.mktemp("offset_loop"))


def region(layout, layer, datatype, clip):
    index = layout.find_layer(layer, datatype)
    cell = layout.top_cell()
    return klayout.Region(cell.begin_shapes_rec(index)).merged() & klayout.Region(clip)


def test_ports(drawn):
    layout, _ = drawn
    cell = layout.top_cell()
    texts = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert texts == {"outp", "outn", "sp", "sn", "vbn", "speedb", "pdb", "hold", "vdd", "vss"}


@pytest.mark.parametrize("layer", [(66, 20), (65, 20), (86, 20), (66, 13), (65, 44), (64, 20)])
def test_halves_mirror_above_the_tail(drawn, layer):
    # poly, diffusion, resistor marks, taps and wells of the pairs, the capacitors and the resistors
    layout, _ = drawn
    loop = load_script()
    bottom = int(1000 * 15.0)
    box = layout.top_cell().bbox()
    clip = klayout.Box(box.left, bottom, box.right, box.top)
    shapes = region(layout, *layer, clip)
    assert not shapes.is_empty()
    mirrored = shapes.transformed(klayout.Trans(klayout.Trans.M90))
    assert (shapes ^ mirrored).is_empty()
    assert loop.RF_LEGS * loop.LEG_L == 500.0 and loop.RL_L == 20.0


@pytest.mark.parametrize("row, count", [("PAIR_UNITS", 6), ("STAGE_UNITS", 2)])
def test_pairs_common_centroid(row, count):
    units = getattr(load_script(), row)
    assert units[0] == units[-1] == "D"
    places = {u: [k for k, v in enumerate(units) if v == u] for u in "AB"}
    middle = (len(units) - 1) / 2
    assert len(places["A"]) == len(places["B"]) == count
    for u in "AB":
        assert sum(places[u]) / len(places[u]) == pytest.approx(middle)
    assert units == units[::-1]


def test_strap_file(drawn):
    _, text = drawn
    value = float(re.search(r"^\.param r_loop_vss = ([\d.]+)$", text, re.M).group(1))
    row = re.search(r"^\* vss\s+(.*)$", text, re.M).group(1).split()
    parts = dict(zip(row[::2], (float(v) for v in row[1::2])))
    total = parts.pop("total")
    assert set(parts) == {"licon", "via1", "track", "ring"}
    assert sum(parts.values()) == pytest.approx(total, abs=6e-4)
    assert value == pytest.approx(total, abs=1e-4)
    assert 0.5 < value < 10
