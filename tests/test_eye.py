# ==============================================================================
# test_eye.py    tests of the PRBS7 eye measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import eye  # noqa: E402
import prbs  # noqa: E402

RATE = 2e9
UI = 1 / RATE
BITS = prbs.pattern_bits()
LEVEL = 0.30          # V, flat level of an isolated bit
ISI = 0.05            # V, share of the previous bit on each flat level
EYE = 2 * (LEVEL - ISI)


# ------------------------------------------------------------------------------
# Synthetic NRZ record
# ------------------------------------------------------------------------------

def nrz(delay, rise=0.2 * UI, fall=0.2 * UI, sign=1, overrides=None, tail=10):
    """Piecewise-linear NRZ wave of BITS delayed by delay, as (time, volts).

    Bit i holds LEVEL * s_i + ISI * s_(i-1) once its edge has finished, where
    s is +1 or -1. overrides maps a bit index to a flat level of its own.
    """
    overrides = overrides or {}
    symbols = np.where(np.array(BITS) == 1, 1.0, -1.0)
    levels = LEVEL * symbols + ISI * np.concatenate(([symbols[0]], symbols[:-1]))
    for index, value in overrides.items():
        levels[index] = value
    time = [0.0]
    volts = [levels[0]]
    for index in range(1, len(BITS)):
        boundary = index * UI + delay
        ramp = rise if levels[index] > levels[index - 1] else fall
        time += [boundary, boundary + ramp]
        volts += [levels[index - 1], levels[index]]
    time.append((len(BITS) + tail) * UI)
    volts.append(levels[-1])
    return np.array(time), sign * np.array(volts)


def run_script(tmp_path, time, volts):
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]), fmt="%.9e")
    result = subprocess.run([sys.executable, str(ROOT / "tools/eye.py"), "--rate", str(RATE),
                             "--file", str(record)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.10 * UI, 1.37 * UI, 4.80 * UI])
def test_known_eye_and_latency(tmp_path, delay):
    figures = run_script(tmp_path, *nrz(delay))
    assert figures["eye_mv"] == pytest.approx(EYE * 1e3, abs=0.05)
    assert figures["bit_errors"] == 0
    # sampled inside the flat part of the delayed bit
    latency = figures["latency_ps"] * 1e-12
    assert delay + 0.2 * UI - 0.5 * UI - 1e-13 <= latency <= delay + 0.5 * UI + 1e-13


def test_amplitude_scales(tmp_path):
    time, volts = nrz(1.37 * UI)
    figures = run_script(tmp_path, time, 2 * volts)
    assert figures["eye_mv"] == pytest.approx(2 * EYE * 1e3, abs=0.1)


def test_slow_rising_edge_moves_phase():
    time, volts = nrz(1.0 * UI, rise=0.8 * UI, fall=0.1 * UI)
    value, errors, latency = eye.measure(time, volts, RATE, BITS)
    assert value == pytest.approx(EYE, abs=1e-6)
    assert errors == 0
    # only the last fifth of each bit is flat after a rising edge
    assert 1.0 * UI + 0.8 * UI - 0.5 * UI - 1e-13 <= latency <= 1.0 * UI + 0.5 * UI + 1e-13


def test_swapped_edges_close_the_other_side():
    time, volts = nrz(1.0 * UI, rise=0.1 * UI, fall=0.8 * UI)
    value, errors, latency = eye.measure(time, volts, RATE, BITS)
    assert value == pytest.approx(EYE, abs=1e-6)
    assert 1.0 * UI + 0.8 * UI - 0.5 * UI - 1e-13 <= latency


def test_inverted_output_fails(tmp_path):
    figures = run_script(tmp_path, *nrz(1.37 * UI, sign=-1))
    assert figures["bit_errors"] >= 50
    assert figures["eye_mv"] < 0


# ------------------------------------------------------------------------------
# Worst bit, in both orders
# ------------------------------------------------------------------------------

def weak_bits():
    ones = [i for i in range(len(BITS)) if BITS[i] == 1]
    zeros = [i for i in range(len(BITS)) if BITS[i] == 0]
    early = [i for i in ones if 130 <= i < 200][0], [i for i in zeros if 130 <= i < 200][0]
    late = [i for i in ones if 330 <= i < 375][-1], [i for i in zeros if 330 <= i < 375][-1]
    return early, late


@pytest.mark.parametrize("position", ["early", "late"])
@pytest.mark.parametrize("polarity", ["one", "zero"])
def test_weak_bit_sets_the_eye(position, polarity):
    early, late = weak_bits()
    chosen = (early if position == "early" else late)[0 if polarity == "one" else 1]
    level = 0.12 if polarity == "one" else -0.12
    time, volts = nrz(1.37 * UI, overrides={chosen: level})
    value, errors, _ = eye.measure(time, volts, RATE, BITS)
    assert value == pytest.approx(0.12 + LEVEL - ISI, abs=1e-6)
    assert errors == 0


def test_weak_bit_in_discarded_pattern_ignored():
    first_one = BITS.index(1, 20)
    time, volts = nrz(1.37 * UI, overrides={first_one: 0.01})
    value, _, _ = eye.measure(time, volts, RATE, BITS)
    assert value == pytest.approx(EYE, abs=1e-6)


