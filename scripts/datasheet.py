#!/usr/bin/env python3
"""Datasheet: doc/datasheet.md from the runs of make post, make schematic and make model-corners,
and the sweeps of make sweeps."""
import argparse
import csv
import math
import pathlib
import re
import struct
import subprocess
import sys
from dataclasses import dataclass, field

from ramps import check_corner, fastest_safe_ramp, slowest_setting_ramp
from simruns import (CONFIG, ROOT, Limit, RunError, check_values, finite, fmt, limit_for, load_config,
                     load_limits, meets, read_figures, read_runs, read_values, revision, revision_text,
                     view_words)
from sweeps import BY_NAME as SWEEPS_BY_NAME, largest_quiet_step

BENCHES = ["hbm", "vftlp", "tlp", "dist_pos", "dist_neg", "detector", "function", "hbm_powered", "hbm_floating",
           "hbm_powering", "vftlp_powered", "zap_then_ramp", "zap_in_ramp", "supply_step"]
OWN_BENCHES = ["powerup", "standby"]
DRAWN = ["fc_bigfet_array", "fc_trigger", "fc_gate_driver"]
ESTIMATED = ["fc_rc_detector", "fc_release"]

# model bench: spec figure -> name that the bench prints for the model
MODEL_FIGURES = {"hbm.vpeak": "hbm_vpeak_model", "hbm_powered.vpeak": "zap_vpeak_model"}
MODEL_PRINTED = ["hbm_vpeak_model", "hbm_vpeak_extracted", "hbm_error_pct", "zap_vpeak_model",
                 "zap_vpeak_extracted"]
MODEL_BENCHES = ["model", "model_testbench"]
MODEL_FOLDER = "build/sim/model"
MODEL_TARGET = "model-corners"

# area estimate of the undrawn blocks
MIM_ENCLOSURE_UM = 0.6
RESISTOR_SPACING_UM = 0.48
PASSIVE_ALLOWANCE = 0.3
PLACEMENT_ALLOWANCE = 0.2

BREAKDOWN_V = 2.0
LATCHUP_FACTOR = 1.5

RAMP_COLUMNS = ["corner", "ramp_us", "ipeak_ma", "isettle_ua", "imean_ua", "release_us", "status"]
ZAP_COLUMNS = ["bench", "corner", "kv", "vpeak_v", "vdd_5us_v", "status"]
RISE_COLUMNS = ["corner", "rise_ns_set", "rise_ns", "ishort_peak_a", "vpeak_v", "status"]
STEP_COLUMNS = SWEEPS_BY_NAME["supply_step"].header()
SHORT_RISE_NS = 2
PLOTS = [("doc/plots/hbm_waveform.png", "HBM waveform"),
         ("doc/plots/tlp_iv.png", "TLP current against voltage"),
         ("doc/plots/ramp_map.png", "Power-up ramp map"),
         ("doc/layout.png", "Drawn blocks")]


@dataclass
class RunSet:
    folder: str
    benches: list
    options: str


@dataclass
class Source:
    view: str
    target: str
    short: str
    runs: list


@dataclass
class ViewFigures:
    source: Source
    entries: dict = field(default_factory=dict)
    netlists: str = ""
    printed: dict = field(default_factory=dict)
    changed: set = field(default_factory=set)
    params: dict = field(default_factory=dict)


def sources(corners):
    names = ",".join(corner["name"] for corner in corners)
    return [Source("schematic", "schematic", "Schematic",
                   [RunSet("build/sim/sch", BENCHES, f"--corner {names} --schematic"),
                    RunSet("build/sim/sch-own", OWN_BENCHES, "--schematic")]),
            Source("extracted", "post", "Extracted core",
                   [RunSet("build/sim/post", BENCHES, f"--corner {names}"),
                    RunSet("build/sim/post-own", OWN_BENCHES, "")])]


def command_text(run_set):
    options = f" {run_set.options}" if run_set.options else ""
    return f"signoff sim {CONFIG} {' '.join(run_set.benches)}{options} --out {run_set.folder}"


# views of the cells that a run simulated

def cell_views(path):
    """{cell: 'schematic' or 'extracted'} from the comment that signoff puts above each subcircuit."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError:
        raise RunError(f"{path} is missing") from None
    views = {}
    for number, line in enumerate(lines):
        match = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if not match:
            continue
        cell = match.group(1)
        label = lines[number - 1].strip() if number else ""
        if label == f"* {cell}":
            views[cell] = "schematic"
        elif re.fullmatch(rf"\* {re.escape(cell)}, extracted by \w+", label):
            views[cell] = "extracted"
        else:
            raise RunError(f"{path}: cannot tell the view of {cell} from '{label}'")
    if not views:
        raise RunError(f"{path} holds no subcircuit")
    return views


def netlists_of(runs_by_bench, folder, cells):
    """signoff's words for the views of every run in a folder, which must all agree.

    A bench can hold only some of the cells (detector holds two), so the views are gathered over all runs."""
    seen = {}
    for bench, runs in runs_by_bench.items():
        for run in runs:
            for cell, view in cell_views(pathlib.Path(folder) / "spec" / bench / run.folder / "cells.spice").items():
                if seen.setdefault(cell, view) != view:
                    raise RunError(f"the runs in {folder} simulated {cell} both as schematic and extracted")
    missing = [cell for cell in cells if cell not in seen]
    if missing:
        raise RunError(f"no run in {folder} simulated {', '.join(missing)}")
    schematic = [cell for cell in cells if seen[cell] == "schematic"]
    if not schematic:
        raise RunError(f"the runs in {folder} simulated every cell extracted, which no target here does")
    return "Schematic of " + ", ".join(schematic)


# runs of one view

def corner_of(where, corners):
    name = where.split()[0] if where.split() else ""
    if name not in corners:
        raise RunError(f"values.csv names an unknown corner in '{where}'")
    return name


def deck_lines(text, title):
    """Lines of a deck as signoff writes them into run.sp, without comments, includes and the title."""
    lines = []
    for number, line in enumerate(text.splitlines()):
        words = " ".join(line.split())
        lower = words.lower()
        if (title and number == 0) or not words or words.startswith("*") or lower == ".end":
            continue
        if lower.startswith((".include", ".lib")):
            continue
        lines.append(".ends" if lower.startswith(".ends") else words)
    return lines


def holds(lines, block):
    return bool(block) and any(lines[start:start + len(block)] == block
                               for start in range(len(lines) - len(block) + 1))


def git_committed(path):
    result = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout if result.returncode == 0 else None


def check_fresh(folder, design, target):
    """A design file changed after the run makes its figures stale."""
    run_time = (pathlib.Path(folder) / "spec" / "values.csv").stat().st_mtime
    for path in design:
        if not path.exists():
            raise RunError(f"{path} is missing")
        files = [path] if path.is_file() else sorted(p for p in path.rglob("*") if p.is_file())
        for file in files:
            if file.stat().st_mtime > run_time:
                raise RunError(f"{folder} is older than {file}; rerun make {target}")


def run_sources(root, folder, runs, target, committed):
    """Design files that the runs used in a version other than the committed one.

    Decks and the top level are compared with each run's run.sp, so an edit made while a run
    was going does not count against it. Schematics and layout scripts are not in run.sp, so
    none of them may be newer than the run."""
    root = pathlib.Path(root)
    top = "spice/fatfet_clamp.spice"
    changed = set()

    def versions(path):
        try:
            tree = (root / path).read_text()
        except OSError:
            raise RunError(f"{path} is missing") from None
        head = committed(path)
        title = path.startswith("benches/")
        return (deck_lines(head, title) if head is not None else None), deck_lines(tree, title)

    for bench, bench_runs in runs.items():
        deck = f"benches/{bench}.sp"
        paths = {deck: versions(deck)}
        if re.search(r"^\.include\s+spice/fatfet_clamp\.spice\s*$", (root / deck).read_text(), re.M | re.I):
            paths[top] = versions(top)
        for run in bench_runs:
            lines = deck_lines((pathlib.Path(folder) / "spec" / bench / run.folder / "run.sp").read_text(), False)
            for path, (head, tree) in paths.items():
                if head is not None and holds(lines, head):
                    continue
                if not holds(lines, tree):
                    raise RunError(f"run {run.folder} of {bench} in {folder} used a {path} that is neither "
                                   f"committed nor in the working tree; rerun make {target}")
                changed.add(path)

    check_fresh(folder, [root / "cells", root / "layout"], target)
    for name in ("cells", "layout"):
        for file in sorted(p for p in (root / name).rglob("*") if p.is_file()):
            path = file.relative_to(root).as_posix()
            if committed(path) != file.read_text(errors="replace"):
                changed.add(path)
    return changed


def read_run_set(root, run_set, target, every_row, corners, cells, committed):
    folder = pathlib.Path(root) / run_set.folder
    if not folder.is_dir() or not (folder / "spec" / "values.csv").is_file():
        raise RunError(f"{run_set.folder}/spec/values.csv is missing; make {target} makes it")
    values = read_values(folder / "spec" / "values.csv")
    found = sorted(p.name for p in (folder / "spec").iterdir() if p.is_dir())
    if found != sorted(run_set.benches):
        raise RunError(f"{run_set.folder} holds the benches {', '.join(found) or 'none'}, "
                       f"not {', '.join(run_set.benches)}; rerun make {target}")
    runs = {bench: read_runs(folder, bench) for bench in run_set.benches}
    check_values(values, runs, every_row)

    # every judged figure ran at the corner it is filed under
    figures = {row["name"]: row["figure"] for row in every_row}
    for entry in values:
        corner = corners[corner_of(entry["where"], corners)]
        bench = figures[entry["row"]].split(".", 1)[0]
        run_folder = re.sub(r"[ =]", "_", entry["where"])
        check_corner(next(run for run in runs[bench] if run.folder == run_folder), corner)
    changed = run_sources(root, folder, runs, target, committed) if committed else set()
    return values, runs, netlists_of(runs, folder, cells), changed


def read_view(root, source, every_row, corners, cells, committed=git_committed):
    """Every judged value of one view as {row: {corner: [(where, value)]}}, and each run's printed figures."""
    result = ViewFigures(source)
    units = {row["name"]: row.get("unit", "") for row in every_row}
    homes, netlists = {}, set()
    for run_set in source.runs:
        values, runs, words, changed = read_run_set(root, run_set, source.target, every_row, corners, cells,
                                                    committed)
        netlists.add(words)
        result.changed |= changed
        for entry in values:
            name = entry["row"]
            if entry["unit"] != units[name]:
                raise RunError(f"{run_set.folder}: {name} is in {entry['unit']}, the row in {units[name]}")
            if homes.setdefault(name, run_set.folder) != run_set.folder:
                raise RunError(f"{name} is in both {homes[name]} and {run_set.folder}")
            corner = corner_of(entry["where"], corners)
            result.entries.setdefault(name, {}).setdefault(corner, []).append((entry["where"], entry["value"]))
        for bench, bench_runs in runs.items():
            result.printed[bench] = {run.folder: run.figures for run in bench_runs}
            result.params[bench] = {run.folder: run.params for run in bench_runs}
    if len(netlists) != 1:
        raise RunError(f"the runs of make {source.target} simulated different views: {sorted(netlists)}")
    result.netlists = netlists.pop()
    long, short = view_words(result.netlists)
    if short != source.short:
        raise RunError(f"make {source.target} ran on the {long}, not on the {source.view} view")
    return result


