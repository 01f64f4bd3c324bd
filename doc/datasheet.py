"""hastyhold datasheet"""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frozen  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

GENERATOR = "doc/datasheet.py"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED_MARK = "* hh_core, extracted by Magic"
MODEL_BENCH = "model"
MODEL_FIGURES = ["sndr_transistor_db", "sndr_model_db", "sndr_err_db", "sndr4k_db"]
MODEL_SPECTRUM = ["frequency_hz", "power_dbc"]
MODEL_SPECTRUM64 = ["frequency_hz", "transistor_dbc", "model_dbc"]
MODEL_AMPLITUDE = ["amplitude_dbfs", "sndr_db"]
FIGURE_DPI = 90

PINS = [
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "supply", "0 V"),
    ("INP, INN", "input", "0.9 V common mode, 1.0 Vpp differential full scale (0.65 to 1.15 V a side), "
     "from 50 ohm a side"),
    ("OUTP, OUTN", "output", "held differential output around VOCM = VDD/2, each loaded by the next "
     "stage's 1 pF"),
    ("CLK", "input", "20 MHz, 50 % duty, rail to rail, 100 ps edges; high is track, low is hold"),
    ("IREF", "input", "20 uA sunk into a diode-connected NMOS"),
    ("PD", "input", "power-down, active high, rail to rail"),
]

CONDITIONS = [
    ("Supply VDD", "1.62", "1.8", "1.98", "V"),
    ("Temperature", "-40", "27", "85", "C"),
    ("Clock CLK", "", "20", "", "MHz, 100 ps edges"),
    ("Input, differential full scale", "", "1.0", "", "Vpp, around 0.9 V, 50 ohm a side"),
    ("Load on OUTP and OUTN", "", "1", "", "pF a side"),
    ("Reference current IREF", "", "20", "", "uA"),
]

# lines of the sizing summary, by label
SUMMARY_LINES = {
    "Cs a side": "cs",
    "A0,min eq. (13)": "a0_min",
    "S_op,max eq. (18)": "s_op_max",
    "S_op eq. (19) of the sizing": "s_op",
    "gm,min eq. (20)": "gm_min",
    "beta x GBW typical": "beta_gbw",
    "phase margin (two-pole estimate)": "pm",
    "sampled noise 2kT/(beta Cs)": "vn_sampled",
    "OTA first stage": "vn_ota",
    "OTA second stage": "vn_second",
    "nulling resistor": "vn_null",
    "switches and references": "vn_other",
    "total input-referred noise": "vn_total",
    "settling slow": "t_slow",
    "r_us eq. (7) input switch": "r_us",
    "input switch typical / slow": "r_in",
    "bottom switch typical / slow": "r_bottom",
    "OTA supply power": "power",
}


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


# Numbers

def number(value, digits=4):
    if value == 0:
        return "0"
    if not math.isfinite(value):
        raise DatasheetError(f"not a finite number: {value}")
    return np.format_float_positional(value, precision=digits, unique=False, fractional=False, trim="-")


def signed(value, digits=3):
    text = number(abs(value), digits)
    return f"+{text}" if value >= 0 else f"-{text}"


def where_text(where):
    """Readable corner: 'ff_cold temp=85 vdd=1.62' becomes 'ff_cold, 85 C, 1.62 V'."""
    words = where.split()
    if len(words) > 1 and all(re.fullmatch(r"(temp|vdd)=\S+", word) for word in words[1:]):
        units = {"temp": "C", "vdd": "V"}
        return ", ".join([words[0]] + [f"{word.split('=')[1]} {units[word.split('=')[0]]}" for word in words[1:]])
    return where


def run_folder(where):
    return re.sub(r"[ =,]+", "_", where.strip())


def corner_of(where):
    return where.replace(",", " ").split()[0]


# Configuration

def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_configuration(path):
    """Rows and corners of a sign-off configuration and the limits file it includes."""
    top = read_toml(path)
    tables = [top]
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    includes = top.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        tables.insert(0, read_toml(os.path.join(root, included)))
    corners, rows = [], []
    for table in tables:
        corners += table.get("corner", [])
        for spec in table.get("spec", []):
            for key in ("name", "figure", "unit"):
                if key not in spec:
                    raise DatasheetError(f"{path}: a [[spec]] has no {key}")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has neither min nor max")
            rows.append(dict(spec))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    name = os.path.splitext(os.path.basename(path))[0]
    return dict(name=name, path=path, rows=rows, corners={c["name"]: c for c in corners},
                benches={b["name"] for b in top.get("bench", [])})


def read_pending(path):
    """Pending rows by (configuration, row), and the other open items, with their reasons."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    rows, items = {}, []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) != 2:
                raise DatasheetError(f"{path}: no reason given for {fields[0]}")
            key, reason = fields
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                rows[(parts[0], parts[2])] = reason
            elif len(parts) == 2 and parts[1] == "spec":
                rows[(parts[0], "*")] = reason
            else:
                items.append((key, reason))
    return rows, items


def pending_reason(pending, configuration, row):
    for (name, item), reason in pending.items():
        if fnmatch.fnmatchcase(configuration, name) and fnmatch.fnmatchcase(row, item):
            return reason
    return None


# Sign-off results

def read_values(path, configuration):
    """Entries of values.csv by row, each (where, value, netlist), checked against the configuration."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run 'make signoff' first")
    units = {row["name"]: row["unit"] for row in configuration["rows"]}
    entries = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields: {fields}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {line_number}: value {text} is not finite")
        if row not in units:
            raise DatasheetError(f"{path}: line {line_number}: row {row} is not in {configuration['path']}")
        if unit != units[row]:
            raise DatasheetError(f"{path}: line {line_number}: unit {unit} for row {row}, configured {units[row]}")
        if not where.strip():
            raise DatasheetError(f"{path}: line {line_number}: no corner for row {row}")
        entries.setdefault(row, []).append((where, value, netlist))
    if not entries:
        raise DatasheetError(f"{path}: no results")
    return entries


