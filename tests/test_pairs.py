# ==============================================================================
# test_pairs.py    tests of the P/N pair capacitance tool
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import printed

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "pairs.py"
CASES = ROOT / "tests" / "cases" / "pairs"

spec = importlib.util.spec_from_file_location("pairs", SCRIPT)
pairs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pairs)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(a) for a in arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_known_totals_and_the_worst_pair():
    # p1 is larger than n1 and drn larger than drp, so the worst is found in both orders
    values = printed.figures(run(CASES / "known.spice"))
    assert values["p1_ff"] == pytest.approx(5.0)
    assert values["n1_ff"] == pytest.approx(4.0)
    assert values["p1_n1_mismatch_pct"] == pytest.approx(100 / 4.5, abs=1e-3)
    assert values["inp_ff"] == pytest.approx(3.0) and values["inn_ff"] == pytest.approx(3.0)
    assert values["drp_drn_mismatch_pct"] == pytest.approx(200 / 7, abs=1e-3)
    assert values["sp_ff"] == pytest.approx(10.5) and values["sp_sn_mismatch_pct"] == pytest.approx(0)
    assert values["worst_mismatch_pct"] == pytest.approx(200 / 7, abs=1e-3)


def test_mismatch_is_symmetric():
    assert pairs.mismatch_pct(19.61, 21.18) == pytest.approx(pairs.mismatch_pct(21.18, 19.61))
    assert pairs.mismatch_pct(19.61, 21.18) == pytest.approx(7.70, abs=0.01)


def test_suffixes():
    assert pairs.value("2f") == pytest.approx(2e-15)
    assert pairs.value("1.5p") == pytest.approx(1.5e-12)
    assert pairs.value("3e-15") == pytest.approx(3e-15)


@pytest.mark.parametrize("case", ["garbled.spice", "no_sn.spice", "absent.spice"])
def test_bad_input_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "pairs:" in result.stderr and result.stdout == ""


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(pairs.InputError):
        pairs.net_totals("X0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.18\n")


def test_pairs_given_on_the_command_line():
    values = printed.figures(run(CASES / "known.spice", "--pairs", "p1:n1,sp:sn"))
    assert values["p1_n1_mismatch_pct"] == pytest.approx(100 / 4.5, abs=1e-3)
    assert values["worst_mismatch_pct"] == pytest.approx(100 / 4.5, abs=1e-3)
    assert "inp_ff" not in values


def test_a_malformed_pair_is_refused():
    result = run(CASES / "known.spice", "--pairs", "p1:n1,sp")
    assert result.returncode != 0 and "not a pair of nets" in result.stderr
