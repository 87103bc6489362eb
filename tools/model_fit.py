#!/usr/bin/env python3
# ==============================================================================
# model_fit.py    fits the receiver model to transistor runs
# ==============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Definitions
# ------------------------------------------------------------------------------

# Peaking is 20 log10 |H(f_N)| - 20 log10 |H(F_LOW)| of the small-signal
# response from INP-INN to OUTP-OUTN, f_N the mode's Nyquist frequency.
# F_LOW sits above the offset loop's corner and below the CTLE zero.
F_LOW     = 10e6
NYQUIST   = {1: 1e9, 0: 500e6}
MODE_NAME = {1: "2g", 0: "1g"}
FIT_BAND  = (10e6, 4e9)
AC_SWEEP  = "ac dec 20 10k 10g"
# The transfer curves come from a slow ramp, because a DC sweep of these decks
# falls back to gmin stepping at every point and takes five times as long.
RAMP      = "pwl(0 0 0.2u -0.6 1.2u 0.6)"
DC_SWEEP  = "tran 5n 1.2u 0.2u"
STAGES    = 3

OSDI_DEFAULT = "build/model/raimatch_rx.osdi"
SETS_DEFAULT = "model/sets"

# A set holds each value to six digits, and the fit prints four, so a
# committed set agrees with a fresh fit when no parameter differs by more
# than half the fourth digit.
SET_DIGITS = 6


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def ctle_response(frequency, gain, zero, pole1, pole2):
    """A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)), corners in Hz."""
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def stage_response(frequency, gain, pole):
    s = 1j * np.asarray(frequency, dtype=float)
    return gain / (1 + s / pole)


def highpass_response(frequency, corner):
    s = 1j * np.asarray(frequency, dtype=float)
    return s / (s + corner)


def gain_db(frequency, response, at):
    """Magnitude in dB at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise InputError(f"{at:g} Hz lies outside the sweep")
    magnitude = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude))


def peaking_db(frequency, response, nyquist):
    return gain_db(frequency, response, nyquist) - gain_db(frequency, response, F_LOW)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def _band(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if keep.sum() < 8:
        raise InputError("fewer than 8 points in the fit band")
    if np.any(response[keep] == 0) or not np.all(np.isfinite(response[keep])):
        raise InputError("the response holds a zero or a value that is not finite")
    return frequency[keep], response[keep]


def _log_residual(model, data):
    difference = np.log(model) - np.log(data)
    difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
    return np.concatenate([difference.real, difference.imag])


def fit_ctle(frequency, response):
    """Gain, zero and two poles (Hz) by least squares on the complex log."""
    frequency, response = _band(frequency, response)
    gain_start = abs(response[0])

    best = None
    for zero in (50e6, 200e6, 800e6):
        for ratio in (3.0, 10.0):
            start = np.log([gain_start, zero, zero * ratio, zero * ratio * 3])
            result = least_squares(
                lambda p: _log_residual(ctle_response(frequency, *np.exp(p)), response),
                start, method="lm")
            if best is None or result.cost < best.cost:
                best = result

    gain, zero, pole1, pole2 = np.exp(best.x)
    pole1, pole2 = sorted((pole1, pole2))
    return {"gain": gain, "zero": zero, "pole1": pole1, "pole2": pole2,
            "rms_db": _rms_db(ctle_response(frequency, gain, zero, pole1, pole2), response)}


def fit_stage(frequency, response):
    """Gain and pole (Hz) of one limiter stage."""
    frequency, response = _band(frequency, response)
    start = np.log([abs(response[0]), 3e9])
    result = least_squares(
        lambda p: _log_residual(stage_response(frequency, *np.exp(p)), response),
        start, method="lm")
    gain, pole = np.exp(result.x)
    return {"gain": gain, "pole": pole,
            "rms_db": _rms_db(stage_response(frequency, gain, pole), response)}


def fit_swing(drive, output):
    """Swing S, gain G and offsets of y = S tanh(G (x - x0) / S) + y0."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.size < 8 or drive.shape != output.shape:
        raise InputError("the DC sweep is too short or ragged")
    if not np.all(np.isfinite(output)):
        raise InputError("the DC sweep holds a value that is not finite")

    swing_start = 0.5 * (output.max() - output.min())
    if swing_start <= 0:
        raise InputError("the DC sweep is flat")
    # slope from the points near the middle, because a limited drive dwells at
    # its ends, where a point-to-point slope is noise
    centre = 0.5 * (output.max() + output.min())
    middle = abs(output - centre) < 0.5 * swing_start
    if middle.sum() < 2 or np.ptp(drive[middle]) <= 0:
        raise InputError("the DC sweep has no points on its slope")
    slope = np.polyfit(drive[middle], output[middle], 1)[0]
    sign = 1.0 if slope > 0 else -1.0
    gain_start = abs(slope)
    start_x = float(np.median(drive[middle]))

    def shape(p):
        swing, gain, x0, y0 = p
        return swing * np.tanh(sign * gain * (drive - x0) / swing) + y0

    # Bounded, because a stage driven by a limited input has few points on its
    # slope, and an open fit then runs off to a step of no swing.
    result = least_squares(
        lambda p: shape(p) - output,
        [swing_start, gain_start, start_x, centre],
        bounds=([0.5 * swing_start, 0.05 * gain_start, drive.min(), -swing_start],
                [2.0 * swing_start, 20.0 * gain_start, drive.max(), swing_start]))
    swing, gain, x0, y0 = result.x
    gain *= sign
    return {"swing": swing, "gain": gain, "offset_in": x0, "offset_out": y0,
            "rms": float(np.sqrt(np.mean((shape(result.x) - output) ** 2)))}


