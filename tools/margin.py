#!/usr/bin/env python3
# ==============================================================================
# margin.py    eye margin searches through signoff sim
# ==============================================================================

import argparse
import concurrent.futures
import functools
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_fit  # noqa: E402

BENCHES      = ("margin2g", "margin1g")
RATES        = {"margin2g": "2 Gb/s", "margin1g": "1 Gb/s"}
FIGURES      = ("eye_mv", "bit_errors", "ctle_eye_mv", "ctle_bit_errors")

# coarse grids, with the eye rows' own value as the known passing end
# At tt the 2 Gb/s eye closed between 21 and 22.5 dB and the 1 Gb/s one
# between 24 and 30 dB, so the loss grids sit around those.
LOSS_SCALES  = {"margin2g": (2.5, 3.0, 3.5), "margin1g": (3.5, 4.0, 5.0)}
LOSS_KNOWN   = 1.0
SWINGS       = {"margin2g": (0.05, 0.025, 0.0125), "margin1g": (0.05, 0.025, 0.0125)}
SWING_KNOWN  = 0.4


LOG_LOCK     = threading.Lock()


class MarginError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

RESULT_LINE = re.compile(r"^(\w+) (\w+)(?: (\S+))?: (.*)$")


def parse_results(text, benches, corner, name=None):
    """Figures of each run in signoff sim's summary, keyed by (bench, value).

    Every run must print every figure in FIGURES, or the search has no answer.
    """
    runs = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match.group(1) not in benches or match.group(2) != corner:
            continue
        value = None
        if name is not None:
            setting = re.fullmatch(rf"{name}=([-+0-9.eE]+)", match.group(3) or "")
            if not setting:
                raise MarginError(f"run without {name}: {line.strip()}")
            value = float(setting.group(1))
        if not re.fullmatch(r"\w+=\S+", match.group(4).split(",")[0].strip()):
            runs[(match.group(1), value)] = {"failed": match.group(4).strip()}
            continue
        figures = {}
        for item in match.group(4).split(","):
            key, _, number = item.strip().partition("=")
            try:
                figures[key] = float(number)
            except ValueError:
                raise MarginError(f"unreadable figure in: {line.strip()}") from None
        missing = [key for key in FIGURES if key not in figures]
        if missing:
            raise MarginError(f"{match.group(1)} {corner} {value}: no {', '.join(missing)}")
        runs[(match.group(1), value)] = figures
    return runs


def passes(figures):
    return figures["bit_errors"] == 0


def failed(figures):
    return "failed" in figures


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def bracket(results, known):
    """Last passing and first failing value, walking from known outwards.

    results maps a value to pass (True) or fail; known passes by definition
    and sets the direction of the walk, so the grid may rise or fall.
    """
    if not results:
        raise MarginError("no results to bracket")
    order = sorted(results, key=lambda value: abs(value - known))
    good = known
    for value in order:
        if not results[value]:
            return good, value
        good = value
    return good, None


def midpoint(good, bad):
    return round((good + bad) / 2, 6)


def run(config, benches, corner, name, values, out, log, jobs=2):
    command = ["signoff", "sim", "-j", str(jobs), config, *benches, "--corner", corner, "--out", str(out)]
    if name is not None:
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    result = subprocess.run(command, capture_output=True, text=True)
    with LOG_LOCK:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        log.flush()
    printed = parse_results(result.stdout, benches, corner, name)

    # A run that ngspice could not finish is kept as failed, and judges nothing.
    if result.returncode != 0 and not any(failed(figures) for figures in printed.values()):
        raise MarginError(f"signoff sim failed at {corner}: see {log.name}")

    # signoff prints the swept value rounded, so match it to the nearest asked
    runs = {}
    for bench in benches:
        for value in (values if name else [None]):
            found = [key for key in printed if key[0] == bench
                     and (value is None or abs(key[1] - value) <= 1e-3 * abs(value))]
            if len(found) != 1:
                raise MarginError(f"no figures for {bench} {name}={value} at {corner}")
            runs[(bench, value)] = printed[found[0]]
    return runs


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def fitted_ladder():
    return channel_fit.fit()


def loss_db(scale):
    ladder = fitted_ladder()
    loss, _ = channel_fit.measure(channel_fit.scale_ladder(ladder, scale), (1e9,))
    return float(loss[0])


def figure_row(label, figures):
    return (f"{label:<26}{figures['eye_mv']:>10.2f}{figures['bit_errors']:>8.0f}"
            f"{figures['ctle_eye_mv']:>12.2f}{figures['ctle_bit_errors']:>8.0f}")


HEADER = f"{'':<26}{'eye_mv':>10}{'errors':>8}{'ctle_eye_mv':>12}{'errors':>8}"


def ctle_record(config, corners, work, log):
    lines = []
    for corner in corners:
        runs = run(config, BENCHES, corner, None, [], work / f"ctle_{corner}", log)
        lines += [f"== {corner}", HEADER]
        lines += [figure_row(RATES[bench], runs[(bench, None)]) for bench in BENCHES]
    return lines


