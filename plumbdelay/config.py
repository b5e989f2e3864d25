# Sign-off configuration of the formula variant
import argparse
import sys
from pathlib import Path

from plumbdelay import liberty, paths
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CONFIG = ROOT / "signoff" / "formula.toml"
FIRST_LINE = ("# Written by python -m plumbdelay config (make) from the corners at which the formula library "
              "holds an accepted cell and maps a design. Run it again rather than editing this file.")


# Planted faults, each a patch in tests/faults run against the check that must catch it
FAULTS = (
    {"name": "short_circuit_dropped", "patch": "tests/faults/short_circuit_dropped.patch",
     "command": ".venv/bin/python -m plumbdelay solve --corner tt --form-only",
     "says": "sg13g2_inv_2 A to Y cell_fall at 2.5074 ns, 0.001 pF"},
    {"name": "nor2_pmos_length", "patch": "tests/faults/nor2_pmos_length.patch",
     "command": ".venv/bin/python -m plumbdelay stacks --corner tt --cell sg13g2_nor2_2",
     "says": "stacks: sg13g2_nor2_2 A to Y rise"},
)


class ConfigError(RuntimeError):
    pass


def written_cells(build, corner):
    folder = liberty.library_dir(build, "formula", corner)
    return [path.stem for path in liberty.cell_files(folder, "formula", corner)]


def config_text(cells_by_corner, unmapped=None):
    """The formula configuration: a lib for every corner with a cell whose library maps a design.

    unmapped gives, for a corner whose library maps neither design, Yosys's reasons.
    """
    unmapped = unmapped or {}
    lines = [FIRST_LINE]
    for corner, cells in cells_by_corner.items():
        lines.append("")
        if not cells:
            lines.append(f"# {corner}: no accepted cell, so the corner has no lib and stands in signoff/pending")
            continue
        if corner in unmapped:
            lines.append(f"# {corner}: the library of {', '.join(sorted(cells))} maps neither design "
                         f"({unmapped[corner]}), so the corner has no lib and stands in signoff/pending")
            continue
        lines += [f"# {corner}: {', '.join(sorted(cells))}", "[[corner]]", f'name = "{corner}"',
                  f'lib = ["build/lib/formula/{corner}/plumbdelay_formula_{corner}.lib"]']
    for fault in FAULTS:
        lines += ["", "[[fault]]"] + [f'{key} = "{value}"' for key, value in fault.items()]
    return "\n".join(lines) + "\n"


def current_text(kit, build=BUILD):
    cells = {name: written_cells(build, name) for name in kit.corners()}
    unmapped = {}
    for name, written in cells.items():
        if not written:
            continue
        mapped, failed = paths.mapped_designs(build, "formula", name)
        if not mapped:
            unmapped[name] = "; ".join(f"{design}: {reason}" for design, reason in sorted(failed.items()))
    return config_text(cells, unmapped)


def check(path, text):
    """Raise unless the file at path holds exactly the text."""
    path = Path(path)
    if not path.exists():
        raise ConfigError(f"{path} not found")
    if path.read_text() != text:
        raise ConfigError(f"{path} differs from the configuration that the build gives; "
                          f"run python -m plumbdelay config and commit signoff/formula.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay config")
    parser.add_argument("--check", metavar="FILE", help="compare FILE with the configuration instead of writing it")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        text = current_text(Kit(), Path(args.build))
        if args.check:
            check(args.check, text)
            print(f"config: {args.check} matches the build")
        else:
            CONFIG.write_text(text)
            print(f"config: wrote {CONFIG}")
    except (ConfigError, KitError, liberty.LibertyError, paths.PathError) as error:
        print(f"config: {error}", file=sys.stderr)
        return 1
    return 0
