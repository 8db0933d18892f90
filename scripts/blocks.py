#!/usr/bin/env python3
"""Run the block decks of benches/blocks at every corner and write doc/blocks.md."""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = "signoff/fatfet_clamp.limits.toml"
CELLS = ["fc_rc_detector", "fc_trigger", "fc_gate_driver", "fc_release", "fc_bigfet_array"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
SUPPLIES = ["1v08", "1v20", "1v32"]
STATES = ["unpowered", "powering", "released"]

FIGURES = {
    "powered_edge": [name for state in STATES for name in (f"itrigger_{state}_ua", f"ipulldown_{state}_ua", f"kb_{state}", f"vdd_{state}")],
    "release_current": [f"{kind}_{supply}" for supply in SUPPLIES
                        for kind in ("relb_high", "relb_low", "idd_up_ua", "idd_down_ua")],
    "release_tau": ["release_tau_us"],
    "release_trips": ["trip_rise_v", "trip_fall_v"],
    "release_edge": ["relb_lag_v"],
    "release_event": ["por_event_v", "trip_2v_v"],
    "driver_times": ["hold_ns", "vdd_set_v", "kb_set_v", "latch_us"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BlockError(Exception):
    pass


def parse_log(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BlockError(f"{name}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{name}: {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("not printed: " + " ".join(missing))
    return found


def read_runs(run_dir):
    results = {}
    for bench, names in FIGURES.items():
        for corner in CORNERS:
            log = pathlib.Path(run_dir) / corner / "spec" / bench / corner / "run.log"
            if not log.is_file():
                raise BlockError(f"no log {log}")
            try:
                results[bench, corner] = parse_log(log.read_text(errors="replace"), names)
            except BlockError as error:
                raise BlockError(f"{log}: {error}") from None
    return results


def supply_volts(tag):
    return float(tag[0] + "." + tag[2:])


def worst_supply_current(figures):
    worst = None
    for supply in SUPPLIES:
        volts = supply_volts(supply)
        high, low = figures[f"relb_high_{supply}"], figures[f"relb_low_{supply}"]
        # an unforced POR leaves RELB low over the whole sweep
        if high < 0.9 * volts or low > 0.1 * volts:
            raise BlockError(f"RELB did not switch at {volts:g} V (high {high:g}, low {low:g}), so POR was not forced")
        for direction in ("up", "down"):
            current = figures[f"idd_{direction}_ua_{supply}"]
            if worst is None or current > worst[0]:
                worst = (current, volts)
    return worst


def driver_times(corner, figures):
    if figures["kb_set_v"] > 0.1 * figures["vdd_set_v"]:
        raise BlockError(f"{corner}: KB at {figures['kb_set_v']:g} V after the fast start, so the keeper did not set")
    for name in ("hold_ns", "latch_us"):
        if figures[name] <= 0:
            raise BlockError(f"{corner}: {name} is {figures[name]:g}, so nothing was timed")
    return {"hold_us": figures["hold_ns"] / 1000, "latch_us": figures["latch_us"]}


def pick(results):
    table = {}
    for corner in CORNERS:
        edge = results["powered_edge", corner]
        ratios = {}
        for state in STATES:
            trigger, pulldown = edge[f"itrigger_{state}_ua"], edge[f"ipulldown_{state}_ua"]
            if trigger <= 0:
                raise BlockError(f"{corner}, {state}: the trigger current does not flow into GATE")
            # a driver that sources current into GATE does not oppose the trigger at all
            ratios[state] = trigger / pulldown if pulldown > 0 else math.inf
            if state != "unpowered" and edge[f"kb_{state}"] < 0.9 * edge[f"vdd_{state}"]:
                raise BlockError(f"{corner}, {state}: KB at {edge[f'kb_{state}']:g} V is not held high")
        event = results["release_event", corner]
        trips = results["release_trips", corner]
        times = driver_times(corner, results["driver_times", corner])
        table[corner] = {
            "ratios": ratios,
            "idd": worst_supply_current(results["release_current", corner]),
            "tau_us": results["release_tau", corner]["release_tau_us"],
            "trip_rise_v": trips["trip_rise_v"],
            "trip_fall_v": trips["trip_fall_v"],
            "relb_lag_v": results["release_edge", corner]["relb_lag_v"],
            "por_event_v": event["por_event_v"],
            "trip_2v_v": event["trip_2v_v"],
            "event_margin_v": event["trip_2v_v"] - event["por_event_v"],
            **times,
        }
    return table


RATIO_MIN = 4
RELEASE_CURRENT_MAX_UA = 10
RELB_LAG_MAX_V = 0.3
HOLD_MIN_US = 1
LATCH_MIN_US = 2
LATCH_MAX_US = 4.5


def misses(table):
    found = []
    for corner in CORNERS:
        figures = table[corner]
        for state in STATES:
            if figures["ratios"][state] < RATIO_MIN:
                found.append(f"the trigger to pull-down ratio is {figures['ratios'][state]:.1f} at {corner}, "
                             f"{state}, below {RATIO_MIN}")
        if figures["idd"][0] > RELEASE_CURRENT_MAX_UA:
            found.append(f"the release supply current is {figures['idd'][0]:.1f} uA at {corner}, "
                         f"above {RELEASE_CURRENT_MAX_UA} uA")
        if figures["relb_lag_v"] > RELB_LAG_MAX_V:
            found.append(f"VDD - RELB reaches {figures['relb_lag_v']:.2f} V at {corner}, above {RELB_LAG_MAX_V} V")
        if figures["hold_us"] < HOLD_MIN_US:
            found.append(f"the edge hold is {figures['hold_us']:.2f} us at {corner}, below {HOLD_MIN_US} us")
        if not LATCH_MIN_US <= figures["latch_us"] <= LATCH_MAX_US:
            found.append(f"the latch time is {figures['latch_us']:.2f} us at {corner}, outside {LATCH_MIN_US} "
                         f"to {LATCH_MAX_US} us")
    return found


def ratio_text(ratio):
    return "no opposing current" if math.isinf(ratio) else f"{ratio:.0f}"


def render(table, revision, run_name):
    rows = [
        ("trigger to driver current ratio on an edge to 2 V: unpowered, before the release, released",
         "powered_edge", f"at least {RATIO_MIN} each", lambda f: ", ".join(ratio_text(f["ratios"][state]) for state in STATES)),
        ("fc_release supply current, worst over POR and supply", "release_current",
         f"at most {RELEASE_CURRENT_MAX_UA} uA", lambda f: f"{f['idd'][0]:.1f} uA at {f['idd'][1]:g} V"),
        ("release time constant", "release_tau", "about 5 us at tt", lambda f: f"{f['tau_us']:.1f} us"),
        ("Schmitt rising and falling trip at vdd", "release_trips", "",
         lambda f: f"{f['trip_rise_v']:.2f}, {f['trip_fall_v']:.2f} V"),
        ("largest VDD - RELB on a 1.8 ns edge to 2.6 V", "release_edge", f"at most {RELB_LAG_MAX_V} V",
         lambda f: f"{f['relb_lag_v']:.2f} V"),
        ("POR after a 1.6 us event at 2 V, rising trip at 2 V, margin", "release_event", "margin above 0",
         lambda f: f"{f['por_event_v']:.2f}, {f['trip_2v_v']:.2f}, {f['event_margin_v']:.2f} V"),
        ("pull-down hold after a 0.8 V step of a released rail", "driver_times", f"at least {HOLD_MIN_US} us",
         lambda f: f"{f['hold_us']:.2f} us"),
        ("keeper latch time after a 0.2 us unpowered start", "driver_times",
         f"{LATCH_MIN_US} to {LATCH_MAX_US} us", lambda f: f"{f['latch_us']:.2f} us"),
    ]
    lines = [
        "<!-- generated by scripts/blocks.py (make blocks) from the decks in benches/blocks; do not edit -->",
        "",
        "# Block figures",
        "",
        "These figures come from decks that run one or two leaf cells of fatfet-clamp alone, each fed through a "
        "real source impedance and loaded by its next stage. They size and check the trigger, the gate driver and "
        "the release stage, and CI does not run them. The decks instantiate the cells by name, so they always run "
        "the schematics as drawn in cells/.",
        "",
        f"Every figure is from the schematic netlists, run by `make blocks` ({run_name}) on revision {revision}. "
        "The corners are those of the specification's limits: tt (1.2 V, 25 C, typical passives), "
        "ss_hot (1.08 V, 125 C, bcs), ss_cold (1.08 V, -40 C, wcs) and ff_hot (1.32 V, 125 C, wcs). "
        "The budgets are those of the fatfet-clamp architecture, sections Operation, Blocks and Powered states, "
        "except the edge hold, which must outlast the tail of an HBM discharge (about 1 us).",
        "",
        "| Figure | Deck | " + " | ".join(CORNERS) + " | Budget | Source |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for label, deck, budget, cell in rows:
        lines.append(f"| {label} | {deck} | " + " | ".join(cell(table[corner]) for corner in CORNERS)
                     + f" | {budget} | schematic |")
    lines.append("")
    found = misses(table)
    if found:
        lines.append("Budgets missed: " + "; ".join(found) + ".")
    else:
        lines.append("Every figure is within its budget at every corner.")
    lines += [
        "",
        "## Conditions",
        "",
        "| Deck | Condition |",
        "|---|---|",
        "| powered_edge | fc_trigger and fc_gate_driver in three states, each on its own rail stepped to 2 V with a "
        "1 ns edge through 1 Ohm: unpowered (from 0 V, DET at 0 V, RELB on the rail), before the release (from vdd, "
        "DET at vdd, RELB on the rail) and released (from vdd, DET at vdd, RELB on VSS, so the clear PMOS holds KB "
        "high). GATE is held at half the rail through 1 Ohm, with the array's gate as load, so the keeper does not set "
        "and PD is held low only by the edge sense and the kick in the unpowered state. The figures are the "
        "trigger current into GATE over the current into the driver's GATE port 39 ns after the step. That port "
        "current is the sum of every path from GATE in the driver (the pull-down M1, the bleed R1, the feedback "
        "PMOS M4 and the gates of the keeper inverter), so it counts every pull-down in each state. The edge sense "
        "and the kick (C5 and M25) act on PD alone and reach GATE only through M1. |",
        "| release_current | fc_release with POR forced through 1 kOhm and swept from 0 to VDD and back at VDD of "
        "1.08, 1.2 and 1.32 V. The figure is the largest current into the release stage's own VDD port. |",
        "| release_tau | VDD stepped from 0 to vdd with a 1 ns edge through 1 Ohm. The figure is the time from the "
        "middle of the edge until POR reaches 63% of vdd. |",
        "| release_trips | POR forced from 0 to vdd and back in 100 us each way at vdd. The trips are POR where RELB "
        "crosses half the rail, rising first and then falling. |",
        "| release_edge | An unpowered rail driven from 0 to 2.6 V in 1.8 ns through 1 Ohm, RELB loaded by 10 fF and the "
        "clear PMOS of a driver set by its trigger. The figure is the largest VDD - RELB. |",
        "| release_event | An unpowered rail driven from 0 to 2 V in 10 ns through 1 Ohm. The figures are POR 1.6 us "
        "after the start, the rising trip of a second release stage on a steady 2 V rail, and the margin between them. |",
        "| driver_times | fc_trigger and fc_gate_driver with the array's gate as load, in two parts. For the hold, a "
        "released rail (RELB on VSS, DET held at vdd) is stepped by 0.8 V with a 1 ns edge through 1 Ohm and held "
        "there. The figure is the time from the middle of the step until PD rises back through half the rail and "
        "turns the pull-down on again. For the latch, an unpowered rail is driven from 0 to vdd in 0.2 us through "
        "1 Ohm, with fc_rc_detector on DET and RELB on the rail, so the release never clears the keeper. The "
        "figure is the time from the end of the ramp until the keeper's timer lets KB rise through half the rail. "
        "A keeper that is not set at the end of the ramp (KB above 10% of vdd) fails the run. |",
        "",
        "RELB carries 10 fF of wiring and the clear PMOS gate of fc_gate_driver in every release deck. In the decks "
        "that force POR, a top-level resistor reaches the flattened inner node xrel.por by name, and the forcing is "
        "confirmed by RELB switching across the sweep.",
        "",
    ]
    return "\n".join(lines)


def corner_tables(limits):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    by_name = {corner["name"]: corner for corner in corners}
    missing = [name for name in CORNERS if name not in by_name]
    if missing:
        raise BlockError(f"{limits} has no corner " + " ".join(missing))
    return [by_name[name] for name in CORNERS]


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return f'"{value}"' if isinstance(value, str) else repr(value)


def scratch_config(corners):
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners:
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
        lines.append("")
    lines += [
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        'schematic = "build/xschem/{cell}.spice"',
        'layout = ""',
        "",
        "[spice]",
        'init = ["set num_threads=1"]',
        "",
    ]
    for bench in FIGURES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/blocks/{bench}.sp"', ""]
    return "\n".join(lines)


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches/blocks"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with uncommitted changes in cells/ or benches/blocks/" if changed else head


def run(args):
    work = ROOT / args.work
    work.mkdir(parents=True, exist_ok=True)
    config = work / "blocks.toml"
    config.write_text(scratch_config(corner_tables(ROOT / LIMITS)))
    out = work / "run"
    # one corner a call: sim refuses several corners that set vdd for a deck that holds its own supply
    for corner in CORNERS:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *FIGURES, "--corner", corner,
                   "-j", str(args.jobs), "--out", str((out / corner).relative_to(ROOT))]
        print(" ".join(command), flush=True)
        log_path = work / f"sim.{corner}.log"
        with open(log_path, "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BlockError(f"signoff sim exited with {status} at {corner}, see {log_path}")
    write(out, args.doc)


def write(run_dir, doc):
    table = pick(read_runs(run_dir))
    run_name = f"runs in {pathlib.Path(run_dir).resolve().relative_to(ROOT)}"
    (ROOT / doc).write_text(render(table, revision(), run_name))
    print(f"wrote {doc}")


def main(argv):
    parser = argparse.ArgumentParser(prog="blocks.py")
    parser.add_argument("--work", default="build/block-benches")
    parser.add_argument("--doc", default="doc/blocks.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--from-run", help="write the page from an earlier run folder")
    args = parser.parse_args(argv[1:])
    try:
        if args.from_run:
            write(args.from_run, args.doc)
        else:
            run(args)
    except (BlockError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