def read_json(path, missing_hint):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; {missing_hint}")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_report(path):
    report = read_json(path, "run 'make signoff' first")
    for key in ("verdict", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_commit(path):
    """Commit and tree state recorded by 'make signoff'."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; 'make signoff' records the commit of its run there")
    with open(path) as handle:
        fields = " ".join(line for line in handle if not line.startswith("#")).split()
    if len(fields) != 3 or fields[0] != "commit" or not re.fullmatch(r"[0-9a-f]{7,40}", fields[1]) \
            or fields[2] not in ("clean", "modified"):
        raise DatasheetError(f"{path}: expected 'commit HASH clean' or 'commit HASH modified', read {fields}")
    return fields[1], fields[2]


def pick_worst(row, entries):
    """Worst entry of a row: the largest against a max, the smallest against a min, the nearest to
    either end of a window."""
    if not entries:
        raise DatasheetError(f"row {row['name']}: no results")
    if "max" in row and "min" in row:
        def window_margin(entry):
            return min(entry[1] - row["min"], row["max"] - entry[1])
        where, value, _ = min(entries, key=window_margin)
        margin = window_margin((where, value))
    elif "max" in row:
        where, value, _ = max(entries, key=lambda entry: entry[1])
        margin = row["max"] - value
    else:
        where, value, _ = min(entries, key=lambda entry: entry[1])
        margin = value - row["min"]
    return where, value, margin


def typical(entries):
    """Value at tt, the mean where tt has mismatch samples, or None without a tt entry."""
    values = [value for where, value, _ in entries if corner_of(where) == "tt"]
    if not values:
        return None, ""
    if len(values) == 1:
        where = next(where for where, _, _ in entries if corner_of(where) == "tt")
        extra = where_text(where).split(", ", 1)
        return values[0], extra[1] if len(extra) > 1 and "sample" not in extra[1] else ""
    return float(np.mean(values)), f"mean of {len(values)} samples"


def check_corners(row, entries, corners):
    """Every configured corner must have its result, so a cut-off run can't pass for a whole one."""
    expected = row.get("corners") or list(corners)
    seen = [corner_of(where) for where, _, _ in entries]
    unknown = sorted(set(seen) - set(corners))
    if unknown:
        raise DatasheetError(f"row {row['name']}: results at unknown corners {unknown}")
    if "samples" in row:
        count = 1 if "statistic" in row else row["samples"]
        if len(entries) != count:
            raise DatasheetError(f"row {row['name']}: {len(entries)} results, expected {count}")
        return
    missing = [corner for corner in expected if corner not in seen]
    if missing:
        raise DatasheetError(f"row {row['name']}: no result at {missing}")
    if len(seen) != len(set(seen)):
        raise DatasheetError(f"row {row['name']}: more than one result at one corner")


def row_source(spec_dir, bench, entries):
    """Netlist that made a row: the model, the extracted core alone, or the whole circuit."""
    if bench == MODEL_BENCH:
        return "model"
    if all(netlist == "layout" for _, _, netlist in entries):
        return "extracted core"
    folder = os.path.join(spec_dir, bench)
    runs = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    marks = []
    for run in runs:
        cells = os.path.join(folder, run, "cells.spice")
        if not os.path.isfile(cells):
            continue
        with open(cells) as handle:
            marks.append(any(line.strip() == EXTRACTED_MARK for line in handle))
    if not marks:
        raise DatasheetError(f"{folder}: no run folder with cells.spice")
    if all(marks):
        return "extracted core, schematic blocks"
    if not any(marks):
        return "schematic"
    raise DatasheetError(f"{folder}: some runs used the extracted core and some did not")


def collect_rows(configuration, build, pending):
    """Rows of one configuration with their typical and worst figures, margins and sources."""
    run_dir = os.path.join(build, "signoff", configuration["name"])
    spec_dir = os.path.join(run_dir, "spec")
    values = read_values(os.path.join(spec_dir, "values.csv"), configuration)
    report = read_report(os.path.join(run_dir, "report.json"))
    rows = []
    for row in configuration["rows"]:
        name = row["name"]
        reason = pending_reason(pending, configuration["name"], name)
        entries = values.get(name, [])
        bench = row["figure"].split(".")[0]
        item = dict(row, configuration=configuration["name"], bench=bench, pending=reason,
                    entries=entries, limit=row.get("max", row.get("min")))
        if not entries:
            if reason is None:
                why = "; the model bench has not run" if bench == MODEL_BENCH else ""
                raise DatasheetError(f"{spec_dir}/values.csv: no result for row {name}, "
                                     f"which signoff/pending does not list{why}")
            rows.append(item)
            continue
        check_corners(row, entries, configuration["corners"])
        where, worst, margin = pick_worst(row, entries)
        recorded = report["figures"].get(f"spec.{name}")
        # A window row's worst in report.json may be its value at either end, so any entry will do.
        candidates = [value for _, value, _ in entries] if "min" in row and "max" in row else [worst]
        if recorded is not None and not any(math.isclose(recorded, value, rel_tol=1e-6, abs_tol=1e-12)
                                            for value in candidates):
            raise DatasheetError(f"row {name}: report.json holds {recorded}, values.csv's worst is {worst}")
        item["typical"], item["typical_note"] = typical(entries)
        item.update(where=where, worst=worst, margin=margin,
                    source=row_source(spec_dir, bench, entries))
        rows.append(item)
    return rows, report


# Sizing budget

def read_budget(directory):
    """Budget lines of the sizing summary; sizing.csv must exist, so the sizing's gates passed."""
    table = os.path.join(directory, "sizing.csv")
    summary = os.path.join(directory, "summary.txt")
    for path in (table, summary):
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file; run 'make size' first")
    budget = {}
    with open(summary) as handle:
        for line in handle:
            for label, key in SUMMARY_LINES.items():
                if re.match(re.escape(label) + r"\s+[-+\d]", line):
                    if key in budget:
                        raise DatasheetError(f"{summary}: two lines for '{label}'")
                    numbers = re.findall(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", line[len(label):])
                    budget[key] = [float(text) for text in numbers]
    missing = [label for label, key in SUMMARY_LINES.items() if key not in budget]
    if missing:
        raise DatasheetError(f"{summary}: no line for {missing}")
    devices = {}
    with open(table, newline="") as handle:
        for entry in csv.DictReader(line for line in handle if not line.startswith("#")):
            devices[entry["device"]] = entry
    if "Mswitch" not in devices:
        raise DatasheetError(f"{table}: no Mswitch row")
    budget["devices"] = devices
    return budget


# Model results

def read_columns(path, names):
    """Whitespace columns under a header line naming them; '#' lines are comments."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    header, rows = None, []
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if header is None:
                header = fields
                if header != names:
                    raise DatasheetError(f"{path}: columns {header}, expected {names}")
                continue
            if len(fields) != len(names):
                raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: not a number: {text}")
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def model_entries(path, data, key):
    """Entries of one section of model.json: {name: {"value", "unit", "source", ...}}."""
    section = data.get(key)
    if not isinstance(section, dict) or not section:
        raise DatasheetError(f"{path}: no {key}")
    entries = {}
    for name, entry in section.items():
        value = entry.get("value") if isinstance(entry, dict) else None
        unit = entry.get("unit") if isinstance(entry, dict) else None
        source = entry.get("source") if isinstance(entry, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not isinstance(unit, str) \
                or not source:
            raise DatasheetError(f"{path}: {key} {name} needs a finite value, a unit and a source")
        entries[name] = (float(value), unit, str(source))
    return entries


def read_model_json(path):
    data = read_json(path, "the model bench has not run")
    results = model_entries(path, data, "results")
    missing = [key for key in MODEL_FIGURES if key not in results]
    if missing:
        raise DatasheetError(f"{path}: no result {', '.join(missing)}")
    figures = {key: results[key][0] for key in MODEL_FIGURES}
    table = [(name, value, unit, source) for name, (value, unit, source) in model_entries(path, data, "parameters").items()]
    return figures, table


def collect_model(spec_dir, rows, corners):
    """model.json at every corner with a model row, checked against values.csv."""
    model_rows = [row for row in rows if row["bench"] == MODEL_BENCH]
    if not model_rows:
        raise DatasheetError("the configuration has no model rows")
    by_corner = {}
    for row in model_rows:
        if not row["entries"]:
            raise DatasheetError(f"{spec_dir}/values.csv: no result for the model row {row['name']}; "
                                 f"the model bench has not run")
        key = row["figure"].split(".", 1)[1]
        for where, value, _ in row["entries"]:
            folder = run_folder(where)
            if folder not in by_corner:
                by_corner[folder] = read_model_json(os.path.join(spec_dir, MODEL_BENCH, folder, "model.json")) + (where,)
            figure = by_corner[folder][0][key]
            if not math.isclose(abs(figure), value, rel_tol=1e-3, abs_tol=1e-3):
                raise DatasheetError(f"row {row['name']} at {where}: values.csv has {value}, "
                                     f"model.json has {figure}")
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise DatasheetError(f"no model run at {missing}")

    # Read every record of every corner, so a corner the plots skip can't hide a broken one
    for folder in by_corner:
        for name, columns in (("spectrum4k.txt", MODEL_SPECTRUM), ("spectrum64.txt", MODEL_SPECTRUM64),
                              ("sndr_amplitude.txt", MODEL_AMPLITUDE)):
            read_columns(os.path.join(spec_dir, MODEL_BENCH, folder, name), columns)
    return by_corner


# Measured figures

def settling_record(path):
    """Error against the stretched hold's end, from each stretched hold's start."""
    table = measure.read_table(path, measure.RECORD)
    worst, errors = measure.settling_error(table)
    holds = measure.hold_phases(table)
    lengths = np.array([end - start for start, end in holds])
    normal = float(np.median(lengths))
    output = table["outp"] - table["outn"]
    traces = []
    for start, end in holds:
        if end - start <= 2.0 * normal:
            continue
        final = measure.sample_at(table["time"], output, [end + measure.READ_DELAY])[0]
        inside = (table["time"] >= start) & (table["time"] <= start + normal + measure.READ_DELAY)
        time = table["time"][inside] - start
        traces.append((time, np.abs(output[inside] - final), final))
    return worst, traces, normal + measure.READ_DELAY


def settling_time(traces, error):
    """Latest time after the hold starts that any stretched hold is still outside error."""
    latest = 0.0
    for time, deviation, _ in traces:
        outside = np.nonzero(deviation > error)[0]
        if outside.size:
            latest = max(latest, float(time[outside[-1]]))
    return latest


def held_spectrum(path):
    """Power in dBc of each bin of the transistors' held record."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        samples = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise DatasheetError(f"{path}: expected one finite column")
    power = measure.spectrum(samples)
    tone = int(np.argmax(power))
    floor = np.maximum(power, power[tone] * 1e-20)
    return samples.size, tone, 10 * np.log10(floor / power[tone])


def noise_terms(path):
    values = frozen.read_values(path, frozen.NOISE_KEYS)
    total, held, sampled = frozen.input_noise(values)
    return dict(total=total, held=held, sampled=sampled, beta=values["beta"])


# Plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "figure.dpi": FIGURE_DPI})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": GENERATOR})


def plot_spectrum(plt, path, held, model64, model4k, clock):
    count, tone, transistor = held
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6))
    bins = np.arange(transistor.size) / count * clock / 1e6
    upper.vlines(bins[1:], -160, transistor[1:], color="C0", linewidth=1.2, label=f"transistors, {count} samples")
    upper.plot(model64["frequency_hz"] / 1e6, model64["model_dbc"], "o", color="C1", markersize=3.5,
               label="model, noise off")
    upper.set_ylim(-160, 5)
    upper.set_ylabel("dBc")
    upper.legend(loc="upper right")
    lower.plot(model4k["frequency_hz"] / 1e6, model4k["power_dbc"], color="C1", linewidth=0.6,
               label="model with noise, 4096 samples")
    lower.set_ylabel("dBc")
    lower.set_xlabel("frequency (MHz)")
    lower.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)


