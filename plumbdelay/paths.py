# Timed paths
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import FIRST_EXCEPTION, wait
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from plumbdelay import bounds, characterise, devices, liberty, spice, variants
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError
from plumbdelay.kit import _cell_group as kit_cell_group, _floats as floats

BUILD = ROOT / "build"
PATHS = ROOT / "sta" / "paths.toml"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
SUPPLY = ROOT / "synth" / "supply.v"
DECK = "path.sp"

INVERTER, BUFFER, NOR = "sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nor2_2"
STAND_IN_NOT, STAND_IN_BUF = "plumbdelay_not", "plumbdelay_buf"

MAPPING_COLUMNS = ("variant", "corner", "design", "mapped", "cells", "reason")
COLUMNS = ("variant", "corner", "design", "path", "slew_ns", "input_edge", "output_edge", "through", "passes",
           "cells", "sta_ns", "sdf_ns", "spice_ns", "error_pct", "bound_pct")

# ABC says this of every combinational design
YOSYS_KNOWN = (r'ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.',)

# A library that cannot implement a design fails in ABC, or leaves a cell it lacks in the netlist.
# Any other Yosys error is a broken run.
ABC_FAILED = re.compile(r"ERROR: (ABC script did not complete successfully|ABC failed with status \d+)")
CELL_ABSENT = re.compile(r"ERROR: Module `\\(\w+)' referenced in module `\\\w+' in cell `.*' is not part of the "
                         r"design\.")

# The SDF and the reports carry delays to 1e-6 ns, so a read-back may differ by a rounding step for
# each arc on the path and one for the report
SDF_STEP_NS = 1e-6

# Leave the output this long after each input edge: a floor and three times STA's slowest arrival.
# The rail check after each edge fails a window that was too short. Against ten times, every path
# delay of both libraries at tt, ss and ff read the same to the 1e-5 ns that the stage prints, in half
# the ngspice time.
SETTLE_FLOOR = 1e-9
SETTLE_ARRIVALS = 3


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    source: Path
    script: Path
    slews: tuple
    load: float                    # pF on every output port that port_loads does not name
    wire: float = 0.0              # pF of wire on every net of the design
    port_loads: dict = field(default_factory=dict, hash=False)
    gate_loaded: bool = False      # the class of paths through gate-loaded nets, with its own bound

    @property
    def bound_pct(self):
        return bounds.GATE_LOADED_PATH_ERROR_PCT if self.gate_loaded else bounds.PATH_ERROR_PCT

    def output_load(self, port):
        return self.port_loads.get(port, self.load)


@dataclass(frozen=True)
class TimedPath:
    design: str
    start: str
    end: str
    levels: dict = field(hash=False)
    through: str = ""

    @property
    def name(self):
        return f"{self.start}_to_{self.end}"


@dataclass(frozen=True)
class Mapping:
    design: str
    mapped: bool
    reason: str = ""
    netlist: Path | None = None
    cells: tuple = ()


@dataclass
class Timing:
    """STA's view of one path and input edge: arrival, output edge and the cell pins passed."""
    arrival: float
    output_edge: str
    pins: list


