#!/usr/bin/env python3
# ==============================================================================
# ladder.py    discharge conductance of the ESD ladder at the HBM peak
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SEGMENTS = 4
VZAP = 2000
STRAPS = ROOT / "build" / "layout" / "rx_core_straps.spice"
HBM_DECK = ROOT / "benches" / "hbm.spice"
CONTROL = ROOT / "benches" / "ladder.spice"

# zap number of benches/hbm.spice and the rail that takes the current
ZAPS = {
    "ps": (1, "vdd"),
    "nd": (4, "vss"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def ladder_conductance(line, straps, on):
    """Conductance at the pad of the ladder, rails grounded.

    line[0] runs from the pad to segment 1 and line[k] from segment k to k + 1.
    Segment k is straps[k] in series with on[k] to the rail.
    """
    if not (len(line) == len(straps) == len(on)) or not on:
        raise InputError("line, strap and segment lists differ in length")
    if any(r <= 0 or not math.isfinite(r) for r in on):
        raise InputError(f"on-resistances must be positive: {on}")
    if any(r < 0 or not math.isfinite(r) for r in list(line) + list(straps)):
        raise InputError("line and strap resistances must not be negative")

    impedance = straps[-1] + on[-1]
    for k in range(len(on) - 2, -1, -1):
        shunt = straps[k] + on[k]
        series = line[k + 1] + impedance
        impedance = shunt * series / (shunt + series)
    return 1.0 / (line[0] + impedance)


def ladder_shares(line, straps, on):
    """Each segment's part of the pad current in the ladder."""
    ladder_conductance(line, straps, on)
    impedance = [0.0] * len(on)
    impedance[-1] = straps[-1] + on[-1]
    for k in range(len(on) - 2, -1, -1):
        shunt = straps[k] + on[k]
        series = line[k + 1] + impedance[k + 1]
        impedance[k] = shunt * series / (shunt + series)

    shares = []
    current = 1.0
    for k in range(len(on)):
        shares.append(current * impedance[k] / (straps[k] + on[k]))
        current -= shares[-1]
    return shares


def lumped_conductance(on):
    """The same segments on one pad, no line or strap between them."""
    return sum(1.0 / r for r in on)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_straps(path):
    """The .param lines that layout/rx_core.py writes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the straps file {path}: {error.strerror}")

    values = {}
    for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I):
        name = match.group(1).lower()
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: {name} is not a number: {match.group(2)}")

    wanted = [f"r_{part}_{side}{k}" for part in ("strap", "contact") for side in "pn"
              for k in range(1, SEGMENTS + 1)]
    wanted += ["r_strap_vdd", "r_strap_vss"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    for name in wanted:
        if not values[name] >= 0 or not math.isfinite(values[name]):
            raise InputError(f"{path}: {name} = {values[name]} is not a resistance")
    for side in "pn":
        for k in range(1, SEGMENTS + 1):
            if values[f"r_contact_{side}{k}"] > values[f"r_strap_{side}{k}"]:
                raise InputError(f"{path}: r_contact_{side}{k} is larger than r_strap_{side}{k}")
    return values


def read_log(path):
    """Figures echoed by benches/ladder.spice, refusing a run that went wrong."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"cannot read the simulation log {path}: {error.strerror}")

    values = {}
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.I) or re.search(r"\bfailed\b", line, re.I):
            raise InputError(f"{path}: the simulation reports: {line.strip()}")
        match = re.fullmatch(r"\s*(seg\d_\w+|ladder_\w+|line\d_ohm|strap\d_ohm)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
        if not math.isfinite(value):
            raise InputError(f"{path}: {match.group(1)} is {value}")
        values[match.group(1)] = value

    if values.get("ladder_done") != 1:
        raise InputError(f"{path}: the run did not reach the end of its control block")
    return values


def need(values, name, path):
    if name not in values:
        raise InputError(f"{path}: no {name}")
    return values[name]


# ------------------------------------------------------------------------------
# One zap
# ------------------------------------------------------------------------------

def analyse(values, zap, straps, path):
    """On-resistances, resistances and conductance ratio of one zap's run."""
    rail = ZAPS[zap][1]
    sign = 1 if zap == "ps" else -1

    t_peak = need(values, "ladder_t_peak", path)
    t_90 = need(values, "ladder_t_90", path)
    if not 0 < t_90 < t_peak <= 10e-9:
        raise InputError(f"{path}: peak at {t_peak:.4g} s and 90% at {t_90:.4g} s, "
                         "so the peak was not inside the run")

    on, chord, current, line, strap, contact = [], [], [], [], [], []
    for k in range(1, SEGMENTS + 1):
        di = need(values, f"seg{k}_di", path)
        dv = need(values, f"seg{k}_dv_{rail}", path)
        i_peak = need(values, f"seg{k}_i_peak", path)
        v_peak = need(values, f"seg{k}_{rail}_peak", path)
        if sign * di <= 0 or sign * i_peak <= 0:
            raise InputError(f"{path}: segment {k} does not carry the {zap.upper()} current")
        if dv / di <= 0:
            raise InputError(f"{path}: segment {k} has a negative slope, {dv:.4g} V over {di:.4g} A")
        on.append(dv / di)
        chord.append(v_peak / i_peak)
        current.append(abs(i_peak))
        line.append(need(values, f"line{k}_ohm", path))

        # The deck takes its straps through ip/raimatch.spice, so they must be
        # the ones read here.
        simulated = need(values, f"strap{k}_ohm", path)
        written = straps[f"r_strap_p{k}"]
        if not math.isclose(simulated, written, rel_tol=1e-4, abs_tol=1e-6):
            raise InputError(f"{path}: strap {k} is {simulated} ohm in the run and "
                             f"{written} ohm in the straps file")
        strap.append(written)
        contact.append(straps[f"r_contact_p{k}"])

    # Counted as a measured device would hold them, each segment's own
    # contacts join its on-resistance, in the ladder and in the reference
    # alike, so only the lumped reference changes.
    g_ladder = ladder_conductance(line, strap, on)
    g_lumped = lumped_conductance(on)
    g_device = lumped_conductance([r + c for r, c in zip(on, contact)])
    g_line = ladder_conductance(line, [0.0] * SEGMENTS, on)
    total = sum(current)
    return {
        "ipad_peak": need(values, "ladder_ipad_peak", path),
        "t_peak": t_peak,
        "on": on,
        "chord": chord,
        "current": current,
        "line": line,
        "strap": strap,
        "g_ladder": g_ladder,
        "g_lumped": g_lumped,
        "ratio": g_ladder / g_lumped,
        "ratio_contacts": g_ladder / g_device,
        "contact": contact,
        "ratio_line": g_line / g_lumped,
        "share": [i / total for i in current],
        "share_ladder": ladder_shares(line, strap, on),
    }


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def resolve(name, folder):
    for base in (folder, ROOT):
        candidate = (base / name).resolve()
        if candidate.is_file():
            return candidate
    raise InputError(f"cannot find the included file {name}")


def flatten(path, straps, depth=0):
    """A deck's lines with its .include lines expanded, its straps swapped in."""
    if depth > 10:
        raise InputError(f"{path}: includes nest too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if Path(name).name == "rx_core_straps.spice":
                target = Path(straps).resolve()
            else:
                target = resolve(name, Path(path).parent)
            lines += flatten(target, straps, depth + 1)
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def hbm_circuit(deck, straps, cells):
    """The circuit of the hbm bench: no title, control block, .end or listed cells."""
    lines = flatten(deck, straps)[1:]
    kept = []
    skipping = None
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if skipping:
            if first == skipping:
                skipping = None
            continue
        if first == ".control":
            skipping = ".endc"
        elif first == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skipping = ".ends"
        elif first != ".end":
            kept.append(line)
    if skipping:
        raise InputError(f"{deck}: a block is not closed ({skipping} missing)")
    return kept


def write_deck(folder, zap, header, netlist, circuit):
    number = ZAPS[zap][0]
    deck = folder / f"ladder_{zap}.sp"
    deck.write_text("\n".join(
        [f"raimatch ladder, HBM {zap.upper()} at {VZAP} V",
         f".include {header}",
         f".include {netlist}"]
        + circuit
        + [f".param zap={number} vzap={VZAP}",
           f".include {CONTROL}",
           ".end", ""]))
    return deck


def simulate(folder, straps_path, timeout):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; "
                         "run this as a command bench of signoff, or give --ps or --nd")
    for path in (header, netlist, straps_path):
        if not Path(path).is_file():
            raise InputError(f"missing {path}")

    circuit = hbm_circuit(HBM_DECK, straps_path, subcircuits(netlist))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # both zaps at once, one thread each
    runs = {}
    for zap in ZAPS:
        deck = write_deck(folder, zap, header, netlist, circuit)
        log = folder / f"ladder_{zap}.log"
        handle = open(log, "w")
        runs[zap] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                      stdout=handle, stderr=subprocess.STDOUT), handle, log)

    logs = {}
    failures = []
    for zap, (process, handle, log) in runs.items():
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "a time-out"
        handle.close()
        if code != 0:
            failures.append(f"the {zap.upper()} run ended with {code} (see {log})")
        logs[zap] = log
    if failures:
        raise InputError("; ".join(failures))
    return logs


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(results, straps):
    lines = []
    for zap, result in results.items():
        lines.append((f"conductance_ratio_{zap}", result["ratio"]))
    for zap, result in results.items():
        lines.append((f"conductance_ratio_contacts_{zap}", result["ratio_contacts"]))
    lines.insert(0, ("conductance_ratio_contacts", min(r["ratio_contacts"] for r in results.values())))
    lines.insert(0, ("conductance_ratio", min(r["ratio"] for r in results.values())))

    for zap, result in results.items():
        lines += [
            (f"{zap}_ipad_peak_a", result["ipad_peak"]),
            (f"{zap}_peak_time_ns", 1e9 * result["t_peak"]),
            (f"{zap}_g_ladder_s", result["g_ladder"]),
            (f"{zap}_g_lumped_s", result["g_lumped"]),
            (f"{zap}_ratio_line_only", result["ratio_line"]),
        ]
        for k in range(SEGMENTS):
            lines += [
                (f"{zap}_seg{k + 1}_i_peak_a", result["current"][k]),
                (f"{zap}_seg{k + 1}_r_on_ohm", result["on"][k]),
                (f"{zap}_seg{k + 1}_r_chord_ohm", result["chord"][k]),
                (f"{zap}_seg{k + 1}_share", result["share"][k]),
                (f"{zap}_seg{k + 1}_share_ladder", result["share_ladder"][k]),
            ]

    first = next(iter(results.values()))
    for k in range(SEGMENTS):
        lines.append((f"line{k + 1}_ohm", first["line"][k]))
    for k in range(SEGMENTS):
        lines.append((f"strap{k + 1}_ohm", first["strap"][k]))
    for k in range(SEGMENTS):
        lines.append((f"contact{k + 1}_ohm", first["contact"][k]))
    lines += [("strap_vdd_ohm", straps["r_strap_vdd"]), ("strap_vss_ohm", straps["r_strap_vss"])]
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines)


def main():
    parser = argparse.ArgumentParser(description="Conductance of the ESD ladder relative to its segments lumped on the pad.")
    parser.add_argument("--straps", default=str(STRAPS), help="strap .param file of the drawn core")
    parser.add_argument("--ps", metavar="LOG", help="read this PS log instead of simulating")
    parser.add_argument("--nd", metavar="LOG", help="read this ND log instead of simulating")
    parser.add_argument("--timeout", type=float, default=900, help="seconds for each run")
    args = parser.parse_args()

    try:
        straps = read_straps(args.straps)
        given = {zap: getattr(args, zap) for zap in ZAPS if getattr(args, zap)}
        if given:
            logs = given
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ladder"))
            logs = simulate(folder, args.straps, args.timeout)
        results = {zap: analyse(read_log(log), zap, straps, log) for zap, log in logs.items()}
    except InputError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1

    print(report(results, straps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
