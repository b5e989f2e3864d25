# Leakage per input state
import argparse
import csv
import itertools
import json
import math
import re
import sys
import time
from pathlib import Path

from plumbdelay import characterise, spice
from plumbdelay.cells import SI, NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
RUNS = BUILD / "run" / "leakage"
DECK = "leakage.sp"
COLUMNS = ("cell", "when", "leakage", "unit")


class LeakageError(RuntimeError):
    pass


# States
def input_states(cell, inputs):
    """Every level assignment of the inputs, in binary order with the last input changing fastest."""
    if not inputs:
        raise LeakageError(f"{cell}: no inputs, so there is no input state to hold")
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(levels):
    """Liberty condition of a level assignment (A&!B)."""
    return "&".join(pin if level else "!" + pin for pin, level in levels.items())


def net(pin):
    return "pin_" + pin.lower()


def power_unit(header):
    """The leakage_power_unit of a Liberty header, as its text and in watts."""
    text = str(header.attributes["leakage_power_unit"]).strip().strip('"')
    found = re.fullmatch(r"([0-9.]+)\s*([munpf]?)W", text)
    if found is None:
        raise LeakageError(f"{header.source}: leakage_power_unit {text!r} not understood")
    return text, float(found.group(1)) * SI[found.group(2)]


# Deck
def deck_text(kit, corner, cell, states):
    """The leakage deck of one cell: an operating point per state, the input sources altered between them."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    if not states:
        raise LeakageError(f"{cell}: the state list is empty")
    subckt = kit.subckt(cell)
    inputs = list(states[0])
    if not inputs:
        raise LeakageError(f"{cell}: no inputs, so there is no input state to hold")
    if any(list(state) != inputs for state in states):
        raise LeakageError(f"{cell}: the states do not all set the inputs {', '.join(inputs)}")

    # ports in order
    named = []
    for port in subckt.ports:
        if port in inputs:
            named.append(net(port))
        elif port == "VDD":
            named.append("vdd")
        elif port == "VSS":
            named.append("0")
        elif port in subckt.outputs():
            named.append("open_" + port.lower())
        else:
            raise LeakageError(f"{cell}: port {port} is neither a supply, an output nor a state's input")

    # levels of each input over the states, and the lines that set and read them
    vdd = corner.vdd
    levels, alters, reads, echoes = [], [], [], []
    for pin in inputs:
        values = [vdd if state[pin] else 0.0 for state in states]
        if len(values) == 1:
            values *= 2
        name = pin.lower()
        levels.append(f"compose level_{name} values " + " ".join(f"{v:.9g}" for v in values))
        alters.append(f"  let level = level_{name}[k]\n  alter v{net(pin)} dc = $&level")
        reads.append(f"  let input_{name} = -i(v{net(pin)})")
        echoes.append(f" $&input_{name}")
    sources = "\n".join(f"V{net(pin)} {net(pin)} 0 0" for pin in inputs)
    title = f"{cell} leakage of {len(states)} input states at {corner.section}, {corner.temp:g} C, {vdd:g} V"
    return spice.fill(
        spice.template(DECK), title=title, temp=f"{corner.temp:.9g}", vdd=f"{vdd:.9g}",
        models=f".lib cornerMOSlv.lib {corner.section}\n.include sg13g2_stdcell.spice",
        sources=sources, dut=f"Xdut {' '.join(named)} {cell}", levels="\n".join(levels),
        alters="\n".join(alters), currents="\n".join(reads), echoes="".join(echoes), count=len(states))


# Results
def currents(source, cell, states, rows):
    """Supply current and each input source's current in amperes per state, from RESULT rows.

    A missing or short row, a value that is not a number and a supply current that is not positive
    are refused, so a state never gets a default.
    """
    if not states:
        raise LeakageError(f"{source}: {cell}: the state list is empty")
    by_name = {}
    for row in rows:
        if row[0] in by_name:
            raise LeakageError(f"{source}: {cell}: result {row[0]} printed twice")
        by_name[row[0]] = row[1:]
    found = []
    for number, state in enumerate(states):
        name = f"state{number}"
        values = by_name.get(name)
        if values is None or len(values) != 1 + len(state) or not all(math.isfinite(v) for v in values):
            raise LeakageError(f"{source}: {cell} {when(state)}: result {name} missing or not a number ({values})")
        if not values[0] > 0:
            raise LeakageError(f"{source}: {cell} {when(state)}: supply gives {values[0]:g} A, not a positive "
                               f"leakage current")
        found.append({"supply": values[0], "inputs": dict(zip(state, values[1:]))})
    return found


def leakage_rows(cell, states, found, vdd, header):
    """CSV rows of one cell: the power that every source gives at DC, in the kit's leakage_power_unit.

    That is the supply's current times VDD plus each high input's current times VDD. A high input's
    gate current flows to VSS through the cell, and in a netlist the driving cell's supply gives it.
    It is most of some states at ff (nor2_2 A&B: 502 of 515 pW), and signoff's runs and the kit's
    Liberty both count it.
    """
    unit, watts = power_unit(header)
    found_rows = []
    for state, entry in zip(states, found):
        power = vdd * (entry["supply"] + sum(entry["inputs"][pin] for pin, level in state.items() if level))
        if not power > 0:
            raise LeakageError(f"{cell} {when(state)}: the sources give {power:g} W, not a positive leakage")
        found_rows.append({"cell": cell, "when": when(state), "leakage": f"{power / watts:.6g}", "unit": unit})
    return found_rows


# Cache
def cache_key(deck_keys, text):
    """Key of a leakage deck, which also changes when the result check changes."""
    return deck_keys.key(f"{text}\n* checks: supply current above 0\n")


def cached(key, cell, states, folder=None):
    """Currents of a cached session, checked as a new run's are, or None if there is no entry."""
    path = characterise._cache_path(key, folder)
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        deck = entry["deck"]
        rows = [[name] + [float(v) for v in values] for name, values in entry["rows"].items()]
        if not isinstance(deck, str):
            raise TypeError
    except (ValueError, KeyError, TypeError, AttributeError):
        raise LeakageError(f"cache entry {path} is garbled; delete it to simulate the cell again") from None
    return currents(f"{deck} (cache entry {path})", cell, states, rows)