def plot_settling(plt, path, traces, read, limit):
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for time, deviation, final in traces:
        axis.semilogy(time * 1e9, np.maximum(deviation, 1e-9) * 1e3, linewidth=0.9,
                      label=f"step to {final * 1e3:+.0f} mV")
    axis.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"{number(limit)} mV limit")
    axis.axvline(read * 1e9, color="C3", linestyle=":", linewidth=0.8, label="read instant")
    axis.set_xlabel("time after the CLK fall (ns)")
    axis.set_ylabel("|error| against the stretched hold (mV)")
    axis.set_ylim(1e-4, 1e3)
    axis.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)


def plot_loops(plt, path, loops):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    for label, frequency, gain, margin in loops:
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1.0,
                       label=f"{label}, PM {margin:.1f} deg")
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1.0)
    upper.axhline(0, color="k", linewidth=0.6)
    upper.set_ylabel("|T| (dB)")
    upper.legend(loc="lower left")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    save(figure, path)
    plt.close(figure)


def plot_noise(plt, path, corners, terms, budget, limit):
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    labels = [where_text(where) for where in corners] + ["sizing budget"]
    held = [terms[run_folder(where)]["held"] * 1e6 for where in corners]
    sampled = [terms[run_folder(where)]["sampled"] * 1e6 for where in corners]
    total = [terms[run_folder(where)]["total"] * 1e6 for where in corners]
    ota = math.sqrt(sum(budget[key][0] ** 2 for key in ("vn_ota", "vn_second", "vn_null", "vn_other")))
    held.append(ota)
    sampled.append(budget["vn_sampled"][0])
    total.append(budget["vn_total"][0])
    place = np.arange(len(labels))
    axis.bar(place - 0.27, held, 0.27, label="held (.noise of the frozen hold)")
    axis.bar(place, sampled, 0.27, label="sampled 2kT/(beta Cs)")
    axis.bar(place + 0.27, total, 0.27, label="total, in quadrature")
    axis.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"{number(limit)} uV limit")
    axis.set_xticks(place, labels, fontsize=7)
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_ylim(0, 1.45 * limit)
    axis.legend(loc="upper left", ncol=2, fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_amplitude(plt, path, sweep, limit):
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    axis.plot(sweep["amplitude_dbfs"], sweep["sndr_db"], "o-", markersize=3, linewidth=1.0, label="model with noise")
    axis.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"{number(limit)} dB stretch limit")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.legend(loc="lower right")
    save(figure, path)
    plt.close(figure)