def at_text(at):
    return "".join(f" {name}={fmt(value)}" for name, value in sorted((at or {}).items()))


def run_figures(view, bench, corner, at=None):
    """Printed figures of the one run of a bench at a corner that an `at` of its rows picked.

    Without an `at` the run is the one in the folder named after the corner alone. With one, the
    run's own parameters must hold every value of the `at`, which signoff writes last into run.sp,
    so the run without an `at` also counts where the deck's own value is the one asked for."""
    folders = view.printed.get(bench, {})
    if at is None:
        chosen = [corner] if corner in folders else []
    else:
        chosen = []
        for folder in folders:
            if folder != corner and not folder.startswith(f"{corner}_"):
                continue
            params = view.params.get(bench, {}).get(folder, {})
            if all(name in params and math.isclose(finite(params[name], f"run {folder} of {bench}: {name}"),
                                                   value, rel_tol=1e-9, abs_tol=1e-15)
                   for name, value in at.items()):
                chosen.append(folder)
    if len(chosen) != 1:
        found = "no run" if not chosen else f"{len(chosen)} runs ({', '.join(sorted(chosen))})"
        raise RunError(f"make {view.source.target} left {found} of {bench} at {corner}{at_text(at)}; "
                       f"rerun make {view.source.target}")
    return folders[chosen[0]]


def run_figure(view, bench, name, corner, at=None):
    figures = run_figures(view, bench, corner, at)
    if name not in figures:
        raise RunError(f"the {bench} run of make {view.source.target} at {corner}{at_text(at)} printed no {name}")
    return figures[name]


# model

def read_model(folder, corners, rows):
    """{corner: {bench: {name: value}}} that the command benches of the model printed, held to values.csv."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder} is missing; make {MODEL_TARGET} makes it (or pass --no-model)")
    judged = {row["name"]: row["figure"].split(".", 1) for row in rows
              if row["figure"].split(".", 1)[0] in MODEL_BENCHES}
    if not judged:
        raise RunError("no row judges a figure of the model")
    values = {}
    for entry in read_values(folder / "spec" / "values.csv"):
        if entry["row"] not in judged:
            raise RunError(f"{folder}/spec/values.csv names an unknown row {entry['row']}")
        corner = corner_of(entry["where"], corners)
        if (entry["row"], corner) in values:
            raise RunError(f"{folder}/spec/values.csv holds {entry['row']} at {corner} twice")
        values[(entry["row"], corner)] = entry["value"]

    printed = {}
    for corner in corners:
        printed[corner] = {}
        for bench in MODEL_BENCHES:
            wanted = [name for row_bench, name in judged.values() if row_bench == bench]
            if bench == "model":
                wanted = [*MODEL_PRINTED, *wanted]
            if not wanted:
                continue
            figures = read_figures(folder / "spec" / bench / corner / "command.log")
            missing = [name for name in wanted if name not in figures]
            if missing:
                raise RunError(f"the {bench} run at {corner} printed no {', '.join(missing)}")
            printed[corner][bench] = {name: figures[name] for name in wanted}
        for row, (bench, name) in judged.items():
            if (row, corner) not in values:
                raise RunError(f"{folder}/spec/values.csv holds no {row} at {corner}")
            if not math.isclose(values[(row, corner)], printed[corner][bench][name], rel_tol=1e-5, abs_tol=1e-12):
                raise RunError(f"{folder}: {row} at {corner} reads {values[(row, corner)]}, "
                               f"the run printed {printed[corner][bench][name]}")
    return printed


def check_model_sources(root, folder, corners):
    """The model's sources must be older than its run, and its fitted parameters those of the run.

    make model-corners copies each corner's params.txt into model/params after the run, so those
    files are compared by content rather than by time."""
    root = pathlib.Path(root)
    sources = sorted(root.glob("model/*.sv")) + [root / "benches" / "model", root / "scripts" / "model.py"]
    check_fresh(folder, [path for path in sources if path.exists()], MODEL_TARGET)
    for corner in corners:
        kept = root / "model" / "params" / f"{corner}.txt"
        fitted = pathlib.Path(folder) / "spec" / "model" / corner / "params.txt"
        if not kept.is_file() or not fitted.is_file():
            raise RunError(f"{kept} or {fitted} is missing; rerun make {MODEL_TARGET}")
        if kept.read_text() != fitted.read_text():
            raise RunError(f"{kept} is not the fit of {folder}; rerun make {MODEL_TARGET}")


def model_figure(row):
    """(bench, name) of the model's figure for a row, or None where the model has none."""
    bench, name = row["figure"].split(".", 1)
    if bench in MODEL_BENCHES:
        return bench, name
    if row["figure"] in MODEL_FIGURES:
        return "model", MODEL_FIGURES[row["figure"]]
    return None