def search_record(config, corners, work, log, name, grids, known, label, unit_note, bisect=True):
    """Coarse sweep and one bisection step for each rate and corner.

    The two rates run side by side on one core each, because their grids and
    midpoints differ.
    """
    lines = []
    for corner in corners:
        runs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            sweeps = [pool.submit(run, config, [bench], corner, name, grids[bench],
                                  work / f"{name}_{corner}_{bench}", log, 1)
                      for bench in BENCHES]
            for future in sweeps:
                runs.update(future.result())
        results = {bench: {value: passes(runs[(bench, value)]) for value in grids[bench]
                           if not failed(runs[(bench, value)])}
                   for bench in BENCHES}

        steps = {}
        for bench in BENCHES:
            good, bad = bracket(results[bench], known)
            if bad is not None and bisect:
                steps[bench] = midpoint(good, bad)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            extras = {bench: pool.submit(run, config, [bench], corner, name, [middle],
                                         work / f"{name}_{corner}_{bench}_step", log, 1)
                      for bench, middle in steps.items()}
            for bench, future in extras.items():
                runs.update(future.result())
                if not failed(runs[(bench, steps[bench])]):
                    results[bench][steps[bench]] = passes(runs[(bench, steps[bench])])

        for bench in BENCHES:
            good, bad = bracket(results[bench], known)
            lines += [f"== {corner} {RATES[bench]}", HEADER]
            tried = [value for (owner, value) in runs if owner == bench]
            for value in sorted(tried, key=lambda value: abs(value - known)):
                if failed(runs[(bench, value)]):
                    lines.append(f"{label(value):<26}simulation failed, judges nothing: {runs[(bench, value)]['failed']}")
                else:
                    lines.append(figure_row(label(value), runs[(bench, value)]))
            if bad is None:
                lines.append(f"result: no errors anywhere on the grid, so the margin is beyond {label(good)}")
            else:
                lines.append(f"result: no errors at {label(good)}, errors at {label(bad)}"
                             f" ({unit_note(good, bad)})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye margin records through signoff sim.")
    parser.add_argument("kind", choices=("ctle", "loss", "launch"))
    parser.add_argument("--config", required=True, help="configuration holding the margin benches")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--out", required=True, help="record to write")
    parser.add_argument("--work", required=True, help="folder for the runs and their log")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        parser.error("no corners")
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    benches = " ".join(BENCHES)

    with open(work / f"{args.kind}.log", "w") as log:
        if args.kind == "ctle":
            lines = [f"# generated by make margin-ctle from signoff sim {args.config} {benches}"
                     " (extracted core)",
                     "# 400 mV launch through the 6 dB channel; ctle_ is the CTLE output"
                     " (drn - drp), the rest the limiter output"]

            def search(corner):
                return ctle_record(args.config, [corner], work, log)
        elif args.kind == "loss":
            scales = ", ".join(f"{bench} " + ",".join(f"{value:g}" for value in grid)
                               for bench, grid in LOSS_SCALES.items())
            lines = [f"# generated by make margin-loss from signoff sim {args.config}"
                     f" BENCH --at loss_scale=GRID ({scales}), coarse only (extracted core)",
                     "# 400 mV launch; channel loss at 1 GHz from tools/channel_fit.py's"
                     " two-port model of the scaled ladder; 6 dB (1x) passes in margin_ctle"]

            def search(corner):
                return search_record(
                    args.config, [corner], work, log, "loss_scale", LOSS_SCALES, LOSS_KNOWN,
                    lambda value: f"{loss_db(value):.2f} dB ({value:g}x)",
                    lambda good, bad: f"resolution {abs(loss_db(bad) - loss_db(good)):.2f} dB",
                    bisect=False)
        else:
            swings = ", ".join(f"{bench} " + ",".join(f"{value:g}" for value in grid)
                               for bench, grid in SWINGS.items())
            lines = [f"# generated by make margin-launch from signoff sim {args.config}"
                     f" BENCH --at swing=GRID ({swings}), coarse only (extracted core)",
                     "# launch in mV peak-to-peak differential, open circuit behind 50 ohm a side"
                     " (into a matched load in parentheses), through the 6 dB channel;"
                     " 400 mV (200 matched) passes in margin_ctle"]

            def search(corner):
                return search_record(
                    args.config, [corner], work, log, "swing", SWINGS, SWING_KNOWN,
                    lambda value: f"{value * 1e3:g} mV ({value * 500:g} matched)",
                    lambda good, bad: f"resolution a factor of {good / bad:g}",
                    bisect=False)

        # The record is rewritten after each corner, so a stopped run keeps
        # the corners it finished.
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            try:
                lines += search(corner)
            except MarginError as error:
                print(f"margin.py: {error}", file=sys.stderr)
                return 1
            out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
