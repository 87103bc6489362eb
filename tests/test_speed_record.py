# ==============================================================================
# test_speed_record.py    tests of the model speed record
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import speed_record  # noqa: E402


def make_run(base, name, stop, cpu, eye=500.0, errors=0, corner="tt"):
    run = base / name / "spec" / "bench" / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"title\n.control\ntran 5p {stop} 0 5p\n.endc\n")
    (run / "run.log").write_text(f"noise\neye_mv = {eye}\nbit_errors = {errors}\nlatency_ps = 300\n")
    (base / f"{name}.cpu").write_text(f"{cpu * 0.9} {cpu * 0.1}\n")
    return base / name


def run_tool(tmp_path, *args):
    out = tmp_path / "record.txt"
    result = subprocess.run([sys.executable, str(ROOT / "tools/speed_record.py"), "--out", str(out), *args],
                            capture_output=True, text=True)
    return result, out


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ratio_per_simulated_time(tmp_path):
    model = make_run(tmp_path, "model", "16.4515u", 50.0, eye=812.5, errors=0)
    transistors = make_run(tmp_path, "eye", "194.5n", 180.0, eye=999.6)
    result, out = run_tool(tmp_path, "--model", f"tt={model}", "--transistors", f"tt={transistors}")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    # (180 / 194.5 ns) / (50 / 16451.5 ns) = 304.5
    assert "transistors take 305 times" in text
    assert "812.50" in text and "999.60" in text
    assert "16451.5" in text and "194.5" in text


def test_corners_paired_by_name(tmp_path):
    fast = make_run(tmp_path, "model_tt", "1u", 10.0, corner="tt")
    slow = make_run(tmp_path, "model_cold", "1u", 40.0, corner="ss_cold")
    eye_tt = make_run(tmp_path, "eye_tt", "1u", 100.0, corner="tt")
    eye_cold = make_run(tmp_path, "eye_cold", "1u", 100.0, corner="ss_cold")
    for order in ((f"tt={eye_tt}", f"ss_cold={eye_cold}"), (f"ss_cold={eye_cold}", f"tt={eye_tt}")):
        result, out = run_tool(tmp_path, "--model", f"tt={fast}", "--model", f"ss_cold={slow}",
                               "--transistors", order[0], "--transistors", order[1])
        assert result.returncode == 0, result.stderr
        text = out.read_text()
        assert "tt: transistors take 10 times" in text
        assert "ss_cold: transistors take 2 times" in text


def test_figures_from_the_post_log(tmp_path):
    model = make_run(tmp_path, "model", "1u", 10.0)
    transistors = make_run(tmp_path, "eye", "1u", 20.0)
    run = next(model.glob("spec/*/*"))
    (run / "run.log").write_text("ngspice output\n")
    (run / "post.log").write_text("eye_mv = 432.1\nbit_errors = 3\nlatency_ps = 300\n")
    result, out = run_tool(tmp_path, "--model", f"tt={model}", "--transistors", f"tt={transistors}")
    assert result.returncode == 0, result.stderr
    assert "432.10" in out.read_text()
    assert "transistors take 2 times" in out.read_text()


def test_units_of_the_stop_time():
    assert speed_record.spice_number("16.4515u") == pytest.approx(16.4515e-6)
    assert speed_record.spice_number("194.5n") == pytest.approx(194.5e-9)
    assert speed_record.spice_number("2meg") == pytest.approx(2e6)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_cpu_file(tmp_path):
    model = make_run(tmp_path, "model", "1u", 10.0)
    transistors = make_run(tmp_path, "eye", "1u", 10.0)
    (tmp_path / "model.cpu").unlink()
    result, _ = run_tool(tmp_path, "--model", f"tt={model}", "--transistors", f"tt={transistors}")
    assert result.returncode != 0 and "missing" in result.stderr


def test_garbled_cpu_file(tmp_path):
    model = make_run(tmp_path, "model", "1u", 10.0)
    transistors = make_run(tmp_path, "eye", "1u", 10.0)
    (tmp_path / "model.cpu").write_text("Command exited with non-zero status 1\n")
    result, _ = run_tool(tmp_path, "--model", f"tt={model}", "--transistors", f"tt={transistors}")
    assert result.returncode != 0


def test_missing_figure(tmp_path):
    model = make_run(tmp_path, "model", "1u", 10.0)
    transistors = make_run(tmp_path, "eye", "1u", 10.0)
    log = next(model.glob("spec/*/*/run.log"))
    log.write_text("eye_mv = 500\n")
    result, _ = run_tool(tmp_path, "--model", f"tt={model}", "--transistors", f"tt={transistors}")
    assert result.returncode != 0 and "bit_errors" in result.stderr


def test_missing_transistor_corner(tmp_path):
    model = make_run(tmp_path, "model", "1u", 10.0, corner="ss_cold")
    transistors = make_run(tmp_path, "eye", "1u", 10.0)
    result, _ = run_tool(tmp_path, "--model", f"ss_cold={model}", "--transistors", f"tt={transistors}")
    assert result.returncode != 0


def test_empty_folder(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model.cpu").write_text("1 1\n")
    result, _ = run_tool(tmp_path, "--model", f"tt={tmp_path / 'model'}")
    assert result.returncode != 0 and "found 0" in result.stderr