def loop_corner(frequency, response):
    """Low corner (Hz) where the gain falls 3 dB below its value at F_LOW."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    reference = gain_db(frequency, response, F_LOW)
    below = np.flatnonzero((frequency < F_LOW) & (magnitude < reference - 3.0))
    if below.size == 0:
        raise InputError("the gain never falls 3 dB below its value at F_LOW")
    index = below[-1]
    if index + 1 >= frequency.size:
        raise InputError("no crossing of the 3 dB corner")
    span = magnitude[index + 1] - magnitude[index]
    fraction = (reference - 3.0 - magnitude[index]) / span
    return float(10 ** (np.log10(frequency[index])
                        + fraction * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))))


def _rms_db(model, data):
    return float(np.sqrt(np.mean((20 * np.log10(np.abs(model) / np.abs(data))) ** 2)))


# ------------------------------------------------------------------------------
# Transistor deck
# ------------------------------------------------------------------------------

# Both chains carry the trim DAC at code 63, the code of the untrimmed receiver.
# Chain A has no offset loop and gives each block's transfer as the ratio of its
# output to its input, each block loaded by the next. Chain B closes the loop
# and is the reference for the peaking and the loop corner. The DC sweep moves
# chain A alone, because the loop fights a large input and slows every step.
CHAIN = """\
Xcore{c}  inp{c} inp{c} inp{c} inp{c} inp{c} inn{c} inn{c} inn{c} inn{c} inn{c} drp{c} drn{c} sp{c} sn{c} vdd 0  rx_core
Xctle{c}  drp{c} drn{c} sp{c} sn{c} vbn{c} vbc{c} speedb{c} vdd 0  ctle
Xlim{c}   drn{c} drp{c} outp{c} outn{c} vbn{c} vbc{c} vdd 0  limiter
Xbias{c}  iref{c} speed 0 speedb{c} pdb{c} vbn{c} vbc{c} vdd 0  bias
Xdac{c}   sp{c} sn{c} vdd vdd vdd vdd vdd vdd 0 vbn{c} speedb{c} pdb{c} vdd 0  trim_dac
Iref{c}   vdd iref{c} 50u
Cop{c}    outp{c} 0 30f
Con{c}    outn{c} 0 30f
Cw_drp{c} drp{c} 0 20f
Cw_drn{c} drn{c} 0 20f
Cw_sp{c}  sp{c}  0 15f
Cw_sn{c}  sn{c}  0 15f
Cw_vbn{c} vbn{c} 0 50f
Cw_vbc{c} vbc{c} 0 50f
Vdrive{c} drive{c} ramp{c} dc 0 ac 1
Ep{c}     inp{c} cm drive{c} 0  0.5
En{c}     inn{c} cm drive{c} 0 -0.5
"""

NODES = {
    "in":  ("inpa", "inna"),
    "ctle": ("drna", "drpa"),
    "stage1": ("xlima.ap", "xlima.an"),
    "stage2": ("xlima.bp", "xlima.bn"),
    "stage3": ("outpa", "outna"),
    "loop": ("outpb", "outnb"),
}
ORDER = ("in", "ctle", "stage1", "stage2", "stage3", "loop")


def transistor_deck(header, netlist, speed):
    vectors = " ".join(f"v({p})-v({n})" for p, n in (NODES[k] for k in ORDER))
    return f"""model bench: CTLE and limiter blocks
