# ==============================================================================
# test_s11.py    tests of the return-loss post script
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import printed

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "s11.py"
CASES = ROOT / "tests" / "cases"


def run(folder, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT)] + ([str(folder)] if folder else []),
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(case):
    return printed.figures(run(CASES / case))


def reflection_db(resistance_per_side):
    """|Sdd11| of a resistor to ground on each pad, against 100 ohm."""
    gamma = (2 * resistance_per_side - 100) / (2 * resistance_per_side + 100)
    return 20 * math.log10(abs(gamma))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_matched_load_reflects_nothing():
    values = figures("s11_matched")
    assert values["s11_max_2g_db"] < -100
    assert values["s11_max_4g_db"] < -100


def test_200_ohm_load_is_minus_9_5_db():
    values = figures("s11_r200")
    assert values["s11_max_2g_db"] == pytest.approx(-9.542, abs=0.01)
    assert values["s11_max_4g_db"] == pytest.approx(-9.542, abs=0.01)


def test_coupling_sign():
    # 75 ohm per pad with +25 ohm mutual is 100 ohm differential, whereas a
    # swapped sign would read as 200 ohm.
    values = figures("s11_coupled")
    assert values["s11_max_2g_db"] < -100


# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

def test_worst_at_top_of_band():
    values = figures("s11_rising")
    assert values["s11_max_2g_db"] == pytest.approx(reflection_db(60), abs=0.01)
    assert values["s11_max_4g_db"] == pytest.approx(reflection_db(80), abs=0.01)


def test_worst_at_bottom_of_band():
    # The 30 ohm point reflects with a negative sign, and the 150 ohm point at
    # 6 GHz lies outside both bands.
    values = figures("s11_falling")
    assert values["s11_max_2g_db"] == pytest.approx(reflection_db(30), abs=0.01)
    assert values["s11_max_4g_db"] == pytest.approx(reflection_db(30), abs=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["s11_missing", "s11_garbled", "s11_short_band"])
def test_bad_input_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "s11_max" not in result.stdout


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run(None, environment).returncode != 0