# Page

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def limit_text(row):
    if "max" in row and "min" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    return f"at most {number(row['max'])}" if "max" in row else f"at least {number(row['min'])}"


def result_lines(rows):
    lines = []
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            name += " (stretch)"
        if row["pending"] is not None:
            name += " (pending)"
        unit = row["unit"]
        if not row["entries"]:
            lines.append([name, row["about"] if "about" in row else row["figure"], f"{limit_text(row)} {unit}",
                          "", "", "", "", f"pending: {row['pending']}"])
            continue
        typical_value = row["typical"]
        if typical_value is None:
            typical_cell = "no tt run"
        else:
            typical_cell = f"{number(typical_value)} {unit}"
            if row["typical_note"]:
                typical_cell += f" ({row['typical_note']})"
        source = row["source"]
        if row["pending"] is not None:
            source += f"; pending: {row['pending']}"
        lines.append([name, row.get("about", row["figure"]), f"{limit_text(row)} {unit}", typical_cell,
                      f"{number(row['worst'])} {unit}", where_text(row["where"]),
                      f"{signed(row['margin'])} {unit}", source])
    return lines


def ratio(measured, budgeted):
    if budgeted == 0:
        raise DatasheetError("a budget line is zero")
    return np.format_float_positional(measured / budgeted, precision=3, unique=False, fractional=False,
                                      trim="k")


