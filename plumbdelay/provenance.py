# Run provenance
import subprocess
from datetime import date
from pathlib import Path

from plumbdelay.kit import ROOT

# First-line marks of the files that the bench writes into the tree itself
GENERATED = ("Written by python -m plumbdelay", "Written by `python -m plumbdelay")


def generated(path):
    """True for a file whose first line names this bench as its writer."""
    try:
        with Path(path).open(errors="replace") as handle:
            first = handle.readline()
    except OSError:
        return False
    return any(mark in first for mark in GENERATED)


def commit(root=ROOT):
    """Short hash of the checkout's HEAD, marked when a file other than a generated one has changed.

    make doc writes several summaries in turn, so the later ones would otherwise see the earlier ones
    as uncommitted changes.
    """
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "diff", "--name-only", "HEAD"], capture_output=True,
                                 text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    edited = [name for name in changed if not generated(Path(root) / name)]
    return f"at commit {head}" + (" with uncommitted changes" if edited else "")


def stamp(root=ROOT):
    """Commit and date of a run, for the first line of a generated document."""
    return f"{commit(root)} on {date.today().isoformat()}"
