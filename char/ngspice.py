"""ngspice runs in their own folders, and their printed figures."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small|singular matrix|doAnalyses:|failed")


class RunError(RuntimeError):
    pass


def figures(text, names, source="ngspice"):
    """The figures a run printed as 'name = number', exactly one per expected name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RunError(f"{source}: {name} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise RunError(f"{source}: {name} is {value!r}, not a number: {line.strip()}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise RunError(f"{source}: no figure for {shown}")
    return found


def run(deck, folder, names):
    """Run one deck with one thread in its folder; return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    path = folder / "deck.sp"
    path.write_text(deck)

    # keep the user's own .spiceinit out of the run
    environment = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{path}: ngspice did not start ({error.strerror})") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # refuse a run that reported trouble
    if done.returncode != 0:
        raise RunError(f"{path}: ngspice exit {done.returncode}; see {folder / 'run.log'}")
    for line in log.splitlines():
        if ERROR.search(line):
            raise RunError(f"{path}: {line.strip()}")
    return figures(log, names, str(path))


def pool(jobs, workers=None):
    """Run (deck, folder, names) jobs on a pool of workers, in order of the list."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = [executor.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]