def budget_lines(budget, rows, measured):
    by_name = {row["name"]: row for row in rows}
    lines = []

    # switch resistance
    ron = by_name["core_input_ron"]
    switch = budget["devices"]["Mswitch"]
    lines.append(["core_input_ron", "switch resistance at alpha = 0.1, eq. (7), r_us = alpha tau_u / (2 Cs)",
                  f"{number(budget['r_us'][0])} ohm",
                  f"{number(ron['worst'])} ohm at {where_text(ron['where'])}",
                  ratio(ron["worst"], budget["r_us"][0])])
    lines.append(["core_input_ron", f"Mswitch sized for {number(budget['r_in'][1])} ohm at the slow corner "
                  f"(W {switch['W']} um, L {switch['L']} um)", f"{number(budget['r_in'][1])} ohm",
                  f"{number(ron['worst'])} ohm at {where_text(ron['where'])}",
                  ratio(ron["worst"], budget["r_in"][1])])

    bottom = by_name.get("core_bottom_ron")
    if bottom is not None and bottom["entries"]:
        device = budget["devices"]["Mbottom"]
        lines.append(["core_bottom_ron", f"Mbottom sized for {number(budget['r_bottom'][1])} ohm at the slow corner, "
                      f"plan's budget 30 ohm (W {device['W']} um, L {device['L']} um)",
                      f"{number(budget['r_bottom'][1])} ohm",
                      f"{number(bottom['worst'])} ohm at {where_text(bottom['where'])}",
                      ratio(bottom["worst"], budget["r_bottom"][1])])

    # gain
    a0_min_db = 20 * math.log10(budget["a0_min"][0])
    for name in ("ota_gain", "ota_gain_fast_hot_low_supply", "ota_gain_input_range",
                 "ota_gain_input_range_fast_hot_low_supply"):
        row = by_name.get(name)
        if row is None or not row["entries"]:
            continue
        lines.append([name, "A0,min = 2^(N+1)/beta, eq. (13)", f"{number(a0_min_db)} dB",
                      f"{number(row['worst'])} dB at {where_text(row['where'])}",
                      ratio(10 ** (row["worst"] / 20), budget["a0_min"][0])])

    # noise
    noise = by_name["noise"]
    corner = run_folder(noise["where"])
    worst_terms = measured["noise"][corner]
    lines.append(["noise", "five thermal terms in quadrature at 85 C", f"{number(budget['vn_total'][0])} uV",
                  f"{number(noise['worst'])} uV at {where_text(noise['where'])}",
                  ratio(noise["worst"], budget["vn_total"][0])])
    lines.append(["noise", "sampled charge 2kT/(beta Cs)", f"{number(budget['vn_sampled'][0])} uV",
                  f"{number(worst_terms['sampled'] * 1e6)} uV (beta {number(worst_terms['beta'], 3)})",
                  ratio(worst_terms["sampled"] * 1e6, budget["vn_sampled"][0])])
    ota = math.sqrt(sum(budget[key][0] ** 2 for key in ("vn_ota", "vn_second", "vn_null", "vn_other")))
    lines.append(["noise", "OTA, nulling resistor, switches and references in quadrature", f"{number(ota)} uV",
                  f"{number(worst_terms['held'] * 1e6)} uV held (.noise)",
                  ratio(worst_terms["held"] * 1e6, ota)])
    lines.append(["noise", "noise bound S_op,max = chi tau_u/3 (LSB/G)^2, eq. (18)",
                  f"{number(budget['s_op_max'][0])} nV/rtHz",
                  f"{number(budget['s_op'][0])} nV/rtHz, eq. (19) of the sized pair, not simulated",
                  ratio(budget["s_op"][0], budget["s_op_max"][0])])

    # transconductance and loop
    loop = measured["hold_loop"]
    lines.append(["pm_hold", "gm,min, eq. (20)", f"{number(budget['gm_min'][0])} uS",
                  f"{number(loop['gm1'] * 1e6)} uS, 2 pi f_u Cc / beta at {where_text(loop['where'])}",
                  ratio(loop["gm1"] * 1e6, budget["gm_min"][0])])
    lines.append(["pm_hold", "beta x GBW, typical", f"{number(budget['beta_gbw'][0])} MHz",
                  f"{number(loop['unity'] / 1e6)} MHz unity-gain frequency at {where_text(loop['where'])}",
                  ratio(loop["unity"] / 1e6, budget["beta_gbw"][0])])
    pm = by_name["pm_hold"]
    lines.append(["pm_hold", "two-pole phase margin estimate", f"{number(budget['pm'][0])} deg",
                  f"{number(pm['worst'])} deg at {where_text(pm['where'])}",
                  ratio(pm["worst"], budget["pm"][0])])

    # settling
    settle = measured["settle"]
    lines.append(["settle", "slewing and two-pole settling to 0.49 mV at the slow corner",
                  f"{number(budget['t_slow'][0])} ns",
                  f"{number(settle['time'] * 1e9)} ns to 0.49 mV at {where_text(settle['where'])}",
                  ratio(settle["time"] * 1e9, budget["t_slow"][0])])

    # power
    power = by_name["power"]
    lines.append(["power", "OTA supply power at 1.8 V", f"{number(budget['power'][0])} mW",
                  f"{number(power['worst'])} mW, whole circuit at {where_text(power['where'])}",
                  ratio(power["worst"], budget["power"][0])])
    return lines


def layout_checks(report):
    """DRC and LVS of the drawn core as its run judged them."""
    checks = report.get("checks", {})
    status = {name: checks.get(name, {}).get("status") for name in ("drc", "lvs")}
    if any(value is None for value in status.values()):
        raise DatasheetError(f"the drawn core's report.json has no DRC or LVS check: {status}")
    if all(value == "pass" for value in status.values()):
        return "It passes DRC and LVS in that run."
    return f"In that run DRC reads {status['drc']} and LVS reads {status['lvs']}."


def run_caption(configuration, bench, where, commit, source):
    hash_, state = commit
    return (f"Run: `signoff/{configuration}.toml`, bench {bench} at {where}, commit {hash_} "
            f"({state} tree), {source}. Drawn by `{GENERATOR}`.")


