#!/usr/bin/env python3
"""fatfet_clamp against the kit's core-supply clamp at tt, written to doc/kit_clamp.md."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from simruns import (CONFIG, LIBRARY, ROOT, RunError, finite, fmt, limit_for, load_limits, meets, param,
                     read_figures, read_runs, revision, revision_text, run_signoff, view_words)

BENCHES = ["hbm", "vftlp", "tlp", "powerup", "standby"]
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
DRAWN = ["fc_bigfet_array", "fc_trigger", "fc_gate_driver"]
UNDRAWN = ["fc_rc_detector", "fc_release"]
DEFAULT_RISE_NS = 1.8

PAD_CELL = "sg13g2_IOPadVdd"
CLAMP_CELL = "sg13g2_Clamp_N43N43D4R"
DEVICE_CELLS = [CLAMP_CELL, "sg13g2_RCClampResistor", "sg13g2_RCClampInverter"]
WRAPPER = "kit_core_clamp"
OURS = "fatfet_clamp"
SUBSTRATE = "sub!"

# pad cell port to wrapper port
PAD_PORTS = {"vdd": "VDD", "iovss": "VSS", "iovdd": "VDD", "vss": "VSS"}
PORT_REASONS = {
    "vdd": "the clamped rail: drain of the clamp array, supply of the RC resistor and the inverter",
    "iovss": "source and bulk of the clamp array, ground of the inverter and the pad guard ring, "
             "so the discharge returns to VSS",
    "iovdd": "only the outer n-type guard ring of the clamp array, biased to the highest rail of the macro",
    "vss": "not connected inside the cell",
}

# kit model to the corner library that holds it, and that library's tt section
KIT_MODELS = {"sg13_hv_nmos": "MOShv", "sg13_hv_pmos": "MOShv", "rppd": "RES", "dantenna": "DIO"}
TT_SECTIONS = {"MOShv": "mos_tt", "RES": "res_typ", "DIO": "dio_tt"}

# the gate antenna diode's model stalls the ngspice transient, so it is left out
DROPPED_MODELS = ["dantenna"]

FIGURES = {
    ("hbm", "vpeak"): ("peak VDD-VSS", "V"),
    ("hbm", "rise_ns"): ("tester rise time into 1 Ohm", "ns"),
    ("hbm", "ipeak"): ("peak port current", "A"),
    ("hbm", "gate_peak"): ("peak clamp gate", "V"),
    ("hbm", "ishort_peak"): ("tester peak current into 1 Ohm", "A"),
    ("vftlp", "vpeak"): ("peak VDD-VSS", "V"),
    ("vftlp", "gate_at_1v"): ("clamp gate as VDD passes 1 V", "V"),
    ("vftlp", "iflat"): ("mean port current from 4 to 6.8 ns", "A"),
    ("tlp", "vmean"): ("mean VDD-VSS from 40 to 90 ns", "V"),
    ("tlp", "imean"): ("mean port current from 40 to 90 ns", "A"),
    ("tlp", "vpeak"): ("peak VDD-VSS", "V"),
    ("powerup", "ipeak_ma"): ("peak clamp current", "mA"),
    ("powerup", "isettle_ua"): ("largest current from 5 us after 90% VDD", "uA"),
    ("powerup", "imean_ua"): ("mean current from 1 to 10 us", "uA"),
    ("powerup", "release_us"): ("last fall through 100 uA (0: never above)", "us"),
    ("powerup", "gate_max"): ("highest clamp gate", "V"),
    ("powerup", "kb_min"): ("lowest keeper node KB after the ramp", "V"),
    ("powerup", "gate_end"): ("clamp gate at the end of the run", "V"),
    ("powerup", "relb_end"): ("release output RELB at the end of the run", "V"),
    ("standby", "idd_ua"): ("supply current from 40 to 50 us", "uA"),
    ("standby", "gate_end"): ("clamp gate at 50 us", "V"),
}


# kit netlist

def kit_path(pdk_root, relative):
    path = pathlib.Path(pdk_root) / relative
    if not path.is_file():
        raise RunError(f"no {path}: is PDK_ROOT ({pdk_root}) an ihp-sg13g2 kit?")
    return path


SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALES = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text, where):
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise RunError(f"{where}: '{text}' is not a number")
    return finite(match.group(1), where) * SCALES[match.group(2)]


def parameters(line):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in line.split() if "=" in word)}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_subckts(text):
    """Every .subckt of a netlist as {name: (ports, body lines)}."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RunError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            if current in subckts:
                raise RunError(f"subcircuit {current} defined twice")
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise RunError(f"'{line}' closes no subcircuit")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise RunError(f"subcircuit {current} is not closed")
    return subckts


