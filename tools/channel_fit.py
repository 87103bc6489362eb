#!/usr/bin/env python3
# ==============================================================================
# channel_fit.py    lumped lossy line for the bench channel
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

# ------------------------------------------------------------------------------
# Target line
# ------------------------------------------------------------------------------

Z0            = 50.0        # ohm, per side
SKIN_DB       = 3.0         # dB at 1 GHz, rising as sqrt(f)
DIELECTRIC_DB = 3.0         # dB at 1 GHz, rising as f
SECTIONS      = 20
SECTION_DELAY = 5e-12       # s, sets L and C of a section and the cut-off
BRANCH_CORNERS = np.geomspace(10e6, 40e9, 8)    # Hz, R/(2 pi L) of each branch
FIT_BAND      = (30e6, 8e9)
REPORT_POINTS = (0.1e9, 0.5e9, 1e9, 2e9, 4e9)
NEPER_DB      = 20 / np.log(10)


def target_db(frequency):
    """Insertion loss of the target line in dB."""
    scaled = np.asarray(frequency, dtype=float) / 1e9
    return SKIN_DB * np.sqrt(scaled) + DIELECTRIC_DB * scaled


# ------------------------------------------------------------------------------
# Two-port arithmetic
# ------------------------------------------------------------------------------

def series_abcd(z):
    one = np.ones_like(z)
    zero = np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt_abcd(y):
    one = np.ones_like(y)
    zero = np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def cascade(first, second):
    return np.einsum("ijf,jkf->ikf", first, second)


def insertion_loss_db(abcd, z0=Z0):
    """Loss between matched z0 ends, in dB."""
    (a, b), (c, d) = abcd
    s21 = 2 / (a + b / z0 + c * z0 + d)
    return -20 * np.log10(np.abs(s21))


def input_impedance(abcd, load=Z0):
    (a, b), (c, d) = abcd
    return (a * load + b) / (c * load + d)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def round_value(value):
    return float(f"{value:.4g}")


def series_impedance(frequency, inductance, branches):
    """jwL plus parallel R-L branches in series."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = omega * inductance
    for resistance, branch_inductance in branches:
        z = z + resistance * omega * branch_inductance / (resistance + omega * branch_inductance)
    return z


def shunt_admittance(frequency, capacitance, branches):
    """jwC plus series R-C branches in parallel."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = omega * capacitance
    for resistance, branch_capacitance in branches:
        y = y + omega * branch_capacitance / (1 + omega * branch_capacitance * resistance)
    return y


def build_ladder(line_branches, sections=SECTIONS, delay=SECTION_DELAY, z0=Z0):
    """Element values of one side from the whole line's series R-L branches.

    Each section takes 1/sections of the series loss, and its shunt branches
    are the dual of its series ones (R' = z0^2/R, C' = L/z0^2), so that the
    loss divides evenly between series and shunt and the image impedance is
    z0 at every frequency.  The end half sections take half of a section's
    series network.
    """
    full = [(r / sections, l / sections) for r, l in line_branches]
    half = [(r / 2, l / 2) for r, l in full]
    return {
        "sections": sections,
        "full_l": round_value(z0 * delay),
        "half_l": round_value(z0 * delay / 2),
        "shunt_c": round_value(delay / z0),
        "full": [(round_value(r), round_value(l)) for r, l in full],
        "half": [(round_value(r), round_value(l)) for r, l in half],
        "shunt": [(round_value(z0 ** 2 / r), round_value(l / z0 ** 2)) for r, l in full],
    }


