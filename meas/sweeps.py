"""Tables of the long sweeps on the transistors, as CSV with a header line."""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

from meas.post import read_figures
from meas.tones import MeasureError

CODES = range(8)
STATES = ("off", "on")
LEVEL_COLUMNS = ("tone_low_dbv", "tone_high_dbv", "im3_low_dbv", "im3_high_dbv", "im3_dbc", "iip3_dbm")


def write_table(path, columns, rows):
    text = io.StringIO()
    writer = csv.DictWriter(text, columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    if path:
        Path(path).write_text(text.getvalue())
    print(text.getvalue(), end="")


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def last_words(path, count=1):
    """The last lines of a log, to say why a run gave no figures."""
    if not path.exists():
        return f"no {path.name}"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return " / ".join(lines[-count:]) if lines else f"{path.name} is empty"


def ds_code(folder, corner):
    """The code that a ds run chose at a corner, or why it could not be read."""
    log = Path(folder) / corner / "command.log"
    if not log.exists():
        return None, f"not read, no {log}"
    found = re.findall(r"(?m)^code = ([0-7])$", log.read_text(errors="replace"))
    if not found:
        return None, f"not read, {log} names no code"
    return int(found[-1]), str(log)


# Trim codes

def codes(arguments):
    corners = arguments.corners.split(",")
    table = [{"code": code} for code in CODES]
    choices = []
    failed = []
    for corner in corners:
        log = Path(arguments.folder) / corner / "command.log"
        figures = read_figures(log) if log.exists() else {}
        wanted = [f"{kind}_code{code}" for code in CODES for kind in ("iip3_dbm", "delta_db")]
        missing = [name for name in wanted + ["off_iip3_dbm", "search_code", "best_code"] if name not in figures]
        status = "ok"
        if missing:
            status = f"failed, no {missing[0]}: {last_words(log)}"
            failed.append(corner)
        for row, code in zip(table, CODES):
            row[f"{corner}_iip3_dbm"] = number(figures.get(f"iip3_dbm_code{code}"), 4)
            row[f"{corner}_delta_db"] = number(figures.get(f"delta_db_code{code}"), 4)
        chosen, source = ds_code(arguments.ds, corner)
        choices.append({
            "corner": corner, "off_iip3_dbm": number(figures.get("off_iip3_dbm"), 4),
            "search_code": number(figures.get("search_code"), 0), "fit_code": number(figures.get("fit_code"), 0),
            "best_code": number(figures.get("best_code"), 0), "ds_code": "" if chosen is None else chosen,
            "ds_source": source, "status": status})
    columns = ["code"] + [f"{corner}_{name}" for corner in corners for name in ("iip3_dbm", "delta_db")]
    write_table(arguments.out, columns, table)
    write_table(arguments.choices, list(choices[0]), choices)
    if failed:
        raise MeasureError(f"no figures at {', '.join(failed)}")


# Input power

def power(arguments):
    log = Path(arguments.log)
    if not log.exists():
        raise MeasureError(f"no {log}")
    text = log.read_text(errors="replace")
    figures = read_figures(log)
    reasons = dict(re.findall(r"(?m)^(\w+) failed: (.*)$", text))
    if "code" not in figures:
        raise MeasureError(f"{log} names no code: {last_words(log)}")
    rows = []
    for level in arguments.levels:
        for state in STATES:
            name = f"{state}_m{-level:g}"
            row = {"input_dbm": f"{level:g}", "dsen": int(state == "on"), "code": f"{figures['code']:g}"}
            complete = all(f"{name}_{column}" in figures for column in LEVEL_COLUMNS)
            for column in LEVEL_COLUMNS:
                row[column] = number(figures.get(f"{name}_{column}") if complete else None, 3)
            if complete:
                row["status"] = "ok"
            elif name in reasons:
                row["status"] = f"failed: {reasons[name]}"
            else:
                row["status"] = f"failed, no figures: {last_words(log)}"
            rows.append(row)
    write_table(arguments.out, list(rows[0]), rows)
    failed = [f"{row['input_dbm']} dBm dsen {row['dsen']}" for row in rows if row["status"] != "ok"]
    if failed:
        raise MeasureError(f"failed at {', '.join(failed)}")


# Conversion gain

def header_values(deck):
    """Temperature, every supply parameter and the last DSEN parameter of a signoff run deck."""
    text = deck.read_text(errors="replace")
    temps = {float(value) for value in re.findall(r"(?m)^\.temp\s+(\S+)", text)}
    supplies = {float(value) for value in re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)}
    dsen = re.findall(r"(?m)^\.param\b.*\bdsen\s*=\s*(\S+)", text)
    if len(temps) != 1 or len(supplies) != 1 or not dsen:
        raise MeasureError(f"{deck}: temperatures {sorted(temps)}, supplies {sorted(supplies)}, no single reading")
    return temps.pop(), supplies.pop(), int(float(dsen[-1]))


