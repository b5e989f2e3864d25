# Committed index grids
import math
import re
import tomllib
from pathlib import Path

from plumbdelay import bounds
from plumbdelay.kit import ROOT, Grid

GRIDS = ROOT / "grids"
NUMBER = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
BOUND_TEXT = re.compile(rf"\s*{NUMBER}\s*%\s+or\s+{NUMBER}\s*ps\s*")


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


def _bound(text, path):
    """The share a file was refined to, from its `bound` line."""
    found = BOUND_TEXT.fullmatch(text) if isinstance(text, str) else None
    if found is None:
        raise GridError(f"{path}: bound {text!r} is not of the form \"P % or Q ps\"")
    return bounds.Bound(float(found.group(1)), float(found.group(2)))


def _share(entry, path, pin):
    worst = entry.get("worst")
    share = worst.get("share_of_bound") if isinstance(worst, dict) else None
    if share is None:
        raise GridError(f"{path}: pin {pin} gives no worst.share_of_bound, so its remaining miss is unknown")
    if not isinstance(share, (int, float)) or isinstance(share, bool) or not math.isfinite(share) or share < 0:
        raise GridError(f"{path}: pin {pin} worst.share_of_bound {share!r} is not a number of at least 0")
    return float(share)


def grid_for(kit, cell, corner, pin, folder=None, kit_grid=False):
    """The committed refined grid of a pin; the kit's own grid only when kit_grid asks for it."""
    corner = getattr(corner, "name", corner)
    if kit_grid:
        return kit.grid(cell, corner, pin)

    # read the file
    path = grid_path(cell, corner, folder)
    if not path.exists():
        raise GridError(f"{path}: no committed grid for {cell} pin {pin} at {corner}; "
                        f"run python -m plumbdelay grids --corner {corner} --cell {cell}")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: not readable as TOML: {error}") from None
    if document.get("cell") != cell or document.get("corner") != corner:
        raise GridError(f"{path}: names cell {document.get('cell')!r} at {document.get('corner')!r}, "
                        f"not {cell} at {corner}")

    # refuse a file refined to a looser share
    in_force = bounds.grid_bound()
    refined_to = _bound(document.get("bound"), path)
    if refined_to.pct > in_force.pct or refined_to.ps > in_force.ps:
        raise GridError(f"{path}: refined to {refined_to}, looser than the {in_force} in force; "
                        f"run python -m plumbdelay grids --corner {corner} --cell {cell}")

    # pick the pin
    pins = document.get("pin", {})
    if not isinstance(pins, dict):
        raise GridError(f"{path}: pin is not a table of pins")
    entry = pins.get(pin)
    if entry is None:
        raise GridError(f"{path}: no grid for pin {pin} (the file holds {', '.join(sorted(pins)) or 'no pin'})")
    if not isinstance(entry, dict):
        raise GridError(f"{path}: pin {pin} is not a table")
    slews = _index(entry.get("index_1"), path, f"pin.{pin}.index_1")
    loads = _index(entry.get("index_2"), path, f"pin.{pin}.index_2")

    # refuse a remaining miss above the share
    share = _share(entry, path, pin)
    if share > 1:
        raise GridError(f"{path}: pin {pin} keeps an interpolation miss of {share:g} of its bound {refined_to}")
    return Grid(slews, loads, kit.grid(cell, corner, pin).template)
