# Our decks against signoff's runs
import argparse
import csv
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import bounds
from plumbdelay.kit import ROOT

CSV = ROOT / "build" / "report" / "deck_difference.csv"
PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "project:deck-difference:"
KINDS = ("delay", "slew")
COLUMNS = ("report", "cell", "corner", "kind", "arc", "edge", "ours_ps", "signoff_ps", "signoff_runs_ps",
           "difference_ps", "difference_pct", "allowed_ps", "share")


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    report: str
    name: str
    ours_ps: float
    runs_ps: tuple

    @property
    def parts(self):
        return self.name.split("/")

    @property
    def corner(self):
        return self.parts[1]

    @property
    def kind(self):
        return self.parts[2]

    @property
    def reference_ps(self):
        # Signoff runs every side state that the arc's when allows and lists the range of values.
        # A delay must be that of the slowest state, and our default group's tables are each the
        # pointwise maximum over the states, so the largest value is the one our table stands for.
        return max(self.runs_ps)

    @property
    def difference_ps(self):
        return self.ours_ps - self.reference_ps

    @property
    def pct(self):
        return 100 * self.difference_ps / abs(self.reference_ps)

    def allowed_ps(self, bound):
        return bound.allowed(self.reference_ps * 1e-12) * 1e12

    def share(self, bound):
        return abs(self.difference_ps) / self.allowed_ps(bound)

    def beyond(self, bound):
        return bound.misses(self.ours_ps * 1e-12, self.reference_ps * 1e-12)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read(path):
    """The report's name and its arcs items."""
    path = Path(path)
    if not path.exists():
        raise DeckError(f"{path} not found")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"{path} is not JSON ({error})") from None
    except OSError as error:
        raise DeckError(f"{path} cannot be read ({error.strerror})") from None
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise DeckError(f"{path} holds no checks.arcs.items") from None
    if not isinstance(items, list):
        raise DeckError(f"{path}: checks.arcs.items is not a list")

    # Only the spice variant's tables are our decks' own values at the grid points. The formula
    # variant's table_ps is the formula, whose difference from signoff is the whole arc error.
    name = report.get("name")
    if not isinstance(name, str) or not name.endswith("-spice"):
        raise DeckError(f"{path} is the report of {name!r}, not of the spice variant, so its table_ps "
                        f"is not a run of our decks")
    return name, items


def on_grid(path, name, items):
    """The report's on-grid delay and slew items."""
    found = []
    for number, entry in enumerate(items):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise DeckError(f"{path}: arcs item {number} has no name")
        parts = entry["name"].split("/")
        if len(parts) != 5 or parts[2] not in KINDS:
            continue

        # check both values
        table, runs = entry.get("table_ps"), entry.get("ngspice_ps")
        if not _number(table):
            raise DeckError(f"{path}: {entry['name']} has no number in table_ps ({table!r})")
        if not isinstance(runs, list) or not runs or not all(_number(value) for value in runs):
            raise DeckError(f"{path}: {entry['name']} has no list of numbers in ngspice_ps ({runs!r})")
        if max(runs) == 0:
            raise DeckError(f"{path}: {entry['name']} reads 0 ps in ngspice_ps")
        found.append(Item(name, entry["name"], float(table), tuple(float(value) for value in runs)))
    if not found:
        raise DeckError(f"{path} holds no on-grid delay or slew item")
    return found


def collect(paths, log=print):
    found = []
    for path in paths:
        name, items = read(path)
        taken = on_grid(path, name, items)
        log(f"deckdiff: {path}: {len(taken)} on-grid items of {name}")
        found += taken
    return found


def worst(items, bound):
    """The item furthest past its allowed difference, the first name on a tie."""
    if not items:
        raise DeckError("no items to pick the worst of")
    return min(items, key=lambda item: (-item.share(bound), item.name))


def groups(items):
    """Items per report, corner and kind, in the order they first appear."""
    found = {}
    for item in items:
        found.setdefault((item.report, item.corner, item.kind), []).append(item)
    return found


def summary(items, bound):
    lines = []
    for (report, corner, kind), members in groups(items).items():
        top = worst(members, bound)
        lines.append(f"deckdiff: {report} {corner} {kind}: {len(members)} items, median "
                     f"{statistics.median(item.pct for item in members):+.2f} % "
                     f"({statistics.median(item.difference_ps for item in members):+.3f} ps), worst "
                     f"{top.pct:+.2f} % ({top.difference_ps:+.3f} ps, {top.share(bound):.2f} of the bound) "
                     f"at {top.name}")
    return lines


def describe(item, bound):
    runs = " to ".join(f"{value:.4f}" for value in sorted(set(item.runs_ps)))
    return (f"{item.report} {item.name}: ours {item.ours_ps:.4f} ps, signoff {item.reference_ps:.4f} ps "
            f"(runs {runs} ps), {item.pct:+.2f} %, {item.difference_ps:+.3f} ps, "
            f"{item.share(bound):.2f} of the bound")


def write_csv(items, bound, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for item in items:
            writer.writerow([item.report, *item.parts, f"{item.ours_ps:.6g}", f"{item.reference_ps:.6g}",
                             " ".join(f"{value:.6g}" for value in item.runs_ps), f"{item.difference_ps:.4g}",
                             f"{item.pct:.4g}", f"{item.allowed_ps(bound):.4g}", f"{item.share(bound):.4f}"])


def pending_items(path):
    """Item names that signoff/pending lists as deck differences, each with its reason.

    Only a cause on signoff's side may stand there, so a row's reason must start with 'tool:'.
    """
    path = Path(path)
    if not path.exists():
        raise DeckError(f"{path} not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(PENDING_KEY):
            continue
        key, _, reason = line.partition(" ")
        name, reason = key[len(PENDING_KEY):], reason.strip()
        if not name or not reason:
            raise DeckError(f"{path}:{number}: a deck difference row needs an item name and a reason")
        if not reason.startswith("tool:"):
            raise DeckError(f"{path}:{number}: the reason of {name} does not start with 'tool:'")
        if name in found:
            raise DeckError(f"{path}:{number}: {name} is listed twice")
        found[name] = reason
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay deckdiff")
    parser.add_argument("reports", nargs="+", help="signoff report.json of the spice variant")
    parser.add_argument("--csv", default=str(CSV), help="table of every on-grid item (default: %(default)s)")
    parser.add_argument("--pending", default=str(PENDING), help="list of unmet figures (default: %(default)s)")
    args = parser.parse_args(argv)
    bound = bounds.deck_bound()
    try:
        items = collect(args.reports)
        listed = pending_items(args.pending)
    except DeckError as error:
        print(f"deckdiff: {error}", file=sys.stderr)
        return 1

    for line in summary(items, bound):
        print(line)
    write_csv(items, bound, args.csv)
    print(f"deckdiff: wrote {args.csv}")

    # Print every item beyond the bound; one that the pending list names stays open without failing
    beyond = [item for item in items if item.beyond(bound)]
    failed = 0
    for item in beyond:
        state = "pending" if item.name in listed else "beyond"
        failed += state == "beyond"
        print(f"deckdiff: {state} {bound}: {describe(item, bound)}")

    # A row under which nothing fails must go
    names = {item.name for item in beyond}
    for name in sorted(set(listed) - names):
        failed += 1
        print(f"deckdiff: {args.pending} lists {name}, which is not beyond {bound}; remove the row")
    print(f"deckdiff: {len(items)} on-grid items, {len(beyond)} beyond {bound}, "
          f"{sum(item.name in listed for item in beyond)} of them pending")
    return 1 if failed else 0
