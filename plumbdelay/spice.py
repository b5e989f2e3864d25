# ngspice runs
import hashlib
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")


class SpiceError(RuntimeError):
    pass


def template(name):
    path = DECKS / name
    if not path.exists():
        raise SpiceError(f"deck template {path} not found")
    return path.read_text()


def fill(text, **values):
    """Fill {name} placeholders; every placeholder must be given."""
    def value(match):
        key = match.group(1)
        if key not in values:
            raise SpiceError(f"deck placeholder {{{key}}} has no value")
        return str(values[key])
    return PLACEHOLDER.sub(value, text)


def environment(kit):
    env = dict(os.environ)
    env["PDK"] = kit.name
    env["PDK_ROOT"] = str(kit.root.parent)
    env["OMP_NUM_THREADS"] = "1"
    env.pop("SPICE_SCRIPTS", None)
    return env


# harmless output lines
# None yet, because the fit, caps and arc decks print no warning or error line under ngspice 45.
KNOWN = ()

WARNING = re.compile(r"warn|error|fatal", re.I)


def problems(output, known=None):
    """Warning and error lines of a run's output in order, less those a known pattern matches in full."""
    known = KNOWN if known is None else known
    found = []
    for line in output.splitlines():
        text = line.strip()

        # skip the echoed title, which is the deck's own text
        if text.startswith("Circuit:"):
            continue

        failed = ("simulation(s) aborted" in text or "no such vector" in text
                  or "failed" in text.lower() and "meas" in text.lower())
        if (failed or WARNING.search(text)) and not any(re.fullmatch(pattern, text) for pattern in known):
            found.append(text)
    return found


def child_seconds():
    """CPU seconds of every child process this process has waited for, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(kit, deck_text, run_dir, name="deck.sp"):
    """Run one deck in batch mode in its own folder; return its standard output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, run_dir / ".spiceinit")
    deck = run_dir / name
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", name], cwd=run_dir, env=environment(kit),
                          capture_output=True, text=True)
    log = run_dir / (deck.stem + ".out")
    output = done.stdout + "\n" + done.stderr
    log.write_text(output)

    # fail on the first line that is not known to be harmless
    found = problems(output)
    if found:
        more = f", {len(found) - 1} more in {log}" if len(found) > 1 else ""
        raise SpiceError(f'ngspice failed on {deck}: "{found[0]}"{more}')
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed on {deck}: exit {done.returncode}, see {log}")
    return done.stdout


def results(stdout, deck, keys=None):
    """Lines 'RESULT name value ...' printed by a deck's control block."""
    rows = []
    for line in stdout.splitlines():
        if not line.startswith("RESULT "):
            continue
        words = line.split()[1:]
        if len(words) < 2:
            raise SpiceError(f"{deck}: result line without a value {line.strip()!r}")
        try:
            rows.append([words[0]] + [float(w) for w in words[1:]])
        except ValueError:
            raise SpiceError(f"{deck}: unparsed result line {line!r}") from None
    if keys is not None:
        missing = set(keys) - {row[0] for row in rows}
        if missing:
            raise SpiceError(f"{deck}: no result for {', '.join(sorted(missing))}")
    return rows


def read_wrdata(path, columns):
    """A wrdata table: pairs of (scale, value) columns, returned as an array of values."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"sweep file {path} not found")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise SpiceError(f"{path}:{number}: non-numeric line {line.strip()[:60]!r}") from None
            if len(values) != 2 * columns:
                raise SpiceError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
            rows.append(values)
    if not rows:
        raise SpiceError(f"sweep file {path} is empty")
    return np.array(rows)


# cache key over the deck and every file it reads
# a .lib line names a file only when a section follows it; a bare .LIB opens a section
INCLUDE = re.compile(r"^[ \t]*\.(lib(?=[ \t]+\S+[ \t]+\S)|include|inc)[ \t]+['\"]?([^\s'\"]+)['\"]?", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+['\"]?([^\s'\"]+)", re.I | re.M)


def _resolve(name, kit, here):
    name = name.replace("$PDK_ROOT", str(kit.root.parent)).replace("$PDK", kit.name)
    for folder in (here, kit.models, kit.netlist.parent):
        candidate = Path(folder) / name
        if candidate.exists():
            return candidate.resolve()
    return None


def _tree(kit, text, here):
    """Path and content of every file a deck reads through .lib, .include and the kit's .spiceinit."""
    files = {}

    # the kit's .spiceinit and the OSDI models it loads
    init = kit.spiceinit.read_bytes()
    files[str(kit.spiceinit)] = (kit.spiceinit, init)
    for name in OSDI.findall(init.decode(errors="replace")):
        path = _resolve(name, kit, kit.spiceinit.parent)
        if path is None:
            raise SpiceError(f"{kit.spiceinit}: osdi file {name} not found")
        files[str(path)] = (path, path.read_bytes())

    # included files, followed transitively
    pending = [(text, Path(here))]
    while pending:
        body, folder = pending.pop()
        for _, name in INCLUDE.findall(body):
            path = _resolve(name, kit, folder)
            if path is None:
                raise SpiceError(f"included file {name} not found from {folder}")
            if str(path) in files:
                continue
            content = path.read_bytes()
            files[str(path)] = (path, content)
            pending.append((content.decode(errors="replace"), path.parent))
    return [files[key] for key in sorted(files)]


def dependencies(kit, text, here):
    """Every file a deck reads through .lib, .include and the kit's .spiceinit, followed transitively."""
    return [path for path, _ in _tree(kit, text, here)]


def _include_lines(text):
    return [line.strip() for line in text.splitlines() if INCLUDE.match(line)]


@lru_cache(maxsize=1)
def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [l for l in done.stdout.splitlines() if "ngspice" in l.lower()]
    if done.returncode != 0 or not lines:
        raise SpiceError("ngspice -v gave no version line")
    return lines[0].strip()


class CacheKeys:
    """Cache keys of decks filled from one template, which all read the same files.

    The files are read and hashed on the first key and never again, so make one of these per
    batch of decks and a new one after a file may have changed.
    """

    def __init__(self, kit, here):
        self.kit = kit
        self.here = Path(here)
        self.includes = None
        self.suffix = None

    def key(self, text):
        includes = _include_lines(text)

        # hash the include tree once, on the first deck
        if self.suffix is None:
            files = sorted((path.name, hashlib.sha256(content).hexdigest())
                           for path, content in _tree(self.kit, text, self.here))
            self.includes = includes
            self.suffix = ("".join(name + digest for name, digest in files) + ngspice_version()).encode()

        # A deck that reads other files would get a key from the wrong tree, so it is refused.
        elif includes != self.includes:
            title = text.splitlines()[0] if text else ""
            raise SpiceError(f"deck {title!r} includes {includes}, but the first deck of its batch includes "
                             f"{self.includes}, and its cache key would hash the wrong files")
        return hashlib.sha256(text.encode() + self.suffix).hexdigest()


def cache_key(kit, text, here):
    return CacheKeys(kit, here).key(text)


def pool(workers=None):
    workers = workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1))
    return ProcessPoolExecutor(max_workers=workers)