def store(key, deck, rows, folder=None):
    characterise.write_entry(key, {"deck": str(deck), "rows": {row[0]: row[1:] for row in rows}}, folder)


# Runs
def measure(kit, corner, cell, states=None, cache=None, runs=None, counts=None):
    """Supply and input currents per state of one cell, from the cache or one ngspice session."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    states = input_states(cell, kit.subckt(cell).inputs()) if states is None else states
    text = deck_text(kit, corner, cell, states)
    key = cache_key(spice.CacheKeys(kit, spice.DECKS), text)
    found = cached(key, cell, states, cache)
    ran, seconds = found is None, 0.0
    if ran:
        folder = Path(runs or RUNS) / corner.name / cell
        deck = folder / DECK
        started = spice.child_seconds()
        stdout = spice.run(kit, text, folder, DECK)
        seconds = spice.child_seconds() - started
        try:
            rows = spice.results(stdout, deck)
        except spice.SpiceError as error:
            raise LeakageError(str(error)) from None
        found = currents(deck, cell, states, rows)
        store(key, deck, rows, cache)
    if counts is not None:
        counts.update(run=ran, seconds=seconds)
    return states, found


def characterise_leakage(kit, corner, cell, build=BUILD, cache=None, runs=None, log=print):
    """Measure every input state of a cell and write CHAR/CORNER/CELL.leakage.csv; returns the path and
    the ngspice CPU seconds spent."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    started = time.monotonic()
    counts = {}
    states, found = measure(kit, corner, cell, cache=cache or Path(build) / "cache",
                            runs=runs or Path(build) / "run" / "leakage", counts=counts)
    rows = leakage_rows(cell, states, found, corner.vdd, header)
    path = Path(build) / "char" / corner.name / f"{cell}.leakage.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    mean = cell_leakage(load(corner.name, cell, Path(build) / "char"))
    log(f"leakage {cell} {corner.name}: {len(states)} states, mean {mean:.4g} {rows[0]['unit']}, "
        + (f"ngspice {counts['seconds']:.2f} s" if counts["run"] else "cached")
        + f", {time.monotonic() - started:.1f} s")
    return path, counts["seconds"]


# Files
def load(corner, cell, folder=None):
    """Rows of a leakage CSV with the leakage as a float, refused when garbled."""
    path = Path(folder or BUILD / "char") / corner / f"{cell}.leakage.csv"
    if not path.exists():
        raise LeakageError(f"leakage {path} not found; run python -m plumbdelay leakage --corner {corner} "
                           f"--cell {cell}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise LeakageError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
        found = []
        for number, line in enumerate(reader, 2):
            try:
                line["leakage"] = float(line["leakage"])
            except (TypeError, ValueError):
                raise LeakageError(f"{path}:{number}: leakage {line['leakage']!r} is not a number") from None
            if not math.isfinite(line["leakage"]) or not line["leakage"] > 0:
                raise LeakageError(f"{path}:{number}: leakage {line['leakage']:g} is not a positive number")
            if line["cell"] != cell:
                raise LeakageError(f"{path}:{number}: cell {line['cell']!r} is not {cell}")
            if not line["when"]:
                raise LeakageError(f"{path}:{number}: no state")
            found.append(line)
    if not found:
        raise LeakageError(f"{path} holds no states")
    states = [line["when"] for line in found]
    if len(set(states)) != len(states):
        raise LeakageError(f"{path}: a state is listed twice")
    if len({line["unit"] for line in found}) != 1:
        raise LeakageError(f"{path}: the rows give more than one unit")
    pins = {term.lstrip("!") for term in states[0].split("&")}
    if any({term.lstrip("!") for term in state.split("&")} != pins for state in states):
        raise LeakageError(f"{path}: the states do not all name the inputs {', '.join(sorted(pins))}")
    if len(found) != 2 ** len(pins):
        raise LeakageError(f"{path}: {len(found)} states, but {len(pins)} inputs have {2 ** len(pins)}")
    return found


def cell_leakage(rows):
    """cell_leakage_power: the mean over the input states, in the rows' unit."""
    if not rows:
        raise LeakageError("no leakage states to take the mean over")
    values = [row["leakage"] for row in rows]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise LeakageError(f"leakage states {values} hold a value that is not a positive number")
    return sum(values) / len(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay leakage")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", action="append", help="cell to run; may repeat (default every library cell)")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder (default build)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        total = 0.0
        for cell in args.cell or kit.library_cells():
            path, seconds = characterise_leakage(kit, args.corner, cell, args.build)
            total += seconds
            print(f"wrote {path}")
        print(f"leakage {args.corner}: ngspice {total:.2f} s")
    except (LeakageError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