def page(context):
    rows, core_rows, budget, measured, commit = (context[key] for key in
                                                 ("rows", "core_rows", "budget", "measured", "commit"))
    corners = context["corners"]
    report, core_report = context["report"], context["core_report"]
    area = core_report["figures"]["hh_core.area_um2"]
    hash_, state = commit
    by_name = {row["name"]: row for row in rows}
    out = [
        "<!-- Generated by doc/datasheet.py from a sign-off run (make datasheet). Do not edit. -->",
        "",
        "# hastyhold datasheet",
        "",
        "hastyhold is a fully differential flip-around track-and-hold for the front of a 10-bit 20 MS/s "
        "pipeline ADC on SKY130 (1.8 V devices). It samples the input with bootstrapped NMOS switches and "
        f"bottom-plate sampling on {number(budget['cs'][0], 3)} pF a side, and holds the sample across a two-stage Miller OTA with "
        "switched-capacitor common-mode feedback. CLK high is track and CLK low is hold, and the held "
        "output is valid from the end of settling until 0.5 ns after the next CLK rise.",
        "",
        f"Every figure on this page comes from one sign-off run of commit {hash_} ({state} tree): "
        f"`signoff run signoff/hh_core.toml` (verdict {core_report['verdict']}) and "
        f"`signoff run signoff/hastyhold.toml` (verdict {report['verdict']}).",
        "",
        "## Pins",
        "",
        "You supply CLK and IREF from outside the block, and load each output with the next stage's "
        "sampling capacitor.",
        "",
    ]
    out += table(["Pin", "Direction", "Level"], PINS)
    out += ["", "## Operating conditions", ""]
    out += table(["Condition", "Min", "Typical", "Max", "Unit"], CONDITIONS)
    out += ["", "The results are signed off at these corners. Resistors and capacitors follow the "
            "process corner where the table says so.", ""]
    corner_lines = []
    for name, corner in corners.items():
        passives = corner.get("res", "nominal")
        corner_lines.append([name, corner["process"], f"{number(corner['vdd'])} V", f"{number(corner['temp'])} C",
                             passives])
    out += table(["Corner", "Process", "VDD", "Temperature", "Resistors and capacitors"], corner_lines)
    out += ["", f"The drawn core (`hh_core`, the four bootstrapped switches and the sampling network) "
            f"occupies {area:,.0f} um2, read from the layout by `signoff run signoff/hh_core.toml`. "
            f"{layout_checks(core_report)} The other blocks are not drawn.", ""]

    # results
    out += ["## Results", "",
            "Whole-circuit rows (`signoff/hastyhold.toml`) ran on the C-only extraction of `hh_core` with "
            "the clock generator, bias, OTA and CMFB as schematics with junction areas and estimated wire "
            "loads. The core's own row (`signoff/hh_core.toml`) ran on the extracted core alone. The worst "
            "corner is the one with the largest value against a maximum and the smallest against a minimum, "
            "and a positive margin means the limit is met. Stretch rows are printed and gate nothing.",
            ""]
    lines = result_lines(rows) + result_lines(core_rows)
    out += table(["Row", "Figure", "Limit", "Typical", "Worst", "Worst corner", "Margin", "Source"], lines)
    noise = by_name["noise"]
    out += ["", f"The noise row is an estimate at {where_text(noise['where']).split(', ', 1)[1]}, because "
            "ngspice has no periodic noise analysis. It adds the .noise output of the circuit frozen in hold "
            "to the sampled 2kT/(beta Cs), with beta from an AC run of the same frozen hold.", ""]

    # budget
    out += ["## Budget", "",
            "Each line below traces a signed-off figure to the sizing tool (`make size`, `dsr/size.py`), with "
            "equation numbers from 'Transistor-Level Synthesis of Pipeline Analog-to-Digital Converters Using "
            "a Design-Space Reduction Algorithm', Section III-A. The budget values are those of "
            "`build/dsr/summary.txt` and `build/dsr/sizing.csv`. The ratio is the measured figure over the "
            "budgeted one (gain as a linear ratio). Rows without a line here have no budget in the sizing and "
            "are held to their limit only.", ""]
    out += table(["Row", "Budget line", "Budget", "Measured", "Ratio"], budget_lines(budget, rows + core_rows, measured))
    loop = measured["hold_loop"]
    out += ["", f"gm1 is inferred from the hold loop's unity-gain frequency with the sized Cc and the beta "
            f"of the noise run, so it reads low by the second pole's share. The settling time is the last "
            f"instant at which a full-scale step in the settle run at {where_text(measured['settle']['where'])} "
            f"is outside 0.49 mV of its stretched hold. The S_op line compares two sizing figures, because the "
            f"sign-off measures integrated noise only.", ""]

    # figures
    figures = context["figures"]
    out += ["## Figures", ""]
    for entry in figures:
        out += [f"### {entry['title']}", "", f"![{entry['title']}](datasheet/{entry['file']})", "",
                entry["text"] + " " + run_caption(entry["configuration"], entry["bench"], entry["where"], commit,
                                                  entry["source"]), ""]
    out += ["### Layout", "", "![hh_core layout](hh_core_layout.png)", "",
            f"The drawn core, {area:,.0f} um2, drawn from its GDS by `make layout-png` "
            f"(`layout/hh_core_png.py`).", ""]

    # model
    model = context["model"]
    out += ["## Model", "",
            "The model computes the held error of every sample from finite gain, slewing and two-pole "
            "settling, switch nonlinearity and charge injection, kT/C and OTA noise, with parameters from "
            "block runs at the same corner. With its noise off it is compared with the transistors' "
            "64-sample SNDR at each corner.", ""]
    model_lines = []
    for folder in sorted(model, key=lambda name: list(corners).index(name) if name in corners else len(corners)):
        figures_ = model[folder][0]
        model_lines.append([where_text(model[folder][2]),
                            f"{number(figures_['sndr_transistor_db'])} dB",
                            f"{number(figures_['sndr_model_db'])} dB", f"{signed(figures_['sndr_err_db'])} dB",
                            f"{number(figures_['sndr4k_db'])} dB"])
    out += table(["Corner", "Transistors, 64 samples", "Model, noise off", "Difference",
                  "Model with noise, 4096 samples"], model_lines)
    parameter_corner = "tt" if "tt" in model else sorted(model)[0]
    out += ["", f"The model's parameters at {where_text(parameter_corner)}:", ""]
    out += table(["Parameter", "Value", "Unit", "Source deck"],
                 [[name, number(value), unit, f"`{source}`"] for name, value, unit, source in
                  model[parameter_corner][1]])

    # open items
    if context["open_items"]:
        out += ["", "## Open items", "", "These items of `signoff/pending` stand open in this run:", ""]
        out += table(["Item", "Reason"], context["open_items"])
    out += ["", "## Run", "",
            f"The sign-off ran at commit {hash_} with a {state} work tree, as `make signoff` recorded in "
            f"`build/signoff/commit.txt`. `make datasheet` read `build/signoff/hastyhold/` and "
            f"`build/signoff/hh_core/` (`spec/values.csv`, `report.json` and the run folders named under each "
            f"figure), the sizing in `build/dsr/`, and `signoff/pending`. Nothing was simulated for this page. "
            f"To rebuild it, you run `make signoff` and then `make datasheet` in a clean work tree.",
            ""]
    return "\n".join(out)


