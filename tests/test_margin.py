# ==============================================================================
# test_margin.py    tests of the eye margin search
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import margin  # noqa: E402


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------

def test_sweep_read():
    runs = margin.parse_results((CASES / "margin_loss_sweep.txt").read_text(),
                                margin.BENCHES, "tt", "loss_scale")
    assert set(runs) == {("margin2g", 1.5), ("margin1g", 1.5), ("margin2g", 2.0), ("margin1g", 2.0)}
    assert runs[("margin2g", 2.0)]["bit_errors"] == 7
    assert runs[("margin2g", 2.0)]["eye_mv"] == pytest.approx(-120.5)
    assert runs[("margin1g", 1.5)]["ctle_eye_mv"] == pytest.approx(90.5)
    assert not margin.passes(runs[("margin2g", 2.0)])
    assert margin.passes(runs[("margin1g", 2.0)])


def test_other_corner_ignored():
    assert margin.parse_results((CASES / "margin_loss_sweep.txt").read_text(),
                                margin.BENCHES, "ff_cold", "loss_scale") == {}


def test_plain_run_read():
    text = "margin2g ff_cold: eye_mv=830, bit_errors=0, ctle_eye_mv=60, ctle_bit_errors=0\n"
    runs = margin.parse_results(text, margin.BENCHES, "ff_cold")
    assert runs[("margin2g", None)]["eye_mv"] == 830


def test_missing_figure_fails():
    with pytest.raises(margin.MarginError):
        margin.parse_results((CASES / "margin_no_value.txt").read_text(), margin.BENCHES, "tt", "swing")


def test_garbled_figure_fails():
    text = "margin2g tt swing=0.1: eye_mv=nothing, bit_errors=0, ctle_eye_mv=1, ctle_bit_errors=0\n"
    with pytest.raises(margin.MarginError):
        margin.parse_results(text, margin.BENCHES, "tt", "swing")


def test_sweep_without_its_value_fails():
    text = "margin2g tt: eye_mv=1, bit_errors=0, ctle_eye_mv=1, ctle_bit_errors=0\n"
    with pytest.raises(margin.MarginError):
        margin.parse_results(text, margin.BENCHES, "tt", "swing")


# ------------------------------------------------------------------------------
# Bracket
# ------------------------------------------------------------------------------

def test_rising_grid():
    results = {1.5: True, 2.0: True, 2.5: False, 3.0: False}
    assert margin.bracket(results, 1.0) == (2.0, 2.5)


def test_falling_grid():
    results = {0.2: True, 0.1: True, 0.05: True, 0.025: False}
    assert margin.bracket(results, 0.4) == (0.05, 0.025)


@pytest.mark.parametrize("order", [1, -1])
def test_insertion_order_does_not_matter(order):
    values = [(0.2, True), (0.1, False), (0.05, False), (0.025, False)][::order]
    assert margin.bracket(dict(values), 0.4) == (0.2, 0.1)


def test_first_point_fails():
    assert margin.bracket({1.5: False, 2.0: False}, 1.0) == (1.0, 1.5)


def test_all_pass():
    assert margin.bracket({1.5: True, 3.0: True}, 1.0) == (3.0, None)


def test_pass_beyond_a_failure_not_taken():
    assert margin.bracket({1.5: True, 2.0: False, 2.5: True}, 1.0) == (1.5, 2.0)


def test_midpoint():
    assert margin.midpoint(2.0, 2.5) == pytest.approx(2.25)
    assert margin.midpoint(0.05, 0.025) == pytest.approx(0.0375)


def test_scaled_loss():
    assert margin.loss_db(1.0) == pytest.approx(6.0, abs=0.02)
    assert margin.loss_db(2.0) == pytest.approx(12.0, rel=0.01)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_no_corners_refused(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/margin.py"), "ctle", "--config", "x.toml",
                             "--corners", ",", "--out", str(tmp_path / "r.txt"),
                             "--work", str(tmp_path)], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "r.txt").exists()


def test_failed_simulation_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/margin.py"), "ctle",
                             "--config", str(tmp_path / "absent.toml"), "--corners", "tt",
                             "--out", str(tmp_path / "r.txt"), "--work", str(tmp_path)],
                            capture_output=True, cwd=ROOT)
    assert result.returncode != 0
    assert not (tmp_path / "r.txt").exists()


