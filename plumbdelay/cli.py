# Stage dispatch
import argparse
import importlib
import sys

STAGES = {
    "kit": ("plumbdelay.kit_stage", "corner table, thresholds, grids, areas and topology"),
    "fit": ("plumbdelay.devices", "n-th power law fits from DC sweeps"),
    "playback": ("plumbdelay.playback", "fitted laws played back as B sources against the transistors"),
    "stacks": ("plumbdelay.stacks", "equivalent MOSFETs of the series stacks against their own DC sweeps"),
    "caps": ("plumbdelay.caps", "charge over swing and the two-port capacitance planes"),
    "solve": ("plumbdelay.gate", "the solver against ngspice at the gate's points"),
    "formula": ("plumbdelay.formula", "closed-form delay and slew tables"),
    "characterise": ("plumbdelay.characterise", "direct ngspice runs over the grid"),
    "leakage": ("plumbdelay.leakage", "supply leakage of every input state"),
    "pins": ("plumbdelay.pins", "input capacitance over every state of the other inputs"),
    "calibrate": ("plumbdelay.calibrate", "per-arc effective parameters"),
    "liberty": ("plumbdelay.liberty_stage", "Liberty files per cell and corner, and the merge"),
    "paths": ("plumbdelay.paths", "designs mapped onto each library, STA paths against ngspice"),
    "config": ("plumbdelay.config", "signoff/formula.toml from the corners with an accepted cell that map a design"),
    "grids": ("plumbdelay.grids", "refined index grids (probe centres)"),
    "report": ("plumbdelay.report", "short report of errors"),
    "energy": ("plumbdelay.energy", "the method's energy beside the spice variant's internal energy"),
    "deckdiff": ("plumbdelay.deckdiff", "our decks against signoff's own runs at the grid points"),
    "classes": ("plumbdelay.classes", "the method's error per cell class at a fixed sample of every arc"),
    "bench": ("plumbdelay.bench", "solver speed, ngspice time of a gate point and of the caps stage"),
    "bench-char": ("plumbdelay.bench_char", "the step rule against a fine step, and the spice characterisation's cost"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m plumbdelay")
    parser.add_argument("stage", choices=sorted(STAGES), help="stage to run")
    parser.add_argument("rest", nargs=argparse.REMAINDER)
    if not argv or argv[0] in ("-h", "--help"):
        parser.print_help()
        print("\nstages:")
        for name, (_, text) in STAGES.items():
            print(f"  {name:13s} {text}")
        return 0 if argv else 2
    args = parser.parse_args(argv)
    module = importlib.import_module(STAGES[args.stage][0])
    return module.main(args.rest) or 0
