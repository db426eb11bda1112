#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_table.py  datasheet tables from a sign-off run folder
# -----------------------------------------------------------------------------
"""Usage: datasheet_table.py RUN_FOLDER COMMIT [--config CONFIG.toml] [--into DATASHEET.md]

RUN_FOLDER is the folder of a whole `signoff run` (build/signoff/devcoreldo),
COMMIT the commit that it ran. The rows come from CONFIG (default
signoff/devcoreldo.toml with the limits that it includes), the figures from
spec/values.csv, the verdict of each bound row and the reasons of the open ones
from report.json, and the printed status of each stretch row from
spec/table.md. The drawn core's figures come from the run folder of its own
configuration beside RUN_FOLDER (ldo_core), and the loop's crossovers from the
loop bench's logs.

Without --into the tables are printed. With --into each one replaces the text
between its markers in the file. A missing file, a garbled line, a row that the
configuration does not know or a missing marker is an error.
"""
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOOP_LOADS = {"100u": "0.1 mA", "10m": "10 mA"}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# views of the benches that signoff marks "configured" (no netlist of their own)
CONFIGURED_VIEWS = {"rules": "drawn layout", "logic_reset": "RTL, Icarus", "logic_bench": "RTL and model, Icarus",
                    "flow": "routed logic"}
PREFIXES = [(1e9, "G"), (1e6, "M"), (1e3, "k")]


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_rows(config):
    """Every [[spec]] row in signoff's order: the included limits first, then the configuration's own."""
    own = read_toml(config)
    root = Path(config).resolve().parent.parent
    rows = []
    includes = own.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for spec in read_toml(Path(root) / include).get("spec", []):
            rows.append(dict(spec, project=False))
    for spec in own.get("spec", []):
        rows.append(dict(spec, project=True))
    names = [row.get("name") for row in rows]
    if not rows or None in names or len(set(names)) != len(names):
        raise TableError(f"{config}: no rows, a row without a name, or a name given twice")
    return rows