def gain_runs(folder):
    """{(temp, vdd, dsen): (gain, power, folder)} from the run folders of one conv sweep."""
    runs = {}
    for deck in sorted(Path(folder).glob("*/run.sp")):
        key = header_values(deck)
        if key in runs:
            raise MeasureError(f"{deck.parent} and {runs[key][2]} ran at the same point")
        post, run = deck.parent / "post.log", deck.parent / "run.log"
        gain = read_figures(post).get("gain_db") if post.exists() else None
        supply = read_figures(run).get("power_mw") if run.exists() else None
        reason = last_words(post) if post.exists() else f"no post.log, run.log ends {last_words(run)!r}"
        runs[key] = (gain, supply, deck.parent, reason)
    return runs


def gain(arguments):
    rows = []
    for sweep, folder, values in (("temp", arguments.temp_runs, arguments.temps),
                                  ("vdd", arguments.vdd_runs, arguments.supplies)):
        runs = gain_runs(folder)
        asked = set()
        for value in values:
            temp, vdd = (value, arguments.vdd) if sweep == "temp" else (arguments.temp, value)
            on = runs.get((temp, vdd, 1))
            off = runs.get((temp, vdd, 0))
            asked |= {(temp, vdd, 1), (temp, vdd, 0)}
            problems = []
            for state, run in (("DSEN high", on), ("DSEN low", off)):
                if run is None:
                    problems.append(f"no run with {state}")
                elif run[0] is None:
                    problems.append(f"{state} gave no gain ({run[2].name}): {run[3]}")
            rows.append({"sweep": sweep, "temp_c": f"{temp:g}", "vdd_v": f"{vdd:g}",
                         "gain_db": number(on and on[0], 3), "gain_dsen_low_db": number(off and off[0], 3),
                         "power_mw": number(on and on[1], 3), "status": "; ".join(problems) or "ok"})
        if stray := sorted(set(runs) - asked):
            raise MeasureError(f"{folder}: runs at points that were not asked for: {stray}")
    write_table(arguments.out, list(rows[0]), rows)
    if failed := [f"{row['temp_c']} C {row['vdd_v']} V" for row in rows if row["status"] != "ok"]:
        raise MeasureError(f"no gain at {', '.join(failed)}")


# SP/SN phase capacitors

PHASE_CORNERS = ("tt", "ss_cold", "ff_hot")
PHASE_FIGURES = ("theta_low_deg", "theta_high_deg", "m_low", "m_high", "best_theta_iip3_delta_db", "iip3_delta_db")


def phase(arguments):
    """theta and m of both products for each SP/SN capacitor, corner and held code; a run without figures is marked."""
    table = []
    failed = []
    for side in arguments.sides:
        for corner in PHASE_CORNERS:
            log = Path(arguments.folder) / side / "build/signoff/budlin.sim.im3vector/spec/im3vector" / corner / "command.log"
            figures = read_figures(log) if log.exists() else {}
            for code in arguments.codes:
                row = {"side_um": side, "corner": corner, "code": code}
                names = [f"{name}_code{code}" for name in PHASE_FIGURES]
                if any(name not in figures for name in names):
                    failed.append(f"{side} um at {corner}, code {code}: {last_words(log)}")
                for name, key in zip(PHASE_FIGURES, names):
                    row[name] = number(figures.get(key), 4 if name.startswith("m_") else 2)
                table.append(row)
    write_table(arguments.out, ["side_um", "corner", "code", *PHASE_FIGURES], table)
    for line in failed:
        print(f"no figures: {line}", file=sys.stderr)
    return 1 if failed else 0


def numbers(text):
    return [float(word) for word in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("codes")
    one.add_argument("folder", help="the dscodes run, one folder a corner")
    one.add_argument("--corners", default="tt,ss_cold,ff_hot")
    one.add_argument("--ds", required=True, help="a ds run whose chosen codes are printed beside")
    one.add_argument("--out")
    one.add_argument("--choices")
    one.set_defaults(action=codes)

    one = commands.add_parser("power")
    one.add_argument("log", help="command.log of the powersweep run")
    one.add_argument("--levels", type=numbers, default=[-30, -20, -10])
    one.add_argument("--out")
    one.set_defaults(action=power)

    one = commands.add_parser("gain")
    one.add_argument("--temp-runs", required=True)
    one.add_argument("--temps", type=numbers, required=True)
    one.add_argument("--vdd-runs", required=True)
    one.add_argument("--supplies", type=numbers, required=True)
    one.add_argument("--temp", type=float, default=27.0, help="temperature of the supply sweep")
    one.add_argument("--vdd", type=float, default=1.8, help="supply of the temperature sweep")
    one.add_argument("--out")
    one.set_defaults(action=gain)

    one = commands.add_parser("phase")
    one.add_argument("folder", help="the phase-sweep folder, one subfolder a capacitor side")
    one.add_argument("--sides", nargs="+", required=True)
    one.add_argument("--codes", nargs="+", required=True)
    one.add_argument("--out")
    one.set_defaults(action=phase)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.action(arguments)
    except MeasureError as error:
        print(f"meas.sweeps {arguments.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
