#!/usr/bin/env python3
"""Real-number model of the clamp: fitted from block runs, run in Icarus, compared with the transistors.

Run by signoff as the command of the benches model and model_testbench, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR set; `fit` alone writes a parameter file.
"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_FILES = ["fc_params.sv", "fc_table.sv", "fc_rc_detector_model.sv", "fc_trigger_model.sv",
               "fc_gate_driver_model.sv", "fc_release_model.sv", "fc_bigfet_array_model.sv",
               "fatfet_clamp_model.sv"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|Unable to open input file|"
                         r"^Too (few|many) parameters for subcircuit", re.M)

# fast wake that sets the keeper at every corner, and the figures compared on it; the timer's clear
# against the wake's 1 Ohm supply is resolved only at a step of about 1 ns
WAKE_RAMP_US = 0.2
WAKE_STEP_NS = 1

# zap inside the specified 10 us power-up ramp, while the set path is still armed
LATCH_ZAP_US = 2

# the transistor runs of the check run beside the fit
CHECK_WORKERS = 3


class ModelError(Exception):
    pass


# logs

def parse_figures(text, where):
    """Every 'name = number' line; the last one of a name wins, as ngspice prints a measure twice."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{where}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} = {word} is not finite")
        figures[name] = value
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_columns(path, count):
    """The value columns of a wrdata file: count vectors, each written as a scale and value pair."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ModelError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
        rows.append(values[1::2])
    if not rows:
        raise ModelError(f"{path} is empty")
    return rows


def grid(values, inner, outer, where):
    """Split a nested dc sweep (inner sweep fastest) into rows of the outer sweep."""
    if len(values) != inner * outer:
        raise ModelError(f"{where}: {len(values)} points, expected {inner} x {outer}")
    return [values[row * inner:(row + 1) * inner] for row in range(outer)]


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


# spice runs

def spice(deck, folder, name, params=None):
    """Run a deck with its title kept and the corner's models and cells included after it."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *extra, ".end"]) + "\n"
    run = folder / f"{name}.sp"
    run.write_text(text)
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"ngspice stopped with code {done.returncode} on {deck} (see {folder / name}.log)")
    found = SPICE_ERROR.search(log)
    if found:
        raise ModelError(f"ngspice failed on {deck}: {found.group(0).strip()} (see {folder / name}.log)")
    return log


# fitting

