#!/usr/bin/env python3
"""Pulse-level and rise sweeps of the ESD benches and the supply-step sweep on the extracted core, written as
CSV files to doc/sweeps/."""
import argparse
import csv
import math
import pathlib
import re
import sys
import time
from dataclasses import dataclass, field

from simruns import (CONFIG, ROOT, Run, RunError, finite, fmt, load_limits, param, read_conditions, read_figures,
                     revision, revision_text, run_signoff, view_words)

CLAMP_LIMIT_V = 2.6
RISE_INDUCTANCES = {2: 1.5e-6, 5: 4e-6, 10: 7.5e-6}
SUPPLY_STEPS_V = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]


@dataclass
class Series:
    parameter: str
    column: str
    values: list


@dataclass
class Sweep:
    name: str
    benches: list
    parameter: str
    levels: list
    level_column: str
    figures: list
    note: str
    labels: dict = field(default_factory=dict)
    stop: str | None = None
    series: Series | None = None
    held: dict = field(default_factory=dict)

    def header(self):
        keys = ["bench"] if len(self.benches) > 1 else []
        series = [self.series.column] if self.series else []
        return [*keys, "corner", *series, self.level_column, *(column for column, _ in self.figures), "status"]

    def label(self, level):
        return f"{self.labels.get(level, level):g}"

    def groups(self):
        """The points of one bench at one corner, in table order; a stop ends only its own group."""
        levels = sorted(self.levels, key=abs)
        if not self.series:
            return [levels]
        return [[(value, level) for level in levels] for value in self.series.values]

    def labels_of(self, point):
        if not self.series:
            return [self.label(point)]
        value, level = point
        return [f"{value:g}", self.label(level)]

    def describe(self, point):
        if not self.series:
            return f"{self.parameter} {point:g}"
        value, level = point
        return f"{self.series.parameter} {value:g} and {self.parameter} {level:g}"


@dataclass
class Point:
    figures: dict | None = None
    reason: str | None = None


SWEEPS = [
    Sweep("tlp_iv", ["tlp"], "tlp_a", [0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.25, 1.5, 2, 2.5, 3], "level_a",
          [("vmean_v", "vmean"), ("imean_a", "imean"), ("vpeak_v", "vpeak")],
          "100 ns TLP with 10 ns rise; level_a is the current that the 50 Ohm source drives into 2.6 V "
          "(open circuit 50*level_a + 2.6 V); vmean_v and imean_a are means from 40 to 90 ns; each corner "
          f"is listed up to the first level whose peak reaches {CLAMP_LIMIT_V:g} V and the higher levels "
          "of the sweep are left out",
          stop="vpeak"),
    Sweep("vftlp", ["vftlp"], "tlp_a", [0.2, 0.3, 0.5, 0.75, 1, 1.25, 1.5, 2], "level_a",
          [("vpeak_v", "vpeak")],
          "VF-TLP with 1.8 ns rise and 5 ns flat top; level_a is the current that the 50 Ohm source "
          "drives into 2.6 V (open circuit 50*level_a + 2.6 V)",
          held={"rise_ns": 1.8}),
    Sweep("vftlp_rise", ["vftlp"], "rise_ns", [0.1, 0.3, 1, 1.8], "rise_ns",
          [("vpeak_v", "vpeak")],
          "VF-TLP with 5 ns flat top and a fall as fast as its rise; rise_ns is the time from 0 to the "
          "full level, and level_a the current that the 50 Ohm source drives into 2.6 V (open circuit "
          "50*level_a + 2.6 V)",
          series=Series("tlp_a", "level_a", [1, 2])),
    Sweep("hbm_level", ["hbm"], "hbm_kv", [0.5, 1, 2, 3, 4], "kv",
          [("vpeak_v", "vpeak"), ("ipeak_a", "ipeak")],
          "100 pF through 1.5 kOhm and 7.5 uH; ipeak_a is the peak current into VDD"),
    Sweep("hbm_rise", ["hbm"], "lhbm", sorted(RISE_INDUCTANCES.values()), "rise_ns_set",
          [("rise_ns", "rise_ns"), ("ishort_peak_a", "ishort_peak"), ("vpeak_v", "vpeak")],
          "2 kV through 1.5 kOhm; rise_ns_set names the network by its series inductance "
          "(1.5, 4 and 7.5 uH, the last being the 10 ns network of the hbm bench); rise_ns and "
          "ishort_peak_a are the 10 to 90% rise and the peak of the same network into 1 Ohm",
          {inductance: rise for rise, inductance in RISE_INDUCTANCES.items()}),
    Sweep("negative_hbm", ["hbm_neg"], "hbm_kv", [-0.5, -1, -2, -3, -4], "kv",
          [("vmin_v", "vmin"), ("ipeak_a", "ipeak"), ("iarray_share", "iarray_share"), ("gate_min_v", "gate_min")],
          "100 pF through 1.5 kOhm and 7.5 uH, negative; ipeak_a is the most negative current into VDD; "
          "iarray_share is the part of the charge through VDD over the 400 ns run that passes the "
          "array's strap resistor (xdut.rvdd), the rest flows through the junctions of the other blocks"),
    Sweep("negative_tlp", ["tlp_neg"], "tlp_a", [-0.1, -0.2, -0.3, -0.5, -0.75, -1, -1.5, -2], "level_a",
          [("vmean_v", "vmean"), ("imean_a", "imean"), ("iarray_share", "iarray_share"),
           ("gate_mean_v", "gate_mean")],
          "100 ns TLP with 10 ns rise, negative; level_a is the current that the 50 Ohm source drives "
          "into -2.6 V (open circuit 50*level_a - 2.6 V); every figure is a mean from 40 to 90 ns, and "
          "iarray_share is the current through the array's strap resistor (xdut.rvdd) over the "
          "current into VDD"),
    Sweep("powered_zaps", ["hbm_powered", "hbm_floating"], "hbm_kv", [0.5, 1, 2, 3, 4], "kv",
          [("vpeak_v", "vpeak"), ("vdd_5us_v", "vdd_5us")],
          "100 pF through 1.5 kOhm and 7.5 uH switched at 40 us onto the released rail, fed through "
          "1 Ohm and 5 nH (hbm_powered) or through a header that only sources, 5 nH and 1 nF of "
          "decoupling, so that the rail floats once the zap lifts it (hbm_floating); vdd_5us_v is VDD "
          "5 us after the zap"),
    Sweep("supply_step", ["supply_step"], "step_v", SUPPLY_STEPS_V, "step_v",
          [("vpeak_v", "vpeak"), ("gate_peak_v", "gate_peak"), ("ipeak_ma", "ipeak_ma"), ("imean_ma", "imean_ma")],
          "supply ramped to vdd in 10 us and raised by step_v in 2 ns at 40 us, fed through 1 Ohm and 5 nH "
          "with 1 nF of decoupling; vpeak_v, gate_peak_v and ipeak_ma are the peaks of VDD, GATE and the "
          "clamp current from the step to the end of the run 600 ns later, and imean_ma is the mean clamp "
          "current from 50 to 500 ns after the step, past the charging of the macro's own capacitance"),
]
BY_NAME = {sweep.name: sweep for sweep in SWEEPS}


