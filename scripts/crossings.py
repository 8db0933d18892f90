#!/usr/bin/env python3
"""Corner crossings: four benches where the ranges of process, supply, temperature and passives
cross outside the sign-off corners, written to doc/corners.md."""
import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

from simruns import (CONFIG, LIMITS, ROOT, RunError, check_values, fmt, limit_for, load_config, load_limits, meets,
                     param, read_runs, read_values, revision, revision_text, run_signoff, spread, view_words)

BENCHES = ["function", "powerup", "detector", "dist_pos"]
JUDGED = [("function", "errors", "function errors"),
          ("powerup", "ipeak_ma", "powerup peak (mA)"),
          ("powerup", "isettle_ua", "powerup settled (uA)"),
          ("detector", "tau_us", "detector tau (us)"),
          ("dist_pos", "vdev_pct", "dist_pos rail error (%)"),
          ("dist_pos", "isettle_ua", "dist_pos settled (uA)")]
MISMATCH = [("function", "ss_hot"), ("function", "ss_cold"), ("dist_pos", "ff_hot")]
SAMPLES = 16


@dataclass
class Crossing:
    name: str
    process: str
    supply: str
    temperature: str
    passives: str
    reason: str


CROSSINGS = [
    Crossing("ss_hv_cold", "ss", "high", "cold", "wcs",
             "slowest release and longest detector time constant, as at ss_cold"),
    Crossing("ff_lv_cold", "ff", "low", "cold", "wcs",
             "slowest release and longest detector time constant; the cold fast transistors leak "
             "too little for the ff_hot hazard"),
    Crossing("ff_lv_hot", "ff", "low", "hot", "wcs",
             "leakiest transistors with the longest DET lag, so a false set at power-up and the "
             "settle current, as at ff_hot"),
    Crossing("tt_lv_cold", "tt", "low", "cold", "wcs",
             "least keeper headroom with the slowest release, as at ss_cold"),
    Crossing("tt_hv_cold", "tt", "high", "cold", "wcs",
             "slowest release and longest detector time constant"),
    Crossing("tt_lv_hot", "tt", "low", "hot", "bcs",
             "fastest release and shortest detector time constant, so the release acting inside "
             "an event and an early let-go of the trigger, as at ss_hot"),
    Crossing("tt_hv_hot", "tt", "high", "hot", "wcs",
             "most off-current at the highest supply with the longest DET lag, as at ff_hot"),
    Crossing("ff_hot_bcs", "ff", "high", "hot", "bcs",
             "opposite to ff_hot: shortest detector and release time constants on the leakiest "
             "transistors"),
    Crossing("ss_hot_wcs", "ss", "low", "hot", "wcs",
             "opposite to ss_hot: slowest release and longest DET lag on the weakest transistors"),
]


def ranges(corners):
    if not corners:
        raise RunError("the limits name no corner")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    return ({"low": min(supplies), "high": max(supplies)},
            {"cold": min(temperatures), "hot": max(temperatures)})


def conditions(crossing, corners):
    supplies, temperatures = ranges(corners)
    return dict(process=crossing.process, vdd=supplies[crossing.supply],
                temp=temperatures[crossing.temperature], res=crossing.passives, cap=crossing.passives)


def scratch_config(config_text, crossings, corners):
    """The sign-off configuration with the crossings added as corners."""
    lines = [config_text.rstrip(), "", "# crossings, written by scripts/crossings.py"]
    for crossing in crossings:
        wanted = conditions(crossing, corners)
        lines += ["", "[[corner]]", f'name = "{crossing.name}"', f'process = "{wanted["process"]}"',
                  f"vdd = {wanted['vdd']}", f"temp = {wanted['temp']}",
                  f'res = "{wanted["res"]}"', f'cap = "{wanted["cap"]}"']
        # the bipolar corner follows the process, as in the limits; the clamp has no HBT
        if crossing.process in ("ss", "ff"):
            lines.append(f'hbt = "{"wcs" if crossing.process == "ss" else "bcs"}"')
        # no crossing is the typical corner, so each takes the maximum cut resistance, as every corner but tt does
        lines.append("params = {wire = 1}")
    return "\n".join(lines) + "\n"


def check_run(run, name, wanted):
    seen = dict(process=run.process, res=run.res, cap=run.cap, temp=run.temp)
    if "vdd" in wanted:
        seen["vdd"] = param(run, "vdd")
    for key, value in wanted.items():
        same = math.isclose(seen[key], value) if isinstance(value, float | int) else seen[key] == value
        if not same:
            raise RunError(f"run {run.folder} ran with {key} {seen[key]}, not {value} of {name}")