def fit_scalars(folder, vdd):
    scalars = {}
    log = spice("benches/detector.sp", folder, "detector")
    (tau_us,) = need(parse_figures(log, "detector"), ["tau_us"], "detector")
    scalars["det_tau"] = tau_us * 1e-6

    log = spice("benches/model/release_tau.sp", folder, "release_tau")
    (tau_us,) = need(parse_figures(log, "release_tau"), ["release_tau_us"], "release_tau")
    scalars["por_tau"] = tau_us * 1e-6

    log = spice("benches/model/release_trips.sp", folder, "release_trips")
    rise, fall = need(parse_figures(log, "release_trips"), ["trip_rise_v", "trip_fall_v"], "release_trips")
    if not 0 < fall < rise < vdd:
        raise ModelError(f"release trips {rise} V up and {fall} V down do not make a Schmitt at {vdd} V")
    scalars["trip_rise"] = rise / vdd
    scalars["trip_fall"] = fall / vdd

    log = spice("benches/model/release_delay.sp", folder, "release_delay")
    delay, delay_low = need(parse_figures(log, "release_delay"), ["delay_nominal", "delay_low"], "release_delay")
    if not 0 < delay <= delay_low:
        raise ModelError(f"release_delay: {delay} s at {vdd} V and {delay_low} s at 0.5 V")
    scalars.update(switch_delay=delay, switch_delay_low=delay_low, switch_supply=vdd, switch_supply_low=0.5)

    log = spice("benches/model/keeper_letgo.sp", folder, "keeper_letgo")
    names = ["letgo_v", "gate_drop", "kb_coupling"]
    letgo, drop, coupling = need(parse_figures(log, "keeper_letgo"), names, "keeper_letgo")
    if drop > 0.1:
        raise ModelError(f"keeper_letgo: the keeper did not hold GATE ({drop} V under VDD)")
    if not 0 < coupling < 1:
        raise ModelError(f"keeper_letgo: KB coupling {coupling} is not physical")
    scalars.update(letgo=letgo, kb_coupling=coupling)

    log = spice("benches/model/passives.sp", folder, "passives")
    names = ["r_det", "r_bleed", "r_vdd", "r_vss", "c_rail_off", "c_gate_vdd_off", "c_gate_vdd_on", "c_gate_on"]
    figures = need(parse_figures(log, "passives"), names, "passives")
    r_det, r_bleed, r_vdd, r_vss, c_rail, c_gate_vdd_off, c_gate_vdd, c_gate = figures
    scalars.update(det_r=r_det, bleed_r=r_bleed, rail_vdd_r=r_vdd, rail_vss_r=r_vss)

    # the driver's inner nodes: SENSE, HOLD, KB, TIMER and TIMERB
    names = ["r_sense", "c_sense", "c_sense_on", "c_sense_vdd_on", "c_hold", "c_hold_vdd", "c_kb"]
    figures = need(parse_figures(log, "passives"), names, "passives")
    r_sense, c_sense, c_sense_on, c_sense_vdd_on, c_hold, c_hold_vdd, c_kb = figures
    if not (r_sense > 0 and 0 < c_sense_vdd_on < c_sense_on and c_sense > 0 and 0 < c_hold_vdd < c_hold and c_kb > 0):
        raise ModelError(f"passives: the driver's SENSE ({r_sense} Ohm, {c_sense}, {c_sense_on} and "
                         f"{c_sense_vdd_on} F), HOLD ({c_hold} and {c_hold_vdd} F) and KB ({c_kb} F) are not physical")
    scalars.update(sense_tau=r_sense * c_sense, sense_coupling=c_sense_vdd_on / c_sense_on)
    scalars.update(hold_c=c_hold, hold_vdd_c=c_hold_vdd, kb_c=c_kb)
    names = ["r_timer", "c_kbn", "c_timerb", "c_timerb_vdd", "c_pd"]
    r_timer, c_kbn, c_timerb, c_timerb_vdd, c_pd = need(parse_figures(log, "passives"), names, "passives")
    if not (r_timer > 0 and c_kbn > 0 and 0 < c_timerb_vdd < c_timerb and c_pd > 0):
        raise ModelError(f"passives: the timer's R3 ({r_timer} Ohm), KBN ({c_kbn} F), TIMERB ({c_timerb} and "
                         f"{c_timerb_vdd} F) and PD ({c_pd} F) are not physical")
    scalars.update(timer_r=r_timer, kbn_c=c_kbn, timerb_c=c_timerb, timerb_vdd_c=c_timerb_vdd, pd_c=c_pd)
    scalars["gate_vdd_c"] = c_gate_vdd
    scalars["gate_vss_c"] = c_gate - c_gate_vdd
    # the rail's own share is taken with the array off: once it conducts, its channel hides the drain junctions,
    # and the few tens of femtofarads left vanish in the difference of two larger figures at ss_cold
    scalars["rail_c"] = c_rail - c_gate_vdd_off
    if min(scalars["gate_vss_c"], scalars["rail_c"], c_gate_vdd) <= 0:
        raise ModelError(f"passives: capacitances {c_rail}, {c_gate_vdd}, {c_gate} F do not split")
    return scalars


def source_referred(rows):
    """A PMOS sweep with its source at 3 V, rows over the drain and columns over the gate, both rising from 0 V,
    as a table whose rows run over vsg and columns over vsd, both rising from -0.5 V."""
    last = len(rows) - 1
    return [[rows[last - vsd][last - vsg] for vsd in range(len(rows))] for vsg in range(len(rows))]