# Build

def build_figures(plt, build, rows, scratch, budget):
    spec_dir = os.path.join(build, "signoff", "hastyhold", "spec")
    by_name = {row["name"]: row for row in rows}
    figures, measured = [], {}

    # spectrum at the worst sfdr corner
    sfdr = by_name["sfdr"]
    folder = run_folder(sfdr["where"])
    held = held_spectrum(os.path.join(spec_dir, "sfdr", folder, "held.txt"))
    model_dir = os.path.join(spec_dir, MODEL_BENCH, folder)
    model64 = read_columns(os.path.join(model_dir, "spectrum64.txt"), MODEL_SPECTRUM64)
    model4k = read_columns(os.path.join(model_dir, "spectrum4k.txt"), MODEL_SPECTRUM)
    plot_spectrum(plt, os.path.join(scratch, "spectrum.png"), held, model64, model4k, 20e6)
    figures.append(dict(title="Held-output spectrum", file="spectrum.png", configuration="hastyhold",
                        bench="sfdr and model", where=where_text(sfdr["where"]), source=f"{sfdr['source']} and model",
                        text=f"The upper panel is the transistors' {held[0]}-sample held record of the sfdr "
                             f"bench (0.9 Vpp at 9.0625 MHz, SFDR {number(sfdr['worst'])} dBc) at its worst "
                             f"corner, with the model's 64-sample spectrum (noise off) as dots. The lower panel "
                             f"is the model's 4096-sample spectrum with noise at the same corner."))

    # hold settling at the worst settle corner
    settle = by_name["settle"]
    folder = run_folder(settle["where"])
    _, traces, read = settling_record(os.path.join(spec_dir, "settle", folder, "settle.txt"))
    plot_settling(plt, os.path.join(scratch, "settle.png"), traces, read, settle["max"])
    times = {}
    for where, _, _ in settle["entries"]:
        _, corner_traces, _ = settling_record(os.path.join(spec_dir, "settle", run_folder(where), "settle.txt"))
        times[where] = settling_time(corner_traces, settle["max"] * 1e-3)
    slowest = max(times, key=times.get)
    measured["settle"] = dict(time=times[slowest], where=slowest)
    figures.append(dict(title="Hold settling", file="settle.png", configuration="hastyhold", bench="settle",
                        where=where_text(settle["where"]), source=settle["source"],
                        text="Error of the held differential output after each full-scale step, against "
                             "the end of a hold four times as long, at the worst settle corner. The row reads "
                             "the error at the read instant."))

    # loop gains at the worst pm_hold and pm_cm corners
    loops = []
    hold = by_name["pm_hold"]
    folder = run_folder(hold["where"])
    frequency, gain = frozen.read_loop(os.path.join(spec_dir, "loop", folder, "loop_dm"))
    margin, unity = frozen.phase_margin(frequency, gain)
    if not math.isclose(margin, hold["worst"], abs_tol=0.05):
        raise DatasheetError(f"loop_dm at {folder}: phase margin {margin:.2f} deg, values.csv has {hold['worst']}")
    loops.append((f"hold loop at {where_text(hold['where'])}", frequency, gain, margin))
    same = [run_folder(where) for where, _, _ in by_name["noise"]["entries"]
            if corner_of(where) == corner_of(hold["where"])]
    if len(same) != 1:
        raise DatasheetError(f"no single noise run at {corner_of(hold['where'])} for the hold loop's beta")
    beta = noise_terms(os.path.join(spec_dir, "noise", same[0], "noise.txt"))["beta"]
    cc = budget["cc"]
    measured["hold_loop"] = dict(unity=unity, where=hold["where"], gm1=2 * math.pi * unity * cc / beta)
    cm = by_name["pm_cm"]
    folder = run_folder(cm["where"])
    for name in frozen.COMMON_MODE_LOOPS:
        frequency, gain = frozen.read_loop(os.path.join(spec_dir, "loop", folder, f"loop_{name}"))
        margin, _ = frozen.phase_margin(frequency, gain)
        loops.append((f"{name.replace('cm_', 'common mode, ')} at {where_text(cm['where'])}", frequency, gain,
                      margin))
    plot_loops(plt, os.path.join(scratch, "loop.png"), loops)
    figures.append(dict(title="Loop gain", file="loop.png", configuration="hastyhold", bench="loop",
                        where=f"{where_text(hold['where'])} and {where_text(cm['where'])}", source=hold["source"],
                        text="Loop gain T of the hold loop at the worst pm_hold corner and of the first-stage "
                             "and output common-mode loops at the worst pm_cm corner, each from a Tian-method "
                             "pair of AC runs of the circuit frozen in hold with its real load."))

    # noise at 85 C
    noise = by_name["noise"]
    terms = {}
    for where, value, _ in noise["entries"]:
        folder = run_folder(where)
        terms[folder] = noise_terms(os.path.join(spec_dir, "noise", folder, "noise.txt"))
        if not math.isclose(terms[folder]["total"] * 1e6, value, rel_tol=1e-3):
            raise DatasheetError(f"noise.txt at {folder} gives {terms[folder]['total'] * 1e6:.2f} uV, "
                                 f"values.csv has {value}")
    measured["noise"] = terms
    plot_noise(plt, os.path.join(scratch, "noise.png"), [where for where, _, _ in noise["entries"]], terms,
               budget, noise["max"])
    figures.append(dict(title="Noise", file="noise.png", configuration="hastyhold", bench="noise",
                        where="every corner at 85 C", source=noise["source"],
                        text="Each corner is split into its held part (.noise of the frozen hold, every "
                             "device together) and the sampled kT/C. The bench also prints the held noise of "
                             "each device group (held_GROUP_uv), which doc/note_noise_target.rst tables. The "
                             "last group is the sizing's budget, whose held bar is its four OTA and switch "
                             "terms in quadrature."))

    # model SNDR against amplitude at the worst sndr_model corner
    sndr = by_name["sndr_model"]
    folder = run_folder(sndr["where"])
    sweep = read_columns(os.path.join(spec_dir, MODEL_BENCH, folder, "sndr_amplitude.txt"), MODEL_AMPLITUDE)
    plot_amplitude(plt, os.path.join(scratch, "sndr_amplitude.png"), sweep, sndr["min"])
    figures.append(dict(title="Model SNDR against input amplitude", file="sndr_amplitude.png",
                        configuration="hastyhold", bench="model", where=where_text(sndr["where"]), source="model",
                        text="SNDR of the model with noise on 4096-sample records against the input "
                             "amplitude, at the worst sndr_model corner."))
    return figures, measured