def instance_parts(line):
    """Nets and cell of an X line: the cell is the last word that is not a parameter."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise RunError(f"cannot read the instance '{line}'")
    return words[1:-1], words[-1]


def extract_kit_clamp(text):
    """The pad cell and the cells below it, without the dropped devices."""
    subckts = parse_subckts(text)
    if PAD_CELL not in subckts:
        raise RunError(f"the kit netlist has no {PAD_CELL}")
    ports = subckts[PAD_CELL][0]
    if sorted(ports) != sorted(PAD_PORTS):
        raise RunError(f"{PAD_CELL} has ports {' '.join(ports)}, not {' '.join(sorted(PAD_PORTS))}")

    order, models, dropped = [], set(), []

    def visit(name):
        if name in order:
            return
        for line in subckts[name][1]:
            if line.startswith("*"):
                continue
            if line[:1].lower() != "x":
                raise RunError(f"{name}: '{line}' is not a subcircuit instance")
            _, cell = instance_parts(line)
            if cell in subckts:
                visit(cell)
            elif cell not in KIT_MODELS:
                raise RunError(f"{name}: unknown kit model {cell}")
            elif cell in DROPPED_MODELS:
                dropped.append((name, line.split()[0], cell, line))
            else:
                models.add(cell)
        order.append(name)

    visit(PAD_CELL)
    missing = [cell for cell in DEVICE_CELLS if cell not in order]
    if missing:
        raise RunError(f"{PAD_CELL} holds no {', '.join(missing)}")

    # the clamp gate in the pad cell stands for GATE of our clamp
    gates = []
    for line in subckts[PAD_CELL][1]:
        if line.startswith("*"):
            continue
        nets, cell = instance_parts(line)
        if cell == CLAMP_CELL:
            clamp_ports = subckts[CLAMP_CELL][0]
            if "gate" not in clamp_ports or len(nets) != len(clamp_ports):
                raise RunError(f"cannot find the gate of {CLAMP_CELL}")
            gates.append(nets[clamp_ports.index("gate")])
    if len(gates) != 1:
        raise RunError(f"{PAD_CELL} holds {len(gates)} instances of {CLAMP_CELL}")

    blocks = []
    for name in order:
        cell_ports, body = subckts[name]
        kept = [line for line in body
                if line.startswith("*") or instance_parts(line)[1] not in DROPPED_MODELS]
        blocks.append("\n".join([f".subckt {name} {' '.join(cell_ports)}", *kept, f".ends {name}"]))
    substrate = any(SUBSTRATE in block.split() for block in blocks)
    return dict(blocks=blocks, ports=ports, models=sorted(models), dropped=dropped, gate=gates[0],
                substrate=substrate, array=channel(subckts[CLAMP_CELL][1], "sg13_hv_nmos"))


def wrapper_text(kit, source):
    pad_nets = " ".join(PAD_PORTS[port] for port in kit["ports"])
    lines = [f"* kit core-supply clamp between VDD and VSS, from {source}",
             "* written by scripts/kit_clamp.py (make kit-clamp); rerun it, do not edit"]
    if kit["substrate"]:
        lines.append(f".global {SUBSTRATE}")
    lines += kit["blocks"]
    lines += [f".subckt {WRAPPER} VDD VSS", f"xpad {pad_nets} {PAD_CELL}"]
    if kit["substrate"]:
        lines.append(f"vsub {SUBSTRATE} VSS 0")
    lines += [f".ends {WRAPPER}", ""]
    return "\n".join(lines)


# decks

PRINT = re.compile(r"^\s*print\s+(.*)$", re.M | re.I)


def printed_names(text):
    names = []
    for match in PRINT.finditer(text):
        names += match.group(1).split()
    if not names:
        raise RunError("the deck prints nothing")
    return names


def kit_deck(text, wrapper, models, gate):
    """A copy of one run.sp of our clamp with the kit clamp in its place; returns (deck, dropped figures)."""
    sections = dict(LIBRARY.findall(text))
    for library in sorted({KIT_MODELS[model] for model in models}):
        if library not in sections:
            raise RunError(f"the deck loads no corner{library}.lib, which the kit clamp needs")
        if sections[library] != TT_SECTIONS[library]:
            raise RunError(f"the deck loads corner{library}.lib {sections[library]}, not {TT_SECTIONS[library]}")

    lines = text.splitlines()
    includes = [number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(includes) != 1:
        raise RunError(f"the deck includes cells.spice {len(includes)} times")
    starts = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{OURS}\s", line, re.I)]
    ends = [number for number, line in enumerate(lines) if re.match(rf"\.ends\s+{OURS}\s*$", line, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RunError(f"the deck does not define {OURS} exactly once")
    instances = [number for number, line in enumerate(lines)
                 if line[:1].lower() == "x" and line.split()[-1] == OURS]
    if len(instances) != 1:
        raise RunError(f"the deck has {len(instances)} instances of {OURS}")
    instance = lines[instances[0]].split()[0]
    lines[instances[0]] = " ".join(lines[instances[0]].split()[:-1] + [WRAPPER])
    ours = set(range(starts[0], ends[0] + 1)) | {includes[0]}
    lines = [f".include {wrapper}" if number == starts[0] else line
             for number, line in enumerate(lines) if number == starts[0] or number not in ours]

    # probes of our clamp's inner nodes: GATE maps to the kit clamp's gate, the rest is left out
    inner = re.compile(rf"\b{re.escape(instance)}\.([\w.]+)", re.I)

    def gate_only(text):
        return all(node.lower() == "gate" for node in inner.findall(text))

    def mapped(text):
        return inner.sub(f"{instance}.xpad.{gate}", text)

    dropped, kept = [], []
    for line in lines:
        words = line.split()
        if gate_only(line):
            kept.append(mapped(line))
        elif words[0].lower() == ".save":
            kept.append(" ".join(mapped(word) for word in words if gate_only(word)))
        elif words[0].lower() == "meas" and len(words) > 2:
            dropped.append(words[2])
        else:
            raise RunError(f"cannot leave out '{line.strip()}'")

    # figures taken from the left-out nodes
    result = []
    for line in kept:
        match = PRINT.match(line)
        if match:
            names = [name for name in match.group(1).split() if name not in dropped]
            if not names:
                raise RunError(f"'{line.strip()}' prints only left-out figures")
            result.append("print " + " ".join(names))
            continue
        used = [name for name in dropped if re.search(rf"\b{re.escape(name)}\b", line)]
        if used:
            raise RunError(f"'{line.strip()}' uses the left-out {', '.join(used)}")
        result.append(line)
    result.insert(1, "* copy by scripts/kit_clamp.py (make kit-clamp), with the kit clamp in place of fatfet_clamp")
    return "\n".join(result) + "\n", dropped


def spiceinit(pdk_root):
    folder = pathlib.Path(pdk_root) / KIT_OSDI
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise RunError(f"no OSDI models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, init_dir):
    log = folder / "run.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start ngspice: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} in {folder} (see {log})")
    for line in (result.stdout + result.stderr).splitlines():
        if "aborted" in line or "Timestep too small" in line:
            raise RunError(f"{log}: {line.strip()}")
    return read_figures(log)


# areas

def lef_size(text, macro):
    match = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if not match:
        raise RunError(f"the LEF has no macro {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise RunError(f"macro {macro} gives no SIZE")
    return finite(size.group(1), f"{macro} width"), finite(size.group(2), f"{macro} height")


def plate_um2(line):
    values = parameters(line)
    if "w" not in values or "l" not in values:
        raise RunError(f"no w and l in '{line}'")
    count = spice_number(values.get("m", "1"), "m")
    return spice_number(values["w"], "w") * spice_number(values["l"], "l") * count * 1e12


def channel(lines, model):
    """Total width in um and the lengths in um of every device of one model."""
    width, lengths = 0.0, set()
    for line in lines:
        words = line.split()
        if not words or words[0][:1].lower() != "x" or instance_parts(line)[1] != model:
            continue
        values = parameters(line)
        if "w" not in values or "l" not in values:
            raise RunError(f"no w and l in '{line}'")
        width += spice_number(values["w"], "w") * spice_number(values.get("m", "1"), "m") * 1e6
        lengths.add(round(spice_number(values["l"], "l") * 1e6, 4))
    if not width:
        raise RunError(f"no {model} found")
    return width, sorted(lengths)


def mim_area_um2(text):
    """Plate area of every cap_cmim of a netlist."""
    total = 0.0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][:1].lower() == "x" and instance_parts(line)[1] == "cap_cmim":
            total += plate_um2(line)
    return total


def gds_boxes(path, top, cells):
    """Size of each named cell as placed in top, and the area their boxes cover together."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(top):
        raise RunError(f"{path} holds no cell {top}")
    boxes, region = {}, db.Region()
    for instance in layout.cell(top).each_inst():
        name = layout.cell(instance.cell_index).name
        if name in cells:
            if name in boxes:
                raise RunError(f"{top} places {name} more than once")
            boxes[name] = instance.dbbox()
            region.insert(instance.bbox())
    missing = [name for name in cells if name not in boxes]
    if missing:
        raise RunError(f"{top} in {path} places no {', '.join(missing)}")
    covered = region.merged().area() * layout.dbu ** 2
    return {name: (box.width(), box.height()) for name, box in boxes.items()}, covered


