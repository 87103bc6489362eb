# ==============================================================================
# test_channel_fit.py    tests of the bench channel fit
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import channel_fit  # noqa: E402

FREQUENCY = np.array([0.1e9, 1e9, 4e9])


# ------------------------------------------------------------------------------
# Two-port measurement
# ------------------------------------------------------------------------------

def test_through_has_no_loss():
    abcd = channel_fit.series_abcd(np.zeros(3, dtype=complex))
    assert np.allclose(channel_fit.insertion_loss_db(abcd), 0)
    assert np.allclose(channel_fit.input_impedance(abcd), 50)


def test_series_and_shunt_resistors():
    # 100 ohm in series, or 25 ohm across, halves the voltage into 50 ohm
    series = channel_fit.series_abcd(np.full(3, 100, dtype=complex))
    shunt = channel_fit.shunt_abcd(np.full(3, 1 / 25, dtype=complex))
    assert np.allclose(channel_fit.insertion_loss_db(series), 20 * np.log10(2))
    assert np.allclose(channel_fit.insertion_loss_db(shunt), 20 * np.log10(2))
    assert np.allclose(channel_fit.input_impedance(series), 150)
    assert np.allclose(channel_fit.input_impedance(shunt), 50 * 25 / 75)


def test_cascade_order():
    series = channel_fit.series_abcd(np.full(3, 100, dtype=complex))
    shunt = channel_fit.shunt_abcd(np.full(3, 1 / 50, dtype=complex))
    assert np.allclose(channel_fit.input_impedance(channel_fit.cascade(series, shunt)), 125)
    assert np.allclose(channel_fit.input_impedance(channel_fit.cascade(shunt, series)), 50 * 150 / 200)


def test_branch_impedances():
    # R || L at its corner is R(1 + j)/2; R + C at its corner is (1 + j)/(2R)
    resistance, inductance = 10.0, 10.0 / (2 * np.pi * 1e9)
    z = channel_fit.series_impedance([1e9], 0.0, [(resistance, inductance)])
    assert np.allclose(z, resistance * (1 + 1j) / 2)
    capacitance = 1 / (2 * np.pi * 1e9 * resistance)
    y = channel_fit.shunt_admittance([1e9], 0.0, [(resistance, capacitance)])
    assert np.allclose(y, (1 + 1j) / (2 * resistance))


# ------------------------------------------------------------------------------
# Fitted ladder
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ladder():
    return channel_fit.fit()


def test_target_shape():
    assert channel_fit.target_db(1e9) == pytest.approx(6.0)
    assert channel_fit.target_db(0.1e9) == pytest.approx(3 * np.sqrt(0.1) + 0.3)


def test_loss_follows_the_target(ladder):
    frequency = np.geomspace(0.1e9, 4e9, 50)
    loss = channel_fit.insertion_loss_db(channel_fit.ladder_abcd(frequency, ladder))
    assert np.all(np.abs(loss / channel_fit.target_db(frequency) - 1) < 0.02)


def test_impedance_stays_at_50_ohm(ladder):
    frequency = np.geomspace(0.1e9, 4e9, 50)
    impedance = channel_fit.input_impedance(channel_fit.ladder_abcd(frequency, ladder))
    assert np.all(np.abs(impedance / 50 - 1) < 0.02)


def test_committed_deck_is_the_generated_one(tmp_path):
    out = tmp_path / "channel.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/channel_fit.py"), "--out", str(out)],
                   check=True, capture_output=True)
    assert out.read_text() == (ROOT / "benches/channel.spice").read_text()


# ------------------------------------------------------------------------------
# Scaled channel
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.5, 2.0, 3.0])
def test_scaled_loss_follows_the_scale(ladder, scale):
    frequency = np.array([0.1e9, 1e9, 2e9])
    scaled = channel_fit.scale_ladder(ladder, scale)
    loss = channel_fit.insertion_loss_db(channel_fit.ladder_abcd(frequency, scaled))
    assert np.all(np.abs(loss / (scale * channel_fit.target_db(frequency)) - 1) < 0.03)
    impedance = channel_fit.input_impedance(channel_fit.ladder_abcd(frequency, scaled))
    assert np.all(np.abs(impedance / 50 - 1) < 0.03)


def test_scale_one_is_the_fitted_ladder(ladder):
    assert channel_fit.scale_ladder(ladder, 1.0) == ladder


def test_scaled_deck_carries_the_parameter(tmp_path):
    out = tmp_path / "channel_scaled.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/channel_fit.py"), "--scale-param", "loss_scale",
                    "--out", str(out)], check=True, capture_output=True)
    text = out.read_text()
    plain = (ROOT / "benches/channel.spice").read_text()
    series = [line for line in text.splitlines() if line.startswith(("R", "L", "C"))]
    assert any(line.endswith("*loss_scale}") and line.startswith("R") for line in series)
    assert any(line.endswith("/loss_scale}") and line.startswith("R") for line in series)
    # the lossless L0 and C0 stay fixed
    assert all("loss_scale" not in line for line in series if line.startswith(("L0", "C0")))
    assert ".subckt channel ap an bp bn gnd" in text and ".subckt channel ap an bp bn gnd" in plain


def test_scaled_values_match_the_plain_deck(tmp_path):
    out = tmp_path / "channel_scaled.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/channel_fit.py"), "--scale-param", "k",
                    "--out", str(out)], check=True, capture_output=True)
    scaled = [line.split() for line in out.read_text().splitlines() if line.startswith("R1 ")]
    plain = [line.split() for line in (ROOT / "benches/channel.spice").read_text().splitlines()
             if line.startswith("R1 ")]
    # series half section, series section, shunt: R times k, R times k, R over k
    assert [row[3][-2:] for row in scaled] == ["k}", "k}", "k}"]
    assert [row[3][-3] for row in scaled] == ["*", "*", "/"]
    for mine, theirs in zip(scaled, plain):
        value = float(mine[3][1:-3])
        number = theirs[3]
        factor = {"m": 1e-3, "k": 1e3, "u": 1e-6}.get(number[-1], 1)
        number = float(number[:-1]) if number[-1] in "mku" else float(number)
        assert value == pytest.approx(number * factor, rel=1e-3)


def test_bad_scale_name_refused(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/channel_fit.py"), "--scale-param", "2x",
                             "--out", str(tmp_path / "c.spice")], capture_output=True)
    assert result.returncode != 0
