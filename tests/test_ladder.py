# ==============================================================================
# test_ladder.py    tests of the ladder conductance tool
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

import printed

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "ladder.py"
CASES = ROOT / "tests" / "cases" / "ladder"

spec = importlib.util.spec_from_file_location("ladder", SCRIPT)
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(a) for a in arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(*arguments):
    return printed.figures(run(*arguments))


def ratio(line, straps, on):
    return ladder.ladder_conductance(line, straps, on) / ladder.lumped_conductance(on)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def test_no_line_is_the_lumped_reference():
    assert ratio([0] * 4, [0] * 4, [2.0, 3.0, 5.0, 7.0]) == pytest.approx(1, abs=1e-12)


def test_straps_alone_add_to_each_segment():
    on = [2.0, 3.0, 5.0, 7.0]
    expected = sum(1 / (r + 1) for r in on)
    assert ladder.ladder_conductance([0] * 4, [1] * 4, on) == pytest.approx(expected, rel=1e-12)


def test_strong_first_segment():
    # 1 ohm sections, segments of 1, 3, 3 and 3 ohm: 137/234 S against 2 S
    assert ratio([1] * 4, [0] * 4, [1, 3, 3, 3]) == pytest.approx(137 / 468, rel=1e-12)


def test_strong_last_segment():
    # the same segments the other way round: 137/314 S against 2 S
    assert ratio([1] * 4, [0] * 4, [3, 3, 3, 1]) == pytest.approx(137 / 628, rel=1e-12)


def test_shares_of_a_strong_first_segment():
    # node voltages 97, 57, 36 and 27 over 137 for 1 A into the pad
    shares = ladder.ladder_shares([1] * 4, [0] * 4, [1, 3, 3, 3])
    assert shares == pytest.approx([97 / 137, 19 / 137, 12 / 137, 9 / 137], rel=1e-12)


def test_zero_on_resistance_is_refused():
    with pytest.raises(ladder.InputError):
        ladder.ladder_conductance([1] * 4, [0] * 4, [1, 0, 1, 1])


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_both_zaps_and_the_worst():
    # segments of 2 ohm in PS and 1 ohm in ND behind 0.5 ohm straps, sections
    # of 0.5, 1, 1 and 1 ohm; each log also holds the other rail's voltages,
    # which would give 3 ohm and 5 ohm if read by mistake
    values = figures("--straps", CASES / "straps.spice",
                     "--ps", CASES / "ps.log", "--nd", CASES / "nd.log")
    assert values["conductance_ratio_ps"] == pytest.approx(1128 / 3793, rel=1e-5)
    assert values["conductance_ratio_nd"] == pytest.approx(184 / 977, rel=1e-5)
    assert values["conductance_ratio"] == values["conductance_ratio_nd"]
    assert values["ps_seg1_r_on_ohm"] == pytest.approx(2, rel=1e-5)
    assert values["nd_seg4_r_on_ohm"] == pytest.approx(1, rel=1e-5)
    assert values["ps_seg1_r_chord_ohm"] == pytest.approx(5, rel=1e-5)
    assert values["nd_seg1_r_chord_ohm"] == pytest.approx(4, rel=1e-5)


def test_contacts_counted_in_the_segments():
    # the same runs with 0.3 ohm of each 0.5 ohm strap counted in the segment:
    # the ladder is unchanged and the lumped reference holds 2.3 and 1.3 ohm
    values = figures("--straps", CASES / "straps.spice",
                     "--ps", CASES / "ps.log", "--nd", CASES / "nd.log")
    assert values["conductance_ratio_contacts_ps"] == pytest.approx(6486 / 18965, rel=1e-5)
    assert values["conductance_ratio_contacts_nd"] == pytest.approx(1196 / 4885, rel=1e-5)
    assert values["conductance_ratio_contacts"] == values["conductance_ratio_contacts_nd"]
    assert values["contact1_ohm"] == pytest.approx(0.3)


def test_contacts_worst_when_ps_is_lower():
    values = figures("--straps", CASES / "straps.spice",
                     "--ps", CASES / "ps.log", "--nd", CASES / "nd_stiff.log")
    assert values["conductance_ratio_contacts_nd"] > values["conductance_ratio_contacts_ps"]
    assert values["conductance_ratio_contacts"] == values["conductance_ratio_contacts_ps"]


def test_worst_when_ps_is_lower():
    # 8 ohm segments in ND make PS the worst
    values = figures("--straps", CASES / "straps.spice",
                     "--ps", CASES / "ps.log", "--nd", CASES / "nd_stiff.log")
    assert values["conductance_ratio_nd"] == pytest.approx(103392 / 174241, rel=1e-5)
    assert values["conductance_ratio"] == values["conductance_ratio_ps"]


def test_segment_order_in_the_log():
    first = figures("--straps", CASES / "straps_zero.spice", "--ps", CASES / "ps_strong_first.log")
    last = figures("--straps", CASES / "straps_zero.spice", "--ps", CASES / "ps_strong_last.log")
    assert first["conductance_ratio"] == pytest.approx(137 / 468, rel=1e-5)
    assert last["conductance_ratio"] == pytest.approx(137 / 628, rel=1e-5)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("straps, log", [
    ("missing.spice", "ps.log"),
    ("straps_short.spice", "ps.log"),
    ("straps_zero.spice", "ps.log"),
    ("straps_no_contact.spice", "ps.log"),
    ("straps_contact_over.spice", "ps.log"),
    ("straps.spice", "missing.log"),
    ("straps.spice", "ps_garbled.log"),
    ("straps.spice", "ps_truncated.log"),
    ("straps.spice", "ps_reversed.log"),
    ("straps.spice", "ps_error.log"),
    ("straps.spice", "nd.log"),
])
def test_bad_input_fails(straps, log):
    result = run("--straps", CASES / straps, "--ps", CASES / log)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ladder:" in result.stderr


def test_simulation_outside_signoff_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = run("--straps", CASES / "straps.spice", environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_failed_simulation_fails(tmp_path):
    # a header without the kit's models, so ngspice cannot run the zap
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = run("--straps", CASES / "straps.spice", "--timeout", 120, environment=environment)
    assert result.returncode != 0
    assert result.stdout == ""