def gds_size(path, cell):
    import klayout.db as db

    if not pathlib.Path(path).is_file():
        raise RunError(f"no {path}: run make layout")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise RunError(f"{path} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise RunError(f"cell {cell} in {path} is empty")
    return box.width(), box.height()


def areas(pdk_root):
    pad = lef_size(kit_path(pdk_root, KIT_LEF).read_text(), PAD_CELL)
    devices, covered = gds_boxes(kit_path(pdk_root, KIT_GDS), PAD_CELL, DEVICE_CELLS)
    drawn = {cell: gds_size(ROOT / "build" / "gds" / f"{cell}.gds", cell) for cell in DRAWN}
    mim = 0.0
    for cell in UNDRAWN:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise RunError(f"no {path}: run make netlists")
        mim += mim_area_um2(path.read_text())
    if mim <= 0:
        raise RunError("the undrawn blocks hold no cap_cmim")
    bigfet = ROOT / "build" / "xschem" / "fc_bigfet_array.spice"
    if not bigfet.is_file():
        raise RunError(f"no {bigfet}: run make netlists")
    array = channel(logical_lines(bigfet.read_text()), "sg13_lv_nmos")
    return dict(pad=pad, devices=devices, covered=covered, drawn=drawn, mim=mim, array=array)


# comparison

def tt_runs(out, bench):
    runs = read_runs(out, bench)
    for run in runs:
        if (run.process, run.res, run.cap, run.mismatch) != ("tt", "typ", "typ", False) or run.temp != 25:
            raise RunError(f"{bench} run {run.folder} is not at tt")
    return runs


def default_rise(runs):
    """The vftlp run at the deck's own rise, and the runs that an at with another rise_ns asked for."""
    chosen = [run for run in runs if math.isclose(param(run, "rise_ns"), DEFAULT_RISE_NS)]
    if len(chosen) != 1:
        raise RunError(f"{len(chosen)} vftlp runs at tt have a {fmt(DEFAULT_RISE_NS)} ns rise, not one")
    return chosen, [run for run in runs if run is not chosen[0]]


def compare(ours, kit, bench, folder, names, dropped):
    rows = []
    for name in names:
        if (bench, name) not in FIGURES:
            raise RunError(f"{bench} prints {name}, which the comparison does not know")
        if name not in ours:
            raise RunError(f"{bench} run {folder} of fatfet_clamp printed no {name}")
        if name in dropped:
            theirs = None
        elif name not in kit:
            raise RunError(f"{bench} run {folder} of the kit clamp printed no {name}")
        else:
            theirs = kit[name]
        rows.append((bench, folder, name, ours[name], theirs))
    return rows


def run_both(out, pdk_root):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = [CONFIG, *BENCHES, "--corner", "tt", "--samples", "0", "-j", "1"]
    print("fatfet_clamp at tt", flush=True)
    netlists = run_signoff(command, out / "ours", out / "ours.log")

    source = kit_path(pdk_root, KIT_NETLIST)
    kit = extract_kit_clamp(source.read_text())
    kit_dir = out / "kit"
    kit_dir.mkdir(parents=True, exist_ok=True)
    wrapper = kit_dir / f"{WRAPPER}.spice"
    wrapper.write_text(wrapper_text(kit, source))
    (kit_dir / ".spiceinit").write_text(spiceinit(pdk_root))

    rows, left_out, skipped = [], set(), []
    for bench in BENCHES:
        runs = tt_runs(out / "ours", bench)
        if bench == "vftlp":
            runs, others = default_rise(runs)
            skipped += [f"{bench} {run.folder}" for run in others]
        for run in runs:
            print(f"kit clamp, {bench} {run.folder}", flush=True)
            text = (out / "ours" / "spec" / bench / run.folder / "run.sp").read_text()
            deck, dropped = kit_deck(text, wrapper.resolve(), kit["models"], kit["gate"])
            folder = kit_dir / bench / run.folder
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck)
            figures = run_ngspice(folder, kit_dir)
            rows += compare(run.figures, figures, bench, run.folder, printed_names(text), dropped)
            left_out.update(dropped)
    return dict(rows=rows, netlists=netlists, command=command, kit=kit, left_out=sorted(left_out),
                skipped=skipped)


