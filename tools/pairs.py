#!/usr/bin/env python3
# ==============================================================================
# pairs.py    capacitance of the P/N net pairs of the extracted core
# ==============================================================================

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "rx_core.spice"
PAIRS = [("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("p4", "n4"), ("inp", "inn"), ("drp", "drn"), ("sp", "sn")]
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class InputError(Exception):
    pass


def value(text):
    """A SPICE number, bare or with one of the small scale suffixes."""
    word = text.lower()
    try:
        return float(word)
    except ValueError:
        pass
    try:
        return float(word[:-1]) * SUFFIX[word[-1]]
    except (KeyError, ValueError, IndexError):
        raise InputError(f"not a capacitance: {text}") from None


def net_totals(text):
    """Total capacitance of every net, in F: the sum of each capacitor it touches."""
    totals = defaultdict(float)
    found = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise InputError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
        farad = value(fields[3])
        if farad < 0:
            raise InputError(f"line {number}: negative capacitance: {line.strip()}")
        totals[fields[1]] += farad
        totals[fields[2]] += farad
        found += 1
    if not found:
        raise InputError("no capacitor in the netlist")
    return totals


def mismatch_pct(a, b):
    """Difference of two capacitances relative to their mean, in %."""
    return 100 * abs(a - b) / ((a + b) / 2)


def parse_pairs(text):
    """Pairs given as P:N,P:N on the command line."""
    pairs = []
    for item in text.split(","):
        nets = item.strip().split(":")
        if len(nets) != 2 or not all(nets):
            raise InputError(f"not a pair of nets: {item.strip()}")
        pairs.append((nets[0], nets[1]))
    return pairs


def pair_report(totals, pairs=PAIRS):
    lines, worst = [], 0.0
    for p, n in pairs:
        for net in (p, n):
            if totals.get(net, 0) <= 0:
                raise InputError(f"net {net} has no capacitance in the netlist")
        pct = mismatch_pct(totals[p], totals[n])
        worst = max(worst, pct)
        lines += [f"{p}_ff = {totals[p] * 1e15:.3f}", f"{n}_ff = {totals[n] * 1e15:.3f}",
                  f"{p}_{n}_mismatch_pct = {pct:.3f}"]
    lines.append(f"worst_mismatch_pct = {worst:.3f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Total capacitance of each P/N net pair of an extracted netlist.")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="Magic's extraction (signoff extract)")
    parser.add_argument("--pairs", help="the pairs as P:N,P:N (default: the core's)")
    args = parser.parse_args()
    try:
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise InputError(f"cannot read {args.netlist}: {error.strerror}")
        pairs = parse_pairs(args.pairs) if args.pairs else PAIRS
        print(pair_report(net_totals(text), pairs))
    except InputError as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
