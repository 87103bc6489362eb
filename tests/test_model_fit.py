# ==============================================================================
# test_model_fit.py    tests of the receiver model fit
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "model_fit.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_fit  # noqa: E402

FREQUENCY = np.geomspace(1e4, 1e10, 121)


# ------------------------------------------------------------------------------
# Fits with known answers
# ------------------------------------------------------------------------------

def test_ctle_fit_returns_its_corners():
    response = model_fit.ctle_response(FREQUENCY, 0.53, 350e6, 1.3e9, 7e9)
    fit = model_fit.fit_ctle(FREQUENCY, response)
    assert fit["gain"] == pytest.approx(0.53, rel=0.01)
    assert fit["zero"] == pytest.approx(350e6, rel=0.01)
    assert fit["pole1"] == pytest.approx(1.3e9, rel=0.01)
    assert fit["pole2"] == pytest.approx(7e9, rel=0.02)


def test_ctle_fit_orders_the_poles():
    response = model_fit.ctle_response(FREQUENCY, 2.0, 200e6, 5e9, 900e6)
    fit = model_fit.fit_ctle(FREQUENCY, response)
    assert fit["pole1"] == pytest.approx(900e6, rel=0.01)
    assert fit["pole2"] == pytest.approx(5e9, rel=0.02)


def test_ctle_fit_tells_zero_from_pole():
    # zero and first pole swapped: a low-pass shelf, not a peak
    response = model_fit.ctle_response(FREQUENCY, 1.0, 1.3e9, 350e6, 7e9)
    fit = model_fit.fit_ctle(FREQUENCY, response)
    assert fit["zero"] == pytest.approx(1.3e9, rel=0.02)
    assert fit["pole1"] == pytest.approx(350e6, rel=0.02)


def test_stage_fit_returns_gain_and_pole():
    response = model_fit.stage_response(FREQUENCY, 2.7, 4.2e9)
    fit = model_fit.fit_stage(FREQUENCY, response)
    assert fit["gain"] == pytest.approx(2.7, rel=0.01)
    assert fit["pole"] == pytest.approx(4.2e9, rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_swing_fit_returns_the_limit(sign):
    drive = np.linspace(-0.6, 0.6, 61)
    output = 0.22 * np.tanh(sign * 3.1 * (drive - 0.01) / 0.22) + 0.005
    fit = model_fit.fit_swing(drive, output)
    assert fit["swing"] == pytest.approx(0.22, rel=0.01)
    assert fit["gain"] == pytest.approx(sign * 3.1, rel=0.01)


def test_swing_fit_with_a_limited_drive():
    # the drive is itself a limited stage's output, so it dwells at its ends
    drive = 0.45 * np.tanh(np.linspace(-6, 6, 201))
    output = 0.52 * np.tanh(3.3 * drive / 0.52)
    fit = model_fit.fit_swing(drive, output)
    assert fit["swing"] == pytest.approx(0.52, rel=0.01)
    assert fit["gain"] == pytest.approx(3.3, rel=0.02)


def test_swing_fit_refuses_a_flat_curve():
    with pytest.raises(model_fit.InputError):
        model_fit.fit_swing(np.linspace(-0.5, 0.5, 21), np.full(21, 0.3))


def test_loop_corner_of_a_high_pass():
    response = 4.0 * model_fit.highpass_response(FREQUENCY, 180e3)
    assert model_fit.loop_corner(FREQUENCY, response) == pytest.approx(180e3, rel=0.02)


def test_peaking_of_a_known_ctle():
    # |H(1 GHz)| / |H(10 MHz)| worked by hand for a zero at 250 MHz and poles
    # at 1 and 5 GHz
    response = model_fit.ctle_response(FREQUENCY, 0.5, 250e6, 1e9, 5e9)
    expected = 20 * np.log10(np.sqrt(1 + 16) / (np.sqrt(2) * np.sqrt(1 + 0.04)))
    expected -= 20 * np.log10(np.sqrt(1 + 0.04 ** 2) / (np.sqrt(1 + 0.01 ** 2) * np.sqrt(1 + 0.002 ** 2)))
    assert model_fit.peaking_db(FREQUENCY, response, 1e9) == pytest.approx(expected, abs=0.05)


def test_peaking_outside_the_sweep_fails():
    response = model_fit.stage_response(FREQUENCY, 2.0, 1e9)
    with pytest.raises(model_fit.InputError):
        model_fit.peaking_db(FREQUENCY[:50], response[:50], 1e9)


# ------------------------------------------------------------------------------
# Missing and garbled simulation output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_garbled", "model_short", "model_missing"])
def test_bad_run_is_refused(case):
    with pytest.raises(model_fit.InputError):
        model_fit.read_runs(CASES / case)


def fake_ngspice(folder, body):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\nexit 0\n")
    tool.chmod(0o755)
    return tool.parent


@pytest.mark.parametrize("body", [
    "true",
    f"cp {CASES / 'model_garbled' / 'ac.txt'} ac.txt; cp ac.txt dc.txt",
])
def test_command_fails_without_good_output(tmp_path, body):
    tools = fake_ngspice(tmp_path, body)
    osdi = tmp_path / "model.osdi"
    osdi.write_text("")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_VDD="1.8",
                       SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(SCRIPT), "--osdi", str(osdi)],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "peak_error" not in result.stdout


def test_command_fails_without_the_model(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
                       SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(SCRIPT), "--osdi", str(tmp_path / "none.osdi")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode != 0