.include {header}
.include {netlist}
.param speed={speed}

Vdd    vdd    0  {{vdd}}
Vspeed speed  0  {{speed*vdd}}
Vcm    cm     0  {{vdd}}

Vrampa rampa 0 {RAMP}
Vrampb rampb 0 0
{CHAIN.format(c="a")}
{CHAIN.format(c="b")}
Xloopb outpb outnb spb snb vbnb speedbb pdbb 0 vdd 0 offset_loop

.control
op
{AC_SWEEP}
wrdata ac.txt {vectors}
{DC_SWEEP}
wrdata dc.txt {vectors}
.endc
.end
"""


def read_runs(folder):
    """AC responses and DC curves by node pair, from one transistor run."""
    columns = len(ORDER)
    ac = wrdata.load(Path(folder) / "ac.txt", 3 * columns, InputError)
    dc = wrdata.load(Path(folder) / "dc.txt", 2 * columns, InputError)
    frequency = ac[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise InputError("ac.txt: frequencies are not positive and rising")
    if frequency[0] > 1e5 or frequency[-1] < 5e9:
        raise InputError("ac.txt: the sweep does not cover 100 kHz to 5 GHz")
    responses = {name: ac[:, 3 * i + 1] + 1j * ac[:, 3 * i + 2] for i, name in enumerate(ORDER)}
    levels = {name: dc[:, 2 * i + 1] for i, name in enumerate(ORDER)}
    return frequency, responses, levels


# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------

def model_parameters(fits, vdd):
    """Instance parameters of the compiled model, both modes."""
    # The transistors' outputs park at VDD in power-down, less 0.2 mV of the
    # loop divider's current in the last loads (powerdown bench).
    parameters = {"speed_threshold": 0.5 * vdd, "pd_threshold": 0.5 * vdd, "output_park": vdd}
    for speed, fit in fits.items():
        mode = MODE_NAME[speed]
        parameters[f"loop_corner_{mode}"] = fit["loop_corner"]
        for key in ("gain", "zero", "pole1", "pole2"):
            parameters[f"ctle_{key}_{mode}"] = fit["ctle"][key]
        for index in range(1, STAGES + 1):
            stage = fit[f"stage{index}"]
            parameters[f"gain{index}_{mode}"] = stage["gain"]
            parameters[f"pole{index}_{mode}"] = stage["pole"]
            parameters[f"swing{index}_{mode}"] = stage["swing"]
    return parameters


def model_deck(osdi, parameters, speed, vdd):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f"""model bench: compiled receiver model
.model receiver raimatch_rx
.param vdd={vdd} speed={speed}

Vspeed speed  0  {{speed*vdd}}
Vpd    pd     0  0
Vcm    cm     0  {{vdd}}
Vdrive drive  0  dc 0 ac 1
Ep     inp    cm  drive 0  0.5
En     inn    cm  drive 0 -0.5
Nrx    inp inn outp outn speed pd receiver {values}

.control
pre_osdi {osdi}
{AC_SWEEP}
wrdata model_ac.txt v(outp)-v(outn)
.endc
.end
"""


def read_model_run(folder):
    ac = wrdata.load(Path(folder) / "model_ac.txt", 3, InputError)
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 2]


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def write_set(path, parameters, generator):
    """One .param line a parameter, under a first comment line naming the run."""
    if "\n" in generator:
        raise InputError("the generator line holds a line break")
    width = max(len(name) for name in parameters)
    lines = [f"* {generator}"]
    for name, value in parameters.items():
        lines.append(f".param {name:<{width}} = {value:.{SET_DIGITS}g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_set(path):
    """Parameters of a committed set, refusing any line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing, run make model-sets")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.replace("=", " = ").split()
        if len(words) != 4 or words[0].lower() != ".param" or words[2] != "=":
            raise InputError(f"{path}:{number}: not a .param line")
        try:
            value = float(words[3])
        except ValueError:
            raise InputError(f"{path}:{number}: {words[3]} is not a number") from None
        if words[1] in parameters:
            raise InputError(f"{path}:{number}: {words[1]} is given twice")
        parameters[words[1]] = value
    if not parameters:
        raise InputError(f"{path} holds no parameter")
    return parameters