def ladder_abcd(frequency, ladder):
    half = series_abcd(series_impedance(frequency, ladder["half_l"], ladder["half"]))
    full = series_abcd(series_impedance(frequency, ladder["full_l"], ladder["full"]))
    shunt = shunt_abcd(shunt_admittance(frequency, ladder["shunt_c"], ladder["shunt"]))
    abcd = half
    for index in range(ladder["sections"]):
        abcd = cascade(abcd, shunt)
        abcd = cascade(abcd, half if index == ladder["sections"] - 1 else full)
    return abcd


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_branches(wanted_db, frequency, corners=BRANCH_CORNERS, z0=Z0):
    """Series R-L branches of the whole line whose loss follows wanted_db.

    With the dual shunt the line's loss is Re(Z)/z0 nepers, so each branch
    adds R x^2/(1 + x^2) with x = f/corner.
    """
    ratio = frequency[:, None] / corners[None, :]
    basis = ratio ** 2 / (1 + ratio ** 2) / z0 * NEPER_DB
    weight = 1 / wanted_db
    resistances, _ = nnls(basis * weight[:, None], wanted_db * weight)
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(resistances, corners) if r > 0]


def fit(iterations=4):
    """Ladder whose own loss, with its discreteness, follows the target."""
    frequency = np.geomspace(*FIT_BAND, 200)
    wanted = target_db(frequency)
    for _ in range(iterations):
        ladder = build_ladder(fit_branches(wanted, frequency))
        achieved = insertion_loss_db(ladder_abcd(frequency, ladder))
        wanted = wanted * target_db(frequency) / achieved
    return ladder


def scale_ladder(ladder, scale):
    """The ladder with every loss branch scaled, so its loss scales too.

    Series branches take scale times their R and L, and shunt branches stay
    their duals, so the image impedance is still z0.
    """
    scaled = dict(ladder)
    scaled["full"] = [(r * scale, l * scale) for r, l in ladder["full"]]
    scaled["half"] = [(r * scale, l * scale) for r, l in ladder["half"]]
    scaled["shunt"] = [(r / scale, c * scale) for r, c in ladder["shunt"]]
    return scaled


def measure(ladder, frequency=REPORT_POINTS):
    frequency = np.asarray(frequency, dtype=float)
    abcd = ladder_abcd(frequency, ladder)
    return insertion_loss_db(abcd), input_impedance(abcd)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def format_value(value, unit):
    prefixes = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k"))
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if abs(value) >= candidate:
            scale, prefix = candidate, name
    return f"{value / scale:.4g}{prefix}" if unit else f"{value:.4g}"


def scaled_value(value, unit, scale, inverse=False):
    if scale is None:
        return format_value(value, unit)
    return f"{{{value:.4g}{'/' if inverse else '*'}{scale}}}"


def series_lines(name, inductance, branches, scale=None):
    lines = [f".subckt {name} a b", f"L0   a   m0   {format_value(inductance, 'H')}"]
    for index, (resistance, branch_inductance) in enumerate(branches, start=1):
        left = f"m{index - 1}"
        right = "b" if index == len(branches) else f"m{index}"
        lines.append(f"R{index}   {left:<3} {right:<4} {scaled_value(resistance, 'ohm', scale)}")
        lines.append(f"L{index}   {left:<3} {right:<4} {scaled_value(branch_inductance, 'H', scale)}")
    lines.append(f".ends {name}")
    return lines


def shunt_lines(capacitance, branches, scale=None):
    lines = [".subckt channel_shunt a gnd", f"C0   a   gnd  {format_value(capacitance, 'F')}"]
    for index, (resistance, branch_capacitance) in enumerate(branches, start=1):
        lines.append(f"R{index}   a   s{index}   {scaled_value(resistance, 'ohm', scale, inverse=True)}")
        lines.append(f"C{index}   s{index}  gnd  {scaled_value(branch_capacitance, 'F', scale)}")
    lines.append(".ends channel_shunt")
    return lines


SCALE_POINTS = (1.0, 1.5, 2.0, 2.5, 3.0)


