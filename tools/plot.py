#!/usr/bin/env python3
# ==============================================================================
# plot.py    eye diagram and S11 plots from bench runs
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402
import s11  # noqa: E402


# ------------------------------------------------------------------------------
# Eye diagram
# ------------------------------------------------------------------------------

def plot_eye(folder, rate, out, title):
    time, volts = eye.read_record(Path(folder) / "eye.txt")
    opening, errors, latency = eye.measure(time, volts, rate, prbs.pattern_bits())
    ui = 1.0 / rate

    # Fold two unit intervals with the mean zero crossing at 0.5 UI, so the
    # eye's centre sits at 1 UI.
    first = prbs.START + prbs.PERIOD * ui
    crossings = time[1:][(np.sign(volts[1:]) != np.sign(volts[:-1])) & (time[1:] >= first)]
    if crossings.size == 0:
        raise eye.RecordError("the record has no zero crossing")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (crossings - first) / ui)))
    start = first + (angle / (2 * np.pi) - 0.5) * ui
    keep = time >= start
    phase = ((time[keep] - start) % (2 * ui)) / ui
    figure, axes = plt.subplots(figsize=(6, 4))
    wrap = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_time, piece_volts in zip(np.split(phase, wrap), np.split(volts[keep], wrap)):
        axes.plot(piece_time, piece_volts * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"{title}: eye {opening * 1e3:.0f} mV, {errors} bit errors")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def plot_s11(folder, out, title):
    frequency, z = s11.read_impedance(folder)
    reflection = 20 * np.log10(np.maximum(np.abs(s11.sdd11(frequency, z)), 1e-15))
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(frequency / 1e9, reflection, color="tab:blue")
    axes.axhline(-10, color="tab:red", linestyle="--", linewidth=1)
    axes.axvline(2, color="gray", linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd11 (dB)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of raimatch bench runs.")
    parser.add_argument("kind", choices=("eye", "s11"))
    parser.add_argument("folder", help="the bench's run folder")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("--rate", type=float, default=2e9, help="bit rate of an eye record")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if args.kind == "eye":
            plot_eye(args.folder, args.rate, args.out, args.title or "eye")
        else:
            plot_s11(args.folder, args.out, args.title or "Sdd11")
    except (eye.RecordError, s11.InputError) as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
