# Process kit access
import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from plumbdelay import cells as cellmod

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "signoff" / "plumbdelay.limits.toml"
KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    section: str
    vdd: float
    temp: float
    liberty: Path | None


@dataclass(frozen=True)
class Grid:
    slews: tuple  # Liberty time unit (ns)
    loads: tuple  # Liberty capacitance unit (pF)
    template: str


@dataclass
class Header:
    source: Path
    attributes: dict
    templates: dict = field(default_factory=dict)

    def pct(self, key):
        return float(self.attributes[key])

    @property
    def delay_threshold(self):
        return {"rise": self.pct("output_threshold_pct_rise") / 100,
                "fall": self.pct("output_threshold_pct_fall") / 100,
                "in_rise": self.pct("input_threshold_pct_rise") / 100,
                "in_fall": self.pct("input_threshold_pct_fall") / 100}

    def slew_span(self, edge):
        return (self.pct(f"slew_upper_threshold_pct_{edge}") - self.pct(f"slew_lower_threshold_pct_{edge}")) / 100

    def slew_levels(self, edge):
        return (self.pct(f"slew_lower_threshold_pct_{edge}") / 100, self.pct(f"slew_upper_threshold_pct_{edge}") / 100)

    @property
    def derate(self):
        return float(self.attributes["slew_derate_from_library"])

    @property
    def time_unit(self):
        return _unit_value(self.attributes["time_unit"], "s")

    @property
    def voltage_unit(self):
        return _unit_value(self.attributes["voltage_unit"], "V")

    @property
    def energy_unit(self):
        """Liberty's unit of internal power, an energy: the capacitance unit times the voltage unit squared."""
        return self.cap_unit * self.voltage_unit ** 2

    @property
    def cap_unit(self):
        value, unit = self.attributes["capacitive_load_unit"]
        unit = str(unit).strip('"').lower()
        if not unit.endswith("f"):
            raise KitError(f"capacitive_load_unit {unit!r} not understood")
        return float(value) * _prefix(unit[:-1], "capacitive_load_unit")


HEADER_KEYS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _prefix(text, key):
    if text not in _PREFIX:
        raise KitError(f"unit prefix {text!r} of {key} not understood")
    return _PREFIX[text]


def _unit_value(text, base):
    match = re.fullmatch(r'"?\s*([0-9.]+)\s*([munpf]?)' + base + r'\s*"?', str(text).strip())
    if not match:
        raise KitError(f"unit {text!r} not understood")
    return float(match.group(1)) * _prefix(match.group(2), text)


def _floats(text):
    return tuple(float(v) for v in str(text).strip('"').split(","))


