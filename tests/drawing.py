# ==============================================================================
# drawing.py    runs a layout script for the layout tests
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as klayout

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    """The layout script layout/NAME.py as a module."""
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(name, folder, straps=True):
    """Run layout/NAME.py into folder; returns the layout read back and the strap file's text."""
    gds, strap_file = Path(folder) / f"{name}.gds", Path(folder) / "straps.spice"
    command = [sys.executable, str(ROOT / "layout" / f"{name}.py"), "--out", str(gds)]
    if straps:
        command += ["--straps", str(strap_file)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    layout = klayout.Layout()
    layout.read(str(gds))
    return layout, strap_file.read_text() if straps else None