def deck(ladder, scale=None, name="channel.spice"):
    loss, impedance = measure(ladder)
    sections = ladder["sections"]
    table = "\n".join(
        f"*   {f / 1e9:5.1f} GHz   {target_db(f):6.2f} dB  {l:6.2f} dB   {abs(z):6.1f} ohm"
        for f, l, z in zip(REPORT_POINTS, loss, impedance))
    head = f"""\
* ==============================================================================
* {name}    lossy line model, 50 ohm a side
* ==============================================================================
*
* Generated by tools/channel_fit.py; do not edit.
*
* loss(f) = {SKIN_DB:g}*sqrt(f/1 GHz) + {DIELECTRIC_DB:g}*(f/1 GHz) dB between matched 50 ohm ends,
* skin loss plus dielectric loss.
*
* Each side has {sections} sections of {SECTION_DELAY * 1e12:g} ps, whose cut-off is near {1 / (np.pi * SECTION_DELAY) / 1e9:.0f} GHz.
* Half of the loss is in the series R-L branches and half in the shunt R-C
* branches, which are their duals (R' = Z0^2/R, C' = L/Z0^2). The image
* impedance is then 50 ohm at every frequency, even in a short ladder.
* Ideal elements, because the channel is part of the testbench.
*
* The fit's own two-port model gives these figures (the channel bench
* measures the deck).
*
*   frequency     target     fitted     |Zin| into 50 ohm
{table}
"""
    if scale is not None:
        rows = []
        for factor in SCALE_POINTS:
            scaled_loss, scaled_impedance = measure(scale_ladder(ladder, factor), (1e9, 2e9))
            rows.append(f"*   {factor:5.2f}   {scaled_loss[0]:6.2f} dB  {scaled_loss[1]:6.2f} dB"
                        f"   {abs(scaled_impedance[0]):6.1f} ohm")
        head += f"""*
* Every loss branch is scaled by the parameter {scale}, which the deck that
* includes this file must define. The series branches take {scale} times
* their R and L and the shunt branches stay their duals, so the loss scales
* with {scale} and the image impedance stays 50 ohm. The two-port model gives
* these figures.
*
*   {scale:<7} loss at 1 GHz   at 2 GHz   |Zin| at 1 GHz
""" + "\n".join(rows) + "\n"
    body = []
    body += ["", "* series half section"] + series_lines("channel_half", ladder["half_l"], ladder["half"], scale)
    body += ["", "* series section"] + series_lines("channel_series", ladder["full_l"], ladder["full"], scale)
    body += ["", "* shunt"] + shunt_lines(ladder["shunt_c"], ladder["shunt"], scale)

    def row(name, *nodes):
        return "".join(f"{field:<6}" for field in (name,) + nodes).rstrip()

    side = [".subckt channel_side a b gnd", row("Xh0", "a", "n0", "channel_half")]
    for index in range(sections):
        side.append(row(f"Xs{index}", f"n{index}", "gnd", "channel_shunt"))
        if index < sections - 1:
            side.append(row(f"Xz{index}", f"n{index}", f"n{index + 1}", "channel_series"))
    side.append(row("Xh1", f"n{sections - 1}", "b", "channel_half"))
    side.append(".ends channel_side")
    body += ["", "* one side"] + side

    body += ["", ".subckt channel ap an bp bn gnd",
             "Xp   ap  bp   gnd  channel_side",
             "Xn   an  bn   gnd  channel_side",
             ".ends channel", ""]
    return head + "\n".join(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the bench channel to a line's loss shape.")
    parser.add_argument("--out", help="deck to write (default: standard output)")
    parser.add_argument("--scale-param", metavar="NAME",
                        help="scale every loss branch by the deck parameter NAME")
    args = parser.parse_args(argv)
    if args.scale_param is not None and not args.scale_param.isidentifier():
        parser.error("--scale-param must be a parameter name")

    ladder = fit()
    name = Path(args.out).name if args.out and args.scale_param else "channel.spice"
    text = deck(ladder, args.scale_param, name)
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)

    loss, impedance = measure(ladder)
    for frequency, value, z in zip(REPORT_POINTS, loss, impedance):
        error = value / target_db(frequency) - 1
        print(f"{frequency / 1e9:4.1f} GHz  loss {value:6.3f} dB  ({100 * error:+.2f}%)  "
              f"zin {z.real:6.2f}{z.imag:+6.2f}j ohm", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