# signoff runs

NOT_MEASURED = re.compile(r": row \S+, not measured: ")
FIGURE = re.compile(r"\w+=\S+")


def simulate(arguments, out, log, command=("signoff", "sim")):
    """Run one signoff sim and return its netlists, also when some of its runs failed."""
    try:
        return run_signoff(arguments, out, log, command)
    except RunError as error:
        # a row over a failed point stops run_signoff, so the summary is read from the log here
        if not NOT_MEASURED.search(str(error)):
            raise
    try:
        lines = pathlib.Path(log).read_text().splitlines()
    except OSError:
        raise RunError(f"{log} is missing") from None
    for line in lines:
        if line.startswith("SIGNOFF"):
            raise RunError(f"{' '.join(command)}: {line.strip()}")
    summary = [line for line in lines if line.startswith("Not a sign-off. ")]
    if not summary:
        raise RunError(f"{' '.join(command)} printed no summary of its netlists (see {log})")
    netlists = summary[-1][len("Not a sign-off. "):].split("; runs in")[0].strip()
    if not netlists:
        raise RunError(f"{' '.join(command)} named no netlists (see {log})")
    return netlists


def failure(said):
    """Why a run failed, from what signoff said of it, or None for a run that printed its figures."""
    pieces = said.strip().split(", ")
    if all(FIGURE.fullmatch(piece) for piece in pieces):
        empty = [piece.split("=")[0] for piece in pieces if piece.endswith("=none")]
        if not empty:
            return None
        return f"measure {' and '.join(empty)} found nothing"
    reason = said.split("; see ")[0].strip()
    if not reason:
        raise RunError("signoff gave no reason for a failed run")
    return reason


def run_states(text, benches):
    """{(bench, folder): reason} for every run of these benches that signoff reported; None for a good run."""
    states = {}
    for line in text.splitlines():
        bench, _, rest = line.partition(" ")
        if bench not in benches or ": " not in rest:
            continue
        where, said = rest.split(": ", 1)
        folder = re.sub(r"[ =]", "_", where.strip())
        if (bench, folder) in states:
            raise RunError(f"signoff reported run {bench} {where} twice")
        states[(bench, folder)] = failure(said)
    return states


