"""Run `signoff sim` and read back what its runs printed."""
import csv
import math
import pathlib
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/fatfet_clamp.toml"
LIMITS = "signoff/fatfet_clamp.limits.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


@dataclass
class Run:
    folder: str
    process: str
    res: str
    cap: str
    temp: float
    seed: int
    mismatch: bool
    params: dict
    figures: dict = field(default_factory=dict)

    def figure(self, name):
        if name not in self.figures:
            raise RunError(f"run {self.folder} printed no {name}")
        return self.figures[name]


@dataclass
class Limit:
    figure: str
    low: float | None
    high: float | None
    rows: list

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{fmt(self.low)} to {fmt(self.high)}"
        if self.high is not None:
            return f"at most {fmt(self.high)}"
        return f"at least {fmt(self.low)}"


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: '{text}' is not a finite number")
    return value


def fmt(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e6:
        digits = 2 - math.floor(math.log10(abs(value)))
        text = f"{round(value, digits):.{max(digits, 0)}f}"
        return text.rstrip("0").rstrip(".") if "." in text else text
    return f"{value:.3g}"


# limits

def load_limits(path=ROOT / LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RunError(f"cannot read the limits: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def load_config(path=ROOT / CONFIG):
    """The project's own configuration, whose rows values.csv also names."""
    return load_limits(path)


def limit_for(rows, figure):
    """Tightest bound over the binding rows that hold one figure at every corner."""
    chosen = [row for row in rows
              if row.get("figure") == figure and not row.get("stretch") and "corners" not in row]
    if not chosen:
        raise RunError(f"no binding row holds {figure} at every corner")
    lows = [row["min"] for row in chosen if "min" in row]
    highs = [row["max"] for row in chosen if "max" in row]
    if not lows and not highs:
        raise RunError(f"the rows of {figure} set no bound")
    return Limit(figure, max(lows) if lows else None, min(highs) if highs else None,
                 [row["name"] for row in chosen])


def meets(value, limit):
    if not math.isfinite(value):
        raise RunError(f"{limit.figure}: {value} cannot be judged")
    if limit.low is not None and value < limit.low:
        return False
    if limit.high is not None and value > limit.high:
        return False
    return True


def spread(values):
    values = list(values)
    if not values:
        raise RunError("no values to spread")
    return min(values), max(values)


# runs

def revision(benches):
    """Short commit and the design files of these benches that differ from it."""
    paths = ["cells", "layout", "spice", *(f"benches/{bench}.sp" for bench in benches), CONFIG, LIMITS]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"cannot read the git revision: {error}") from None
    if not head:
        raise RunError("git gave no revision")
    return head, sorted(line[3:] for line in status.splitlines() if line.strip())


def revision_text(head, changed):
    if not changed:
        return f"revision {head}"
    return (f"revision {head}, with uncommitted changes to {', '.join(changed)} in the working tree "
            "the runs were made from")


def run_signoff(arguments, out, log, command=("signoff", "sim")):
    """Run one signoff sim into an emptied folder; return what it says of the netlists."""
    out = pathlib.Path(out)
    if out.exists():
        shutil.rmtree(out)
    try:
        result = subprocess.run([*command, *arguments, "--out", str(out)], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start {command[0]}: {error}") from None
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    shown = " ".join([*command, *arguments])

    # exit 1 is a missed row, which the pages report; anything else is a broken run
    if result.returncode not in (0, 1):
        raise RunError(f"{shown} exited with {result.returncode} (see {log})")
    lines = result.stdout.splitlines()
    for line in lines:
        if "not measured" in line or "gave no value" in line or line.startswith("SIGNOFF"):
            raise RunError(f"{shown}: {line.strip()}")
    summary = [line for line in lines if line.startswith("Not a sign-off. ")]
    if not summary:
        raise RunError(f"{shown} printed no summary of its netlists (see {log})")
    netlists = summary[-1][len("Not a sign-off. "):].split("; runs in")[0].strip()
    if not netlists:
        raise RunError(f"{shown} named no netlists (see {log})")
    return netlists


def view_words(netlists):
    """Long and short words for the views that signoff reported, e.g. 'Schematic of A, B'."""
    match = re.fullmatch(r"Schematic of (.+)", netlists)
    if not match:
        raise RunError(f"cannot read the views from '{netlists}'")
    schematic = [cell.strip() for cell in match.group(1).split(",")]
    cells = load_config().get("library", {}).get("cells")
    if not cells:
        raise RunError(f"{CONFIG} lists no cells")
    if set(cells) <= set(schematic):
        return "schematic netlists", "Schematic"
    listed = " and ".join(schematic) if len(schematic) < 3 else ", ".join(schematic[:-1]) + " and " + schematic[-1]
    return f"extracted core, with {listed} as schematics", "Extracted core"


ASSIGNMENT = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RunError(f"{path} is missing") from None
    figures = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise RunError(f"{path}: {line.strip()}")
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name = match.group(1)
        value = finite(match.group(2), f"{path}: {name}")
        # meas and print can show one value to different digits
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-6, abs_tol=1e-15):
            raise RunError(f"{path}: {name} printed twice with different values")
        figures[name] = value
    return figures


LIBRARY = re.compile(r"^\.lib\s+\S*corner(\w+)\.lib\s+(\w+)", re.M)


def read_conditions(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RunError(f"{path} is missing") from None
    sections = dict(LIBRARY.findall(text))
    for kind in ("MOSlv", "RES", "CAP"):
        if kind not in sections:
            raise RunError(f"{path} loads no corner{kind}.lib")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    seeds = re.findall(r"^\.option\s+seed=(\d+)", text, re.M)
    if not temps or not seeds:
        raise RunError(f"{path} sets no temperature or seed")

    # the deck's own .param comes between two copies of signoff's; the last one holds
    params = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            params[name] = value

    def corner_of(kind, prefix):
        return sections[kind].removeprefix(prefix).removesuffix("_mismatch")

    return dict(process=corner_of("MOSlv", "mos_"), res=corner_of("RES", "res_"),
                cap=corner_of("CAP", "cap_"), temp=finite(temps[-1], f"{path}: .temp"),
                seed=int(seeds[-1]), mismatch=sections["MOSlv"].endswith("_mismatch"),
                params=params)


def read_runs(out, bench):
    folder = pathlib.Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder} is missing")
    runs = []
    for run_folder in sorted(p for p in folder.iterdir() if p.is_dir()):
        conditions = read_conditions(run_folder / "run.sp")
        runs.append(Run(run_folder.name, figures=read_figures(run_folder / "run.log"), **conditions))
    if not runs:
        raise RunError(f"{folder} holds no run")
    return runs


def param(run, name):
    if name not in run.params:
        raise RunError(f"run {run.folder} sets no {name}")
    return finite(run.params[name], f"run {run.folder}: {name}")


def read_values(path):
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError:
        raise RunError(f"{path} is missing") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise RunError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(row)} fields")
        entry = dict(zip(VALUES_HEADER, row))
        entry["value"] = finite(entry["value"], f"{path}:{number}")
        values.append(entry)
    return values


def check_values(values, runs_by_bench, spec_rows):
    """Hold every judged value against the figure that its run printed; return the netlist tag."""
    figures = {row["name"]: row["figure"] for row in spec_rows}
    for entry in values:
        if entry["row"] not in figures:
            raise RunError(f"values.csv names an unknown row {entry['row']}")
        bench, name = figures[entry["row"]].split(".", 1)
        folder = re.sub(r"[ =]", "_", entry["where"])
        runs = [run for run in runs_by_bench.get(bench, []) if run.folder == folder]
        if len(runs) != 1:
            raise RunError(f"values.csv: {entry['row']} at {entry['where']} has no run of {bench}")
        printed = runs[0].figure(name)
        if not math.isclose(printed, entry["value"], rel_tol=1e-5, abs_tol=1e-12):
            raise RunError(f"values.csv: {entry['row']} at {entry['where']} reads {entry['value']}, "
                           f"the run printed {printed}")
    tags = sorted({entry["netlist"] for entry in values})
    if not tags or "" in tags:
        raise RunError("values.csv names no netlist")
    return "+".join(tags)