# Path definitions
def load_paths(path=PATHS, root=ROOT):
    """The designs and the timed paths of the definition file."""
    path = Path(path)
    if not path.exists():
        raise PathError(f"path definitions {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    designs = {}
    for name, entry in (data.get("design") or {}).items():
        try:
            slews = tuple(float(v) for v in entry["slews_ns"])
            load = float(entry["load_pf"])
            wire = float(entry.get("wire_pf", 0.0))
            port_loads = {str(k): float(v) for k, v in (entry.get("port_load_pf") or {}).items()}
            gate_loaded = entry.get("gate_loaded", False)
            unknown = set(entry) - {"source", "script", "slews_ns", "load_pf", "wire_pf", "port_load_pf",
                                    "gate_loaded"}
            if unknown:
                raise ValueError(f"unknown keys {sorted(unknown)}")
            if not isinstance(gate_loaded, bool):
                raise ValueError(f"gate_loaded is {gate_loaded!r}, not true or false")
            design = Design(name, Path(root) / entry["source"], Path(root) / entry["script"], slews, load, wire,
                            port_loads, gate_loaded)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise PathError(f"{path}: design {name} is garbled ({error!r})") from None
        if not slews or not all(math.isfinite(v) and v > 0 for v in slews):
            raise PathError(f"{path}: design {name} needs positive slews")
        if not all(math.isfinite(v) and v >= 0 for v in (load, wire, *port_loads.values())):
            raise PathError(f"{path}: design {name} needs loads and wire of zero or more")
        for file in (design.source, design.script):
            if not file.exists():
                raise PathError(f"{path}: design {name} names {file}, which is not there")
        designs[name] = design
    found = []
    for number, entry in enumerate(data.get("path") or [], 1):
        try:
            levels = {str(k): int(v) for k, v in entry["levels"].items()}
            timed = TimedPath(str(entry["design"]), str(entry["from"]), str(entry["to"]), levels,
                              str(entry.get("through", "")))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise PathError(f"{path}: path {number} is garbled ({error!r})") from None
        if timed.design not in designs:
            raise PathError(f"{path}: path {number} names design {timed.design!r}, which is not defined")
        if any(level not in (0, 1) for level in levels.values()) or timed.start in levels:
            raise PathError(f"{path}: path {number} must hold other inputs at 0 or 1, never its start")
        if any((t.design, t.name) == (timed.design, timed.name) for t in found):
            raise PathError(f"{path}: path {number} repeats {timed.design} {timed.name}")
        found.append(timed)
    if not designs or not found:
        raise PathError(f"{path}: no designs or no paths")
    return designs, found


# Mapping
def library_cells(text):
    return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)


def _stand_in(library, cell, related, name, output, function, sense, area_factor):
    """A one-input stand-in cell with the tables of one arc of a library cell, for ABC's costing only."""
    try:
        return _stand_in_cell(library, cell, related, name, output, function, sense, area_factor)
    except (KeyError, TypeError, ValueError, IndexError, liberty.LibertyError, KitError) as error:
        raise PathError(f"{cell} from {related}: tables not readable for a stand-in ({error})") from None


