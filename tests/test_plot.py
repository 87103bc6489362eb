# ==============================================================================
# test_plot.py    tests of the datasheet plot readers
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plot"
sys.path.insert(0, str(ROOT / "tools"))
import plot  # noqa: E402
import s11  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plot.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# ------------------------------------------------------------------------------
# HBM record
# ------------------------------------------------------------------------------

def test_hbm_traces_and_larger_gate_side():
    time, traces = plot.read_hbm(CASES / "hbm_ps" / "hbm.txt")
    np.testing.assert_allclose(time, [0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_allclose(traces[:, 0], [0, 2, 4, 6])
    np.testing.assert_allclose(traces[:, 2], [0, 0.5, 1.0, 1.5])
    # p side larger at row 2, n side larger elsewhere
    np.testing.assert_allclose(traces[:, 3], [0, 0.4, 0.6, 1.2])


def test_hbm_garbled_and_missing_fail():
    with pytest.raises(s11.InputError):
        plot.read_hbm(CASES / "hbm_garbled" / "hbm.txt")
    with pytest.raises(s11.InputError):
        plot.read_hbm(CASES / "nothing" / "hbm.txt")


def test_hbm_plot_writes(tmp_path):
    out = tmp_path / "hbm.png"
    result = run("hbm", out, f"PS={CASES / 'hbm_ps'}", f"ND={CASES / 'hbm_ps'}")
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 1000


def test_hbm_plot_refuses_bad_folder(tmp_path):
    result = run("hbm", tmp_path / "x.png", f"PS={CASES / 'hbm_garbled'}")
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Run-log figures
# ------------------------------------------------------------------------------

def test_figure_read_in_either_order():
    assert plot.read_figure(CASES / "psr/tt_speed_1.0_sample_1/run.log", "ripple_db") == -41.5
    assert plot.read_figure(CASES / "psr/tt_speed_1.0_sample_2/run.log", "ripple_db") == -38.25


def test_figure_missing_or_repeated_fails():
    with pytest.raises(s11.InputError):
        plot.read_figure(CASES / "psr/ss_cold_speed_0.0_sample_1/run.log", "offset_out_mv")
    with pytest.raises(s11.InputError):
        plot.read_figure(CASES / "psr_twice/tt_speed_1.0_sample_1/run.log", "ripple_db")
    with pytest.raises(s11.InputError):
        plot.read_figure(CASES / "psr/none/run.log", "ripple_db")


def test_psr_plot(tmp_path):
    out = tmp_path / "psr.png"
    assert run("psr", out, CASES / "psr").returncode == 0
    assert run("psr", tmp_path / "y.png", tmp_path).returncode != 0
    assert run("psr", tmp_path / "z.png", CASES / "psr_twice").returncode != 0


# ------------------------------------------------------------------------------
# Model plot
# ------------------------------------------------------------------------------

def test_model_plot_refuses_missing_and_garbled(tmp_path):
    assert run("model", tmp_path / "m.png", tmp_path).returncode != 0
    assert run("model", tmp_path / "m.png", CASES / "model_garbled").returncode != 0
