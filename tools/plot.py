#!/usr/bin/env python3
# ==============================================================================
# plot.py    datasheet plots from bench runs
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
import model_fit  # noqa: E402
import prbs  # noqa: E402
import s11  # noqa: E402
import wrdata  # noqa: E402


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
    plot_s11_corners([f"={folder}"], out, title)


def plot_s11_corners(folders, out, title):
    """Sdd11 of several runs, each given as LABEL=FOLDER."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for entry in folders:
        label, _, folder = entry.partition("=")
        if not folder:
            raise s11.InputError(f"{entry}: expected LABEL=FOLDER")
        frequency, z = s11.read_impedance(folder)
        reflection = 20 * np.log10(np.maximum(np.abs(s11.sdd11(frequency, z)), 1e-15))
        axes.plot(frequency / 1e9, reflection, label=label or None)
    axes.axhline(-10, color="tab:red", linestyle="--", linewidth=1)
    axes.axvline(2, color="gray", linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd11 (dB)")
    axes.set_title(title)
    if len(folders) > 1:
        axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# HBM waveforms
# ------------------------------------------------------------------------------

HBM_TRACES = ("pad", "INP", "VDD to VSS", "CTLE gate to source")


def read_hbm(path):
    """Time and the four traces of an hbm.txt record (gate-to-source as the larger side)."""
    data = wrdata.load(path, 10, s11.InputError)
    time = data[:, 0]
    for column in (2, 4, 6, 8):
        if not np.allclose(time, data[:, column], rtol=1e-9, atol=0):
            raise s11.InputError(f"{path}: the vectors have different times")
    if np.any(np.diff(time) < 0):
        raise s11.InputError(f"{path}: time runs backwards")
    gate = np.maximum(data[:, 7], data[:, 9])
    return time, np.column_stack((data[:, 1], data[:, 3], data[:, 5], gate))


def plot_hbm(folders, out, title, until=200e-9):
    """One panel a zap, each given as LABEL=FOLDER, the first 200 ns."""
    figure, panels = plt.subplots(1, len(folders), figsize=(4 * len(folders), 3.6), sharey=True,
                                  squeeze=False)
    for axes, entry in zip(panels[0], folders):
        label, _, folder = entry.partition("=")
        if not folder:
            raise s11.InputError(f"{entry}: expected LABEL=FOLDER")
        time, traces = read_hbm(Path(folder) / "hbm.txt")
        keep = time <= until
        for name, trace in zip(HBM_TRACES, traces.T):
            axes.plot(time[keep] * 1e9, trace[keep], label=name, linewidth=1)
        axes.axhline(3.6, color="tab:red", linestyle="--", linewidth=1)
        axes.set_xlabel("time (ns)")
        axes.set_title(label, fontsize=9)
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("magnitude (V)")
    panels[0][-1].legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ------------------------------------------------------------------------------
# Supply rejection over the seeds
# ------------------------------------------------------------------------------

def read_figure(path, name):
    """The value printed as 'name = value' in a run log."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise s11.InputError(f"{path}: no such file")
    values = [line.split("=", 1)[1] for line in text.splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise s11.InputError(f"{path}: expected one '{name} = value' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise s11.InputError(f"{path}: '{name}' is not a number") from None


def plot_psr(folder, out, title, limit=-30.0):
    """ripple_db of every sample under a psr run folder, one column a corner and speed."""
    runs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if not runs:
        raise s11.InputError(f"{folder}: no sample runs")
    groups = {}
    for run in runs:
        case = run.parent.name.rsplit("_sample_", 1)[0]
        groups.setdefault(case, []).append(read_figure(run, "ripple_db"))
    figure, axes = plt.subplots(figsize=(7, 4))
    for index, (case, values) in enumerate(sorted(groups.items())):
        axes.plot(np.full(len(values), index), values, "o", markersize=3, alpha=0.6)
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(groups)))
    axes.set_xticklabels([case.replace("_speed_1.0", "\n2 Gb/s").replace("_speed_0.0", "\n1 Gb/s")
                          for case in sorted(groups)], fontsize=7)
    axes.set_ylabel("100 MHz ripple at the output (dB)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def plot_model(folder, out, title):
    """Chain response of the transistors (loop closed) and of the fitted model, both modes."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for speed, label, colour in ((1, "2 Gb/s", "tab:blue"), (0, "1 Gb/s", "tab:orange")):
        run = Path(folder) / f"speed{speed}"
        frequency, responses, _ = model_fit.read_runs(run)
        model_frequency, model_chain = model_fit.read_model_run(run)
        chain = responses["loop"] / responses["in"]
        axes.semilogx(frequency, 20 * np.log10(np.abs(chain)), color=colour,
                      label=f"{label}, transistors")
        axes.semilogx(model_frequency, 20 * np.log10(np.abs(model_chain)), color=colour,
                      linestyle="--", label=f"{label}, model")
    axes.set_xlim(1e6, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("INP-INN to OUTP-OUTN (dB)")
    axes.set_title(title)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of raimatch bench runs.")
    parser.add_argument("kind", choices=("eye", "s11", "s11-corners", "hbm", "psr", "model"))
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("folders", nargs="+",
                        help="the bench's run folder, or LABEL=FOLDER for s11-corners and hbm")
    parser.add_argument("--rate", type=float, default=2e9, help="bit rate of an eye record")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    single = args.kind in ("eye", "s11", "psr", "model")
    if single and len(args.folders) != 1:
        parser.error(f"{args.kind} takes one run folder")
    try:
        if args.kind == "eye":
            plot_eye(args.folders[0], args.rate, args.out, args.title or "eye")
        elif args.kind == "s11":
            plot_s11(args.folders[0], args.out, args.title or "Sdd11")
        elif args.kind == "s11-corners":
            plot_s11_corners(args.folders, args.out, args.title or "Sdd11")
        elif args.kind == "hbm":
            plot_hbm(args.folders, args.out, args.title or "HBM")
        elif args.kind == "psr":
            plot_psr(args.folders[0], args.out, args.title or "supply rejection")
        else:
            plot_model(args.folders[0], args.out, args.title or "model against transistors")
    except (eye.RecordError, s11.InputError, model_fit.InputError) as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
