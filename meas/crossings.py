"""Tables of the crossings runs: every figure at every crossing against its row's limit."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# Headroom rules of the margin bench at the two-tone peak (Budlin architecture, section Operating point).
# The margin bench prints m_rf_ratio with the sign of the quad device's change, so its magnitude is judged.
MARGIN_RULES = [
    {"name": "main drain", "figure": "margin.m_main_vds", "min": 0.10, "unit": "V",
     "about": "Main pair drain (SP/SN) above its saturation voltage"},
    {"name": "quad", "figure": "margin.m_quad", "min": 0.05, "unit": "V",
     "about": "Conducting quad device, V(OP) above the LO high level less its threshold"},
    {"name": "injection", "figure": "margin.m_inject", "min": 0.10, "unit": "V",
     "about": "Injection PMOS source-drain voltage above its saturation voltage"},
    {"name": "sink", "figure": "margin.m_sink", "min": 0.05, "unit": "V",
     "about": "Follower sink drain above its saturation voltage"},
    {"name": "aux drain", "figure": "margin.m_aux_vds", "min": 0.10, "unit": "V",
     "about": "Aux pair drain (SPA/SNA) above the larger of its saturation voltage and 4 kT/q, held to the main drain's rule"},
    {"name": "aux quad", "figure": "margin.m_auxquad", "min": 0.05, "unit": "V",
     "about": "Conducting aux quad device, V(OP) above the LO high level less its threshold"},
    {"name": "aux sink", "figure": "margin.m_auxsink", "min": 0.05, "unit": "V",
     "about": "Aux quad sink drain (SPA/SNA) above its saturation voltage"},
    {"name": "aux return", "figure": "margin.m_auxsource", "min": 0.10, "unit": "V",
     "about": "Aux quad PMOS return source-drain voltage above its saturation voltage, held to the injection PMOS's rule"},
    {"name": "OTA range", "figure": "margin.m_ota_cm", "min": 0.10, "unit": "V",
     "about": "Aux bias OTA input common mode inside its range"},
    {"name": "RF share", "figure": "margin.m_rf_ratio", "max": 0.40, "unit": "", "magnitude": True,
     "about": "RF current peak over the quad DC current"},
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"(\w+)=(none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma [^)]*\))?)?)")


def load(path):
    """The configuration with its included files, their [[spec]] and [[corner]] lists joined."""
    settings = tomllib.loads(Path(path).read_text())
    includes = settings.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load(name)
        for key in ("spec", "corner"):
            settings[key] = included.get(key, []) + settings.get(key, [])
    return settings


def rows_of(settings, benches):
    """The rows whose figure a run bench prints, one for each figure, condition and limit."""
    chosen = {}
    for row in settings.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in benches or row.get("stretch"):
            continue
        key = (row["figure"], tuple(sorted(row.get("at", {}).items())), row.get("min"), row.get("max"))
        # A row held at every corner speaks for the crossings, so it replaces a typical-only twin.
        if key not in chosen or chosen[key].get("corners") and not row.get("corners"):
            chosen[key] = row
    return list(chosen.values())


def summaries(log, bench):
    """{point: {name: value or None} or the fault} from the lines that signoff sim prints for each run."""
    found = {}
    if not log.exists():
        return found, f"no log {log}"
    text = log.read_text(errors="replace")
    for point, summary in re.findall(rf"(?m)^{re.escape(bench)} (\S+(?: [\w.]+=[^\s:]+)*): (.*)$", text):
        words = [word for word in summary.split(", ") if word]
        if words and words[-1].count(" and ") == 1 and words[-1].endswith(" more"):
            words[-1] = words[-1].split(" and ")[0]
        pairs = [PAIR.fullmatch(word) for word in words]
        if not words or not all(pairs):
            found[point] = summary
            continue
        figures = {}
        for match in pairs:
            spread = match[2].split("(")[0]
            figures[match[1].lower()] = None if spread == "none" else [float(number) for number in spread.split("..")]
        found[point] = figures
    return found, f"{log} reports no run at this point"


def label(corner, row):
    return " ".join([corner, *(f"{name}={value}" for name, value in sorted(row.get("at", {}).items()))])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("magnitude"):
        text += " (magnitude)"
    if row.get("corners"):
        text += f" (binding at {', '.join(row['corners'])} only)"
    return text


def worst(row, numbers):
    numbers = [abs(number) for number in numbers] if row.get("magnitude") else numbers
    return min(numbers) if "min" in row else max(numbers)


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judge(rows, corners, logs):
    """[(row, [cell text for each corner])], the faults behind every missing figure, and the counts."""
    table, faults, counts = [], [], {"met": 0, "missed": 0, "missing": 0}
    cache = {}
    for row in rows:
        bench, quantity = row["figure"].split(".", 1)
        if bench not in cache:
            cache[bench] = summaries(logs / f"{bench}.log", bench)
        runs, absent = cache[bench]
        cells = []
        for corner in corners:
            point = label(corner, row)
            run = runs.get(point)
            if run is None:
                cells.append("not run")
                faults.append(f"{bench} at {point}: {absent}")
                counts["missing"] += 1
            elif isinstance(run, str):
                cells.append("no value")
                faults.append(f"{bench} at {point}: {run}")
                counts["missing"] += 1
            elif not run.get(quantity.lower()):
                cells.append("no value")
                faults.append(f"{bench} at {point}: {quantity} was not printed as a number")
                counts["missing"] += 1
            else:
                value = worst(row, run[quantity.lower()])
                status = "met" if within(row, value) else "missed"
                counts[status] += 1
                cells.append(f"{value:.4g} {status}")
        table.append((row, cells))
    return table, list(dict.fromkeys(faults)), counts


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def condition_table(corners):
    lines = []
    for corner in corners:
        passives = "typical" if "res" not in corner else f"res {corner['res']}, cap {corner.get('cap', 'typical')}"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return list_table(["Crossing", "Process", "VDD, V", "Temperature, C", "Passives"], lines)


def result_table(table, corners):
    lines = []
    for row, cells in table:
        figure = row["figure"] + "".join(f", {name}={value}" for name, value in sorted(row.get("at", {}).items()))
        lines.append([f"``{figure}`` ({row['name']})", limit_text(row), *cells])
    return list_table(["Figure (row)", "Limit", *corners], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.crossings")
    parser.add_argument("config", help="the configuration whose rows hold the limits")
    parser.add_argument("--corners", required=True, help="TOML text of the crossings' [[corner]] tables")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--logs", default="build/crossings", help="folder of the BENCH.log that signoff sim printed")
    parser.add_argument("--out", help="reStructuredText file for the tables; printed when not given")
    arguments = parser.parse_args(argv)

    crossings = tomllib.loads(Path(arguments.corners).read_text()).get("corner", [])
    if not crossings:
        print(f"{arguments.corners} holds no [[corner]]", file=sys.stderr)
        return 2
    names = [corner["name"] for corner in crossings]
    rows = rows_of(load(arguments.config), arguments.benches)
    if "margin" in arguments.benches:
        rows += MARGIN_RULES
    for bench in arguments.benches:
        if not any(row["figure"].startswith(bench + ".") for row in rows):
            print(f"bench {bench} has no row or rule to judge", file=sys.stderr)
            return 2

    table, faults, counts = judge(rows, names, Path(arguments.logs))
    text = [condition_table(crossings), "", result_table(table, names), ""]
    if faults:
        text += ["Figures without a value:", ""] + [f"- {fault}" for fault in faults] + [""]
    output = "\n".join(text)
    if arguments.out:
        Path(arguments.out).write_text(output)
    else:
        print(output)
    print(f"crossings: {counts['met']} met, {counts['missed']} missed, {counts['missing']} without a value", file=sys.stderr)
    return 1 if counts["missed"] or counts["missing"] else 0


if __name__ == "__main__":
    sys.exit(main())
