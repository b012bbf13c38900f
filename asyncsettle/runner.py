"""ngspice runs and their cache"""

import concurrent.futures
import hashlib
import os
import re
import shutil
import sys
from pathlib import Path

from .cells import ROOT

BUILD = ROOT / "build"
CACHE_VERSION = "1"


class SimulationError(RuntimeError):
    pass


_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"failed!|is not a valid|undefined parameter|unable to open|could not find|"
                    r"too (few|many) parameters|singular matrix|iteration limit|is not available", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def key(kit, deck):
    text = "\n".join([CACHE_VERSION, *kit.init_lines(), deck])
    return hashlib.sha256(text.encode()).hexdigest()


def records(log):
    """The values printed between each '@record LABEL' and '@end' echo line."""
    found, current = [], None
    for line in log.splitlines():
        if line.strip() == "@end":
            current = None
            continue
        if line.strip().startswith("@record"):
            current = {"label": line.strip().split(None, 1)[1] if len(line.split()) > 1 else ""}
            found.append(current)
            continue
        match = _VALUE.match(line)
        if match and current is not None:
            current[match[1].lower()] = float(match[2])
    return found


def errors(log):
    return [line.strip()[:200] for line in log.splitlines() if _ERROR.search(line)]


def simulator():
    """spicelib's ngspice launcher, leaving ngbehavior to each run's .spiceinit as the sign-off's decks do."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    if not shutil.which("ngspice") or not NGspiceSimulator.is_available():
        raise SimulationError("ngspice is not on PATH; install it before characterising")
    NGspiceSimulator.set_compatibility_mode("")
    return NGspiceSimulator


def run(kit, deck, name, use_cache=True):
    """Run one deck in its own folder and return its log. A failed run raises, with deck and log kept."""
    digest = key(kit, deck)
    cached = BUILD / "cache" / digest[:2] / f"{digest}.log"
    if use_cache and cached.is_file():
        return cached.read_text()
    launcher = simulator()
    folder = BUILD / "runs" / f"{name}-{digest[:12]}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(kit.init_lines()) + "\n")
    (folder / "deck.sp").write_text(deck)
    os.environ.update({name: value for name, value in kit.environment().items() if name in ("PDK", "PDK_ROOT")})
    code = launcher.run(folder / "deck.sp", cwd=folder, exe_log=True)
    log = "\n".join(text.read_text(errors="replace") for text in (folder / "deck.log", folder / "deck.exe.log") if text.is_file())
    found = errors(log)
    if code != 0 or found:
        reason = "; ".join(found[:3]) or f"exit code {code}"
        raise SimulationError(f"ngspice failed on {name}: {reason}; deck and log kept in {folder}")
    cached.parent.mkdir(parents=True, exist_ok=True)
    cached.write_text(log)
    shutil.rmtree(folder)
    return log


def workers():
    return int(os.environ.get("ASYNCSETTLE_WORKERS", len(os.sched_getaffinity(0))))


def parallel(function, jobs, what):
    """Run jobs (argument tuples) on one worker a core, in order of the list, and report progress."""
    jobs = list(jobs)
    if not jobs:
        return []
    results = [None] * len(jobs)
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        futures = {pool.submit(function, *job): at for at, job in enumerate(jobs)}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            results[futures[future]] = future.result()
            print(f"  {what}: {count} of {len(jobs)} done", file=sys.stderr, flush=True)
    return results