def fit_trigger(folder):
    spice("benches/model/trigger_iv.sp", folder, "trigger_iv")
    det = sweep(0, 3.5, 0.1)
    rows = grid([row[0] for row in read_columns(folder / "trigger_iv.dat", 1)], len(det), len(det), "trigger_iv")
    return {"trigger": (-0.5, 0.1, -0.5, 0.1, source_referred(rows))}


def fit_sense(folder):
    spice("benches/model/sense_iv.sp", folder, "sense_iv")
    sense = sweep(0, 3.5, 0.1)
    rows = grid([row[0] for row in read_columns(folder / "sense_iv.dat", 1)], len(sense), len(sense), "sense_iv")
    return {"sense": (-0.5, 0.1, -0.5, 0.1, source_referred(sense_only(rows, round(3.0 / 0.1))))}


def sense_only(rows, off):
    """HOLD current less the drain of HOLD, which is the column with SENSE on the source (the PMOS off)."""
    return [[value - row[off] for value in row] for row in rows]


def fit_driver(folder, r_bleed):
    spice("benches/model/driver_iv.sp", folder, "driver_iv")
    return driver_tables(read_columns(folder / "driver_iv.dat", 9), r_bleed)


FEEDBACK_VSD = sweep(-0.5, 2.0, 0.05)


def driver_tables(columns, r_bleed):
    """Tables of the driver from the nine vectors of driver_iv, each a nested sweep of GATE, DET, HOLD, KBN or PD
    (-0.5 to 3.5 V in 0.05 V) inside VDD (0 to 3.2 V in 0.1 V)."""
    swept, vdd = sweep(-0.5, 3.5, 0.05), sweep(0, 3.2, 0.1)
    clear, held, keeper, arm, hold, pd_hold, hold_armed, pd_kbn, pd_up = (
        grid([row[index] for row in columns], len(swept), len(vdd), "driver_iv") for index in range(9))

    # currents on every other point of the sweep, as current drawn out of GATE, KB or HOLD; the pull-down
    # is over GATE and PD, the rest over their node and VDD
    points = range(0, len(swept), 2)
    pulldown = [[clear[row][col] - swept[col] / r_bleed for col in points] for row in range(len(vdd))]

    # the feedback PMOS over its vsd on the full sweep, since it carries the bleed's few microamperes within
    # tens of millivolts of VDD; GATE below the sweep takes its lowest point
    feedback = []
    for row in range(len(vdd)):
        cols = [min(max(round((vdd[row] - vsd - swept[0]) / 0.05), 0), len(swept) - 1) for vsd in FEEDBACK_VSD]
        feedback.append([swept[col] / r_bleed - held[row][col] for col in cols])
    setting = [[keeper[row][col] for col in points] for row in range(len(vdd))]
    drain = [[hold[row][col] for col in points] for row in range(len(vdd))]
    drain_armed = [[hold_armed[row][col] for col in points] for row in range(len(vdd))]
    rising = [[pd_up[row][col] for col in points] for row in range(len(vdd))]

    # the trips of the arm on DET and of the NOR on KBN at half the supply, and PD over HOLD, on the full sweep
    arming = [[falling_crossing(swept, arm[row], 0.5 * vdd[row], vdd[row])] for row in range(len(vdd))]
    nor_trip = [[falling_crossing(swept, pd_kbn[row], 0.5 * vdd[row], 0.0)] for row in range(len(vdd))]
    return {"pulldown": (-0.5, 0.1, 0, 0.1, pulldown), "feedback": (FEEDBACK_VSD[0], 0.05, 0, 0.1, feedback),
            "keeper": (-0.5, 0.1, 0, 0.1, setting), "hold_drain": (-0.5, 0.1, 0, 0.1, drain),
            "hold_armed": (-0.5, 0.1, 0, 0.1, drain_armed), "pd_rise": (-0.5, 0.1, 0, 0.1, rising),
            "arm_trip": (0, 0, 0, 0.1, arming), "nor_trip": (0, 0, 0, 0.1, nor_trip), "nor": (-0.5, 0.05, 0, 0.1, pd_hold)}