class Kit:
    def __init__(self, pdk_root=None, name=KIT_NAME, spec=SPEC):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; it names the folder that holds the kit")
        pdk_root = Path(pdk_root)
        self.name = name
        self.root = pdk_root / name
        self.spec = Path(spec)
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under {pdk_root} (looked for {self.root})")
        self.models = self.root / "libs.tech" / "ngspice" / "models"
        self.corner_lib = self.models / "cornerMOSlv.lib"
        self.spiceinit = self.root / "libs.tech" / "ngspice" / ".spiceinit"
        self.osdi = self.root / "libs.tech" / "ngspice" / "osdi"
        self.stdcell = self.root / "libs.ref" / "sg13g2_stdcell"
        self.netlist = self.stdcell / "spice" / "sg13g2_stdcell.spice"
        self.lef = self.stdcell / "lef" / "sg13g2_stdcell.lef"
        self.liberty_dir = self.stdcell / "lib"
        for path in (self.corner_lib, self.spiceinit, self.netlist, self.lef, self.liberty_dir):
            if not path.exists():
                raise KitError(f"kit {name}: missing {path}")
        self._subckts = {}

    # corners from the model library, supply and temperature from the specification
    def sections(self):
        text = self.corner_lib.read_text(errors="replace")
        return [s for s in re.findall(r"^\.LIB\s+(mos_\w+)", text, re.M | re.I)
                if not s.endswith(("_mismatch", "_stat"))]

    def corners(self):
        sections = self.sections()
        if not self.spec.exists():
            raise KitError(f"specification {self.spec} not found")
        spec = tomllib.loads(self.spec.read_text())
        found = {}
        for row in spec.get("corner", []):
            section = f"mos_{row['process']}"
            if section not in sections:
                raise KitError(f"corner {row['name']}: section {section} not in {self.corner_lib}")
            found[row["name"]] = Corner(row["name"], row["process"], section, float(row["vdd"]), float(row["temp"]),
                                        self._kit_liberty(row["process"], row["vdd"], row["temp"]))
        return found

    def library_cells(self):
        """The cells that the specification's library holds, in its order."""
        if not self.spec.exists():
            raise KitError(f"specification {self.spec} not found")
        cells = tomllib.loads(self.spec.read_text()).get("library", {}).get("cells")
        if not cells:
            raise KitError(f"specification {self.spec} names no library cells")
        return tuple(cells)

    def corner(self, name):
        corners = self.corners()
        if name not in corners:
            raise KitError(f"unknown corner {name!r}; the specification {self.spec.name} has {', '.join(corners)}")
        return corners[name]

    # the kit ships typical, slow and fast libraries only, so a skewed corner has no reference
    LIBERTY_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}

    def _kit_liberty(self, process, vdd, temp):
        if process not in self.LIBERTY_PROCESS:
            return None
        volts = f"{vdd:.2f}".replace(".", "p")
        degrees = f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"
        path = self.liberty_dir / f"sg13g2_stdcell_{self.LIBERTY_PROCESS[process]}_{volts}V_{degrees}C.lib"
        return path if path.exists() else None

    # Liberty header and index grids
    def liberty(self, corner):
        corner = corner if isinstance(corner, Corner) else self.corner(corner)
        if corner.liberty is None:
            raise KitError(f"corner {corner.name}: the kit ships no Liberty at {corner.vdd} V, {corner.temp} C")
        return read_liberty(corner.liberty)

    def header(self, corner):
        return read_header(self.liberty(corner), self._liberty_path(corner))

    def _liberty_path(self, corner):
        corner = corner if isinstance(corner, Corner) else self.corner(corner)
        return corner.liberty

    def grid(self, cell, corner, related_pin=None):
        library = self.liberty(corner)
        group = _cell_group(library, cell, self._liberty_path(corner))
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if related_pin and str(timing["related_pin"]).strip('"') != related_pin:
                    continue
                table = timing.get_group("cell_rise") or timing.get_group("cell_fall")
                if table is None:
                    continue
                try:
                    return Grid(_floats(table["index_1"][0]), _floats(table["index_2"][0]), str(table.args[0]))
                except (TypeError, ValueError, KeyError, IndexError) as error:
                    raise KitError(f"{self._liberty_path(corner)}: garbled index of {cell}: {error}") from None
        raise KitError(f"{self._liberty_path(corner)}: {cell} has no timing table for {related_pin or 'any pin'}")

    def kit_tables(self, cell, corner):
        """The kit's own timing tables, for comparison only."""
        library = self.liberty(corner)
        group = _cell_group(library, cell, self._liberty_path(corner))
        tables = {}
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'),
                       str(timing["when"]).strip('"') if timing["when"] else "")
                for table in timing.groups:
                    try:
                        values = [_floats(row) for row in table["values"]]
                    except (TypeError, ValueError):
                        continue
                    tables.setdefault(key, {})[table.group_name] = (
                        _floats(table["index_1"][0]), _floats(table["index_2"][0]), values)
        return tables

    # areas and netlists
    def area(self, cell):
        text = self.lef.read_text(errors="replace")
        match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"unknown cell {cell!r}: not in {self.lef}")
        size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
        if not size:
            raise KitError(f"{self.lef}: {cell} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    def subckt(self, cell):
        """A cell's subcircuit, read from the netlist once per kit object."""
        if cell not in self._subckts:
            self._subckts[cell] = cellmod.read_subckt(self.netlist, cell)
        return self._subckts[cell]


@lru_cache(maxsize=8)
def read_liberty(path):
    path = Path(path)
    try:
        return parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise KitError(f"{path}: Liberty not readable: {str(error).splitlines()[0][:200]}") from None


def read_header(library, path):
    attributes = {}
    for key in HEADER_KEYS:
        try:
            value = library[key]
        except KeyError:
            value = None
        if value is None:
            raise KitError(f"{path}: Liberty header lacks {key}")
        attributes[key] = value
    header = Header(Path(path), attributes)
    try:
        for key in HEADER_KEYS:
            if key.endswith("_pct_rise") or key.endswith("_pct_fall"):
                pct = header.pct(key)
                if not 0 <= pct <= 100:
                    raise ValueError(f"{key} = {pct}")
        if header.derate <= 0:
            raise ValueError(f"slew_derate_from_library = {header.derate}")
        for edge in ("rise", "fall"):
            if header.slew_span(edge) <= 0:
                raise ValueError(f"slew thresholds of {edge} are not ordered")
        header.time_unit, header.cap_unit, header.voltage_unit
    except (TypeError, ValueError, KitError) as error:
        raise KitError(f"{path}: garbled Liberty header: {error}") from None
    for template in library.get_groups("lu_table_template") + library.get_groups("power_lut_template"):
        entry = {"kind": template.group_name}
        for key in ("variable_1", "variable_2"):
            if template[key] is not None:
                entry[key] = str(template[key])
        for key in ("index_1", "index_2"):
            if template[key] is not None:
                entry[key] = _floats(template[key][0])
        header.templates[str(template.args[0])] = entry
    return header


def _cell_group(library, cell, path):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            return group
    raise KitError(f"unknown cell {cell!r}: not in {path}")