def _stand_in_cell(library, cell, related, name, output, function, sense, area_factor):
    group = kit_cell_group(library, cell, "the library")
    pins = {str(p.args[0]).strip('"'): p for p in group.get_groups("pin")}
    timings = [t for p in pins.values() for t in p.get_groups("timing")
               if str(t["related_pin"]).strip('"') == related]
    if not timings:
        raise PathError(f"{cell} has no timing from {related}")
    tables = {}
    for table_name in liberty.TABLES:
        table = timings[0].get_group(table_name)
        if table is None:
            raise PathError(f"{cell} from {related} has no {table_name}")
        tables[table_name] = liberty.Table(floats(table["index_1"][0]), floats(table["index_2"][0]),
                                           [floats(row) for row in table["values"]])
    pin = pins[related]
    capacitance = {key: float(pin[key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return {"name": name, "area": float(group["area"]) * area_factor,
            "pins": [{"name": "A", "direction": "input", **capacitance},
                     {"name": output, "direction": "output", "function": function,
                      "timing": [{"related_pin": "A", "timing_sense": sense, "timing_type": "combinational",
                                  "tables": tables}]}]}


def mapping_library(lib_path, out_path, variant, corner):
    """The library with stand-ins for a missing inverter or buffer, and the techmap defines they need.

    The stand-ins exist for ABC, which refuses a library without an inverter and a buffer, and the
    techmap replaces them with the library's own cells before anything is timed.
    """
    text = Path(lib_path).read_text()
    cells = set(library_cells(text))
    defines, extra = [], []
    if INVERTER not in cells or BUFFER not in cells:
        try:
            library = parse_liberty(text)
        except Exception as error:
            raise PathError(f"{lib_path}: Liberty not readable: {str(error).splitlines()[0][:200]}") from None
        inverter = (INVERTER, "A") if INVERTER in cells else (NOR, "A") if NOR in cells else None
        if INVERTER not in cells:
            defines.append("-D NO_INV")
            if inverter is not None:
                extra.append(_stand_in(library, *inverter, STAND_IN_NOT, "Y", "!A", "negative_unate", 1))

        # The stand-in buffer is two inverters, so it carries their area and one inverter's tables
        if BUFFER not in cells:
            defines.append("-D NO_BUF")
            if inverter is not None:
                extra.append(_stand_in(library, *inverter, STAND_IN_BUF, "Y", "A", "positive_unate", 2))
    body = text.rstrip()
    if not body.endswith("}"):
        raise PathError(f"{lib_path}: library does not end with a closing brace")
    added = "".join("  " + liberty.cell_text(cell, variant, corner) for cell in extra)
    Path(out_path).write_text(body[:-1] + added + "}\n")
    return " ".join(defines)


def yosys_problems(output):
    """Warning lines of a Yosys run, less those known to be harmless."""
    return [line.strip() for line in output.splitlines()
            if re.search(r"warning", line, re.I) and not any(re.fullmatch(p, line.strip()) for p in YOSYS_KNOWN)]


def map_design(design, lib_path, folder, variant, corner):
    """Map one design onto one library; an unmappable design comes back with Yosys's reason."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mapping_lib = folder / "mapping.lib"
    defines = mapping_library(lib_path, mapping_lib, variant, corner)
    netlist = folder / design.name
    # ABC hangs where TERM is unset or dumb and TMPDIR is long, so each run gets a terminal type and
    # a scratch folder of its own under make's short TMPDIR
    scratch = tempfile.mkdtemp(prefix="pd")
    env = {**os.environ, "DESIGN": str(design.source), "TOP": design.name, "LIBERTY": str(lib_path),
           "MAPPING_LIBERTY": str(mapping_lib), "SUPPLY": str(SUPPLY), "SUPPLY_DEFINES": defines,
           "NETLIST": str(netlist), "TMPDIR": scratch}
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(design.script)],
                              cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise PathError(f"yosys could not be run: {error}") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        return Mapping(design.name, False, unmappable(output, folder / "yosys.log", lib_path, design.name))
    found = yosys_problems(output)
    if found:
        raise PathError(f"yosys mapping {design.name} onto {lib_path}: \"{found[0]}\" (log {folder / 'yosys.log'})")
    json_path = netlist.with_suffix(".json")
    if not json_path.exists() or not netlist.with_suffix(".v").exists():
        raise PathError(f"yosys mapping {design.name} onto {lib_path} wrote no netlist")
    module = read_netlist(json_path, design.name)
    return Mapping(design.name, True, "", netlist.with_suffix(".v"),
                   tuple(sorted({cell["type"] for cell in module["cells"].values()})))


def unmappable(output, log_path, lib_path, design):
    """Yosys's reason where the library lacks the cells for a design; any other failure raises."""
    logged = log_path.read_text(errors="replace") if log_path.exists() else output
    errors = [line.strip() for line in logged.splitlines() if line.strip().startswith("ERROR")]
    if len(errors) == 1:
        absent = CELL_ABSENT.fullmatch(errors[0])
        if ABC_FAILED.fullmatch(errors[0]) or absent and absent.group(1) not in library_cells(
                Path(lib_path).read_text()):
            found = [line.strip() for line in logged.splitlines() if line.strip().startswith("ABC: Error")]
            return " ".join(found + errors)
    raise PathError(f"yosys mapping {design} onto {lib_path} failed: "
                    f"{errors[0] if errors else 'no ERROR line'} (log {log_path})")


def read_netlist(path, top):
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
        module["ports"], module["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PathError(f"{path}: mapped netlist of {top} not readable ({error!r})") from None
    return module


# OpenSTA
STA_PROBLEM = re.compile(r"warning|error", re.I)
MARKER = re.compile(r"^PATH (liberty|sdf):(\S+) (rise|fall)$")
ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(input external delay|\S+ \(\w+\))\s*$")
PIN = re.compile(r"^(\S+)/(\w+) \((\w+)\)$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
HEADER_LINES = re.compile(r"^(Startpoint: .*|Endpoint: .*|Path Group: .*|Path Type: .*|\s*Cap\s+Slew\s+Delay\s+"
                          r"Time\s+Description|-+|\(Path is unconstrained\)|)$")


def parse_report(lines, label):
    """Arrival, output edge and cell input pins of one report_checks path report."""
    arrival, pins, edge = None, [], None
    for line in lines:
        if HEADER_LINES.fullmatch(line.rstrip()):
            continue
        if line.strip() == "No paths found.":
            raise PathError(f"{label}: STA found no path, so the held inputs may block it")
        found = ARRIVAL.match(line)
        if found:
            if arrival is not None:
                raise PathError(f"{label}: two arrival times in one report")
            arrival = float(found.group(1))
            continue
        row = ROW.match(line)
        if row is None:
            raise PathError(f"{label}: STA report line not understood: {line.strip()!r}")
        text, edge = row.group(3), row.group(2)
        pin = PIN.match(text)
        if pin and not any(p[0] == pin.group(1) for p in pins):
            pins.append((pin.group(1), pin.group(2), pin.group(3)))
    if arrival is None or edge is None:
        raise PathError(f"{label}: STA found no path")
    return Timing(arrival, "rise" if edge == "^" else "fall", pins)


def parse_sta(output, labels):
    """Timings by (source, case label, input edge) from the STA run's output; every label in both sources."""
    problems = [line.strip() for line in output.splitlines() if STA_PROBLEM.search(line)]
    if problems:
        raise PathError(f'OpenSTA: "{problems[0]}"')
    chunks, current = {}, None
    for line in output.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            current = marker.groups()
            if current in chunks:
                raise PathError(f"OpenSTA: path {' '.join(current)} reported twice")
            chunks[current] = []
        elif line.strip() == "PATHS DONE":
            current = None
            chunks[("done",)] = []
        elif current is not None:
            chunks[current].append(line)
        elif line.strip():
            raise PathError(f"OpenSTA: line outside any path report: {line.strip()!r}")
    if ("done",) not in chunks:
        raise PathError("OpenSTA stopped before the end of its script")
    timings = {}
    for source in ("liberty", "sdf"):
        for label in labels:
            for edge in ("rise", "fall"):
                key = (source, label, edge)
                if key not in chunks:
                    raise PathError(f"OpenSTA gave no {source} report of {label}, {edge} input")
                timings[key] = parse_report(chunks[key], f"OpenSTA {source} {label} {edge} input")
    return timings


def _tcl(value):
    text = str(value)
    if not re.fullmatch(r"[\w./+-]+", text):
        raise PathError(f"{text!r} cannot be passed to OpenSTA")
    return text


def case_label(timed, slew):
    return f"{timed.design}_{timed.name}_{slew:g}ns".replace(".", "p")


def run_sta(lib_path, netlist, design, cases, folder):
    """Both reports of every case; cases are (label, slew, path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    module = read_netlist(Path(netlist).with_suffix(".json"), design.name)
    outputs = sorted(p for p, e in module["ports"].items() if e["direction"] == "output")
    unknown = set(design.port_loads) - set(outputs)
    if unknown:
        raise PathError(f"{design.name}: port_load_pf names {sorted(unknown)}, which are not outputs")
    loads = " ".join(f"{_tcl(port)} {design.output_load(port)!r}" for port in outputs)
    lines = [f"set liberty {_tcl(lib_path)}", f"set netlist {_tcl(netlist)}", f"set top {_tcl(design.name)}",
             f"set loads {{{loads}}}", f"set wire {design.wire!r}", "set cases {"]
    for label, slew, timed in cases:
        levels = " ".join(f"{_tcl(port)} {level}" for port, level in sorted(timed.levels.items()))
        lines.append(f"  {{{_tcl(label)} {slew!r} {_tcl(timed.start)} {_tcl(timed.end)} {{{levels}}}}}")
    lines += ["}", f"source {_tcl(STA_SCRIPT)}"]
    script = folder / "sta.tcl"
    script.write_text("\n".join(lines) + "\n")
    try:
        returncode, output = liberty.opensta(script)
    except liberty.LibertyError as error:
        raise PathError(str(error)) from None
    if returncode != 0:
        raise PathError(f"OpenSTA exit {returncode} on {script}, see {script.with_suffix('.out')}")
    for label, _, _ in cases:
        if not (folder / f"{label}.sdf").exists():
            raise PathError(f"OpenSTA wrote no SDF {folder / (label + '.sdf')}")
    return parse_sta(output, [label for label, _, _ in cases])


# ngspice
def spice_netlist(kit, module, design, nets_seen=None):
    """Subcircuit instances of the mapped netlist, with ports as named nets; nets_seen collects the signal nets."""
    names = {}
    for port, entry in module["ports"].items():
        if not re.fullmatch(r"[A-Za-z]\w*", port) or port.lower() in ("vdd", "vss") or re.fullmatch(r"n\d+", port):
            raise PathError(f"{design}: port {port!r} cannot be a net name in the deck")
        for bit in entry["bits"]:
            names[bit] = port.lower()

    def net(bit):
        if bit in ("0", "1"):
            return "0" if bit == "0" else "vdd"
        return names.get(bit, f"n{bit}")

    lines = []
    nets_seen = set() if nets_seen is None else nets_seen
    for number, (_, cell) in enumerate(sorted(module["cells"].items()), 1):
        subckt = kit.subckt(cell["type"])
        nets = []
        for port in subckt.ports:
            if port == "VDD":
                nets.append("vdd")
            elif port == "VSS":
                nets.append("0")
            elif port in cell["connections"] and len(cell["connections"][port]) == 1:
                nets.append(net(cell["connections"][port][0]))
            else:
                raise PathError(f"{design}: {cell['type']} pin {port} is not connected to one net")
        lines.append(f"X{number} {' '.join(nets)} {cell['type']}")
        nets_seen.update(n for n in nets if n not in ("vdd", "0"))
    return "\n".join(lines)


def design_nets(kit, module, design):
    """The signal nets of the mapped netlist, by their names in the deck."""
    found = set()
    spice_netlist(kit, module, design, found)
    return sorted(found)


def cone(kit, module, start):
    """The mapped netlist cut to the start port's fan-out cone and the cells that drive its inputs.

    Every cell with an input on a switching net is kept, so each such net keeps all of its loads, and
    so is every cell in the fan-in of a kept cell, which sets the levels of its side inputs. The cells
    left out drive nothing that a kept cell reads."""
    pins = {name: kit.subckt(cell["type"]) for name, cell in module["cells"].items()}

    def bits(name, kind):
        return {bit for pin in getattr(pins[name], kind)() for bit in module["cells"][name]["connections"].get(pin, ())}

    switching = set(module["ports"][start]["bits"])
    kept, grown = set(), True
    while grown:
        grown = False
        for name in module["cells"]:
            if name not in kept and bits(name, "inputs") & switching:
                kept.add(name)
                switching |= bits(name, "outputs")
                grown = True
    drivers = {bit: name for name in module["cells"] for bit in bits(name, "outputs")}
    wanted = [bit for name in kept for bit in bits(name, "inputs")]
    while wanted:
        driver = drivers.get(wanted.pop())
        if driver is not None and driver not in kept:
            kept.add(driver)
            wanted += bits(driver, "inputs")
    return {**module, "cells": {name: module["cells"][name] for name in sorted(kept)}}


def deck_text(kit, corner, header, module, design, timed, slew, edges, settle, shape=characterise.RAMP):
    """The path deck: the start input's fan-out cone of the mapped netlist, a transient for each edge of the
    start input in the library's input shape, other inputs held, every net's wire and each output's load."""
    vdd = corner.vdd
    inputs = [p for p, e in module["ports"].items() if e["direction"] == "input"]
    outputs = [p for p, e in module["ports"].items() if e["direction"] == "output"]
    if timed.start not in inputs or timed.end not in outputs:
        raise PathError(f"{design.name}: path {timed.name} must run from an input port to an output port")
    unheld = set(inputs) - set(timed.levels) - {timed.start}
    unknown = set(timed.levels) - set(inputs)
    if unheld or unknown:
        raise PathError(f"{design.name}: path {timed.name} leaves {sorted(unheld) or 'none'} unheld and holds "
                        f"{sorted(unknown) or 'none'}, which are not inputs")
    module = cone(kit, module, timed.start)
    nets = design_nets(kit, module, design.name)
    if timed.end.lower() not in nets:
        raise PathError(f"{design.name}: output {timed.end} is not in the fan-out cone of {timed.start}")
    rise, fall = characterise.ramp(slew, header, "rise"), characterise.ramp(slew, header, "fall")
    step = characterise.max_step(min(rise, fall))
    t0 = characterise.LEAD
    end_rise = t0 + shape.settled(slew, header, "rise") + settle
    end_fall = t0 + shape.settled(slew, header, "fall") + settle
    tail = characterise.tail(step)
    threshold = header.delay_threshold
    number = characterise._number
    return spice.fill(
        spice.template(DECK), title=f"{design.name} {timed.name} at {corner.section}, {corner.temp:g} C, "
                                    f"{vdd:g} V, slew {slew:g} ns",
        models=f".lib cornerMOSlv.lib {corner.section}\n.include sg13g2_stdcell.spice",
        temp=number(corner.temp), vdd=number(vdd), netlist=spice_netlist(kit, module, design.name),
        held="\n".join(f"V{port.lower()} {port.lower()} 0 {number(level * vdd)}"
                       for port, level in sorted(timed.levels.items())),
        loads="\n".join([f"C{port.lower()} {port.lower()} 0 {number(design.output_load(port) * header.cap_unit)}"
                         for port in outputs if design.output_load(port) > 0 and port.lower() in nets]
                        + [f"Cwire_{net} {net} 0 {number(design.wire * header.cap_unit)}"
                           for net in nets if design.wire > 0]),
        start=timed.start.lower(), end=timed.end.lower(),
        pwl_rise=" ".join(number(v) for pair in shape.pwl(t0, slew, header, "rise", vdd) for v in pair),
        pwl_fall=" ".join(number(v) for pair in shape.pwl(t0, slew, header, "fall", vdd) for v in pair),
        step=number(step), t0=number(t0), end_rise=number(end_rise), end_fall=number(end_fall),
        stop_rise=number(end_rise + tail), stop_fall=number(end_fall + tail),
        in_rise=number(threshold["in_rise"] * vdd), in_fall=number(threshold["in_fall"] * vdd),
        edge_1=edges[0], edge_2=edges[1],
        out_1=number(threshold[edges[0]] * vdd), out_2=number(threshold[edges[1]] * vdd))


def _spice_run(kit, text, run_dir):
    stdout = spice.run(kit, text, run_dir, DECK)
    return spice.results(stdout, Path(run_dir) / DECK, ["rise", "fall"])


def spice_delays(rows, deck, vdd, edges):
    """Path delay in seconds per input edge, once the output sits at its rails before and after."""
    rows = {row[0]: row[1:] for row in rows}
    rails = {"rise": vdd, "fall": 0.0}
    found = {}
    for input_edge, output_edge, start_edge in (("rise", edges[0], edges[1]), ("fall", edges[1], edges[0])):
        row = rows.get(input_edge)
        if row is None or len(row) != 3 or not all(math.isfinite(v) for v in row):
            raise PathError(f"{deck}: result {input_edge} missing or not a number ({row})")
        delay, before, after = row
        if abs(before - rails[start_edge]) > characterise.SETTLED * vdd:
            raise PathError(f"{deck}: output at {before:.4g} V before the {input_edge} input, not at its rail")
        if abs(after - rails[output_edge]) > characterise.SETTLED * vdd:
            raise PathError(f"{deck}: output at {after:.4g} V after the {input_edge} input, not settled "
                            f"within {characterise.SETTLED:.0%} of the rail")
        found[input_edge] = delay
    return found


# The gate
def error_pct(sta_ns, spice_ns):
    return (sta_ns - spice_ns) / spice_ns * 100


def misses(rows):
    """Rows whose STA delay lies more than the row's bound from ngspice, worst first."""
    for row in rows:
        if row.get("bound_pct") not in (bounds.PATH_ERROR_PCT, bounds.GATE_LOADED_PATH_ERROR_PCT):
            raise PathError(f"{row.get('design')} {row.get('path')}: bound {row.get('bound_pct')!r} is not a path bound")
    missed = [row for row in rows if abs(row["error_pct"]) > row["bound_pct"] * (1 + 1e-9)]
    return sorted(missed, key=lambda row: -abs(row["error_pct"]))


def worst(rows):
    if not rows:
        raise PathError("no timed path to judge")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def check_sdf(timings, labels):
    """Raise where a delay read back from the SDF differs from the one it was written from."""
    for label in labels:
        for edge in ("rise", "fall"):
            table, annotated = timings[("liberty", label, edge)], timings[("sdf", label, edge)]
            if abs(table.arrival - annotated.arrival) > SDF_STEP_NS * (1 + len(table.pins)):
                raise PathError(f"{label} {edge} input: {annotated.arrival:.6f} ns read back from the SDF, "
                                f"{table.arrival:.6f} ns from the tables")


def time_library(kit, corner, variant, build=BUILD, workers=None, log=print, definitions=PATHS):
    """Map and time every design on one library; returns the mapping records and the path rows."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    lib_path = liberty.library_dir(build, variant, corner.name) / f"plumbdelay_{variant}_{corner.name}.lib"
    if not lib_path.exists():
        raise PathError(f"library {lib_path} not found; run make libs")
    designs, timed_paths = load_paths(definitions)
    folder = Path(build) / "timing" / variant / corner.name
    if folder.exists():
        shutil.rmtree(folder)

    # map each design
    mappings, jobs = [], []
    for design in designs.values():
        mapping = map_design(design, lib_path, folder / design.name, variant, corner.name)
        mappings.append(mapping)
        if not mapping.mapped:
            log(f"paths {variant} {corner.name}: {design.name} not mapped, {mapping.reason}")
            continue
        log(f"paths {variant} {corner.name}: {design.name} mapped onto {', '.join(mapping.cells)}")

        # STA on every path and slew of the design
        cases = [(case_label(t, slew), slew, t) for t in timed_paths if t.design == design.name
                 for slew in design.slews]
        timings = run_sta(lib_path, mapping.netlist, design, cases, folder / design.name / "sta")
        check_sdf(timings, [label for label, _, _ in cases])
        module = read_netlist(mapping.netlist.with_suffix(".json"), design.name)
        for label, slew, timed in cases:
            rise, fall = timings[("liberty", label, "rise")], timings[("liberty", label, "fall")]
            settle = SETTLE_FLOOR + SETTLE_ARRIVALS * max(rise.arrival, fall.arrival) * header.time_unit
            edges = (rise.output_edge, fall.output_edge)
            text = deck_text(kit, corner, header, module, design, timed, slew, edges, settle,
                             variants.input_shape(variant))
            jobs.append((design, timed, slew, label, timings, edges, text,
                         folder / design.name / "spice" / label))
    if not any(m.mapped for m in mappings):
        return mappings, []

    # ngspice on every case, one run each
    results = {}
    with spice.pool(workers) as executor:
        futures = {executor.submit(_spice_run, kit, job[6], job[7]): job for job in jobs}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if future.exception() is not None:
                raise future.exception()
            job = futures[future]
            results[job[3]] = spice_delays(future.result(), job[7] / DECK, corner.vdd, job[5])

    rows = []
    for design, timed, slew, label, timings, edges, _, _ in jobs:
        for input_edge, output_edge in zip(("rise", "fall"), edges):
            timing = timings[("liberty", label, input_edge)]
            passed = [f"{cell}/{pin}" for _, pin, cell in timing.pins]
            spice_ns = results[label][input_edge] / header.time_unit
            rows.append({"variant": variant, "corner": corner.name, "design": design.name, "path": timed.name,
                         "slew_ns": slew, "input_edge": input_edge, "output_edge": output_edge,
                         "through": timed.through,
                         "passes": "yes" if any(p == timed.through or p.split("/")[0] == timed.through
                                                for p in passed) else "no",
                         "cells": " ".join(passed), "sta_ns": timing.arrival,
                         "sdf_ns": timings[("sdf", label, input_edge)].arrival,
                         "spice_ns": round(spice_ns, 6),
                         "error_pct": round(error_pct(timing.arrival, spice_ns), 3),
                         "bound_pct": design.bound_pct})
    return mappings, rows


def mapping_rows(variant, corner, mappings):
    return [{"variant": variant, "corner": corner, "design": m.design, "mapped": "yes" if m.mapped else "no",
             "cells": " ".join(m.cells), "reason": m.reason} for m in mappings]


def mapping_path(build, variant, corner):
    return Path(build) / "report" / f"mapping_{variant}_{corner}.csv"


def mapped_designs(build, variant, corner):
    """Designs that the library of a variant and corner maps, from the stage's record."""
    path = mapping_path(build, variant, corner)
    if not path.exists():
        raise PathError(f"mapping record {path} not found; run python -m plumbdelay paths "
                        f"--variant {variant} --corner {corner}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(row.get("mapped") not in ("yes", "no") for row in rows):
        raise PathError(f"{path}: garbled mapping record")
    return {row["design"]: row["reason"] for row in rows if row["mapped"] == "yes"}, \
        {row["design"]: row["reason"] for row in rows if row["mapped"] == "no"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay paths")
    parser.add_argument("--variant", action="append", choices=liberty.VARIANTS, help="variant; may repeat")
    parser.add_argument("--corner", action="append", help="corner; may repeat (default every corner)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        build = Path(args.build)
        missed = []
        for variant in args.variant or liberty.VARIANTS:
            for name in args.corner or list(kit.corners()):
                mappings, rows = time_library(kit, name, variant, build, args.jobs)
                devices.write_rows(mapping_path(build, variant, name), mapping_rows(variant, name, mappings),
                                   MAPPING_COLUMNS)
                if not rows:
                    if variant == "spice":
                        raise PathError(f"the spice library at {name} maps neither design")
                    (build / "report" / f"paths_{variant}_{name}.csv").unlink(missing_ok=True)
                    print(f"paths {variant} {name}: maps neither design, so the corner is left out")
                    continue
                devices.write_rows(build / "report" / f"paths_{variant}_{name}.csv", rows, COLUMNS)
                for row in rows:
                    print(f"paths {variant} {name} {row['design']} {row['path']} slew {row['slew_ns']:g} ns "
                          f"{row['input_edge']} input: STA {row['sta_ns']:.5f} ns, ngspice {row['spice_ns']:.5f} ns, "
                          f"{row['error_pct']:+.2f} %")
                top = worst(rows)
                print(f"paths {variant} {name}: {len(rows)} path delays, worst {top['error_pct']:+.2f} % "
                      f"({top['design']} {top['path']}, slew {top['slew_ns']:g} ns, {top['input_edge']} input)")
                missed += misses(rows)
        for row in missed:
            print(f"paths: {row['variant']} {row['corner']} {row['design']} {row['path']} slew {row['slew_ns']:g} ns "
                  f"{row['input_edge']} input misses {row['bound_pct']:g} %: STA {row['sta_ns']:.5f} ns, "
                  f"ngspice {row['spice_ns']:.5f} ns, {row['error_pct']:+.2f} %", file=sys.stderr)
        if missed:
            return 1
    except (PathError, KitError, NetlistError, spice.SpiceError, liberty.LibertyError,
            characterise.CharError, OSError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    return 0