def falling_crossing(x, y, level, default):
    """First x at which y falls through level, interpolated, or the default if it never does."""
    if not level > 0:
        return default
    for index in range(1, len(x)):
        if y[index - 1] >= level > y[index]:
            share = (y[index - 1] - level) / (y[index - 1] - y[index])
            return x[index - 1] + share * (x[index] - x[index - 1])
    return default


def fit_timer(folder):
    log = spice("benches/model/keeper_timer.sp", folder, "keeper_timer")
    (tau_us,) = need(parse_figures(log, "keeper_timer"), ["timer_tau_us"], "keeper_timer")
    if not tau_us > 0:
        raise ModelError(f"keeper_timer: the timer's time constant is {tau_us} us")
    return {"timer_tau": tau_us * 1e-6}


INVERTER_SWEEP = sweep(0, 3.5, 0.05)


def inverter_tables(columns):
    """Tables of the keeper and timer inverters from the four vectors of inverter_iv, each a nested sweep of
    the output inside the input (0 to 3.5 V in 0.05 V): the NMOS over its drain and gate, the PMOS with its
    source at 3 V turned into vsd and vsg."""
    count = len(INVERTER_SWEEP)
    vectors = [grid([row[index] for row in columns], count, count, "inverter_iv") for index in range(4)]
    tables = {}
    for name, nmos, pmos in (("keeper", vectors[0], vectors[1]), ("timer", vectors[2], vectors[3])):
        tables[f"{name}_nmos"] = (0, 0.05, 0, 0.05, nmos)
        by_drain = [[pmos[gate][drain] for gate in range(count)] for drain in range(count)]
        tables[f"{name}_pmos"] = (-0.5, 0.05, -0.5, 0.05, source_referred(by_drain))
    return tables


def fit_inverters(folder):
    spice("benches/model/inverter_iv.sp", folder, "inverter_iv")
    return inverter_tables(read_columns(folder / "inverter_iv.dat", 4))


def fit_clear(folder):
    spice("benches/model/clear_iv.sp", folder, "clear_iv")
    points = sweep(0, 3.5, 0.1)
    rows = grid([row[0] for row in read_columns(folder / "clear_iv.dat", 1)], len(points), len(points), "clear_iv")
    return {"clear": (-0.5, 0.1, -0.5, 0.1, source_referred(sense_only(rows, round(3.0 / 0.1))))}


KB_SWEEP = sweep(-0.3, 1.5, 0.02)


def hold_tables(columns):
    """The current holding KB down from the two vectors of hold_iv, each a sweep of KB (-0.3 to 1.5 V in
    0.02 V) inside VDD (0 to 3.2 V in 0.1 V), with GATE on VDD and 0.1 V below it."""
    vdd = sweep(0, 3.2, 0.1)
    high, low = (grid([row[index] for row in columns], len(KB_SWEEP), len(vdd), "hold_iv") for index in range(2))
    return {"kb_hold": (-0.3, 0.02, 0, 0.1, high), "kb_hold_low": (-0.3, 0.02, 0, 0.1, low)}


def fit_hold(folder):
    spice("benches/model/hold_iv.sp", folder, "hold_iv")
    return hold_tables(read_columns(folder / "hold_iv.dat", 2))


def fit_release(folder):
    spice("benches/model/release_collapse.sp", folder, "release_collapse")
    vdd, por = sweep(0, 1.6, 0.05), sweep(0, 1.6, 0.05)
    rows = grid([row[0] for row in read_columns(folder / "release_collapse.dat", 1)], len(vdd), len(por),
                "release_collapse")
    resistance, drain = split_release(vdd, por, rows)
    return {"por_r": resistance}, {"collapse": (0, 0.05, 0, 0.05, drain)}