def corner_of(run, corners):
    named = [corner for corner in corners
             if run.folder == corner["name"] or run.folder.startswith(corner["name"] + "_")]
    if not named:
        raise RunError(f"run {run.folder} is at no corner of the limits")
    corner = max(named, key=lambda corner: len(corner["name"]))
    same = (run.process == corner["process"] and math.isclose(run.temp, corner["temp"])
            and run.res == corner.get("res", "typ") and run.cap == corner.get("cap", "typ"))
    if not same or run.mismatch:
        raise RunError(f"run {run.folder} ran at {run.process}, {run.temp:g} C, res {run.res}, cap {run.cap}"
                       f"{', with mismatch' if run.mismatch else ''}, not at corner {corner['name']}")
    return corner["name"]


def setting_of(run, parameter, values):
    value = param(run, parameter)
    for level in values:
        if math.isclose(value, level, rel_tol=1e-9):
            return level
    raise RunError(f"run {run.folder} sets {parameter} to {value:g}, which the sweep does not ask for")


def level_of(run, sweep):
    level = setting_of(run, sweep.parameter, sweep.levels)
    if not sweep.series:
        return level
    return setting_of(run, sweep.series.parameter, sweep.series.values), level


def read_points(out, log, sweep, corners):
    """{(bench, corner, level): Point} of one signoff sim, with a reason for each failed run."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError:
        raise RunError(f"{log} is missing") from None
    states = run_states(text, sweep.benches)
    points = {}
    for bench in sweep.benches:
        folder = pathlib.Path(out) / "spec" / bench
        if not folder.is_dir():
            raise RunError(f"{folder} is missing")
        for run_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
            if (bench, run_folder.name) not in states:
                raise RunError(f"signoff said nothing of run {bench} {run_folder.name} (see {log})")
            reason = states.pop((bench, run_folder.name))
            run = Run(run_folder.name, **read_conditions(run_folder / "run.sp"))
            key = (bench, corner_of(run, corners), level_of(run, sweep))
            if key in points:
                raise RunError(f"{bench} ran twice at {key[1]} with {sweep.describe(key[2])}")
            if reason:
                points[key] = Point(reason=reason)
                continue
            run.figures = read_figures(run_folder / "run.log")
            points[key] = Point(figures={name: run.figure(name) for _, name in sweep.figures})
    if states:
        bench, folder = sorted(states)[0]
        raise RunError(f"signoff reported run {bench} {folder}, which left no folder under {out}")
    missing = [f"{bench} at {corner['name']} with {sweep.describe(level)}"
               for bench in sweep.benches for corner in corners for group in sweep.groups() for level in group
               if (bench, corner["name"], level) not in points]
    if missing:
        raise RunError(f"no run of {', '.join(missing)}")
    return points


# tables

def row_of(sweep, bench, corner, level, point):
    keys = [bench] if len(sweep.benches) > 1 else []
    if point.reason:
        return [*keys, corner, *sweep.labels_of(level), *([""] * len(sweep.figures)), f"failed: {point.reason}"]
    return [*keys, corner, *sweep.labels_of(level), *(fmt(point.figures[name]) for _, name in sweep.figures), "ok"]


def rows_of(sweep, points, corners):
    """CSV rows in the order of the benches, corners, series and levels, each group up to its stop level."""
    rows = []
    for bench in sweep.benches:
        for corner in corners:
            for group in sweep.groups():
                for level in group:
                    point = points[(bench, corner["name"], level)]
                    rows.append(row_of(sweep, bench, corner["name"], level, point))
                    if sweep.stop and point.figures and point.figures[sweep.stop] >= CLAMP_LIMIT_V:
                        break
    return rows


# largest quiet supply step

@dataclass
class QuietStep:
    """Largest step that leaves the clamp off; bound 'below' or 'at least' when the sweep does not reach it."""
    step: float
    bound: str | None = None
    quiet_above: list = field(default_factory=list)

    def text(self):
        return f"{self.bound} {fmt(self.step)}" if self.bound else fmt(self.step)


def reading(row, name, where):
    value = row.get(name)
    if value is None or not str(value).strip():
        raise RunError(f"{where}: no {name}")
    return finite(value, f"{where}: {name}")


def largest_quiet_step(rows, limit_ma):
    """Largest step whose imean_ma, and that of every smaller step, is at most limit_ma.

    rows are those of one corner of supply_step.csv, as strings or numbers. A failed run at or
    below the first step over the limit leaves the answer open and fails; one above it does not
    change the answer."""
    rows = list(rows)
    if not rows:
        raise RunError("no step to pick from")
    corners = {row.get("corner") for row in rows}
    if len(corners) != 1:
        raise RunError(f"the steps come from more than one corner: {', '.join(sorted(map(str, corners)))}")
    currents = {}
    for row in rows:
        step = reading(row, "step_v", "supply step")
        where = f"the {fmt(step)} V step"
        if step in currents:
            raise RunError(f"{where} is listed twice")
        status = str(row.get("status", "")).strip()
        if status.startswith("failed"):
            currents[step] = None
        elif status == "ok":
            currents[step] = reading(row, "imean_ma", where)
        else:
            raise RunError(f"{where} has the status '{status}'")

    steps = sorted(currents)
    quiet = None
    for number, step in enumerate(steps):
        if currents[step] is None:
            raise RunError(f"the {fmt(step)} V step failed, so the largest step under {fmt(limit_ma)} mA is open")
        if currents[step] > limit_ma:
            above = [larger for larger in steps[number + 1:]
                     if currents[larger] is not None and currents[larger] <= limit_ma]
            if quiet is None:
                return QuietStep(step, "below", above)
            return QuietStep(quiet, quiet_above=above)
        quiet = step
    return QuietStep(quiet, "at least")


def write_table(path, comment, header, rows):
    if "\n" in comment:
        raise RunError("the comment of a sweep table must be one line")
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def arguments_of(sweep, corners, jobs, schematic=False):
    # a row with an at of its own would add runs outside the sweep, so every condition is set here
    settings = {sweep.parameter: sweep.levels, **{name: [value] for name, value in sweep.held.items()}}
    if sweep.series:
        settings[sweep.series.parameter] = sweep.series.values
    conditions = [word for name, values in settings.items()
                  for word in ("--at", f"{name}={','.join(f'{value:g}' for value in values)}")]
    return [CONFIG, *sweep.benches, "--corner", ",".join(corner["name"] for corner in corners),
            *conditions, *(["--schematic"] if schematic else []), "-j", str(jobs)]


def run_sweep(sweep, corners, out, folder, jobs, schematic=False):
    arguments = arguments_of(sweep, corners, jobs, schematic)
    head, changed = revision(sweep.benches)
    netlists = simulate(arguments, out / sweep.name, out / f"{sweep.name}.log")
    views, _ = view_words(netlists)
    if schematic and views != "schematic netlists":
        raise RunError(f"the {sweep.name} sweep ran on the {views}, not on the schematics")
    if not schematic and views == "schematic netlists":
        raise RunError(f"the {sweep.name} sweep ran on the schematics, not on the extracted core")
    points = read_points(out / sweep.name, out / f"{sweep.name}.log", sweep, corners)
    how = (f"python3 scripts/sweeps.py --only {sweep.name} --schematic" if schematic
           else f"make sweeps, or python3 scripts/sweeps.py --only {sweep.name}")
    comment = (f"generated by scripts/sweeps.py ({how}) "
               f"on {revision_text(head, changed)}; {views}; signoff sim {' '.join(arguments)}; {sweep.note}")
    rows = rows_of(sweep, points, corners)
    write_table(folder / f"{sweep.name}.csv", comment, sweep.header(), rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", action="append", choices=list(BY_NAME),
                        help="this sweep alone; may be given more than once")
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--folder", help="where the tables go; doc/sweeps, or the --out folder with --schematic")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--schematic", action="store_true",
                        help="every cell as its schematic, for a trial run; the recorded tables are extracted")
    args = parser.parse_args(argv)
    # a trial on the schematics must not replace the recorded tables unless asked to
    tables = args.folder or (args.out if args.schematic else "doc/sweeps")
    out, folder = ROOT / args.out, ROOT / tables
    chosen = [BY_NAME[name] for name in args.only] if args.only else SWEEPS
    errors = []
    try:
        corners = load_limits().get("corner", [])
        if not corners:
            raise RunError("the limits name no corner")
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)

    # a broken sweep stops only itself; the others still run
    for sweep in chosen:
        print(f"sweep {sweep.name}", flush=True)
        start = time.monotonic()
        try:
            rows = run_sweep(sweep, corners, out, folder, args.jobs, args.schematic)
        except RunError as error:
            print(f"error: {sweep.name}: {error}", file=sys.stderr)
            errors.append(sweep.name)
            continue
        failed = [row for row in rows if row[-1] != "ok"]
        print(f"wrote {tables}/{sweep.name}.csv: {len(rows)} points, {len(failed)} failed, "
              f"{time.monotonic() - start:.0f} s", flush=True)
        for row in failed:
            print(f"  {' '.join(cell for cell in row[:-1] if cell)}: {row[-1]}")
    if errors:
        print(f"error: no table for {', '.join(errors)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
