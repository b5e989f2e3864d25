# Liberty stage
import argparse
import sys
from pathlib import Path

from plumbdelay import calibrate, caps, characterise, devices, formula, indexes, liberty, solver, variants
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError
from plumbdelay.liberty import GENERATOR, VARIANTS, LibertyError, cell_files, library_dir, templates_in


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("write", "write one Liberty file per cell from the variant's values"),
                       ("header", "write header.lib.part from the kit header and the cells' templates"),
                       ("merge", "merge the header and the cell files into one library"),
                       ("read", "read every per-cell library and the merged library in OpenSTA, one at a time")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--variant", required=True, choices=VARIANTS)
        command.add_argument("--corner", required=True)
        command.add_argument("--build", default=str(ROOT / "build"), help="build folder (default: %(default)s)")
        if name == "write":
            command.add_argument("--cell", action="append", help="cell; may repeat (default sg13g2_inv_2)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        kit = Kit()
        corner = kit.corner(args.corner)
        folder = library_dir(args.build, args.variant, corner.name)
        if args.command == "write":
            written, left_out = variants.write(kit, corner, args.cell or ["sg13g2_inv_2"], args.variant,
                                               Path(args.build))
            print(f"liberty write {args.variant} {corner.name}: {len(written)} written, {len(left_out)} left out")
            return 0
        cells = cell_files(folder, args.variant, corner.name)
        header = folder / "header.lib.part"
        merged = folder / f"plumbdelay_{args.variant}_{corner.name}.lib"
        if args.command == "read":
            if not merged.exists():
                raise LibertyError(f"{merged} not found; run '{GENERATOR} merge' first")
            for path in cells + [merged]:
                liberty.sta_read(path, Path(args.build) / "sta_read" / args.variant / corner.name)
            files = f"{len(cells)} per-cell file{'' if len(cells) == 1 else 's'}"
            print(f"liberty read {args.variant} {corner.name}: OpenSTA read {files} and {merged.name} on their own, "
                  f"with no error or warning")
            return 0
        if args.command == "header":
            templates = templates_in(cells)
            liberty.write_header(header, kit.header(corner), corner, args.variant, templates,
                                 variants.input_shape(args.variant))
            print(f"liberty header: {len(templates)} templates from {len(cells)} cell files, wrote {header}")
        else:
            liberty.merge(header, cells, merged)
            print(f"liberty merge: {len(cells)} cells, wrote {merged}")
    except (LibertyError, KitError, NetlistError, variants.VariantError, calibrate.CalibrationError, caps.CapsError,
            characterise.CharError, devices.FitError, formula.FormulaError, indexes.GridError,
            solver.SolverError) as error:
        print(f"liberty {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