def generate(args):
    configuration = read_configuration(args.configuration)
    core_configuration = read_configuration(args.core_configuration)
    pending, open_items = read_pending(args.pending)
    commit_file = os.path.join(args.build, "signoff", "commit.txt")
    commit = read_commit(commit_file)
    say(f"sign-off run of commit {commit[0]} ({commit[1]} tree)")

    rows, report = collect_rows(configuration, args.build, pending)
    core_rows, core_report = collect_rows(core_configuration, args.build, pending)

    # The commit is recorded before the runs start, so a report older than it is from another run
    for name in (configuration["name"], core_configuration["name"]):
        report_file = os.path.join(args.build, "signoff", name, "report.json")
        if os.path.getmtime(report_file) < os.path.getmtime(commit_file):
            raise DatasheetError(f"{report_file} is older than {commit_file}, so the recorded commit "
                                 f"did not make it; run 'make signoff' again")
    if "hh_core.area_um2" not in core_report["figures"]:
        raise DatasheetError("build/signoff/hh_core/report.json: no hh_core.area_um2")
    say(f"{len(rows) + len(core_rows)} rows read")

    budget = read_budget(args.sizing)
    budget["cc"] = read_toml(args.seeds)["ota"]["cc"]
    spec_dir = os.path.join(args.build, "signoff", "hastyhold", "spec")
    model = collect_model(spec_dir, rows, configuration["corners"])
    say(f"model results at {', '.join(sorted(model))}")
    if not os.path.isfile(args.layout):
        raise DatasheetError(f"{args.layout}: no such file; run 'make layout-png'")

    # Draw into a scratch folder first, so a failure leaves the committed page and plots alone
    plt = plotting()
    scratch = tempfile.mkdtemp(prefix="datasheet.")
    try:
        figures, measured = build_figures(plt, args.build, rows, scratch, budget)
        text = page(dict(rows=rows, core_rows=core_rows, budget=budget, measured=measured, commit=commit,
                         corners=configuration["corners"], report=report, core_report=core_report,
                         figures=figures, model=model,
                         open_items=[(f"`{key}`", reason) for key, reason in open_items]))
        plots = os.path.join(os.path.dirname(os.path.abspath(args.out)), "datasheet")
        os.makedirs(plots, exist_ok=True)
        for entry in figures:
            shutil.copyfile(os.path.join(scratch, entry["file"]), os.path.join(plots, entry["file"]))
            say(f"wrote {os.path.join(plots, entry['file'])}, "
                f"{os.path.getsize(os.path.join(plots, entry['file'])) / 1024:.0f} kB")
        with open(args.out, "w") as handle:
            handle.write(text)
        say(f"wrote {args.out}")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the hastyhold datasheet from a sign-off run.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--configuration", default="signoff/hastyhold.toml")
    parser.add_argument("--core-configuration", default="signoff/hh_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--sizing", default="build/dsr")
    parser.add_argument("--seeds", default="dsr/seeds.toml")
    parser.add_argument("--layout", default="doc/hh_core_layout.png")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        generate(args)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
