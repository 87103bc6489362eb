#!/usr/bin/env python3
# ==============================================================================
# s11.py    differential return loss from the pad impedance matrix
# ==============================================================================

import argparse
import os
import sys

import numpy as np
import skrf
from skrf.network import z2s

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402


Z0_SINGLE = 50.0
BANDS = (("s11_max_2g_db", 2e9), ("s11_max_4g_db", 4e9))
COLUMN_FILES = ("z_padp.txt", "z_padn.txt")


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_column(path):
    """One wrdata file of v(padp) and v(padn), as frequency and two complex columns."""
    data = wrdata.load(path, 6, InputError)

    frequency = data[:, 0]
    if not np.allclose(frequency, data[:, 3], rtol=1e-9, atol=0):
        raise InputError(f"{path}: the two vectors have different frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise InputError(f"{path}: frequencies are not positive and rising")

    padp = data[:, 1] + 1j * data[:, 2]
    padn = data[:, 4] + 1j * data[:, 5]
    return frequency, padp, padn


def read_impedance(folder):
    """2x2 impedance matrix from one current-driven run per pad."""
    frequency, z11, z21 = read_column(os.path.join(folder, COLUMN_FILES[0]))
    frequency_n, z12, z22 = read_column(os.path.join(folder, COLUMN_FILES[1]))
    if frequency.shape != frequency_n.shape or not np.allclose(frequency, frequency_n, rtol=1e-9):
        raise InputError("the two runs have different frequencies")

    z = np.empty((frequency.size, 2, 2), dtype=complex)
    z[:, 0, 0] = z11
    z[:, 1, 0] = z21
    z[:, 0, 1] = z12
    z[:, 1, 1] = z22
    return frequency, z


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def sdd11(frequency, z):
    """Differential reflection against 100 ohm, from single-ended 50 ohm ports."""
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=z2s(z, z0=Z0_SINGLE),
        z0=Z0_SINGLE,
    )
    network.se2gmm(p=1)
    return network.s[:, 0, 0]


def worst_db(frequency, reflection, top):
    """Largest |Sdd11| in dB from the first point up to top."""
    band = frequency <= top * (1 + 1e-9)
    if np.count_nonzero(band) < 2 or frequency[-1] < top * (1 - 1e-3):
        raise InputError(f"the data do not cover {top / 1e9:g} GHz")
    magnitude = np.maximum(np.abs(reflection[band]), 1e-15)
    return float(np.max(20 * np.log10(magnitude)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Differential return loss of the raimatch pads.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding z_padp.txt and z_padn.txt (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("s11: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        frequency, z = read_impedance(args.folder)
        reflection = sdd11(frequency, z)
        figures = [(name, worst_db(frequency, reflection, top)) for name, top in BANDS]
    except InputError as error:
        print(f"s11: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
