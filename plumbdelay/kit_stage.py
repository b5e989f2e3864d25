# Kit summary stage
import argparse
import csv
import json
import sys
from pathlib import Path

from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CELLS = ("sg13g2_inv_2",)

HEADER_COLUMNS = {
    "input_rise_pct": "input_threshold_pct_rise",
    "input_fall_pct": "input_threshold_pct_fall",
    "output_rise_pct": "output_threshold_pct_rise",
    "output_fall_pct": "output_threshold_pct_fall",
    "slew_lower_rise_pct": "slew_lower_threshold_pct_rise",
    "slew_upper_rise_pct": "slew_upper_threshold_pct_rise",
    "slew_lower_fall_pct": "slew_lower_threshold_pct_fall",
    "slew_upper_fall_pct": "slew_upper_threshold_pct_fall",
}


def corner_rows(kit, names):
    rows = []
    for name in names:
        corner = kit.corner(name)
        row = {"corner": corner.name, "section": corner.section, "vdd_v": corner.vdd, "temp_c": corner.temp,
               "kit_liberty": corner.liberty.name if corner.liberty else ""}
        row.update({column: "" for column in (*HEADER_COLUMNS, "slew_derate", "time_unit_s", "cap_unit_f")})

        # read the kit Liberty header where one ships
        if corner.liberty is not None:
            header = kit.header(corner)
            for column, key in HEADER_COLUMNS.items():
                row[column] = header.pct(key)
            row["slew_derate"] = header.derate
            row["time_unit_s"] = header.time_unit
            row["cap_unit_f"] = header.cap_unit
        rows.append(row)
    return rows


def cell_record(kit, cell, corners):
    subckt = kit.subckt(cell)
    record = {
        "cell": cell,
        "area_um2": kit.area(cell),
        "ports": subckt.ports,
        "inputs": subckt.inputs(),
        "outputs": subckt.outputs(),
        "devices": [{"name": d.name, "kind": d.kind, "model": d.model, "drain": d.drain, "gate": d.gate,
                     "source": d.source, "bulk": d.bulk, "w_um": round(d.w * 1e6, 6),
                     "l_um": round(d.l * 1e6, 6), "ng": d.ng} for d in subckt.devices],
        "grids": {},
    }

    # collect index grids in kit Liberty units
    for row in corners:
        if row["kit_liberty"]:
            grid = kit.grid(cell, row["corner"])
            record["grids"][row["corner"]] = {"template": grid.template, "slew_index": list(grid.slews),
                                              "load_index": list(grid.loads)}
    return record


def write(folder, corners, records):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "corners.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(corners[0]))
        writer.writeheader()
        writer.writerows(corners)
    cells = folder / "cells.json"
    cells.write_text(json.dumps(records, indent=1) + "\n")
    return table, cells


def show(corners, records):
    print(f"{'corner':8s}{'section':10s}{'VDD (V)':>9s}{'temp (C)':>10s}  kit Liberty")
    for row in corners:
        print(f"{row['corner']:8s}{row['section']:10s}{row['vdd_v']:9.2f}{row['temp_c']:10g}  "
              f"{row['kit_liberty'] or 'none'}")
    for row in corners:
        if row["kit_liberty"]:
            print(f"header {row['corner']}: input {row['input_rise_pct']:g}/{row['input_fall_pct']:g} %, "
                  f"output {row['output_rise_pct']:g}/{row['output_fall_pct']:g} %, "
                  f"slew rise {row['slew_lower_rise_pct']:g} to {row['slew_upper_rise_pct']:g} %, "
                  f"fall {row['slew_lower_fall_pct']:g} to {row['slew_upper_fall_pct']:g} %, "
                  f"derate {row['slew_derate']:g}, time unit {row['time_unit_s']:g} s, "
                  f"cap unit {row['cap_unit_f']:g} F")
    for record in records:
        print(f"{record['cell']}: area {record['area_um2']:g} um2, ports {' '.join(record['ports'])}, "
              f"inputs {' '.join(record['inputs'])}, outputs {' '.join(record['outputs'])}, "
              f"{len(record['devices'])} devices")
        for device in record["devices"]:
            print(f"  {device['name']:5s} {device['kind']} d={device['drain']} g={device['gate']} "
                  f"s={device['source']} w={device['w_um']:g} um l={device['l_um']:g} um ng={device['ng']}")
        for corner, grid in record["grids"].items():
            slews, loads = grid["slew_index"], grid["load_index"]
            print(f"  grid {corner} {grid['template']}: {len(slews)} slews {slews[0]:g} to {slews[-1]:g}, "
                  f"{len(loads)} loads {loads[0]:g} to {loads[-1]:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay kit")
    parser.add_argument("--corner", action="append", help="corner to show; may repeat (default every corner)")
    parser.add_argument("--cell", action="append", help="cell to show; may repeat (default sg13g2_inv_2)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    # Read every input before writing, so a bad one leaves no partial output.
    try:
        kit = Kit()
        corners = corner_rows(kit, args.corner or list(kit.corners()))
        records = [cell_record(kit, cell, corners) for cell in args.cell or CELLS]
    except (KitError, NetlistError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 2

    show(corners, records)
    table, cells = write(Path(args.build) / "kit", corners, records)
    print(f"wrote {table} and {cells}")
    return 0
