# Default group probe at a21oi_1 B1
#
# Writes a spice library of sg13g2_a21oi_1 at tt whose tables span only slews 1.263 and 2.5074 ns and
# loads of 1 and 1.5 fF, where the B1 states A1&!A2 and !A1&!A2 tie in delay and differ in
# transition, and runs signoff's arcs check on it. The report shows which state's slew signoff
# compared for the default group. Run from the project root:
#
#     .venv/bin/python doc/default_group_probe.py
import itertools
import json
import subprocess
import sys
from pathlib import Path

from plumbdelay import characterise, liberty, states, variants
from plumbdelay.kit import ROOT, Kit

CELL = "sg13g2_a21oi_1"
CORNER = "tt"
SLEWS = (1.263, 2.5074)
LOADS = (0.001, 0.0015)
SCRATCH = ROOT / "build" / "probe" / "default"


def main():
    kit = Kit()
    corner = kit.corner(CORNER)
    header = kit.header(corner)

    # simulate every arc-state at the four points
    arcs = states.arcs(kit, CELL)
    points = list(itertools.product(SLEWS, LOADS))
    rows = []
    for arc in arcs:
        pins = {}
        values = characterise.simulate(kit, corner, arc, points, pins=pins)
        rows += characterise.rows(arc, values, pins)
    for row in rows:
        for name in characterise.NUMBERS:
            row[name] = float(row[name])

    # print the B1 states
    for arc in arcs:
        if arc.pin != "B1":
            continue
        for row in rows:
            if row["when"] == arc.when and row["output_edge"] == "fall":
                print(f"probe: B1 when {arc.when}, {row['slew_ns']:g} ns, {row['load_pf'] * 1e3:g} fF: "
                      f"cell_fall {row['delay_ns'] * 1e3:.2f} ps, fall_transition {row['transition_ns'] * 1e3:.2f} ps")

    # write the library
    tables = {arc: variants.spice_tables(rows, arc) for arc in arcs}
    senses = {arc: arc.sense for arc in arcs}
    group = variants.cell_group(kit, corner, CELL, tables, senses, rows=rows)
    folder = SCRATCH / "lib" / "spice" / CORNER
    cell_path = liberty.write_cell(folder / f"{CELL}.lib", group, "spice", corner)
    liberty.write_header(folder / "header.lib.part", header, corner, "spice", liberty.templates_in([cell_path]))
    library = folder / f"plumbdelay_spice_{CORNER}.lib"
    liberty.merge(folder / "header.lib.part", [cell_path], library)

    # run signoff's arcs check on it
    config = SCRATCH / "probe.toml"
    config.write_text(f'include = "signoff/plumbdelay.limits.toml"\nname = "probe-default"\n\n'
                      f'[[corner]]\nname = "{CORNER}"\nlib = ["{library.relative_to(ROOT)}"]\n')
    done = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "arcs", "-v"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout.splitlines()[-1])
    report = ROOT / "build" / "signoff" / "probe-default" / "report.json"
    if not report.exists():
        print(f"probe: signoff wrote no {report}", file=sys.stderr)
        return 1
    items = json.loads(report.read_text())["checks"]["arcs"]["items"]
    for item in items:
        if "/B1-Y/" in item["name"]:
            print(f"probe: default group {item['name']} {item['status']}: {item['text']}")
    return 0 if all(item["status"] == "pass" for item in items) else 1


if __name__ == "__main__":
    sys.exit(main())