def read_values(path):
    """Row name to a list of (where, value, unit, netlist) from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path}, line {number}: {len(line)} fields")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: '{text}' is not a number") from None
        if not math.isfinite(value) or not name or not where or not netlist:
            raise TableError(f"{path}, line {number}: an empty field or a value that is not finite")
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def read_report(path):
    """Name to (status, text, pending) of each [[spec]] item of report.json, and the report itself."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        found = {item["name"]: (item["status"], item["text"], item.get("pending", "")) for item in items}
        report["verdict"], report["version"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None
    return found, report


def read_statuses(path, rows):
    """Status column of spec/table.md, checked row by row against the configuration's about texts."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or lines[0].split("|")[-2].strip() != "Status":
        raise TableError(f"{path}: no table with a Row and a Status column")
    body = lines[2:]
    if len(body) != len(rows):
        raise TableError(f"{path}: {len(body)} rows against {len(rows)} in the configuration")
    statuses = {}
    for line, row in zip(body, rows):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] != row.get("about", row["name"]):
            raise TableError(f"{path}: row '{cells[0]}' where the configuration has {row['name']}")
        statuses[row["name"]] = cells[-1]
    return statuses


def read_figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


# -----------------------------------------------------------------------------
# Worst figure and wording
# -----------------------------------------------------------------------------

def worst(row, entries):
    """The entry of the row's figure that lies nearest its limit or furthest outside it.

    A row with a lower bound only takes the least value, one with an upper bound
    only the greatest, one with both the least margin. A row with no bound has
    no worst figure.
    """
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return None
    if high is None:
        return min(entries, key=lambda entry: entry[1])
    if low is None:
        return max(entries, key=lambda entry: entry[1])
    return min(entries, key=lambda entry: min(entry[1] - low, high - entry[1]))


def number(value, unit=""):
    if unit == "Hz" and abs(value) >= 1e3:
        for scale, prefix in PREFIXES:
            if abs(value) >= scale:
                return f"{value / scale:.4g} {prefix}Hz"
    text = f"{value:.5g}"
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low, unit)} to {number(high, unit)}"
    elif low is not None:
        text = f"at least {number(low, unit)}"
    elif high is not None:
        text = f"at most {number(high, unit)}"
    else:
        return "none, reported"
    if row.get("statistic"):
        text += f", {row['statistic']} of {row.get('samples', '?')} seeds"
    return text


def si_text(text, unit):
    match = re.fullmatch(r"([-+0-9.]+)(meg|[munpkg]?)", text)
    if not match:
        return f"{text} {unit}"
    prefix = {"meg": "M", "u": "u", "m": "m", "n": "n", "p": "p", "k": "k", "g": "G", "": ""}[match[2]]
    if float(match[1]) == 0:
        return f"0 {unit}"
    return f"{match[1]} {prefix}{unit}"


def where_text(where):
    """'ff_hot iload=1m vdd=1.5, sigma of 30 samples' as 'ff_hot, 1 mA, VIN 1.5 V, sigma of 30 samples'."""
    point, _, rest = where.partition(",")
    words = point.split()
    parts = words[:1]
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "vdd":
            parts.append(f"VIN {value} V")
        elif key == "iload":
            parts.append("zero load" if value == "0" else si_text(value, "A"))
        elif key == "rload":
            parts.append(si_text(value, "Ohm"))
        elif key == "vin_rise_us":
            parts.append(f"VIN ramp {value} us")
        else:
            parts.append(word)
    return ", ".join(parts) + (f",{rest}" if rest else "")


def view_text(bench, netlist, extracted_core):
    if bench.startswith("model_"):
        return "model"
    if netlist == "schematic":
        return "schematic, core extracted" if extracted_core else "schematic"
    if netlist == "configured":
        return CONFIGURED_VIEWS.get(bench, "configured")
    return netlist


def status_text(row, entries, report, statuses):
    """Status of a row in plain words: met, missed, not measured or reported."""
    if row.get("stretch"):
        printed = statuses[row["name"]]
        if printed.startswith("missed"):
            return "missed (stretch)"
        if printed.startswith("met"):
            return "met (stretch)"
        return "reported (stretch)" if entries else "not measured (stretch)"
    if row["name"] not in report:
        raise TableError(f"report.json has no item for row {row['name']}")
    status = report[row["name"]][0]
    if status == "pass":
        return "met"
    if status == "fail":
        return "missed" if entries else "missed, no figure"
    raise TableError(f"row {row['name']}: status '{status}' is neither pass nor fail")


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def row_table(run, rows, values, report, statuses):
    extracted_core = (run / "netlists" / "ldo_core.spice").is_file()
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"values.csv has rows that the configuration does not know: {', '.join(unknown)}")
    lines = ["| Row | Kind | Limit | Worst figure | Where | View | Bench | Status |",
             "|---|---|---|---|---|---|---|---|"]
    missed = []
    for row in rows:
        entries = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        kind = "project" if row["project"] else "stretch" if row.get("stretch") else "specification"
        status = status_text(row, entries, report, statuses)
        unit = entries[0][2] if entries else row.get("unit", "")
        if not entries:
            figure, where, view = "none", "", ""
        else:
            chosen = worst(row, entries)
            if chosen is None:
                least = min(entry[1] for entry in entries)
                most = max(entry[1] for entry in entries)
                figure = number(least, unit) if least == most else f"{number(least)} to {number(most, unit)}"
                where = "every point" if len(entries) > 1 else where_text(entries[0][0])
                chosen = entries[0]
            else:
                figure, where = number(chosen[1], unit), where_text(chosen[0])
            view = view_text(bench, chosen[3], extracted_core)
        lines.append(f"| {row.get('about', row['name'])} (`{row['name']}`) | {kind} | {limit_text(row)} "
                     f"| {figure} | {where} | {view} | {bench} | {status} |")
        if status.startswith(("missed", "not measured")):
            reason = report.get(row["name"], ("", "", ""))
            missed.append((row, status, figure, where, reason[2] or reason[1]))
    return "\n".join(lines), missed


def missed_list(missed):
    if not missed:
        return "Every row of the run was met."
    lines = []
    for row, status, figure, where, reason in missed:
        head = f"- `{row['name']}`, {status}"
        if figure != "none":
            head += f": {figure} at {where} against {limit_text(row)}"
        lines.append(head + (f". Open item: {reason.rstrip('.')}." if reason else "."))
    return "\n".join(lines)


def loop_table(run):
    """Crossover and margin of the regulator loop at 0.1 and 10 mA at each corner, from the loop bench."""
    lines = ["| Corner | " + " | ".join(f"Crossover at {label} | Margin at {label}" for label in LOOP_LOADS.values())
             + " |", "|---|" + "---|---|" * len(LOOP_LOADS)]
    for corner in CORNERS:
        cells = []
        for load in LOOP_LOADS:
            log = run / "spec" / "loop" / f"{corner}_iload_{load}" / "command.log"
            if not log.is_file():
                raise TableError(f"{log} is missing")
            found = read_figures(log)
            if "pm_deg" not in found or "crossover_hz" not in found:
                raise TableError(f"{log} has no pm_deg or crossover_hz")
            crossing = "none" if found["crossover_hz"] <= 0 else number(found["crossover_hz"], "Hz")
            cells += [crossing, f"{found['pm_deg']:.1f} deg"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def core_table(core):
    """Area, rule checks and wiring of the drawn core from its own configuration's report."""
    report = read_report(core / "report.json")[1]
    try:
        area = report["figures"]["ldo_core.area_um2"]
        wiring = report["figures"]["ldo_core.wiring_fF"]
        checks = {name: report["checks"][name]["status"] for name in ("drc", "lvs", "pex")}
    except (KeyError, TypeError) as error:
        raise TableError(f"{core / 'report.json'}: no figure or check {error}") from None
    lines = ["| Figure | Value |", "|---|---|",
             f"| Area of the drawn core ldo_core | {area:.0f} um2 |",
             f"| Extracted wiring capacitance | {wiring:.0f} fF |",
             f"| DRC, LVS, extraction | {checks['drc']}, {checks['lvs']}, {checks['pex']} |",
             f"| Verdict of its configuration | {report['verdict']} |"]
    return "\n".join(lines)


def blocks(run, commit, config, core):
    rows = read_rows(config)
    values = read_values(run / "spec" / "values.csv")
    report, whole = read_report(run / "report.json")
    statuses = read_statuses(run / "spec" / "table.md", rows)
    rows_text, missed = row_table(run, rows, values, report, statuses)
    source = (f"whole sign-off run of commit {commit} (signoff {whole['version']}, verdict "
              f"{whole['verdict']})")
    stamp = f"<!-- generated by tools/datasheet_table.py from the {source}; do not edit -->"
    found = {
        "rows": f"{stamp}\n\nEvery figure below comes from the {source}.\n\n{rows_text}",
        "missed": f"{stamp}\n\n{missed_list(missed)}",
        "loop": f"{stamp}\n\n{loop_table(run)}",
    }
    found["core"] = f"{stamp}\n\n{core_table(core)}"
    return found


def fill(text, found, path):
    for name, body in found.items():
        begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise TableError(f"{path} has no single pair of markers {begin} {end}")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n{body}\n{end}{tail}"
    return text


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    argv = list(argv)
    options = {"--config": str(ROOT / "signoff/devcoreldo.toml"), "--into": None, "--core": None}
    for option in options:
        if option in argv:
            index = argv.index(option)
            if index + 1 >= len(argv):
                raise SystemExit(__doc__)
            options[option] = argv[index + 1]
            del argv[index:index + 2]
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run, commit = Path(argv[0]), argv[1]
    core = Path(options["--core"]) if options["--core"] else run.parent / "ldo_core"
    try:
        if not run.is_dir():
            raise TableError(f"{run} is not a folder")
        if not core.is_dir():
            raise TableError(f"no run folder of the drawn core at {core}")
        found = blocks(run, commit, options["--config"], core)
        if options["--into"]:
            path = Path(options["--into"])
            if not path.is_file():
                raise TableError(f"{path} is missing")
            path.write_text(fill(path.read_text(), found, path))
            print(f"wrote {path}")
        else:
            print("\n\n".join(found.values()))
    except TableError as error:
        raise SystemExit(f"datasheet_table.py: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