# page

def figure(rows, bench, name, folder=None):
    found = [row for row in rows if row[0] == bench and row[2] == name and (folder is None or row[1] == folder)]
    if len(found) != 1:
        raise RunError(f"{len(found)} rows of {bench}.{name}")
    return found[0][3], found[0][4]


def against(ours, theirs, unit):
    return f"{fmt(ours)} {unit} against {fmt(theirs)} {unit}"


def array_words(array, oxide, model):
    width, lengths = array
    return f"{fmt(width)} um of {oxide} {model} at L {' and '.join(fmt(length) for length in lengths)} um"


def limit_words(pairs, spec_rows):
    """The binding rows of the ESD figures, and how each clamp fares against them."""
    limits = [limit_for(spec_rows, figure) for figure in pairs]
    rows = ", ".join(f"{', '.join(limit.rows)} {limit.text()} V" for limit in limits)

    def fares(side):
        missed = [limit.rows[0] for limit in limits if not meets(pairs[limit.figure][side], limit)]
        if not missed:
            return "meets every one"
        if len(missed) == len(limits):
            return "misses every one"
        return "misses " + ", ".join(missed)

    return f"Against the rows of the specification ({rows}), fatfet_clamp {fares(0)} and the kit clamp {fares(1)}."


def reading(rows, sizes, kit, spec_rows):
    """Plain sentences on the figures, fatfet_clamp first in every pair."""
    pair = {}
    for bench, name, folder in [("hbm", "vpeak", None), ("vftlp", "vpeak", None), ("tlp", "vmean", None),
                                ("vftlp", "gate_at_1v", None), ("vftlp", "iflat", None),
                                ("hbm", "gate_peak", None),
                                ("standby", "idd_ua", None), ("powerup", "ipeak_ma", "tt"),
                                ("powerup", "ipeak_ma", "tt_ramp_us_2"), ("powerup", "isettle_ua", "tt"),
                                ("powerup", "isettle_ua", "tt_ramp_us_2")]:
        pair[bench, name, folder] = figure(rows, bench, name, folder)
        if pair[bench, name, folder][1] is None:
            raise RunError(f"the kit clamp has no {bench}.{name}")
    hbm, vftlp, tlp = pair["hbm", "vpeak", None], pair["vftlp", "vpeak", None], pair["tlp", "vmean", None]
    drawn = sum(width * height for width, height in sizes["drawn"].values())

    return [
        f"Under 2 kV HBM fatfet_clamp holds VDD to {fmt(hbm[0])} V and the kit clamp to {fmt(hbm[1])} V. "
        f"The very-fast TLP peaks at {against(*vftlp, 'V')}, and the 1 A TLP plateau is "
        f"{against(*tlp, 'V')}. "
        + limit_words({"hbm.vpeak": hbm, "vftlp.vpeak": vftlp, "tlp.vmean": tlp}, spec_rows)
        + f" The kit clamp draws only {fmt(pair['vftlp', 'iflat', None][1])} A of the "
        "very-fast TLP, because its higher voltage leaves less across the 50 Ohm source.",

        f"Under HBM the gate of the kit clamp follows VDD up to {fmt(pair['hbm', 'gate_peak', None][1])} V, "
        "so its trigger is not what limits it, and most of the difference is the device. fatfet_clamp "
        f"discharges through {array_words(sizes['array'], 'thin-oxide', 'sg13_lv_nmos')}, the kit clamp "
        f"through {array_words(kit['array'], 'thick-oxide', 'sg13_hv_nmos')}. The initial-on trigger shows "
        "in the very-fast TLP, where the gate already stands at "
        f"{against(*pair['vftlp', 'gate_at_1v', None], 'V')} as VDD passes 1 V. The compact models have no "
        "avalanche or snapback, so the kit figures are those of its MOS channel alone, and in silicon a "
        "thick-oxide array can also conduct in snapback, which these runs cannot show.",

        "The costs are current on a powered rail and extra control. The standby current at 1.2 V and 25 C "
        f"is {against(*pair['standby', 'idd_ua', None], 'uA')}. The peak current of the 10 us power-up is "
        f"{against(*pair['powerup', 'ipeak_ma', 'tt'], 'mA')}, and that of the 2 us ramp "
        f"{against(*pair['powerup', 'ipeak_ma', 'tt_ramp_us_2'], 'mA')}. The settled current after the "
        f"2 us ramp is {against(*pair['powerup', 'isettle_ua', 'tt_ramp_us_2'], 'uA')}. The keeper and "
        "the release stage have no counterpart in the kit clamp, whose inverter lets the array go as soon "
        "as its RC node has followed VDD.",

        f"The drawn blocks of fatfet_clamp take {fmt(drawn)} um2, against {fmt(sizes['covered'])} um2 for "
        f"the kit's three device cells, and the undrawn detector and release add at least "
        f"{fmt(sizes['mim'])} um2 of MIM plates. The kit's RC timer uses thick-oxide MOS capacitors inside "
        "its inverter cell instead.",
    ]