def set_difference_pct(fitted, committed):
    """Largest relative difference in percent, and the parameter it falls on."""
    missing = sorted(set(fitted) - set(committed))
    extra = sorted(set(committed) - set(fitted))
    if missing or extra:
        raise InputError("the committed set does not hold the fitted parameters"
                         f" (missing {missing}, extra {extra})")
    worst = (-1.0, None)
    for name, value in fitted.items():
        scale = max(abs(value), abs(committed[name]))
        difference = 0.0 if scale == 0 else 100 * abs(value - committed[name]) / scale
        if difference > worst[0]:
            worst = (difference, name)
    return worst


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_ngspice(deck_path, folder):
    """Runs one deck in batch mode, failing on any error it reports."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=900)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        lines = [line for line in text.splitlines() if "rror" in line][:5]
        raise InputError(f"{deck_path.name}: ngspice failed ({result.returncode}): " + "; ".join(lines))


def fit_mode(frequency, responses, levels):
    """Every model parameter of one mode, with the transistor figures beside."""
    ratios = {
        "ctle": responses["ctle"] / responses["in"],
        "stage1": responses["stage1"] / responses["ctle"],
        "stage2": responses["stage2"] / responses["stage1"],
        "stage3": responses["stage3"] / responses["stage2"],
    }
    fit = {"ctle": fit_ctle(frequency, ratios["ctle"]), "ratios": ratios}

    previous = "ctle"
    for index in range(1, STAGES + 1):
        name = f"stage{index}"
        stage = fit_stage(frequency, ratios[name])
        curve = fit_swing(levels[previous], levels[name])
        stage["swing"] = curve["swing"]
        stage["swing_transistor"] = 0.5 * (levels[name].max() - levels[name].min())
        stage["dc_gain"] = abs(curve["gain"])
        fit[name] = stage
        previous = name

    chain = responses["loop"] / responses["in"]
    fit["chain"] = chain
    fit["loop_corner"] = loop_corner(frequency, chain)
    return fit


def model_response(frequency, fit):
    """Small-signal response of the model's equations, for the CTLE figures."""
    response = highpass_response(frequency, fit["loop_corner"])
    response = response * ctle_response(frequency, *(fit["ctle"][k] for k in ("gain", "zero", "pole1", "pole2")))
    for index in range(1, STAGES + 1):
        stage = fit[f"stage{index}"]
        response = response * stage_response(frequency, stage["gain"], stage["pole"])
    return response


