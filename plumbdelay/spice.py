# ngspice runs
import hashlib
import os
import re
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


def run(kit, deck_text, run_dir, name="deck.sp"):
    """Run one deck in batch mode in its own folder; return its standard output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, run_dir / ".spiceinit")
    deck = run_dir / name
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", name], cwd=run_dir, env=environment(kit),
                          capture_output=True, text=True)
    (run_dir / (deck.stem + ".out")).write_text(done.stdout + "\n" + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.match(r"\s*(Error|error:|Fatal)", line) or "simulation(s) aborted" in line
                or "no such vector" in line or "failed" in line.lower() and "meas" in line.lower()]
    if done.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit {done.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {detail}")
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


def dependencies(kit, text, here):
    """Every file a deck reads through .lib, .include and the kit's .spiceinit, followed transitively."""
    seen = {}
    pending = [(text, Path(here))]
    init = kit.spiceinit.read_text()
    seen[str(kit.spiceinit)] = kit.spiceinit
    for name in OSDI.findall(init):
        path = _resolve(name, kit, kit.spiceinit.parent)
        if path is None:
            raise SpiceError(f"{kit.spiceinit}: osdi file {name} not found")
        seen[str(path)] = path
    while pending:
        body, folder = pending.pop()
        for _, name in INCLUDE.findall(body):
            path = _resolve(name, kit, folder)
            if path is None:
                raise SpiceError(f"included file {name} not found from {folder}")
            if str(path) in seen:
                continue
            seen[str(path)] = path
            pending.append((path.read_text(errors="replace"), path.parent))
    return [seen[key] for key in sorted(seen)]


@lru_cache(maxsize=1)
def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [l for l in done.stdout.splitlines() if "ngspice" in l.lower()]
    if done.returncode != 0 or not lines:
        raise SpiceError("ngspice -v gave no version line")
    return lines[0].strip()


def cache_key(kit, text, here):
    digest = hashlib.sha256()
    digest.update(text.encode())
    files = sorted((path.name, _file_digest(str(path), path.stat().st_mtime_ns, path.stat().st_size))
                   for path in dependencies(kit, text, here))
    for name, content in files:
        digest.update(name.encode())
        digest.update(content.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


@lru_cache(maxsize=256)
def _file_digest(path, mtime, size):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def pool(workers=None):
    workers = workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1))
    return ProcessPoolExecutor(max_workers=workers)
