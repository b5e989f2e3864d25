# Run provenance
import subprocess
from datetime import date

from plumbdelay.kit import ROOT


def commit(root=ROOT):
    """Short hash of the checkout's HEAD, marked when the tree has uncommitted changes."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"at commit {head}" + (" with uncommitted changes" if changes else "")


def stamp(root=ROOT):
    """Commit and date of a run, for the first line of a generated document."""
    return f"{commit(root)} on {date.today().isoformat()}"