def crossing_figures(runs_by_bench, crossings, corners):
    """{crossing: {(bench, figure): value}} from one run of each bench at each crossing."""
    table = {}
    for crossing in crossings:
        wanted = conditions(crossing, corners)
        figures = {}
        for bench in BENCHES:
            runs = [run for run in runs_by_bench[bench] if run.folder == crossing.name]
            if len(runs) != 1:
                raise RunError(f"no run of {bench} at {crossing.name}")
            run = runs[0]
            if run.mismatch:
                raise RunError(f"run {run.folder} of {bench} has mismatch")
            check_run(run, crossing.name, wanted if bench != "powerup"
                      else {key: wanted[key] for key in ("process", "res", "cap", "temp")})
            for judged_bench, name, _ in JUDGED:
                if judged_bench == bench:
                    figures[(bench, name)] = run.figure(name)
        table[crossing.name] = figures
    return table


def misses(figures, limits):
    """Names of the judged figures that miss their limit, in the order of JUDGED."""
    missed = []
    for bench, name, _ in JUDGED:
        if not meets(figures[(bench, name)], limits[(bench, name)]):
            missed.append(f"{bench}.{name}")
    return missed


def sample_spread(runs, corner, figures, samples):
    """{figure: (least, greatest, seeds)} over the mismatch samples of one corner."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_\d+$")
    chosen = [run for run in runs if pattern.match(run.folder)]
    for run in chosen:
        if not run.mismatch:
            raise RunError(f"run {run.folder} has no mismatch models")
    seeds = sorted(run.seed for run in chosen)
    if len(set(seeds)) != samples or len(seeds) != samples:
        raise RunError(f"{len(set(seeds))} distinct seeds of {samples} ran at {corner}")
    result = {}
    for name in figures:
        least, greatest = spread(run.figure(name) for run in chosen)
        result[name] = (least, greatest, seeds)
    return result


def judged_text(value, limit):
    return fmt(value) if meets(value, limit) else f"**{fmt(value)}**"


def write_page(path, crossings, corners, table, limits, spreads, tag, netlists, head, changed, jobs,
               scratch):
    views, short = view_words(netlists)
    rev = f"revision {head}"
    supplies, temperatures = ranges(corners)
    names = ",".join(crossing.name for crossing in crossings)
    failed = {crossing.name: misses(table[crossing.name], limits) for crossing in crossings}
    lines = ["<!-- generated by `make crossings` (scripts/crossings.py); rerun the target, do not edit -->",
             "",
             "# Corner crossings",
             "",
             f"Generated by `make crossings` (scripts/crossings.py) from {revision_text(head, changed)}. Every figure "
             f"is from the {views} (signoff reported: {netlists}).",
             "",
             "The four sign-off corners pair slow transistors with low supply and fast transistors "
             "with high supply. The crossings below run the function, powerup, detector and dist_pos "
             f"benches where the specification's ranges cross otherwise: supply {fmt(supplies['low'])} "
             f"or {fmt(supplies['high'])} V, {fmt(temperatures['cold'])} or {fmt(temperatures['hot'])} C, "
             "process ss, tt or ff, and passives bcs or wcs. The powerup bench ramps to 1.32 V at "
             "every crossing, so only process, temperature and passives set it.",
             "",
             "`signoff sim --at` sets the supply and temperature of a corner but neither its process "
             "nor its passives, so the script writes a scratch configuration under build/, the "
             "sign-off configuration with each crossing added as a corner, and runs the benches "
             "there. The process, supply, temperature and passives of each row below are read back "
             "from the deck that ran.",
             "",
             f"The target makes {len(crossings) * len(BENCHES) + len(MISMATCH) * (SAMPLES + 1)} runs, "
             f"at most {jobs} at a time.",
             "",
             "## Crossings",
             "",
             "The passives of the first seven crossings are chosen by hazard (wcs is the kit's high "
             "resistance and capacitance). The last two take the passives opposite to those of "
             "ff_hot and ss_hot. Every crossing takes the maximum contact and via resistance in the "
             "array wiring (wire = 1), as every sign-off corner other than tt does.",
             "",
             "| Crossing | Process | Supply (V) | Temperature (C) | Passives | Hazard |",
             "|---|---|---|---|---|---|"]
    for crossing in crossings:
        wanted = conditions(crossing, corners)
        lines.append(f"| {crossing.name} | {wanted['process']} | {fmt(wanted['vdd'])} "
                     f"| {fmt(wanted['temp'])} | {crossing.passives} | {crossing.reason} |")

    lines += ["", "## Results", "",
              "Figures that miss the specification's limit are in bold.", "",
              "| Crossing | " + " | ".join(label for _, _, label in JUDGED) + " | Result |",
              "|---|" + "---|" * (len(JUDGED) + 1),
              "| limit | " + " | ".join(limits[(bench, name)].text() for bench, name, _ in JUDGED)
              + " | |"]
    for crossing in crossings:
        figures = table[crossing.name]
        cells = [judged_text(figures[(bench, name)], limits[(bench, name)]) for bench, name, _ in JUDGED]
        result = "met" if not failed[crossing.name] else "missed"
        lines.append(f"| {crossing.name} | " + " | ".join(cells) + f" | {result} |")
    rows = sorted({row for bench, name, _ in JUDGED for row in limits[(bench, name)].rows})
    lines += ["", f"The limits are those of the specification's rows {', '.join(rows)}. "
              f"{short}, `signoff sim {scratch} {' '.join(BENCHES)} "
              f"--corner {names} --samples 0 -j {jobs}`, {rev}.", ""]

    missed_lines = [f"- {name}: " + ", ".join(
        f"{figure} {fmt(table[name][tuple(figure.split('.'))])} against "
        f"{limits[tuple(figure.split('.'))].text()}" for figure in failed[name])
        for name in failed if failed[name]]
    lines += ["### Misses", ""]
    lines += missed_lines if missed_lines else ["No crossing misses a limit."]
    lines.append("")

    lines += ["## Mismatch", "",
              f"{SAMPLES} mismatch samples of each bench, with the kit's mismatch models of the corner "
              "and fixed seeds (signoff's default draw).", "",
              "| Bench | Corner | Seeds | Figure | Least | Greatest | Limit | Result |",
              "|---|---|---|---|---|---|---|---|"]
    mismatch_misses = []
    for (bench, corner), figures in spreads.items():
        for name, (least, greatest, seeds) in figures.items():
            limit = limits[(bench, name)]
            result = "met" if meets(least, limit) and meets(greatest, limit) else "missed"
            if result == "missed":
                mismatch_misses.append(f"- {bench} at {corner}: {name} from {fmt(least)} to "
                                       f"{fmt(greatest)} against {limit.text()}")
            lines.append(f"| {bench} | {corner} | {seeds[0]} to {seeds[-1]} | {name} | {fmt(least)} "
                         f"| {fmt(greatest)} | {limit.text()} | {result} |")
    lines += ["", f"{short}, `signoff sim {CONFIG} function --corner ss_hot,ss_cold "
              f"--samples {SAMPLES} -j {jobs}` and `signoff sim {CONFIG} dist_pos --corner ff_hot "
              f"--samples {SAMPLES} -j {jobs}`, {rev}.", ""]
    lines += mismatch_misses if mismatch_misses else ["No mismatch sample misses a limit."]
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))
    return failed, mismatch_misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--page", default="doc/corners.md")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    try:
        limits_file = load_limits()
        spec_rows = limits_file.get("spec", [])
        every_row = spec_rows + load_config().get("spec", [])
        corners = limits_file.get("corner", [])
        limits = {(bench, name): limit_for(spec_rows, f"{bench}.{name}") for bench, name, _ in JUDGED}
        head, changed = revision(BENCHES)
        out.mkdir(parents=True, exist_ok=True)

        # crossings through a scratch configuration
        try:
            config_text = (ROOT / CONFIG).read_text()
        except OSError as error:
            raise RunError(f"cannot read {CONFIG}: {error}") from None
        scratch = out / "crossings.toml"
        scratch.write_text(scratch_config(config_text, CROSSINGS, corners))
        print("crossings", flush=True)
        names = ",".join(crossing.name for crossing in CROSSINGS)
        netlists = {run_signoff([str(scratch.relative_to(ROOT)), *BENCHES, "--corner", names,
                                 "--samples", "0", "-j", str(args.jobs)], out / "runs", out / "runs.log")}
        runs = {bench: read_runs(out / "runs", bench) for bench in BENCHES}
        tags = {check_values(read_values(out / "runs" / "spec" / "values.csv"), runs, every_row)}
        table = crossing_figures(runs, CROSSINGS, corners)

        # mismatch
        spreads = {}
        for bench in ("function", "dist_pos"):
            bench_corners = [corner for mismatch_bench, corner in MISMATCH if mismatch_bench == bench]
            print(f"mismatch of {bench}", flush=True)
            folder = out / f"{bench}_mismatch"
            netlists.add(run_signoff([CONFIG, bench, "--corner", ",".join(bench_corners), "--samples",
                                      str(SAMPLES), "-j", str(args.jobs)], folder, out / f"{bench}_mismatch.log"))
            bench_runs = read_runs(folder, bench)
            tags.add(check_values(read_values(folder / "spec" / "values.csv"), {bench: bench_runs}, every_row))
            by_name = {corner["name"]: corner for corner in corners}
            for corner in bench_corners:
                wanted = {key: by_name[corner].get(key, "typ") for key in ("process", "res", "cap", "temp")}
                for run in bench_runs:
                    if re.match(rf"^{re.escape(corner)}(_sample_\d+)?$", run.folder):
                        check_run(run, corner, wanted)
                figures = [name for judged_bench, name, _ in JUDGED if judged_bench == bench]
                spreads[(bench, corner)] = sample_spread(bench_runs, corner, figures, SAMPLES)

        if len(tags) != 1 or len(netlists) != 1:
            raise RunError(f"the runs used different netlists: {sorted(tags)}, {sorted(netlists)}")
        failed, mismatch_misses = write_page(ROOT / args.page, CROSSINGS, corners, table, limits, spreads,
                                             tags.pop(), netlists.pop(), head, changed, args.jobs,
                                             scratch.relative_to(ROOT))
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.page}")
    for name, figures in failed.items():
        if figures:
            print(f"missed at {name}: {', '.join(figures)}")
    for line in mismatch_misses:
        print(f"missed{line[1:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