def report(speed, frequency, fit, model_peak, chain_peak):
    mode = MODE_NAME[speed]
    ctle = fit["ctle"]
    ratio = fit["ratios"]["ctle"]
    nyquist = NYQUIST[speed]
    fitted = ctle_response(frequency, ctle["gain"], ctle["zero"], ctle["pole1"], ctle["pole2"])
    lines = [
        (f"ctle_gain_{mode}_db", 20 * np.log10(ctle["gain"]), gain_db(frequency, ratio, F_LOW)),
        (f"ctle_peak_{mode}_db", peaking_db(frequency, fitted, nyquist), peaking_db(frequency, ratio, nyquist)),
        (f"ctle_zero_{mode}_mhz", ctle["zero"] / 1e6, None),
        (f"ctle_pole1_{mode}_mhz", ctle["pole1"] / 1e6, None),
        (f"ctle_pole2_{mode}_mhz", ctle["pole2"] / 1e6, None),
        (f"ctle_fit_rms_{mode}_db", ctle["rms_db"], None),
    ]
    for index in range(1, STAGES + 1):
        stage = fit[f"stage{index}"]
        ratio = fit["ratios"][f"stage{index}"]
        lines += [
            (f"stage{index}_gain_{mode}_db", 20 * np.log10(stage["gain"]), gain_db(frequency, ratio, F_LOW)),
            (f"stage{index}_pole_{mode}_mhz", stage["pole"] / 1e6, None),
            (f"stage{index}_swing_{mode}_mv", 1e3 * stage["swing"], 1e3 * stage["swing_transistor"]),
            (f"stage{index}_dc_gain_{mode}_db", 20 * np.log10(stage["dc_gain"]), None),
            (f"stage{index}_fit_rms_{mode}_db", stage["rms_db"], None),
        ]
    lines += [
        (f"loop_corner_{mode}_khz", fit["loop_corner"] / 1e3, None),
        (f"peak_{mode}_db", model_peak, chain_peak),
    ]
    for name, value, transistor in lines:
        print(f"{name} = {value:.4g}")
        if transistor is not None:
            print(f"{name.replace(f'_{mode}_', f'_{mode}_transistor_')} = {transistor:.4g}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the receiver model and compare its peaking.")
    parser.add_argument("--osdi", default=OSDI_DEFAULT, help="compiled model")
    parser.add_argument("--sets", default=SETS_DEFAULT,
                        help="folder of the committed parameter sets, one a corner")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as reason:
        print(f"model_fit: the signoff environment is incomplete ({reason})", file=sys.stderr)
        return 2
    osdi = Path(arguments.osdi).resolve()
    if not osdi.is_file():
        print(f"model_fit: {osdi} is missing, build it with make model", file=sys.stderr)
        return 2

    # ngspice reads the compatibility mode from .spiceinit before the deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    try:
        fits = {}
        for speed in (1, 0):
            run = folder / f"speed{speed}"
            run.mkdir(exist_ok=True)
            (run / ".spiceinit").write_text((folder / ".spiceinit").read_text())
            deck = run / "transistors.spice"
            deck.write_text(transistor_deck(header.resolve(), netlist.resolve(), speed))
            run_ngspice(deck, run)
            frequency, responses, levels = read_runs(run)
            fits[speed] = fit_mode(frequency, responses, levels)
            fits[speed]["frequency"] = frequency

        parameters = model_parameters(fits, vdd)

        # The fresh set goes beside the run for make model-sets, and the
        # committed one of this corner is held against it.
        write_set(folder / "set.spice", parameters,
                  f"generated by make model-sets from signoff sim signoff/raimatch.toml model --corner {corner}")
        committed = read_set(Path(arguments.sets) / f"{corner}.spice")
        difference, worst_parameter = set_difference_pct(
            {key: float(f"{value:.{SET_DIGITS}g}") for key, value in parameters.items()}, committed)
        ctle_500m = {}
        for speed in (1, 0):
            run = folder / f"speed{speed}"
            deck = run / "model.spice"
            deck.write_text(model_deck(osdi, parameters, speed, vdd))
            run_ngspice(deck, run)
            model_frequency, model_chain = read_model_run(run)

            fit = fits[speed]
            nyquist = NYQUIST[speed]
            model_peak = peaking_db(model_frequency, model_chain, nyquist)
            chain_peak = peaking_db(fit["frequency"], fit["chain"], nyquist)
            report(speed, fit["frequency"], fit, model_peak, chain_peak)
            print(f"peak_error_{MODE_NAME[speed]}_db = {abs(model_peak - chain_peak):.4g}")

            ctle = fit["ctle"]
            fitted = ctle_response(fit["frequency"], ctle["gain"], ctle["zero"], ctle["pole1"], ctle["pole2"])
            ctle_500m[speed] = peaking_db(fit["frequency"], fitted, 500e6)
    except (InputError, subprocess.TimeoutExpired, OSError) as reason:
        print(f"model_fit: {reason}", file=sys.stderr)
        return 1

    print(f"ctle_peak_500m_2g_db = {ctle_500m[1]:.4g}")
    print(f"ctle_peak_500m_1g_db = {ctle_500m[0]:.4g}")
    print(f"ctle_peak_rise_500m_db = {ctle_500m[0] - ctle_500m[1]:.4g}")
    print(f"set_difference_pct = {difference:.4g}")
    print(f"model_fit: largest difference from the committed set on {worst_parameter}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