def test_wrong_bit_counted_once():
    late_one = max(i for i in range(len(BITS)) if BITS[i] == 1 and i < 375)
    time, volts = nrz(1.37 * UI, overrides={late_one: -0.2})
    _, errors, _ = eye.measure(time, volts, RATE, BITS)
    assert errors == 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def exit_code(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "tools/eye.py"), "--rate", str(RATE), *args],
                          capture_output=True, env=env).returncode


def test_missing_file(tmp_path):
    assert exit_code("--file", str(tmp_path / "absent.txt")) != 0


def test_no_file_and_no_folder():
    assert exit_code(env={"PATH": "/usr/bin:/bin"}) != 0


def test_garbled_file():
    assert exit_code("--file", str(CASES / "eye_garbled.txt")) != 0


def test_short_record():
    assert exit_code("--file", str(CASES / "eye_short.txt")) != 0


def test_non_finite_values(tmp_path):
    time, volts = nrz(1.37 * UI)
    volts[500] = np.nan
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]))
    assert exit_code("--file", str(record)) != 0


def test_extra_column(tmp_path):
    time, volts = nrz(1.37 * UI)
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts, volts]))
    assert exit_code("--file", str(record)) != 0


def test_time_backwards(tmp_path):
    time, volts = nrz(1.37 * UI)
    time[600], time[601] = time[601], time[600]
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]))
    assert exit_code("--file", str(record)) != 0


def test_repeated_times_accepted(tmp_path):
    time, volts = nrz(1.37 * UI)
    time = np.insert(time, 500, [time[500]] * 3)
    volts = np.insert(volts, 500, [volts[500]] * 3)
    figures = run_script(tmp_path, time, volts)
    assert figures["eye_mv"] == pytest.approx(EYE * 1e3, abs=0.05)


def test_empty_file(tmp_path):
    record = tmp_path / "eye.txt"
    record.write_text("")
    assert exit_code("--file", str(record)) != 0


# ------------------------------------------------------------------------------
# Second record of one run
# ------------------------------------------------------------------------------

def test_prefix_names_every_figure(tmp_path):
    time, volts = nrz(1.37 * UI)
    record = tmp_path / "eye_ctle.txt"
    np.savetxt(record, np.column_stack([time, 0.5 * volts]), fmt="%.9e")
    result = subprocess.run([sys.executable, str(ROOT / "tools/eye.py"), "--rate", str(RATE),
                             "--file", str(record), "--prefix", "ctle_"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"ctle_eye_mv", "ctle_bit_errors", "ctle_latency_ps"}
    assert float(figures["ctle_eye_mv"]) == pytest.approx(0.5 * EYE * 1e3, abs=0.05)
    assert float(figures["ctle_bit_errors"]) == 0


def test_prefix_on_a_missing_record(tmp_path):
    assert exit_code("--file", str(tmp_path / "eye_ctle.txt"), "--prefix", "ctle_") != 0


def test_bad_prefix_refused(tmp_path):
    time, volts = nrz(1.37 * UI)
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]))
    assert exit_code("--file", str(record), "--prefix", "ctle eye ") != 0


# ------------------------------------------------------------------------------
# PRBS15 record
# ------------------------------------------------------------------------------

def prbs15_record(tmp_path, delay=0.3 * UI):
    bits = np.array(prbs.pattern_bits(order=15))
    levels = np.where(bits == 1, LEVEL, -LEVEL)
    time = np.concatenate(([0.0], np.repeat(np.arange(1, len(bits)) * UI + delay, 2)
                           + np.tile([0.0, 0.2 * UI], len(bits) - 1), [(len(bits) + 10) * UI]))
    volts = np.concatenate(([levels[0]], np.column_stack([levels[:-1], levels[1:]]).ravel(),
                            [levels[-1]]))
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]), fmt="%.12e")
    return record


def judge(record, order):
    result = subprocess.run([sys.executable, str(ROOT / "tools/eye.py"), "--rate", str(RATE),
                             "--order", str(order), "--file", str(record)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_prbs15_record_judged_whole(tmp_path):
    figures = judge(prbs15_record(tmp_path), 15)
    assert figures["bit_errors"] == 0
    assert figures["eye_mv"] == pytest.approx(2 * LEVEL * 1e3, abs=0.05)


def test_prbs15_record_against_prbs7_fails(tmp_path):
    figures = judge(prbs15_record(tmp_path), 7)
    assert figures["bit_errors"] > 20
    assert figures["eye_mv"] < 0


# ------------------------------------------------------------------------------
# Burst after a wake-up
# ------------------------------------------------------------------------------

def late_record(tmp_path, start, overrides):
    time, volts = nrz(1.37 * UI, overrides=overrides)
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([np.concatenate(([0.0], time + start)),
                                        np.concatenate(([0.0], volts))]), fmt="%.12e")
    return record


def run_late(record, start):
    result = subprocess.run([sys.executable, str(ROOT / "tools/eye.py"), "--rate", str(RATE),
                             "--file", str(record), "--start", str(start), "--first", "0"],
                            capture_output=True, text=True)
    return result


@pytest.mark.parametrize("wrong", [[], [2], [0, 5, 40]])
def test_late_burst_counts_every_bit(tmp_path, wrong):
    start = 3e-6
    overrides = {index: -LEVEL if BITS[index] else LEVEL for index in wrong}
    result = run_late(late_record(tmp_path, start, overrides), start)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["bit_errors"] == len(wrong)


def test_late_burst_with_the_wrong_start_fails(tmp_path):
    start = 3e-6
    result = run_late(late_record(tmp_path, start, {}), start + 5e-6)
    assert result.returncode != 0
