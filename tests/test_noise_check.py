# ==============================================================================
# test_noise_check.py    tests of the seeded-noise error check
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import noise_check  # noqa: E402
import prbs  # noqa: E402

RATE = 2e9
CASES = ROOT / "tests" / "cases"


def nrz_record(bits, level, rate=RATE, points_per_ui=20):
    """Ideal NRZ wave of +/- level, flat over each unit interval."""
    ui = 1.0 / rate
    time = np.arange(len(bits) * points_per_ui + 8 * points_per_ui) * ui / points_per_ui
    index = np.minimum((time / ui).astype(int), len(bits) - 1)
    volts = np.where(np.asarray(bits)[index] == 1, level, -level)
    return time, volts


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def test_prediction_of_equal_margins():
    # every bit three sigma from the threshold: 1.35e-3 errors a bit
    margins = np.full(1000, 3e-3)
    expected = 1000 * 0.5 * math.erfc(3 / math.sqrt(2))
    assert noise_check.predicted_errors(margins, 1e-3) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.35, abs=0.01)


def test_prediction_follows_the_rms():
    margins = np.full(1000, 3e-3)
    assert noise_check.predicted_errors(margins, 2e-3) > 40 * noise_check.predicted_errors(margins, 1e-3)


def test_prediction_counts_a_wrong_bit():
    # a bit on the wrong side is an error more often than not
    assert noise_check.predicted_errors(np.array([-1e-3]), 1e-3) == pytest.approx(0.8413, abs=1e-3)


def test_prediction_refuses_zero_noise():
    with pytest.raises(noise_check.CheckError):
        noise_check.predicted_errors(np.array([1e-3]), 0.0)


def test_q_of_a_thousandth():
    assert noise_check.ber_from_q(3.09) == pytest.approx(1.0e-3, rel=0.01)


def test_rms_of_unevenly_sampled_square_wave():
    # 1 V for the first half, 0 after, with ten times the points in the second
    time = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.001e-9, 2e-9, 101)])
    volts = np.where(time <= 1e-9, 1.0, 0.0)
    assert noise_check.uniform_rms(time, volts) == pytest.approx(np.sqrt(0.5), rel=0.02)


def test_poisson_interval_of_ten():
    low, high = noise_check.poisson_interval(10)
    assert low == pytest.approx(4.80, abs=0.05)
    assert high == pytest.approx(18.39, abs=0.1)


# ------------------------------------------------------------------------------
# Margins of a known record
# ------------------------------------------------------------------------------

def test_margins_of_a_clean_record():
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    margins = noise_check.margins(time, volts, RATE, bits, 0.0)
    assert len(margins) == 2 * prbs.PERIOD
    assert np.allclose(margins, 0.02)


def test_margins_of_an_inverted_record():
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    margins = noise_check.margins(time, -volts, RATE, bits, 0.0)
    assert np.allclose(margins, -0.02)


def test_margins_follow_the_latency():
    # sampled one unit interval late, each bit reads its successor, and the
    # last one its own level, which the record holds
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    margins = noise_check.margins(time, volts, RATE, bits, 1.0 / RATE)
    successor = np.asarray(bits[prbs.PERIOD + 1:] + bits[-1:])
    changed = np.asarray(bits[prbs.PERIOD:]) != successor
    assert np.allclose(margins[changed], -0.02)
    assert np.allclose(margins[~changed], 0.02)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stimulus_of_three_patterns_is_the_prbs7_source():
    ours = noise_check.stimulus(RATE, 3)
    theirs = prbs.subcircuit(RATE, "prbs7_2g.spice")

    def waveform(text, name):
        body = text[text.index(".subckt"):text.index(".ends")]
        return body.replace(name, "SOURCE")

    assert waveform(ours, noise_check.SUBCKT) == waveform(theirs, prbs.subckt_name(RATE))
    assert ".param long_stop = 190.5n" in ours


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def write_run(folder, time, volts, swing=0.005):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param swing={swing}\n.param noise_uv=565\n.end\n")
    np.savetxt(folder / "eye.txt", np.column_stack([time, volts]))
    np.savetxt(folder / "pad_noise.txt", np.column_stack([time, np.zeros_like(time)]))


def test_check_without_the_noise_log_fails(tmp_path):
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    write_run(tmp_path / "clean", time, volts)
    write_run(tmp_path / "noisy", time, volts)
    result = noise_check.main(["record", "--patterns", "3", "--clean", str(tmp_path / "clean"),
                               "--noisy", str(tmp_path / "noisy"), "--noise-log", str(tmp_path / "none.log"),
                               "--header", "test", "--out", str(tmp_path / "record.txt")])
    assert result == 1
    assert not (tmp_path / "record.txt").exists()


def test_check_with_a_garbled_record_fails(tmp_path):
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    write_run(tmp_path / "clean", time, volts)
    (tmp_path / "noisy").mkdir()
    (tmp_path / "noisy" / "eye.txt").write_text((CASES / "eye_garbled.txt").read_text())
    log = tmp_path / "run.log"
    log.write_text("out_rms_mv = 4.26\ngain_flat_db = 20.4\n")
    result = noise_check.main(["record", "--patterns", "3", "--clean", str(tmp_path / "clean"),
                               "--noisy", str(tmp_path / "noisy"), "--noise-log", str(log),
                               "--header", "test", "--out", str(tmp_path / "record.txt")])
    assert result == 1


def test_check_of_identical_runs_fails(tmp_path):
    # a "noisy" run equal to the clean one carries no noise, so the set-up is broken
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    write_run(tmp_path / "clean", time, volts)
    write_run(tmp_path / "noisy", time, volts)
    log = tmp_path / "run.log"
    log.write_text("out_rms_mv = 4.0\ngain_flat_db = 20.0\n")
    with pytest.raises(noise_check.CheckError):
        noise_check.check(tmp_path / "clean", [tmp_path / "noisy"], log, RATE, 3)


def test_check_counts_flipped_bits(tmp_path):
    # five judged bits pulled across the threshold by 30 mV, the rest moved 1 mV
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    write_run(tmp_path / "clean", time, volts)
    ui = 1.0 / RATE
    noisy = volts + 0.001
    for bit in (130, 150, 200, 300, 370):
        inside = (time >= bit * ui) & (time < (bit + 1) * ui)
        noisy[inside] = -0.01 if bits[bit] else 0.03
    write_run(tmp_path / "noisy", time, noisy)
    log = tmp_path / "run.log"
    log.write_text("out_rms_mv = 4.0\ngain_flat_db = 20.0\n")
    result = noise_check.check(tmp_path / "clean", [tmp_path / "noisy"], log, RATE, 3)
    assert result["counted_fixed"] == 5
    assert result["bits"] == 2 * prbs.PERIOD
    assert result["q_eye_bench"] == pytest.approx(5.0, rel=1e-6)
    assert result["predicted_bench"] == pytest.approx(2 * prbs.PERIOD * noise_check.ber_from_q(5.0), rel=1e-6)


def test_check_refuses_a_launch_unlike_the_clean_one(tmp_path):
    bits = prbs.pattern_bits(3)
    time, volts = nrz_record(bits, 0.02)
    write_run(tmp_path / "clean", time, volts)
    write_run(tmp_path / "noisy", time, volts + 0.001, swing=0.006)
    log = tmp_path / "run.log"
    log.write_text("out_rms_mv = 4.0\ngain_flat_db = 20.0\n")
    with pytest.raises(noise_check.CheckError):
        noise_check.check(tmp_path / "clean", [tmp_path / "noisy"], log, RATE, 3)