# sweeps

def read_sweep(path, columns, comment_lines, keys):
    """Rows of a sweep CSV as dicts, after exactly comment_lines '#' lines (None: any number).

    A point whose status starts with 'failed' has no figures, which are then None."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise RunError(f"{path} is missing") from None
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0)[1:].strip())
    if comment_lines is not None and len(comments) != comment_lines:
        raise RunError(f"{path} starts with {len(comments)} comment lines, not {comment_lines}")
    rows = list(csv.reader(lines))
    if not rows or rows[0] != columns:
        raise RunError(f"{path} does not have the columns {','.join(columns)}")
    result = []
    for number, row in enumerate(rows[1:], start=len(comments) + 2):
        if len(row) != len(columns):
            raise RunError(f"{path}:{number}: {len(row)} fields")
        entry = dict(zip(columns, row))
        failed = entry["status"].startswith("failed")
        for name in columns:
            if name in ("corner", "bench", "status"):
                if not entry[name].strip():
                    raise RunError(f"{path}:{number}: no {name}")
            elif failed and name not in keys and not entry[name].strip():
                entry[name] = None
            else:
                entry[name] = finite(entry[name], f"{path}:{number}: {name}")
        result.append(entry)
    if not result:
        raise RunError(f"{path} holds no row")
    return comments, result


def ramp_limits(path, corners, limit):
    """{corner: (fastest safe ramp, slowest ramp that sets the keeper, ramps)} of the ramp map."""
    comments, rows = read_sweep(path, RAMP_COLUMNS, 1, ["ramp_us"])
    peaks = {corner: {} for corner in corners}
    for row in rows:
        if row["corner"] not in peaks:
            raise RunError(f"{path} names an unknown corner {row['corner']}")
        if row["ipeak_ma"] is None:
            raise RunError(f"{path}: the {fmt(row['ramp_us'])} us ramp at {row['corner']} {row['status']}")
        if row["ramp_us"] in peaks[row["corner"]]:
            raise RunError(f"{path} holds the {fmt(row['ramp_us'])} us ramp at {row['corner']} twice")
        peaks[row["corner"]][row["ramp_us"]] = row["ipeak_ma"]
    result = {}
    for corner, map_ in peaks.items():
        if not map_:
            raise RunError(f"{path} holds no ramp at {corner}")
        result[corner] = (fastest_safe_ramp(map_, limit), slowest_setting_ramp(map_, limit), sorted(map_))
    return comments[0], result


def read_zaps(path, corners):
    comments, rows = read_sweep(path, ZAP_COLUMNS, None, ["kv"])
    seen = set()
    for row in rows:
        if row["bench"] not in ("hbm_powered", "hbm_floating"):
            raise RunError(f"{path} names an unknown bench {row['bench']}")
        if row["corner"] not in corners:
            raise RunError(f"{path} names an unknown corner {row['corner']}")
        key = (row["bench"], row["corner"], row["kv"])
        if key in seen:
            raise RunError(f"{path} holds {row['bench']} at {row['corner']}, {fmt(row['kv'])} kV twice")
        seen.add(key)
    order = list(corners)
    rows.sort(key=lambda row: (row["bench"] != "hbm_powered", order.index(row["corner"]), row["kv"]))
    return comments, rows


def read_short_network(path, corners):
    """{corner: point} of the 2 ns network in the HBM rise sweep, and the sweep's record of its run."""
    comments, rows = read_sweep(path, RISE_COLUMNS, 1, ["rise_ns_set"])
    seen, points = set(), {}
    for row in rows:
        if row["corner"] not in corners:
            raise RunError(f"{path} names an unknown corner {row['corner']}")
        key = (row["corner"], row["rise_ns_set"])
        if key in seen:
            raise RunError(f"{path} holds the {fmt(row['rise_ns_set'])} ns network at {row['corner']} twice")
        seen.add(key)
        if row["rise_ns_set"] == SHORT_RISE_NS:
            points[row["corner"]] = row
    return comments[0], points


def sweep_view(comment, path):
    """'schematic' or 'extracted' from the views that sweeps.py records in the first line of a table."""
    views = [part for part in comment.split("; ")
             if part == "schematic netlists" or part.startswith("extracted core, with ")]
    if len(views) != 1:
        raise RunError(f"{path}: its first line does not say whether it ran on the schematics or the extracted core")
    return "schematic" if views[0] == "schematic netlists" else "extracted"


def quiet_steps(path, corners, limit_ma):
    """{corner: QuietStep} of the supply-step sweep, with its record, its view and the steps it ran."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing; the supply-step sweep (make sweeps) writes it")
    comments, rows = read_sweep(path, STEP_COLUMNS, 1, ["step_v"])
    view = sweep_view(comments[0], path)
    by_corner = {corner: [] for corner in corners}
    for row in rows:
        if row["corner"] not in by_corner:
            raise RunError(f"{path} names an unknown corner {row['corner']}")
        by_corner[row["corner"]].append(row)

    # a step left out at one corner would let a larger step stand for it
    steps = sorted({row["step_v"] for row in rows})
    quiet = {}
    for corner, corner_rows in by_corner.items():
        missing = sorted(set(steps) - {row["step_v"] for row in corner_rows})
        if missing:
            raise RunError(f"{path} holds no {listed(fmt(step) for step in missing)} V step at {corner}")
        try:
            quiet[corner] = largest_quiet_step(corner_rows, limit_ma)
        except RunError as error:
            raise RunError(f"{path} at {corner}: {error}") from None
    return comments[0], view, quiet, steps


# area

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise RunError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_devices(path):
    """[(kind, {parameter: value in um or count})] of a subcircuit netlist."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RunError(f"{path} is missing; make netlists makes it") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or re.match(r"^\.(subckt|ends)\b", stripped, re.I):
            continue
        if not stripped.upper().startswith("X"):
            raise RunError(f"{path}:{number}: cannot read '{stripped}'")
        words = stripped.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
            kind = "transistor"
        elif model in ("rppd", "rhigh", "rsil"):
            kind = "resistor"
        elif model == "cap_cmim":
            kind = "capacitor"
        else:
            raise RunError(f"{path}:{number}: no area rule for {model}")
        sizes = {}
        for name in ("w", "l"):
            if name not in parameters:
                raise RunError(f"{path}:{number}: {model} has no {name}")
            sizes[name] = spice_number(parameters[name], f"{path}:{number}") * 1e6
        sizes["m"] = spice_number(parameters.get("m", "1"), f"{path}:{number}")
        devices.append((kind, sizes))
    if not devices:
        raise RunError(f"{path} holds no device")
    return devices


def footprint(devices):
    """Area of the passives in um2 with their enclosure and spacing, and the number of transistors."""
    passives, transistors = 0.0, 0
    for kind, size in devices:
        if kind == "capacitor":
            passives += (size["w"] + 2 * MIM_ENCLOSURE_UM) * (size["l"] + 2 * MIM_ENCLOSURE_UM) * size["m"]
        elif kind == "resistor":
            passives += (size["w"] + RESISTOR_SPACING_UM) * size["l"] * size["m"]
        else:
            transistors += round(size["m"])
    return passives, transistors


