# Committed index grids
import tomllib
from pathlib import Path

from plumbdelay.kit import ROOT, Grid

GRIDS = ROOT / "grids"


class GridError(RuntimeError):
    pass


def grid_path(cell, corner, folder=None):
    return Path(folder or GRIDS) / corner / f"{cell}.toml"


def _index(values, path, name):
    if not isinstance(values, list) or len(values) < 2:
        raise GridError(f"{path}: {name} must be a list of at least two numbers")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in values):
        raise GridError(f"{path}: {name} holds a value that is not a positive number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"{path}: {name} is not strictly increasing")
    return tuple(float(v) for v in values)


def grid_for(kit, cell, corner, pin, folder=None):
    """The committed refined grid of a pin if grids/ holds one, else the kit's own grid."""
    corner = getattr(corner, "name", corner)
    kit_grid = kit.grid(cell, corner, pin)
    path = grid_path(cell, corner, folder)
    if not path.exists():
        return kit_grid
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: not readable as TOML: {error}") from None
    if document.get("cell") != cell or document.get("corner") != corner:
        raise GridError(f"{path}: names cell {document.get('cell')!r} at {document.get('corner')!r}, "
                        f"not {cell} at {corner}")
    pins = document.get("pin", {})
    if not isinstance(pins, dict):
        raise GridError(f"{path}: pin is not a table of pins")
    entry = pins.get(pin)
    if entry is None:
        return kit_grid
    if not isinstance(entry, dict):
        raise GridError(f"{path}: pin {pin} is not a table")
    slews = _index(entry.get("index_1"), path, f"pin.{pin}.index_1")
    loads = _index(entry.get("index_2"), path, f"pin.{pin}.index_2")
    return Grid(slews, loads, kit_grid.template)