def write_page(path, result, sizes, head, changed, out):
    views, _ = view_words(result["netlists"])
    kit = result["kit"]
    rev = revision_text(head, changed)
    command = " ".join(["signoff", "sim", *result["command"], "--out", f"{out}/ours"])
    if not kit["dropped"]:
        raise RunError("the page expects the gate antenna diode to be left out")
    dropped = ", ".join(f"{instance} in {cell} ({model}, {fmt(plate_um2(line))} um2)"
                        for cell, instance, model, line in kit["dropped"])

    lines = ["<!-- generated by `make kit-clamp` (scripts/kit_clamp.py); rerun the target, do not edit -->",
             "",
             "# Comparison with the kit's core-supply clamp",
             "",
             f"The kit's core-supply clamp is the RC-triggered clamp inside its {PAD_CELL} pad cell: "
             f"{CLAMP_CELL} (a thick-oxide sg13_hv_nmos array), sg13g2_RCClampResistor and "
             "sg13g2_RCClampInverter. It is compared here with fatfet_clamp on the hbm, vftlp, tlp, powerup "
             "and standby testbenches at tt. Generated by `make kit-clamp` (scripts/kit_clamp.py) from "
             f"{rev}.",
             "",
             "## Kit clamp wrapper",
             "",
             f"The wrapper {WRAPPER} (VDD, VSS) places {PAD_CELL} as the kit's SPICE netlist of the sg13g2_io "
             "library defines it. The script reads that netlist from $PDK_ROOT at run time and writes the "
             f"cells below {PAD_CELL} into {out}/kit/{WRAPPER}.spice.",
             "",
             "| Pad cell net | Wrapper net | Reason |",
             "|---|---|---|"]
    lines += [f"| {port} | {net} | {PORT_REASONS[port]} |" for port, net in PAD_PORTS.items()]
    if kit["substrate"]:
        lines.append(f"| {SUBSTRATE} | VSS | bulk of the RC resistor, a global node of the kit netlist, tied to "
                     "VSS as the substrate taps of the pad cell tie it to its ground rails |")
    lines += ["",
              "The guard rings are empty subcircuits in the netlist, so their connections do not change the "
              f"simulation. Left out: {dropped}. The model of this gate antenna diode has a step in its "
              "reverse current at a bias of a few tens of millivolts, and the ngspice transient stalls at "
              "that step. The diode runs from VSS to the clamp gate and is reverse biased while the gate is "
              "above VSS, so next to the gates of the clamp array it is negligible.",
              "",
              "Every testbench runs twice. The fatfet_clamp runs are the tt runs of "
              f"`{command}`, on the {views}. The kit runs are copies of the same decks in {out}/kit/, with "
              f"the {OURS} subcircuit replaced by the wrapper, the kit clamp's gate ({kit['gate']}) probed "
              "where the deck probes GATE, and run by ngspice on the kit's schematic netlist. The corner "
              "libraries of each deck load the hv MOS models at mos_tt and the resistors at res_typ.",
              "",
              "## Figures at tt",
              "",
              "| Testbench | Run | Figure | fatfet_clamp | Kit clamp | Unit |",
              "|---|---|---|---|---|---|"]
    for bench, folder, name, ours, theirs in result["rows"]:
        label, unit = FIGURES[bench, name]
        shown = "no such node" if theirs is None else fmt(theirs)
        lines.append(f"| {bench} | {folder} | {label} ({name}) | {fmt(ours)} | {shown} | {unit} |")
    lines += ["",
              f"fatfet_clamp: {views}, `{command}`, {rev}. Kit clamp: the kit's schematic netlist, "
              f"the same decks in {out}/kit/.",
              ""]
    if result["left_out"]:
        lines += [f"The kit clamp has no keeper or release stage, so its decks leave out "
                  f"{', '.join(result['left_out'])}.", ""]
    if result["skipped"]:
        lines += [f"The very-fast TLP is compared at its {fmt(DEFAULT_RISE_NS)} ns rise only, so the runs "
                  f"{', '.join(result['skipped'])} are not repeated on the kit clamp.", ""]

    pad_width, pad_height = sizes["pad"]
    lines += ["## Area",
              "",
              "| Item | Size (um) | Area (um2) | Taken from |",
              "|---|---|---|---|",
              f"| {PAD_CELL}, the whole pad cell | {fmt(pad_width)} x {fmt(pad_height)} | "
              f"{fmt(pad_width * pad_height)} | SIZE in the kit's LEF of sg13g2_io |"]
    for cell in DEVICE_CELLS:
        width, height = sizes["devices"][cell]
        lines.append(f"| {cell} | {fmt(width)} x {fmt(height)} | {fmt(width * height)} | "
                     f"bounding box as placed in {PAD_CELL}, kit GDS |")
    lines.append(f"| kit device cells together | | {fmt(sizes['covered'])} | union of the three boxes |")
    for cell in DRAWN:
        width, height = sizes["drawn"][cell]
        lines.append(f"| {cell} | {fmt(width)} x {fmt(height)} | {fmt(width * height)} | "
                     "bounding box, build/gds from `make layout` |")
    drawn_total = sum(width * height for width, height in sizes["drawn"].values())
    lines += [f"| drawn blocks of fatfet_clamp together | | {fmt(drawn_total)} | sum |",
              f"| MIM capacitors of fc_rc_detector and fc_release | | {fmt(sizes['mim'])} | "
              "cap_cmim w x l in their schematic netlists (not drawn) |",
              "",
              f"The pad cell also carries the pad ring's supply rails across its width, so its size is not "
              "the size of the clamp alone.",
              "",
              "## Gains and costs",
              ""]
    for paragraph in reading(result["rows"], sizes, kit, load_limits().get("spec", [])):
        lines += [paragraph, ""]
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/kitclamp")
    parser.add_argument("--page", default="doc/kit_clamp.md")
    args = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RunError("PDK_ROOT is not set")
        head, changed = revision(BENCHES)
        sizes = areas(pdk_root)
        result = run_both(ROOT / args.out, pdk_root)
        write_page(ROOT / args.page, result, sizes, head, changed, args.out)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
