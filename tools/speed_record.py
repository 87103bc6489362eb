#!/usr/bin/env python3
# ==============================================================================
# speed_record.py    eye, errors and CPU time, model against transistors
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("eye_mv", "bit_errors")


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# One run folder
# ------------------------------------------------------------------------------

def read_run(folder):
    """Figures, simulated time and CPU time of one signoff sim folder.

    The CPU time is read from FOLDER.cpu, the user and system seconds that
    /usr/bin/time wrote for the whole command.
    """
    folder = Path(folder)
    logs = sorted(folder.glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{folder}: expected one run, found {len(logs)}")
    run = logs[0].parent

    # A post script's figures land in post.log beside the deck's run.log.
    text = "\n".join(path.read_text(errors="replace")
                     for path in (run / "run.log", run / "post.log") if path.exists())
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not found:
            raise RunError(f"{run}: no {name}")
        figures[name] = float(found[-1])

    deck = (run / "run.sp").read_text(errors="replace") if (run / "run.sp").exists() else ""
    tran = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.M)
    if not tran:
        raise RunError(f"{run}: no tran line in run.sp")
    figures["simulated_ns"] = spice_number(tran.group(1)) * 1e9

    cpu = Path(str(folder) + ".cpu")
    if not cpu.exists():
        raise RunError(f"{cpu}: missing")
    fields = cpu.read_text().split()
    try:
        user, system = float(fields[-2]), float(fields[-1])
    except (IndexError, ValueError):
        raise RunError(f"{cpu}: no user and system seconds") from None
    figures["cpu_s"] = user + system
    figures["run"] = str(run)
    return figures


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?s?", text.lower())
    if not match:
        raise RunError(f"unreadable time {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(models, transistors):
    """Lines of the record, one pair per corner, in the order given."""
    lines = [f"{'corner':<9}{'netlist':<13}{'eye_mv':>9}{'bit_errors':>12}{'simulated_ns':>14}"
             f"{'cpu_s':>9}{'cpu_s_per_us':>14}"]
    ratios = []
    for corner, model in models.items():
        if corner not in transistors:
            raise RunError(f"no transistor run at {corner}")
        pair = (("model", model), ("transistors", transistors[corner]))
        for kind, run in pair:
            rate = run["cpu_s"] / (run["simulated_ns"] * 1e-3)
            lines.append(f"{corner:<9}{kind:<13}{run['eye_mv']:>9.2f}{run['bit_errors']:>12.0f}"
                         f"{run['simulated_ns']:>14.1f}{run['cpu_s']:>9.1f}{rate:>14.3f}")
        model_rate = model["cpu_s"] / model["simulated_ns"]
        transistor_rate = transistors[corner]["cpu_s"] / transistors[corner]["simulated_ns"]
        ratios.append(f"{corner}: transistors take {transistor_rate / model_rate:.0f} times the model's"
                      " CPU time per simulated microsecond")
    runs = [f"{kind} {corner}: {run['run']}" for kind, group in (("model", models), ("transistors", transistors))
            for corner, run in group.items()]
    return lines + [""] + ratios + [""] + runs


def pairs(values, parser):
    result = {}
    for value in values:
        corner, _, folder = value.partition("=")
        if not corner or not folder:
            parser.error(f"expected CORNER=FOLDER, got {value}")
        result[corner] = folder
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record model and transistor eyes with their CPU time.")
    parser.add_argument("--model", action="append", default=[], help="CORNER=FOLDER of a model run")
    parser.add_argument("--transistors", action="append", default=[], help="CORNER=FOLDER of a transistor run")
    parser.add_argument("--title", default="", help="first comment line")
    parser.add_argument("--out", required=True, help="record file")
    args = parser.parse_args(argv)
    if not args.model:
        parser.error("no --model run")

    try:
        models = {corner: read_run(folder) for corner, folder in pairs(args.model, parser).items()}
        transistors = {corner: read_run(folder) for corner, folder in pairs(args.transistors, parser).items()}
        lines = table(models, transistors)
    except RunError as error:
        print(f"speed_record.py: {error}", file=sys.stderr)
        return 1

    text = ([f"# {args.title}"] if args.title else []) + lines
    Path(args.out).write_text("\n".join(text) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
