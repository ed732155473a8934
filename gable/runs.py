"""Figures, tables and run folders of a finished signoff run, read back for the datasheet."""
import csv
import os
import re
import tomllib

from .spice import complex_column, read_table

CONFIG = "signoff/gable_biquad.toml"
TRIM_TEMP = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"(\w+) = ({NUMBER})$")
AC_TITLE = re.compile(rf"gable-biquad ac r1 (\d+) gm1 (\d+) at ({NUMBER}) C$")
WAKE_TITLE = re.compile(rf"gable-biquad wake from bpi ({NUMBER}) V, lpi ({NUMBER}) V$")
PD_SOURCE = re.compile(r"vpd\s+\S+\s+\S+\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)
EXTRACTED = re.compile(r"\* (\w+), extracted by Magic$")
STATUS = re.compile(r"(met|missed|measured|not measured)(?: on the [\w ]+?)?(?: \((\w+)\))?$")

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
THD_COLUMNS = ["amplitude_mv", "thd_bp_pct", "thd_lp_pct"]
LINEARITY_COLUMNS = ["corner", "amplitude_mv", "thd_bp_pct", "thd_lp_pct", "model_thd_bp_pct", "model_thd_lp_pct"]
DRAWN_CELLS = {"ddccta", "r1_ladder", "bias", "cap_array"}
MACRO = "gable_biquad"


class RunError(Exception):
    pass


def bench_folder(run, bench, where):
    path = os.path.join(run, "spec", bench, where)
    if not os.path.isdir(path):
        raise RunError(f"{path}: no such run folder")
    return path


def read_text(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def printed_figures(path):
    """The 'name = number' lines of a command bench's log, which holds nothing else."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise RunError(f"{path}:{number}: not a figure: {line.strip()}")
        name, value = match.groups()
        if name in figures:
            raise RunError(f"{path}:{number}: {name} printed twice")
        figures[name] = float(value)
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def trim_summary(folder):
    """Codes and f0 at -40, 27 and 125 C from one run of the trim bench."""
    path = os.path.join(folder, "command.log")
    figures = printed_figures(path)
    r1_code, gm1_code, cold, warm, hot = require(
        figures, ["r1_code", "gm1_code", "f0_cold_mhz", "f0_mhz", "f0_hot_mhz"], path)
    if r1_code != int(r1_code) or gm1_code != int(gm1_code):
        raise RunError(f"{path}: codes are not whole numbers")
    return {"r1_code": int(r1_code), "gm1_code": int(gm1_code),
            "f0_mhz": {-40.0: cold, TRIM_TEMP: warm, 125.0: hot}}


def first_line(path):
    text = read_text(path)
    return text.splitlines()[0].strip() if text.strip() else ""


def ac_runs(folder):
    """(r1_code, gm1_code, temp, table path) of every acNN run the trim bench left."""
    runs = []
    for entry in sorted(os.listdir(folder)):
        if not re.fullmatch(r"ac\d+", entry):
            continue
        deck = os.path.join(folder, entry, entry + ".sp")
        match = AC_TITLE.fullmatch(first_line(deck))
        if not match:
            raise RunError(f"{deck}: unexpected title line")
        runs.append((int(match.group(1)), int(match.group(2)), float(match.group(3)),
                     os.path.join(folder, entry, "ac.txt")))
    return runs


def trimmed_response(folder, temp=TRIM_TEMP):
    """The widest sweep of bp over in at the trimmed codes and the given temperature."""
    summary = trim_summary(folder)
    best = None
    for r1_code, gm1_code, run_temp, path in ac_runs(folder):
        if (r1_code, gm1_code, run_temp) != (summary["r1_code"], summary["gm1_code"], temp):
            continue
        table = read_table(path)
        if best is None or len(table["frequency"]) > len(best["frequency"]):
            best = table
    if best is None or len(best["frequency"]) < 20:
        raise RunError(f"{folder}: no wide ac sweep at r1 {summary['r1_code']}, "
                       f"gm1 {summary['gm1_code']} and {temp:g} C")
    return best["frequency"], complex_column(best, "h")


def release_time(deck_text, path="deck"):
    """Time at which the pd source of a wake deck starts to fall."""
    for line in deck_text.splitlines():
        match = PD_SOURCE.fullmatch(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        if len(words) < 4 or len(words) % 2:
            break
        points = list(zip(words[0::2], words[1::2]))
        for (time, level), (_, next_level) in zip(points, points[1:]):
            if level != "0" and next_level == "0":
                try:
                    return float(time)
                except ValueError:
                    break
        break
    raise RunError(f"{path}: no pd release in the deck")


def wake_runs(folder):
    """Start state, pd release and the v(lp) table of every wakeN run of the wake bench."""
    runs = []
    for entry in sorted(os.listdir(folder)):
        if not re.fullmatch(r"wake\d+", entry):
            continue
        deck = os.path.join(folder, entry, entry + ".sp")
        text = read_text(deck)
        match = WAKE_TITLE.fullmatch(text.splitlines()[0].strip() if text.strip() else "")
        if not match:
            raise RunError(f"{deck}: unexpected title line")
        table = read_table(os.path.join(folder, entry, "wake.txt"))
        if "time" not in table or "v(lp)" not in table:
            raise RunError(f"{folder}/{entry}/wake.txt: no time or v(lp) column")
        runs.append({"bpi": float(match.group(1)), "lpi": float(match.group(2)),
                     "release": release_time(text, deck),
                     "time": table["time"], "lp": table["v(lp)"]})
    if not runs:
        raise RunError(f"{folder}: no wake runs")
    return runs


def noise_spectrum(folder):
    table = read_table(os.path.join(folder, "noise.txt"))
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise RunError(f"{folder}/noise.txt: no frequency or onoise_spectrum column")
    if any(value <= 0 for value in table["onoise_spectrum"]):
        raise RunError(f"{folder}/noise.txt: noise density not positive")
    return table["frequency"], table["onoise_spectrum"]


def extracted_cells(folder):
    """Cells that the run simulated from their extracted netlists."""
    text = read_text(os.path.join(folder, "cells.spice"))
    return {match.group(1) for line in text.splitlines()
            if (match := EXTRACTED.fullmatch(line.strip()))}


def netlist_kind(cells):
    """macro, cells (every drawn cell, top level schematic), schematic, or some."""
    if MACRO in cells:
        return "macro"
    if cells == DRAWN_CELLS:
        return "cells"
    return "some" if cells else "schematic"


def spec_table(run):
    """The rows of spec/table.md as dicts keyed by its column names."""
    path = os.path.join(run, "spec", "table.md")
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"{path}: no table")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise RunError(f"{path}:{number}: not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(lines[0], 1) != TABLE_COLUMNS:
        raise RunError(f"{path}: columns are not {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        row = cells(line, number)
        if len(row) != len(TABLE_COLUMNS):
            raise RunError(f"{path}:{number}: {len(row)} cells against {len(TABLE_COLUMNS)}")
        entry = dict(zip(TABLE_COLUMNS, row))
        if not STATUS.fullmatch(entry["Status"]):
            raise RunError(f"{path}:{number}: unknown status {entry['Status']!r}")
        rows.append(entry)
    return rows


def spec_values(run):
    """Every value of spec/values.csv, as {row name: [(where, value)]}."""
    path = os.path.join(run, "spec", "values.csv")
    reader = csv.reader(read_text(path).splitlines())
    if next(reader, None) != VALUE_COLUMNS:
        raise RunError(f"{path}: columns are not {', '.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable value {fields[2]!r}") from None
        values.setdefault(fields[0], []).append((fields[1], value))
    return values


def config_files(config=CONFIG):
    """The configuration and every file it includes, parsed."""
    files = []
    pending = [config]
    while pending:
        path = pending.pop(0)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise RunError(f"{path}: {failure}") from None
        includes = data.get("include", [])
        pending.extend([includes] if isinstance(includes, str) else includes)
        files.append(data)
    return files


def config_rows(config=CONFIG):
    """Name, figure and stretch flag of every [[spec]] row, keyed by its 'about' text."""
    return {spec["about"]: {"name": spec["name"], "figure": spec["figure"],
                            "stretch": spec.get("stretch", False)}
            for data in config_files(config) for spec in data.get("spec", [])}


def corners(config=CONFIG):
    """The corners in the order they are written, as dicts of the [[corner]] keys."""
    found = [corner for data in config_files(config) for corner in data.get("corner", [])]
    if not found:
        raise RunError(f"{config}: no corners")
    return found


def typical(entries):
    """The tt figure, or the mean of the row's tt figures where it has several."""
    exact = [value for where, value in entries if where == "tt"]
    if exact:
        return exact[0]
    near = [value for where, value in entries if where.startswith("tt ")]
    return sum(near) / len(near) if near else None


def status_words(status):
    match = STATUS.fullmatch(status)
    if not match:
        raise RunError(f"unknown status {status!r}")
    verdict, note = match.groups()
    if verdict == "not measured":
        return "not yet measured"
    if verdict == "measured":
        return "printed only"
    if note == "stretch":
        return f"{verdict} (stretch goal)"
    return f"{verdict} ({note})" if note else verdict


def summarize(table, values, names):
    """Least, typical and greatest figure of every row of the run's spec table."""
    rows = []
    for entry in table:
        about = entry["Row"]
        if about not in names:
            raise RunError(f"row {about!r} is not in the configuration")
        name = names[about]["name"]
        entries = values.get(name, [])
        measured = not entry["Status"].startswith("not measured")
        if measured != bool(entries):
            raise RunError(f"row {name}: status {entry['Status']!r} with {len(entries)} values")
        numbers = [value for _, value in entries]
        rows.append({
            "name": name,
            "about": about,
            "bench": names[about]["figure"].split(".")[0],
            "figure": names[about]["figure"],
            "unit": entry["Unit"],
            "limit": entry["Limit"],
            "status": status_words(entry["Status"]),
            "minimum": min(numbers) if numbers else None,
            "typical": typical(entries),
            "maximum": max(numbers) if numbers else None,
            "wheres": [where for where, _ in entries],
        })
    return rows


def read_thd_table(path):
    """The model's bp and lp THD (%) over input amplitude (mV peak), as three rising lists."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != THD_COLUMNS:
        raise RunError(f"{path}: header is not '{' '.join(THD_COLUMNS)}'")
    table = {name: [] for name in THD_COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(THD_COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields")
        try:
            amplitude, *distortion = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable number") from None
        if amplitude <= 0 or min(distortion) < 0:
            raise RunError(f"{path}:{number}: amplitude or THD out of range")
        if table["amplitude_mv"] and amplitude <= table["amplitude_mv"][-1]:
            raise RunError(f"{path}:{number}: amplitudes do not rise")
        for name, value in zip(THD_COLUMNS, [amplitude] + distortion):
            table[name].append(value)
    if len(table["amplitude_mv"]) < 2:
        raise RunError(f"{path}: fewer than two points")
    return table


def read_linearity(path, corner):
    """Transistor and model THD of one corner from the linearity record's data file."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != LINEARITY_COLUMNS:
        raise RunError(f"{path}: header is not '{' '.join(LINEARITY_COLUMNS)}'")
    table = {name: [] for name in LINEARITY_COLUMNS[1:]}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(LINEARITY_COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields")
        if fields[0] != corner:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable number") from None
        if values[0] <= 0 or min(values[1:]) < 0:
            raise RunError(f"{path}:{number}: amplitude or THD out of range")
        if table["amplitude_mv"] and values[0] <= table["amplitude_mv"][-1]:
            raise RunError(f"{path}:{number}: amplitudes do not rise")
        for name, value in zip(LINEARITY_COLUMNS[1:], values):
            table[name].append(value)
    if not table["amplitude_mv"]:
        raise RunError(f"{path}: no rows at {corner}")
    return table