# ------------------------------------------------------------------------------
# Whole search, on a stand-in for the simulator
# ------------------------------------------------------------------------------

LIMITS = {"margin2g": 2.1, "margin1g": 2.8}


def stand_in(calls):
    def run(config, benches, corner, name, values, out, log, jobs=2):
        calls.append((tuple(benches), tuple(values)))
        runs = {}
        for bench in benches:
            for value in values:
                errors = 0 if value <= LIMITS[bench] else 5
                runs[(bench, value)] = {"eye_mv": 100.0 - 50 * value, "bit_errors": errors,
                                        "ctle_eye_mv": 10.0, "ctle_bit_errors": 0}
        return runs
    return run


def test_search_bisects_each_rate(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(margin, "run", stand_in(calls))
    with open(tmp_path / "log", "w") as log:
        grids = {"margin2g": (1.5, 2.0, 2.5, 3.0), "margin1g": (1.5, 2.0, 2.5, 3.0)}
        lines = margin.search_record("x.toml", ["tt"], tmp_path, log, "loss_scale", grids,
                                     margin.LOSS_KNOWN, lambda value: f"{value:g}x",
                                     lambda good, bad: f"{bad - good:g}")
    results = [line for line in lines if line.startswith("result")]
    assert results == ["result: no errors at 2x, errors at 2.25x (0.25)",
                       "result: no errors at 2.75x, errors at 3x (0.25)"]
    # one coarse sweep and then one step for each rate
    assert sorted(calls[:2]) == [(("margin1g",), grids["margin1g"]), (("margin2g",), grids["margin2g"])]
    assert sorted(calls[2:]) == [(("margin1g",), (2.75,)), (("margin2g",), (2.25,))]


def test_search_with_no_failure_says_so(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(margin, "run", stand_in(calls))
    with open(tmp_path / "log", "w") as log:
        lines = margin.search_record("x.toml", ["tt"], tmp_path, log, "swing",
                                     {"margin2g": (0.1, 0.05), "margin1g": (0.1, 0.05)},
                                     0.4, lambda value: f"{value:g}", lambda good, bad: "")
    assert "result: no errors anywhere on the grid, so the margin is beyond 0.05" in lines
    assert len(calls) == 2


def test_coarse_only_search(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(margin, "run", stand_in(calls))
    grids = {"margin2g": (2.0, 3.0), "margin1g": (2.0, 3.0)}
    with open(tmp_path / "log", "w") as log:
        lines = margin.search_record("x.toml", ["tt"], tmp_path, log, "loss_scale", grids, 1.0,
                                     lambda value: f"{value:g}x", lambda good, bad: "", bisect=False)
    assert "result: no errors at 2x, errors at 3x ()" in lines
    assert len(calls) == 2


def test_failed_simulation_judges_nothing(monkeypatch, tmp_path):
    runs = margin.parse_results((CASES / "margin_failed_run.txt").read_text(), margin.BENCHES, "tt",
                                "loss_scale")
    assert margin.failed(runs[("margin1g", 4.5)])
    assert not margin.failed(runs[("margin2g", 3.75)])

    def run(config, benches, corner, name, values, out, log, jobs=2):
        return {(bench, value): ({"failed": "Timestep too small"} if value == 4.0 else
                                 {"eye_mv": 1.0, "bit_errors": 0 if value < 4.0 else 3,
                                  "ctle_eye_mv": 1.0, "ctle_bit_errors": 0})
                for bench in benches for value in values}

    monkeypatch.setattr(margin, "run", run)
    grids = {"margin2g": (3.0, 4.0, 5.0), "margin1g": (3.0, 4.0, 5.0)}
    with open(tmp_path / "log", "w") as log:
        lines = margin.search_record("x.toml", ["tt"], tmp_path, log, "loss_scale", grids, 1.0,
                                     lambda value: f"{value:g}x", lambda good, bad: "", bisect=False)
    # the failed 4x neither passes nor closes the bracket
    assert "result: no errors at 3x, errors at 5x ()" in lines
    assert any(line.startswith("4x") and "simulation failed" in line for line in lines)