def drawn_size(path, cell):
    import klayout.db as db

    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing; make layout makes it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RunError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise RunError(f"{path} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise RunError(f"cell {cell} in {path} is empty")
    return box.width(), box.height()


@dataclass
class Areas:
    drawn: dict
    estimated: dict
    per_transistor: float
    trigger_check: float
    macro: float


def estimate_areas(drawn, netlists):
    """Block areas in um2 from the drawn sizes {cell: (w, h)} and the netlist paths {cell: path}."""
    drawn_area = {cell: width * height for cell, (width, height) in drawn.items()}

    # transistors take the drawn gate driver's area for each, rings, rails and dummies included
    passives, transistors = footprint(read_devices(netlists["fc_gate_driver"]))
    if not transistors:
        raise RunError("the gate driver's netlist holds no transistor")
    per_transistor = (drawn_area["fc_gate_driver"] - (1 + PASSIVE_ALLOWANCE) * passives) / transistors
    if per_transistor <= 0:
        raise RunError("the drawn gate driver is smaller than its passives")

    def estimate(cell):
        passives, transistors = footprint(read_devices(netlists[cell]))
        return (1 + PASSIVE_ALLOWANCE) * passives + transistors * per_transistor

    estimated = {cell: estimate(cell) for cell in ESTIMATED}
    macro = (sum(drawn_area.values()) + sum(estimated.values())) * (1 + PLACEMENT_ALLOWANCE)
    return Areas(drawn, estimated, per_transistor, estimate("fc_trigger"), macro)


# plots

def png_record(path):
    """The text chunks of a PNG that say what drew it and from which run, or None."""
    data = pathlib.Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RunError(f"{path} is not a PNG file")
    position, texts = 8, {}
    while position + 8 <= len(data):
        length = struct.unpack(">I", data[position:position + 4])[0]
        kind = data[position + 4:position + 8]
        if kind == b"tEXt":
            key, _, text = data[position + 8:position + 8 + length].partition(b"\0")
            texts[key.decode("latin-1")] = text.decode("latin-1")
        if kind == b"IEND":
            break
        position += 12 + length
    record = [texts[key] for key in ("Software", "Comment", "Description") if key in texts]
    return "; ".join(record) or None


def page_title(path):
    try:
        for line in pathlib.Path(path).read_text().splitlines():
            if line.startswith("# "):
                return line[2:].strip()
    except OSError:
        return None
    raise RunError(f"{path} has no title line")


# tables

def row_limit(row):
    return Limit(row["figure"], row.get("min"), row.get("max"), [row["name"]])


def judged_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    if row.get("samples"):
        return [name for name, corner in corners.items() if corner["process"] == "tt"]
    return list(corners)


def figure_cell(row, found, corner):
    """Text of one corner's figure: the single value, or the worst of several runs."""
    limit = row_limit(row)
    values = [value for _, value in found]
    samples = row.get("samples")
    if samples and len(values) != samples:
        raise RunError(f"{row['name']} has {len(values)} of {samples} samples at {corner}")
    if not samples and len(values) != 1 and "at" not in row:
        raise RunError(f"{row['name']} has {len(values)} values at {corner}")

    def shown(value):
        return fmt(value) if meets(value, limit) else f"**{fmt(value)}**"

    if len(values) == 1:
        return shown(values[0])
    label = f"{len(values)} samples" if samples else f"{len(values)} runs"
    if limit.low is not None and limit.high is not None:
        return f"{shown(min(values))} to {shown(max(values))} ({label})"
    worst = max(values) if limit.high is not None else min(values)
    return f"{shown(worst)} (worst of {label})"


def judge(row):
    limit = row_limit(row)
    return lambda value: fmt(value) if meets(value, limit) else f"**{fmt(value)}**"


def limit_text(row):
    text = row_limit(row).text()
    return f"{text} (stretch)" if row.get("stretch") else text


def limit_unit_text(row):
    unit = row.get("unit", "")
    return limit_text(row) + ("" if unit in ("", "count") else f" {unit}")


def spec_table(rows, corners, views, model, no_model):
    names = list(corners)
    lines = ["| Row | Unit | View | " + " | ".join(names) + " | Limit |",
             "|---|---|---|" + "---|" * len(names) + "---|"]
    notes = []
    for row in rows:
        judged = judged_corners(row, corners)
        lines_of_row = []
        for view in views:
            if row["name"] not in view.entries:
                continue
            # --corner runs a row at every corner named, also where the specification does not judge it
            found = view.entries[row["name"]]
            missing = [corner for corner in judged if corner not in found]
            if missing:
                raise RunError(f"make {view.source.target}: {row['name']} has no figure at {', '.join(missing)}")
            cells = [figure_cell(row, found[corner], corner) if corner in judged else "not judged"
                     for corner in names]
            lines_of_row.append((view.source.view, cells))
        if model_figure(row):
            bench, name = model_figure(row)
            if no_model:
                cells = ["not generated" if corner in judged else "not judged" for corner in names]
            else:
                cells = [figure_cell(row, [(corner, model[corner][bench][name])], corner)
                         if corner in judged else "not judged" for corner in names]
            lines_of_row.append(("model", cells))
        bench = row["figure"].split(".", 1)[0]
        if not lines_of_row and bench in run_benches(views):
            raise RunError(f"no run holds the row {row['name']}")
        if not lines_of_row:
            lines_of_row.append(("none", ["not run" if corner in judged else "not judged" for corner in names]))
            notes.append(f"{row['name']} is judged by the bench {bench}, which none of the runs below makes.")
        for number, (view, cells) in enumerate(lines_of_row):
            first = number == 0
            lines.append(f"| {row['name'] if first else ''} | {row.get('unit', '') if first else ''} | {view} | "
                         + " | ".join(cells) + f" | {limit_text(row) if first else ''} |")
        if row.get("samples"):
            notes.append(f"{row['name']} is the worst of {row['samples']} fixed-seed mismatch samples, which "
                         f"signoff draws at the typical corner ({listed(judged)}) only.")
        elif len(judged) < len(names):
            notes.append(f"{row['name']} is judged at {listed(judged)} only, because {row['reason']}.")
    return lines, notes


def run_benches(views):
    return set(MODEL_BENCHES) | {bench for view in views for run_set in view.source.runs for bench in run_set.benches}


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def runs_text(views, corners, head, no_model, model_rows):
    lines = []
    for view in views:
        long, _ = view_words(view.netlists)
        commands = " and ".join(f"`{command_text(run_set)}`" for run_set in view.source.runs)
        lines.append(f"- {view.source.view.capitalize()}: `make {view.source.target}`, which runs {commands}, "
                     f"{revision_text(head, sorted(view.changed))}. Every figure of this view is from the {long}, "
                     "as the netlist of each run shows.")
    if no_model:
        lines.append(f"- Model: not generated. This page was written with --no-model, so the model lines of "
                     f"{listed(model_rows)} are empty.")
    else:
        benches = " ".join(MODEL_BENCHES)
        lines.append(f"- Model: `make {MODEL_TARGET}`, which runs `signoff sim {CONFIG} {benches} --corner "
                     f"{','.join(corners)} --out {MODEL_FOLDER}`, revision {head}. The model lines are the "
                     "real-number model's figures from those command benches. The model bench holds the model "
                     "to the extracted core, which it runs itself at the same corner.")
    return lines


# page

def unmet_text(extracted, rows, corners):
    """Why the floating-rail and function rows miss on the extracted core, where they do."""
    by_name = {row["name"]: row for row in rows}
    lines = []
    unmet = []
    for row in rows:
        if not row.get("out_of_reach"):
            continue
        limit = row_limit(row)
        if any(not meets(value, limit) for found in extracted.entries[row["name"]].values() for _, value in found):
            unmet.append((row["name"], len(row["out_of_reach"])))
    if unmet:
        attempts = {1: "one", 2: "two", 3: "three"}
        lines.append(f"{listed(name for name, _ in unmet)} stay unmet after "
                     f"{listed(attempts.get(count, str(count)) for count in sorted({count for _, count in unmet}))} "
                     "recorded attempts (Design failures, Powered path against wake and supply recovery).")

    # the function bench counts its zap of a sleeping rail as an error above the floating-rail limit
    floating = row_limit(by_name["hbm_floating_peak"])
    missed = [corner for corner in corners if extracted.printed["function"][corner]["errors"] > 0]
    if missed:
        figures = [extracted.printed["function"][corner] for corner in missed]
        if all(figure["errors"] == 1 and not meets(figure["vpeak_floating"], floating) for figure in figures):
            lines.append(f"The one error of the function sequence at {listed(missed)} is its zap of a sleeping "
                         f"rail, which peaks at {listed(fmt(figure['vpeak_floating']) for figure in figures)} V "
                         f"against {fmt(floating.high)} V, the case of hbm_floating_peak.")
        else:
            lines.append(f"The function sequence counts errors at {listed(missed)}, "
                         f"{listed(fmt(figure['errors']) for figure in figures)} in turn.")
    return lines + [""] if lines else []


def write_page(path, context):
    c = context
    corners = c["corners"]
    names = list(corners)
    supplies = [corner["vdd"] for corner in corners.values()]
    temperatures = [corner["temp"] for corner in corners.values()]
    typical = next(corner for corner in corners.values() if corner["process"] == "tt")
    extracted = next(view for view in c["views"] if view.source.view == "extracted")
    hbm = {corner: values[0][1] for corner, values in extracted.entries["hbm_peak"].items()}
    hbm_worst = max(hbm, key=hbm.get)
    hbm_row = next(row for row in c["spec_rows"] if row["name"] == "hbm_peak")
    rev = revision_text(c["head"], sorted(extracted.changed))
    generated = ("make datasheet" if not c["no_model"]
                 else "python3 scripts/datasheet.py --no-model")

    targets = "make post and make schematic" if c["no_model"] else "make post, make schematic and make model-corners"
    lines = [f"<!-- generated by scripts/datasheet.py (`{generated}`) from the runs of {targets}; "
             "rerun it, do not edit -->",
             "",
             "# fatfet-clamp datasheet",
             "",
             "fatfet-clamp is an initial-on power-rail ESD clamp hard macro between VDD and VSS of the 1.2 V "
             "core domain of IHP SG13G2. A 2.4 mm sg13_lv NMOS array (the BigFET) carries the discharge. An RC "
             "detector and a PMOS trigger turn it on from the first volts of an unpowered event or a fast edge, "
             "a gate driver holds it on through the event with a keeper, and a release stage clears the keeper "
             "about 5 us after VDD is established, so a powered rail sees the clamp only for the detector time "
             "of a fast edge.",
             "",
             f"The main figure is the VDD-VSS peak under a 2 kV HBM discharge, {fmt(hbm[typical['name']])} V at "
             f"{typical['name']} and {fmt(hbm[hbm_worst])} V at {hbm_worst} on the extracted core, against a "
             f"limit of {limit_text(hbm_row)} V. The peak current into the macro is "
             f"{fmt(run_figure(extracted, 'hbm', 'ipeak', typical['name']))} A and "
             f"{fmt(run_figure(extracted, 'hbm', 'ipeak', hbm_worst))} A at these corners.",
             "",
             f"The simulated figures on this page are read from the runs named under each table, on "
             f"{revision_text(c['head'], sorted(set().union(*(view.changed for view in c['views']))))}.",
             "",
             "## Pins",
             "",
             "| Pin | Type | Description |",
             "|---|---|---|",
             "| VDD | supply | 1.2 V core supply, the clamped rail |",
             "| VSS | ground | core ground, the return of the discharge |",
             "",
             "The macro has no other port and needs no bias or enable.",
             "",
             "## Operating range",
             "",
             "| Parameter | Minimum | Typical | Maximum | Unit |",
             "|---|---|---|---|---|",
             f"| Supply (VDD - VSS) | {fmt(min(supplies))} | {fmt(typical['vdd'])} | {fmt(max(supplies))} | V |",
             f"| Temperature | {fmt(min(temperatures))} | {fmt(typical['temp'])} | {fmt(max(temperatures))} | C |",
             "",
             "The macro is untrimmed and has no adjustment on silicon. Its figures are given at the sign-off "
             "corners below.",
             "",
             "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
             "|---|---|---|---|---|"]
    for corner in corners.values():
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {fmt(corner['vdd'])} | {fmt(corner['temp'])} "
                     f"| {passives} |")
    lines += ["",
              "The ESD benches run the macro unpowered, so only process, temperature and passives set them. The "
              "power-up benches ramp VDD to 1.32 V at every corner.",
              ""]

    # blocks and area
    areas = c["areas"]
    lines += ["## Blocks and area",
              "",
              "| Block | Ports | Function | View in the runs | Area (um2) |",
              "|---|---|---|---|---|"]
    functions = {"fc_rc_detector": ("VDD DET VSS", "rppd and cap_cmim, tau 0.5 us at tt"),
                 "fc_trigger": ("VDD DET GATE", "PMOS from VDD to GATE, gate on DET, and 1 pF from GATE to VDD"),
                 "fc_gate_driver": ("VDD GATE RELB VSS", "pull-downs, keeper, feedback and clear PMOS, bleed"),
                 "fc_release": ("VDD RELB VSS", "rhigh and cap_cmim, tau 5 us at tt, Schmitt inverter and "
                                "collapse detector"),
                 "fc_bigfet_array": ("VDD GATE VSS", "40 sg13_lv_nmos of 60/0.13 um")}
    for cell in c["cells"]:
        ports, function = functions[cell]
        if cell in areas.drawn:
            width, height = areas.drawn[cell]
            area = f"{fmt(width * height)} ({fmt(width)} x {fmt(height)} um, drawn)"
            view = "extracted (schematic in the schematic view)"
        else:
            area = f"{fmt(areas.estimated[cell])} (estimate)"
            view = "schematic"
        lines.append(f"| {cell} | {ports} | {function} | {view} | {area} |")
    lines += ["",
              f"The whole macro is estimated at {fmt(areas.macro)} um2. Area is reported and not bound by the "
              "specification.",
              "",
              "The drawn areas are the bounding boxes of the cells in build/gds (from `make layout`). The "
              "detector and the release stage are not drawn, and their areas are estimated from the device "
              f"sizes of their netlists in build/xschem. Each MIM capacitor is counted with {fmt(MIM_ENCLOSURE_UM)} um "
              "of Metal5 around it (rule MIM.c of the kit's layout rules), and each resistor as strips at the "
              f"kit generator's resistor spacing of {fmt(RESISTOR_SPACING_UM)} um. The passives then get "
              f"{round(PASSIVE_ALLOWANCE * 100)}% for spacing and wiring. Each transistor is counted at "
              f"{fmt(areas.per_transistor)} um2, the area for each transistor of the drawn gate driver once its "
              "passives are taken out, which holds its guard rings, rails and dummies. The same rule gives "
              f"{fmt(areas.trigger_check)} um2 for the trigger, which is drawn at "
              f"{fmt(areas.drawn['fc_trigger'][0] * areas.drawn['fc_trigger'][1])} um2. The whole macro is the "
              f"sum of the five blocks with {round(PLACEMENT_ALLOWANCE * 100)}% added for the gaps and the "
              "wiring between them.",
              ""]

    # specification
    lines += ["## Specification",
              "",
              "The figures are given for each view the macro was simulated in. The schematic view has every "
              "cell as its schematic netlist. The extracted view has the array, the trigger and the gate driver "
              "extracted from their layouts (capacitance only, with the strap resistors of the top level) and "
              "the detector and the release stage as schematics. The model view is the real-number model. "
              "Figures that miss their limit are in bold.",
              ""]
    for title, rows, words in (("Rows of the specification", c["spec_rows"],
                                "The rows of the specification, as locked in the limits file of the sign-off."),
                               ("Rows of the project", c["own_rows"],
                                "The project's own rows, which the specification does not set.")):
        table, notes = spec_table(rows, corners, c["views"], c["model"], c["no_model"])
        lines += [f"### {title}", "", words, "", *table, ""]
        lines += notes + ([""] if notes else [])
        lines += ["| Row | Condition |", "|---|---|"]
        lines += [f"| {row['name']} | {row.get('about', '')} |" for row in rows]
        lines += ["", "The figures come from these runs:", ""]
        lines += runs_text(c["views"], names, c["head"], c["no_model"], c["model_rows"])
        lines.append("")
    lines += unmet_text(extracted, c["every_row"], names)

    # hbm networks
    lines += ["## HBM discharge",
              "",
              "The hbm bench discharges 100 pF charged to 2 kV through 7.5 uH and 1.5 kOhm into the unpowered "
              "macro, a network that rises in about 10 ns into a short. The peak current is the largest current "
              "into VDD. The 2 ns network is the same bench with a shorter series inductance. Its rise and peak "
              "current are those of the network alone into 1 Ohm.",
              "",
              "| Corner | Peak VDD-VSS (V) | Peak current (A) | Peak VDD-VSS, 2 ns network (V) "
              "| Rise of the 2 ns network (ns) | Peak current of the 2 ns network into 1 Ohm (A) |",
              "|---|---|---|---|---|---|"]
    short = c["hbm_rise"]
    hbm_cell = judge(hbm_row)
    for corner in names:
        point = (short[1] if short else {}).get(corner)
        if point is None:
            swept = ["not swept"] * 3
        elif point["vpeak_v"] is None:
            swept = [point["status"], "no figure", "no figure"]
        else:
            swept = [hbm_cell(point["vpeak_v"]), fmt(point["rise_ns"]), fmt(point["ishort_peak_a"])]
        lines.append(f"| {corner} | {hbm_cell(hbm[corner])} | {fmt(run_figure(extracted, 'hbm', 'ipeak', corner))} "
                     f"| {' | '.join(swept)} |")
    if short is None:
        short_text = "The 2 ns network has no run yet (doc/sweeps/hbm_rise.csv does not exist)."
    elif not short[1]:
        short_text = "doc/sweeps/hbm_rise.csv holds no run of the 2 ns network."
    else:
        short_text = (f"The 2 ns network is read from doc/sweeps/hbm_rise.csv, whose first line records its run "
                      f"(\"{short[0]}\").")
    lines += ["",
              f"Figures in bold miss hbm_peak ({limit_text(hbm_row)} V). The 10 ns network is from the extracted "
              f"core, `make post` (`{command_text(extracted.source.runs[0])}`), {rev}. {short_text}",
              ""]

    # ramp map
    ramp_comment, ramps = c["ramps"]
    lines += ["## Supply ramp",
              "",
              "A supply ramp that is fast enough looks like an ESD edge to the detector, and the clamp then "
              "conducts until the release stage clears the keeper. The fastest safe ramp is the fastest ramp of "
              f"the map whose peak clamp current, together with that of every slower ramp, stays at or under "
              f"{fmt(c['ramp_limit'].high)} mA, the limit of the power-up row "
              f"({', '.join(c['ramp_limit'].rows)}). A power-gated domain must wake no faster than that.",
              "",
              "| Corner | Fastest safe ramp from 0 V to 1.32 V (us) | Slowest ramp that sets the keeper (us) "
              "| Ramps of the map (us) |",
              "|---|---|---|---|"]
    for corner in names:
        safe, setting, swept = ramps[corner]
        lines.append(f"| {corner} | {'none of the map' if safe is None else fmt(safe)} "
                     f"| {'none' if setting is None else fmt(setting)} | {', '.join(fmt(ramp) for ramp in swept)} |")
    lines += ["",
              f"The map is read from doc/sweeps/ramp_map.csv, whose first line records its run (\"{ramp_comment}\").",
              "",
              "The map starts every ramp from 0 V. A rail that has sagged part of the way during a short sleep "
              "wakes with DET still low, so at ff_hot it must be woken no faster than 3 us: from a sag to 0.41 "
              "to 0.53 V a 2 us wake draws up to 59 mA and a 3 us wake at most 1.2 mA, with the keeper never "
              "set (sleep_wake bench on the extracted core, fatfet-clamp design, section Sleep and wake). At "
              "tt, ss_hot and ss_cold a 2 us wake from the same sags stays under 0.01 mA.",
              ""]

    # supply steps
    step_comment, step_view, quiet, steps = c["steps"]
    step_limit = c["step_limit"]
    lines += ["## Supply step",
              "",
              "A step of the powered supply is a fast edge to the detector as well, and a step that is large "
              "enough turns the clamp on. The supply_step bench ramps the supply to that of the corner in 10 us "
              "and raises it by the step in 2 ns at 40 us, fed through 1 Ohm and 5 nH with 1 nF of decoupling. "
              f"The clamp counts as off when its mean current from 50 to 500 ns after the step is at most "
              f"{fmt(step_limit.high)} mA, the limit of {listed(step_limit.rows)}. The window starts 50 ns after "
              "the step to leave out the charging of the macro's own capacitance. The table gives the largest "
              "step of the sweep that leaves the clamp off while every smaller step of the sweep does too.",
              "",
              "| Corner | Largest step with the clamp off (V) |",
              "|---|---|"]
    lines += [f"| {corner} | {quiet[corner].text()} |" for corner in names]
    lines.append("")
    meanings = {"below": "even the smallest step of the sweep turns the clamp on",
                "at least": "the largest step of the sweep leaves the clamp off"}
    bounds = [bound for bound in meanings if any(step.bound == bound for step in quiet.values())]
    if bounds:
        lines += [" ".join(f"A figure given as \"{bound}\" is a bound, because {meanings[bound]}." for bound in bounds),
                  ""]
    relapses = [f"{listed(fmt(step) for step in quiet[corner].quiet_above)} V at {corner}"
                for corner in names if quiet[corner].quiet_above]
    if relapses:
        lines += [f"The clamp is off again at some steps above one that turned it on ({listed(relapses)}). "
                  "The table does not count them.", ""]
    lines += [f"{'Schematic' if step_view == 'schematic' else 'Extracted core'} figures from {len(steps)} steps "
              f"of {fmt(steps[0])} to {fmt(steps[-1])} V, read from doc/sweeps/supply_step.csv, whose first line "
              f"records its run (\"{step_comment}\").",
              ""]

    # powered zaps
    rows_by_name = {row["name"]: row for row in c["every_row"]}

    def judged(row_name):
        def cell(corner):
            found = extracted.entries.get(row_name, {}).get(corner)
            if not found:
                raise RunError(f"make post: {row_name} has no figure at {corner}")
            return figure_cell(rows_by_name[row_name], found, corner)
        return cell

    def printed(bench, name, at=None):
        return lambda corner: fmt(run_figure(extracted, bench, name, corner, at))

    def corner_table(columns):
        table = ["| Corner | " + " | ".join(heading for heading, _ in columns) + " |",
                 "|---|" + "---|" * len(columns)]
        table += [f"| {corner} | " + " | ".join(cell(corner) for _, cell in columns) + " |" for corner in names]
        return table

    post_text = f"Extracted core, `make post` (`{command_text(extracted.source.runs[0])}`), {rev}."
    post_short = f"Extracted core, `make post`, {rev}."
    lines += ["## Zaps on a powered rail",
              "",
              "hbm_powered zaps the released rail at 2 kV while it is fed through 1 Ohm and 5 nH. hbm_floating "
              "zaps it at 40 us while a header that only sources feeds it through 5 nH, with 1 nF of decoupling, "
              "so only the clamp can pull an overshoot down. hbm_powering gives the same zap 1 us after a 2 us "
              "ramp, before the release stage has cleared the keeper. Every zap comes from the 10 ns network of "
              "the hbm bench. The early peak is the peak within 200 ns of the zap. A run counts as unreleased "
              "when RELB is more than 0.3 V below VDD just before the zap, which means the zap missed the state "
              "it is meant to test.",
              ""]
    lines += corner_table([("hbm_powered peak (V)", judged("hbm_powered_peak")),
                           ("hbm_powered VDD 5 us later (V)", printed("hbm_powered", "vdd_5us")),
                           ("hbm_floating early peak (V)", judged("hbm_floating_early")),
                           ("hbm_floating peak (V)", judged("hbm_floating_peak")),
                           ("hbm_floating VDD 5 us later (V)", judged("hbm_floating_recovery")),
                           ("hbm_powering early peak (V)", judged("hbm_powering_early")),
                           ("hbm_powering RELB at the zap (V)",
                            printed("hbm_powering", "relb_zap", rows_by_name["hbm_powering_unreleased"].get("at"))),
                           ("hbm_powering unreleased", judged("hbm_powering_unreleased"))])
    floating_limits = (row_limit(rows_by_name["hbm_floating_peak"]), row_limit(rows_by_name["hbm_floating_recovery"]))
    unmet = [corner for corner in names
             if any(not meets(value, floating_limits[0])
                    for _, value in extracted.entries["hbm_floating_peak"][corner])
             or any(not meets(value, floating_limits[1])
                    for _, value in extracted.entries["hbm_floating_recovery"][corner])]
    zap_rows = ["hbm_powered_peak", "hbm_floating_early", "hbm_floating_peak", "hbm_floating_recovery",
                "hbm_powering_early", "hbm_powering_unreleased"]
    lines += ["",
              "The limits are those of "
              + listed(f"{name} ({limit_unit_text(rows_by_name[name])})" for name in zap_rows) + ". "
              + (f"The floating-rail rows are unmet at {listed(unmet)}. " if unmet else
                 "The floating-rail rows are met at every corner. ")
              + post_text,
              ""]

    zap_comments, zaps = c["zaps"]
    if zaps is None:
        lines += ["The sweep of the zap level is not recorded yet (doc/sweeps/powered_zaps.csv does not exist).",
                  ""]
    else:
        lines += ["The zap level is swept on hbm_powered and hbm_floating.",
                  "",
                  "| Bench | Corner | Level (kV) | Peak (V) | VDD 5 us later (V) | Status |",
                  "|---|---|---|---|---|---|"]
        swept, swept_unmet = {}, {}
        for zap in zaps:
            shown = ["no figure" if zap[name] is None else fmt(zap[name]) for name in ("vpeak_v", "vdd_5us_v")]
            lines.append(f"| {zap['bench']} | {zap['corner']} | {fmt(zap['kv'])} | {shown[0]} | {shown[1]} "
                         f"| {zap['status']} |")
            if zap["bench"] != "hbm_floating" or zap["vpeak_v"] is None or zap["vdd_5us_v"] is None:
                continue
            swept.setdefault(zap["corner"], []).append(zap["kv"])
            if not meets(zap["vpeak_v"], floating_limits[0]) or not meets(zap["vdd_5us_v"], floating_limits[1]):
                swept_unmet.setdefault(zap["corner"], []).append(zap["kv"])
        unmet_words = [f"every level at {corner}" if levels == swept[corner]
                       else f"{listed(fmt(level) for level in levels)} kV at {corner}"
                       for corner, levels in swept_unmet.items()]
        source = (f"whose first lines record its run (\"{' '.join(zap_comments)}\")" if zap_comments
                  else "which holds no record of its run")
        lines += ["",
                  f"The level sweep is read from doc/sweeps/powered_zaps.csv, {source}. "
                  + (f"Held to the limits of the floating-rail rows, the floating rail is unmet at "
                     f"{listed(unmet_words)}." if swept_unmet else
                     "Every floating-rail level meets the limits of the floating-rail rows."),
                  ""]

    powering_at = rows_by_name["vftlp_powering_unreleased"].get("at")
    lines += ["vftlp_powered sends the 1 A pulse of the vftlp bench (1.8 ns rise) into the same rail, fed by the "
              f"header that only sources. It runs twice at each corner, released at 40 us "
              f"(at{at_text(rows_by_name['vftlp_powered_peak'].get('at'))}) and 1 us after a 2 us ramp, before the "
              f"release (at{at_text(powering_at)}). The vftlp bench also runs the unpowered pulse with 100 ps edges "
              f"(at{at_text(rows_by_name['vftlp_fast_peak'].get('at'))}).",
              ""]
    lines += corner_table([("Unpowered, 1.8 ns rise (V)", judged("vftlp_peak")),
                           ("Unpowered, 100 ps rise (V)", judged("vftlp_fast_peak")),
                           ("Released rail (V)", judged("vftlp_powered_peak")),
                           ("Before the release (V)", judged("vftlp_powering_peak")),
                           ("RELB at the pulse (V)", printed("vftlp_powered", "relb_zap", powering_at)),
                           ("Unreleased", judged("vftlp_powering_unreleased"))])
    pulse_rows = ["vftlp_peak", "vftlp_fast_peak", "vftlp_powered_peak", "vftlp_powering_peak"]
    lines += ["",
              "The limits are those of "
              + listed(f"{name} ({limit_unit_text(rows_by_name[name])})"
                       for name in [*pulse_rows, "vftlp_powering_unreleased"]) + ". "
              + post_short,
              ""]

    discharge_at = rows_by_name["dist_pos_powering_rail"].get("at")
    lines += ["dist_pos and dist_neg repeat the discharges of 200 pF at +10 V and -10 V through 10 Ohm 1 us after a "
              f"2 us ramp, before the release (at{at_text(discharge_at)}), with the rail held through 1 Ohm. The "
              "rail error and the clamp current are taken from 2 us after the discharge. The KB drop is the "
              "largest fall of the keeper node below VDD, which stays small when the keeper does not set.",
              ""]
    lines += corner_table([(f"{sign}10 V {label}", judged(f"dist_{polarity}_powering_{name}"))
                           for sign, polarity in (("+", "pos"), ("-", "neg"))
                           for label, name in (("rail error (%)", "rail"), ("clamp current (uA)", "current"),
                                               ("KB drop (V)", "kb"))])
    discharge_rows = [f"dist_{polarity}_powering_{name}" for polarity in ("pos", "neg")
                      for name in ("rail", "current", "kb")]
    lines += ["",
              "The limits are those of "
              + listed(f"{name} ({limit_unit_text(rows_by_name[name])})" for name in discharge_rows) + ". "
              + post_short,
              ""]

    # function sequence
    function_rows = [row for row in c["own_rows"] if row["figure"].startswith("function.")]
    if function_rows:
        lines += ["## Function sequence",
                  "",
                  "The function bench runs the whole macro through an unpowered 1 A stress, a power-up, a powered "
                  "stress, a 2 kV zap on the sleeping rail left floating on 1 nF, and a wake. Its error count "
                  "covers the stresses and the power-up, and the rows below judge the hold of the first stress, the "
                  "zap of the sleeping rail and the wake.",
                  "",
                  "| Row | Unit | " + " | ".join(names) + " | Limit |",
                  "|---|---|" + "---|" * len(names) + "---|"]
        for row in function_rows:
            lines.append(f"| {row['name']} | {row.get('unit', '')} | "
                         + " | ".join(judged(row["name"])(corner) for corner in names)
                         + f" | {limit_text(row)} |")
        lines += ["", post_short, ""]

    # breakdown
    stress = []
    for row_name, label in (("hbm_peak", "HBM 2 kV, peak"), ("vftlp_peak", "VF-TLP 1 A, peak"),
                            ("vftlp_fast_peak", "VF-TLP 1 A with 100 ps rise, peak"),
                            ("tlp_mean", "TLP 1 A, mean from 40 to 90 ns"),
                            ("hbm_powered_peak", "2 kV HBM on a fed rail, peak"),
                            ("hbm_floating_peak", "2 kV HBM on a rail fed by a header that only sources, peak"),
                            ("hbm_floating_recovery", "that rail 5 us after the zap"),
                            ("hbm_powering_early", "2 kV HBM before the release, peak"),
                            ("vftlp_powered_peak", "VF-TLP 1 A on a released rail, peak"),
                            ("vftlp_powering_peak", "VF-TLP 1 A before the release, peak"),
                            ("function_floating_peak", "2 kV HBM on the sleeping rail of the function sequence, peak")):
        found = {corner: values[0][1] for corner, values in extracted.entries[row_name].items()}
        worst = max(found, key=found.get)
        where = f"{worst}, extracted core"
        if row_name == "hbm_peak":
            where += f", {fmt(run_figure(extracted, 'hbm', 'ipeak', worst))} A peak current"
        stress.append((label, found[worst], where))
    if zaps:
        for bench, label in (("hbm_powered", "level sweep on a fed rail, highest peak"),
                             ("hbm_floating", "level sweep on a floating rail, highest peak")):
            chosen = [zap for zap in zaps if zap["bench"] == bench and zap["vpeak_v"] is not None]
            if chosen:
                top = max(chosen, key=lambda zap: zap["vpeak_v"])
                stress.append((label, top["vpeak_v"], f"{top['corner']} at {fmt(top['kv'])} kV, level sweep"))
    over = LATCHUP_FACTOR * max(supplies)
    stress.append((f"latch-up supply over-voltage, {fmt(LATCHUP_FACTOR)} x {fmt(max(supplies))} V", over,
                   "applied by the test"))
    lines += ["## Breakdown and latch-up",
              "",
              f"The array's minimum drain-source breakdown is {fmt(BREAKDOWN_V)} V at 0.13 um (the process "
              "specification). The compact models have no avalanche, snapback or latch-up, so no simulation "
              "here checks breakdown or latch-up. The table sets the clamp voltages and the latch-up supply "
              "over-voltage (IC Latch-Up Test, supply over-voltage test) against the breakdown. These "
              "comparisons are not simulated, and breakdown is left to silicon.",
              "",
              f"| Stress | Voltage (V) | Where | Margin to {fmt(BREAKDOWN_V)} V |",
              "|---|---|---|---|"]
    for label, value, where in stress:
        lines.append(f"| {label} | {fmt(value)} | {where} | {BREAKDOWN_V - value:.2f} V |")
    lines += ["",
              f"A negative margin is a voltage above the breakdown. The extracted figures are from `make post`, {rev}.",
              ""]

    # use
    cell_lines = [f".include build/xschem/{cell}.spice" for cell in c["cells"]]
    lines += ["## Use in SPICE",
              "",
              "The macro is instantiated from its top level and its cells, with the kit's MOS, resistor and "
              "capacitor corner libraries (the kit's path in place of $PDK_ROOT):",
              "",
              "```",
              ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
              ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
              ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
              ".include spice/fatfet_clamp.spice",
              *cell_lines,
              "xclamp VDD VSS fatfet_clamp",
              "```",
              "",
              "The paths are those of the project's root. The kit's transistor and resistor models are OSDI "
              "modules, so ngspice must find the kit's .spiceinit (ihp-sg13g2/libs.tech/ngspice, which reads "
              "PDK_ROOT and PDK) in the folder of the deck. The cell netlists are written by `make netlists`. For "
              f"the extracted view, the netlists of {listed(DRAWN)} that `make post` leaves in "
              "build/sim/post/netlists take the place of their schematics. The macro carries no initial "
              "conditions, so a transient of an unpowered event starts with uic and every node at VSS, as in "
              "the ESD benches.",
              "",
              "## Real-number model",
              "",
              "The macro has a real-number SystemVerilog model, fatfet_clamp_model in model/, for chip-level "
              "simulation of wake, sleep and ESD events. The rows of the model bench hold it to the extracted "
              "core at every corner, and model_testbench runs it in a power-gating testbench. "
              + (f"Its interface and use are in [{c['model_page']}](model.md)." if c["model_page"] else
                 "Its interface and use will be in the model's own page, which is not written yet."),
              ""]
    if not c["no_model"]:
        lines += ["| Corner | HBM peak, model (V) | HBM peak, extracted (V) | Error (%) | Powered zap peak, model (V) "
                  "| Powered zap peak, extracted (V) |",
                  "|---|---|---|---|---|---|"]
        for corner in names:
            figures = c["model"][corner]["model"]
            lines.append(f"| {corner} | {fmt(figures['hbm_vpeak_model'])} | {fmt(figures['hbm_vpeak_extracted'])} "
                         f"| {fmt(figures['hbm_error_pct'])} | {fmt(figures['zap_vpeak_model'])} "
                         f"| {fmt(figures['zap_vpeak_extracted'])} |")
        lines += ["",
                  f"Model and extracted core as run by the model bench, `make {MODEL_TARGET}`, {rev}.", ""]
    else:
        lines += ["The model column was not generated for this page (--no-model), so the model's figures are "
                  "not given here.", ""]

    # plots and other pages
    lines += ["## Plots", ""]
    for plot, title in PLOTS:
        relative = pathlib.Path(plot).relative_to("doc").as_posix()
        full = c["root"] / plot
        if full.is_file():
            record = png_record(full)
            lines += [f"![{title}]({relative})", "",
                      f"{title} ({plot}) " + (f"records its origin as \"{record}\"." if record
                                              else "records no origin.")]
        else:
            lines.append(f"{title} ({plot}) is not yet made.")
        lines.append("")
    if c["kit_page"]:
        lines += [f"The comparison with the kit's core-supply clamp is in [{c['kit_page']}](kit_clamp.md).", ""]
    else:
        lines += ["The comparison with the kit's core-supply clamp is not yet made.", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def model_page(root):
    page = pathlib.Path(root) / "doc" / "model.md"
    return page_title(page) if page.is_file() else None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--no-model", action="store_true", help="leave out the model column")
    parser.add_argument("--ramp-map", default="doc/sweeps/ramp_map.csv")
    parser.add_argument("--powered-zaps", default="doc/sweeps/powered_zaps.csv")
    parser.add_argument("--hbm-rise", default="doc/sweeps/hbm_rise.csv")
    parser.add_argument("--supply-step", default="doc/sweeps/supply_step.csv")
    args = parser.parse_args(argv)
    try:
        limits = load_limits()
        config = load_config()
        spec_rows = limits.get("spec", [])
        own_rows = config.get("spec", [])
        every_row = spec_rows + own_rows
        corners = {corner["name"]: corner for corner in limits.get("corner", [])}
        if not corners:
            raise RunError("the limits name no corner")
        cells = config.get("library", {}).get("cells", [])
        if sorted(cells) != sorted(DRAWN + ESTIMATED):
            raise RunError(f"{CONFIG} lists the cells {', '.join(cells)}, not the five of the clamp")

        views = [read_view(ROOT, source, every_row, corners, cells) for source in sources(list(corners.values()))]
        model = None
        if not args.no_model:
            model = read_model(ROOT / MODEL_FOLDER, corners, every_row)
            check_model_sources(ROOT, ROOT / MODEL_FOLDER, corners)
        model_rows = [row["name"] for row in every_row if model_figure(row)]

        drawn = {cell: drawn_size(ROOT / "build" / "gds" / f"{cell}.gds", cell) for cell in DRAWN}
        areas = estimate_areas(drawn, {cell: ROOT / "build" / "xschem" / f"{cell}.spice" for cell in cells})

        ramp_limit = limit_for(spec_rows, "powerup.ipeak_ma")
        if ramp_limit.high is None:
            raise RunError("the power-up peak row sets no maximum")
        ramp_path = ROOT / args.ramp_map
        if not ramp_path.is_file():
            raise RunError(f"{args.ramp_map} is missing; the ramp-rate sweep (make sweeps) writes it")
        ramps = ramp_limits(ramp_path, corners, ramp_limit.high)
        zap_path = ROOT / args.powered_zaps
        zaps = read_zaps(zap_path, corners) if zap_path.is_file() else ([], None)
        rise_path = ROOT / args.hbm_rise
        hbm_rise = read_short_network(rise_path, corners) if rise_path.is_file() else None
        step_limit = limit_for(every_row, "supply_step.imean_ma")
        if step_limit.high is None:
            raise RunError("the supply-step row sets no maximum")
        steps = quiet_steps(ROOT / args.supply_step, corners, step_limit.high)

        head, _ = revision(BENCHES + OWN_BENCHES)
        kit_page = ROOT / "doc" / "kit_clamp.md"
        context = dict(root=ROOT, corners=corners, cells=cells, views=views, model=model,
                       no_model=args.no_model, model_rows=model_rows, spec_rows=spec_rows, own_rows=own_rows,
                       every_row=every_row,
                       areas=areas, ramps=ramps, ramp_limit=ramp_limit, zaps=zaps, hbm_rise=hbm_rise,
                       steps=steps, step_limit=step_limit, head=head,
                       kit_page=page_title(kit_page) if kit_page.is_file() else None,
                       model_page=model_page(ROOT))
        write_page(ROOT / args.out, context)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
