"""Tests of layout/limiter.py: ports, common-centroid order, mirror symmetry and equal crossings."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

klayout = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "limiter.py"
PORTS = "inp inn outp outn vbn vbc vdd vss".split()


def load_script():
    spec = importlib.util.spec_from_file_location("limiter_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("limiter") / "limiter.gds"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(gds)], check=True, capture_output=True, text=True)
    layout = klayout.Layout()
    layout.read(str(gds))
    return layout


def test_every_port_is_a_label_on_metal(drawn):
    cell = drawn.top_cell()
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype)
    assert sorted(found) == sorted(PORTS)
    for text, (layer, datatype) in found.items():
        assert 67 <= layer <= 72 and datatype == 5, text


@pytest.mark.parametrize("units", [7, 9])
def test_pair_order_is_common_centroid_and_mirrored(units):
    limiter = load_script()
    order = limiter.pattern(units)
    assert order.count("A") == order.count("B") == units
    swapped = order[::-1].translate(str.maketrans("AB", "BA"))
    assert swapped == order
    places = {name: [k for k, unit in enumerate(order) if unit == name] for name in "AB"}
    centroid = {name: sum(k) / len(k) for name, k in places.items()}
    assert abs(centroid["A"] - centroid["B"]) <= 1.0 / units


def test_each_stage_mirrors_about_its_axis(drawn):
    limiter = load_script()
    canvas = limiter.Canvas()
    stages, axes, _ = limiter.draw(canvas)
    for stage, axis in zip(stages, axes):
        half = stage.half
        for layer in (limiter.DIFF, limiter.POLY, limiter.VIA1):
            region = klayout.Region([b for b in canvas.boxes[layer]
                                     if axis - half - 0.01 <= b.left / 1000 and b.right / 1000 <= axis + half + 0.01
                                     and 0 <= b.bottom and b.top / 1000 <= limiter.Y["ring_top"]])
            mirrored = region.transformed(klayout.Trans(klayout.Trans.M90, 2 * int(round(axis * 200)) * 5, 0))
            assert (region ^ mirrored).is_empty(), (stage.kind, layer)


def test_crossings_have_equal_length():
    limiter = load_script()
    canvas = limiter.Canvas()
    stages, axes, _ = limiter.draw(canvas)
    y = limiter.Y
    for k in range(len(stages) - 1):
        right, left = axes[k] + stages[k].half, axes[k + 1] - stages[k + 1].half
        lengths = []
        for offset, (yd, yg) in enumerate(((y["d_near"], y["g_far"]), (y["d_far"], y["g_near"]))):
            xv = right + 1.2 + offset * limiter.PITCH
            lengths.append((xv - right) + (yd - yg) + (left - xv))
        assert lengths[0] == pytest.approx(lengths[1])