def split_release(vdd, por, rows):
    """The release resistor, from POR at 0 V, and the collapse detector's drain as the rest of the current
    drawn out of POR (rows over POR, columns over VDD)."""
    # least squares through the origin over VDD from 0.5 V
    points = [(v, i) for v, i in zip(vdd, rows[0]) if v >= 0.5]
    product = sum(v * i for v, i in points)
    if not product < 0:
        raise ModelError("release_collapse: no current from VDD into an empty POR")
    resistance = -sum(v * v for v, _ in points) / product

    # only a POR above VDD turns the detector on
    drain = [[max(0.0, rows[row][col] - (por[row] - vdd[col]) / resistance) if por[row] > vdd[col] else 0.0
              for col in range(len(vdd))] for row in range(len(por))]
    return resistance, drain


def fit_array(folder):
    spice("benches/model/array_iv.sp", folder, "array_iv")
    drain, gate = sweep(-1, 3.2, 0.1), sweep(-0.5, 3.2, 0.1)
    rows = grid([row[0] for row in read_columns(folder / "array_iv.dat", 1)], len(drain), len(gate), "array_iv")
    return {"array": (-1, 0.1, -0.5, 0.1, rows)}


def write_params(path, scalars, tables, heading):
    lines = [f"# {line}" for line in heading]
    lines += [f"scalar {name} {value:.6e}" for name, value in scalars.items()]
    for name, (x0, dx, y0, dy, rows) in tables.items():
        lines.append(f"table {name} {len(rows[0])} {x0:g} {dx:g} {len(rows)} {y0:g} {dy:g}")
        lines += [" ".join(f"{value:.5e}" for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def fit(folder, path):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    folder.mkdir(parents=True, exist_ok=True)
    scalars = fit_scalars(folder, vdd)
    release_scalars, release_tables = fit_release(folder)
    scalars.update(release_scalars)
    scalars.update(fit_timer(folder))
    tables = {**fit_trigger(folder), **fit_sense(folder), **fit_driver(folder, scalars["bleed_r"]),
              **fit_hold(folder), **fit_clear(folder), **fit_inverters(folder), **release_tables, **fit_array(folder)}
    heading = [f"fatfet_clamp_model parameters at {corner} ({vdd:g} V, {temp:g} C), generated by scripts/model.py "
               f"from block runs on the netlists of signoff/fatfet_clamp.toml (drawn cells extracted); "
               f"regenerate with make model-corners"]
    write_params(path, scalars, tables, heading)
    return scalars


# icarus

def icarus(bench, top, folder, name, overrides):
    """Compile the model with one bench, its top-level parameters set, and run it."""
    sources = [str(ROOT / "model" / file) for file in MODEL_FILES] + [str(ROOT / bench)]
    binary = folder / f"{name}.vvp"
    settings = [f"-P{top}.{key}={json.dumps(value) if isinstance(value, str) else value}"
                for key, value in overrides.items()]
    done = subprocess.run(["iverilog", "-g2012", "-s", top, *settings, "-o", str(binary), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(ERROR|FATAL|Error)", log, re.M):
        raise ModelError(f"vvp failed on {bench} (see {folder / name}.log)")
    if re.search(r"=\s*(nan|-?inf|x|z)\b", log, re.I):
        raise ModelError(f"{bench} printed an unknown or infinite value (see {folder / name}.log)")
    return parse_figures(log, bench)


# comparison

def percent(model, spice_value):
    if spice_value == 0:
        raise ModelError("a transistor figure of 0 cannot be compared in percent")
    return 100 * abs(model - spice_value) / abs(spice_value)


FUNCTION_GATES = ["gate_1u5", "gate_40u", "gate_after", "gate_wake"]
FUNCTION_CURRENTS = ["iport_1u5", "ipowered_ma"]
FUNCTION_OFF = ["iport_40u_ua", "iport_after_ua", "iport_wake_ua"]


def compare_function(model, transistors):
    names = FUNCTION_GATES + FUNCTION_CURRENTS + FUNCTION_OFF + ["vdd_letgo", "vpeak_floating", "ipowerup_ma", "errors"]
    need(model, names, "model function bench")
    need(transistors, names, "function deck")
    out = {}
    out["function_gate_error_v"] = max(abs(model[name] - transistors[name]) for name in FUNCTION_GATES)
    out["function_current_error_pct"] = max(percent(model[name], transistors[name]) for name in FUNCTION_CURRENTS)
    out["function_letgo_error_v"] = abs(model["vdd_letgo"] - transistors["vdd_letgo"])
    # on and off must agree where the sequence expects the clamp off, at its own 100 uA threshold
    out["function_state_mismatches"] = sum((abs(model[name]) > 100) != (abs(transistors[name]) > 100)
                                           for name in FUNCTION_OFF)
    out["function_errors_model"] = model["errors"]
    out["function_errors_extracted"] = transistors["errors"]
    return out


DIP_STATES = ["released_before", "released_1us", "released_9us"]
DIP_GATES = ["gate_peak", "gate_9us"]


def compare_dip(model, transistors):
    """Checks of the dip where model and transistors disagree: release state, GATE within 0.1 V, clamp on or off."""
    names = DIP_STATES + DIP_GATES + ["iport_9us_ua", "por_after"]
    need(model, names, "model dip bench")
    need(transistors, names, "dip deck")
    mismatches = sum((model[name] > 0.5) != (transistors[name] > 0.5) for name in DIP_STATES)
    mismatches += sum(abs(model[name] - transistors[name]) > 0.1 for name in DIP_GATES)
    mismatches += (abs(model["iport_9us_ua"]) > 100) != (abs(transistors["iport_9us_ua"]) > 100)
    return {"dip_por_model": model["por_after"], "dip_por_extracted": transistors["por_after"],
            "dip_gate_model": model["gate_peak"], "dip_gate_extracted": transistors["gate_peak"],
            "dip_mismatches": mismatches}


def report(scalars):
    print(f"det_tau_us = {scalars['det_tau'] * 1e6:.6g}")
    print(f"por_tau_us = {scalars['por_tau'] * 1e6:.6g}")
    print(f"letgo_v = {scalars['letgo']:.6g}")
    print(f"timer_tau_us = {scalars['timer_tau'] * 1e6:.6g}")


def compare_latch(model, transistors):
    (model_held,) = need(model, ["held_us"], "model zap_in_ramp bench")
    (spice_held,) = need(transistors, ["held_us"], "zap_in_ramp deck")
    return {"latch_held_us_model": model_held, "latch_held_us_extracted": spice_held,
            "latch_error_pct": percent(model_held, spice_held)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["fit", "check", "testbench"])
    parser.add_argument("--params", help="parameter file to write (fit)")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
        if args.mode == "fit":
            fit(folder / "fit", pathlib.Path(args.params or folder / "params.txt"))
            return 0
        vdd = float(os.environ["SIGNOFF_VDD"])
        if args.mode == "check":
            return check(folder, vdd)
        params = folder / "params.txt"
        report(fit(folder / "fit", params))
        figures = icarus("tests/tb_power_gating.sv", "tb_power_gating", folder, "tb_power_gating",
                         {"PARAMS": str(params), "VDD": vdd})
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def check(folder, vdd):
    """The fit, and each network on the model and on the transistors, three runs at a time. The transistor
    runs need no fit, so they start beside it, the longest first."""
    params = folder / "params.txt"
    model_params = {"PARAMS": str(params)}
    powered_params = {"PARAMS": str(params), "VDD": vdd}
    extracted = {
        "zap_extracted": lambda: spice("benches/hbm_powered.sp", folder, "zap_extracted"),
        "function_extracted": lambda: spice("benches/function.sp", folder, "function_extracted"),
        "latch_extracted": lambda: spice("benches/zap_in_ramp.sp", folder, "latch_extracted",
                                         {"zap_us": LATCH_ZAP_US}),
        "dip_extracted": lambda: spice("benches/model/dip.sp", folder, "dip_extracted"),
        "wake_extracted": lambda: spice("benches/powerup.sp", folder, "wake_extracted",
                                        {"ramp_us": WAKE_RAMP_US, "step_ns": WAKE_STEP_NS}),
        "hbm_extracted": lambda: spice("benches/hbm.sp", folder, "hbm_extracted"),
    }
    models = {
        "function_model": lambda: icarus("benches/model/function_network.sv", "function_network", folder,
                                         "function_model", powered_params),
        "dip_model": lambda: icarus("benches/model/dip_network.sv", "dip_network", folder, "dip_model",
                                    powered_params),
        "zap_model": lambda: icarus("benches/model/zap_network.sv", "zap_network", folder, "zap_model",
                                    powered_params),
        "latch_model": lambda: icarus("benches/model/zap_in_ramp_network.sv", "zap_in_ramp_network", folder,
                                      "latch_model", {**model_params, "ZAP_US": LATCH_ZAP_US}),
        "wake_model": lambda: icarus("benches/model/powerup_network.sv", "powerup_network", folder, "wake_model",
                                     {**model_params, "RAMP_US": WAKE_RAMP_US}),
        "hbm_model": lambda: icarus("benches/model/hbm_network.sv", "hbm_network", folder, "hbm_model",
                                    model_params),
    }
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=CHECK_WORKERS)
    try:
        fitted = pool.submit(fit, folder / "fit", params)
        futures = {name: pool.submit(run) for name, run in extracted.items()}
        report(fitted.result())
        futures.update({name: pool.submit(run) for name, run in models.items()})
        done = {name: future.result() for name, future in futures.items()}
    finally:
        # a failed run drops the ones still waiting
        pool.shutdown(wait=True, cancel_futures=True)
    figures = {name: value if isinstance(value, dict) else parse_figures(value, name) for name, value in done.items()}
    out = {}

    (model_peak,) = need(figures["hbm_model"], ["vpeak"], "hbm model")
    (spice_peak,) = need(figures["hbm_extracted"], ["vpeak"], "hbm deck")
    out.update(hbm_vpeak_model=model_peak, hbm_vpeak_extracted=spice_peak,
               hbm_error_pct=percent(model_peak, spice_peak))

    (model_peak,) = need(figures["zap_model"], ["vpeak"], "zap model")
    (spice_peak,) = need(figures["zap_extracted"], ["vpeak"], "hbm_powered deck")
    out.update(zap_vpeak_model=model_peak, zap_vpeak_extracted=spice_peak,
               zap_error_pct=percent(model_peak, spice_peak))

    names = ["release_us", "imean_ua", "ipeak_ma"]
    model_held, model_mean, model_peak = need(figures["wake_model"], names, "wake model")
    spice_held, spice_mean, spice_peak = need(figures["wake_extracted"], names, "powerup deck")
    out.update(wake_held_us_model=model_held, wake_held_us_extracted=spice_held,
               wake_held_error_pct=percent(model_held, spice_held),
               wake_imean_ma_model=model_mean / 1e3, wake_imean_ma_extracted=spice_mean / 1e3,
               wake_imean_error_pct=percent(model_mean, spice_mean),
               wake_ipeak_ma_model=model_peak, wake_ipeak_ma_extracted=spice_peak)

    out.update(compare_function(figures["function_model"], figures["function_extracted"]))
    out.update(compare_dip(figures["dip_model"], figures["dip_extracted"]))
    out.update(compare_latch(figures["latch_model"], figures["latch_extracted"]))

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
