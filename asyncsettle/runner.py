"""ngspice runs and their cache"""

import concurrent.futures
import contextlib
import ctypes
import hashlib
import json
import os
import re
import resource
import shutil
import signal
import sys
import tempfile
import time
from pathlib import Path

from .cells import ROOT

BUILD = ROOT / "build"
CACHE_VERSION = "1"
FRESH = "ASYNCSETTLE_FRESH"
WORKERS = "ASYNCSETTLE_WORKERS"
STATS = "ASYNCSETTLE_STATS"
STARTED = time.monotonic()
PR_SET_PDEATHSIG = 1


class SimulationError(RuntimeError):
    pass


class NgspiceMissing(SimulationError):
    pass


class SettingError(ValueError):
    pass


class Stopped(BaseException):
    """SIGTERM in the main process or a worker, raised so that every running ngspice is killed on the way out."""


_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"failed!|is not a valid|undefined parameter|unable to open|could not find|"
                    r"too (few|many) parameters|singular matrix|iteration limit|is not available", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def progress(message):
    """One progress line, led by the seconds since the process started."""
    print(f"[{int(time.monotonic() - STARTED):6d} s] {message}", flush=True)


def stop(number, frame):
    raise Stopped(number)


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


def attached(log, output):
    """The text of one file that run() appended to a log."""
    start = log.find(f"\n@file {output}\n")
    if start < 0:
        raise SimulationError(f"the log holds no file {output}")
    start += len(f"\n@file {output}\n")
    end = log.find("@endfile\n", start)
    if end < 0:
        raise SimulationError(f"the file {output} in the log has no end")
    return log[start:end]


def errors(log):
    return [line.strip()[:200] for line in log.splitlines() if _ERROR.search(line)]


def simulator():
    """spicelib's ngspice launcher, leaving ngbehavior to each run's .spiceinit as the sign-off's decks do."""
    if not shutil.which("ngspice"):
        raise NgspiceMissing("ngspice is not on PATH; install it before running simulations")
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    if not NGspiceSimulator.is_available():
        raise NgspiceMissing("ngspice is not on PATH for spicelib; install it before running simulations")
    NGspiceSimulator.set_compatibility_mode("")
    return NGspiceSimulator


def fresh():
    return os.environ.get(FRESH) == "1"


def run(kit, deck, name, use_cache=True, outputs=()):
    """Run one deck in its own folder and return its log. A failed run raises, with deck and log kept.

    outputs names files that the deck writes in its folder. Each is appended to the log between '@file NAME' and
    '@endfile' lines, and cached with it, so that attached() reads it back.
    """
    digest = key(kit, deck)
    cached = BUILD / "cache" / digest[:2] / f"{digest}.log"
    if use_cache and not fresh() and cached.is_file():
        log = cached.read_text()
        _record(name, log, True, 0.0, 0.0)
        return log
    launcher = simulator()

    # Give every run its own folder, because another process may be running the same deck
    (BUILD / "runs").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-{digest[:12]}-", dir=BUILD / "runs"))
    (folder / ".spiceinit").write_text("\n".join(kit.init_lines()) + "\n")
    (folder / "deck.sp").write_text(deck)
    os.environ.update({name: value for name, value in kit.environment().items() if name in ("PDK", "PDK_ROOT")})

    # Run ngspice, dropping the folder of a run that was stopped
    started, used = time.monotonic(), _child_seconds()
    try:
        code = launcher.run(folder / "deck.sp", cwd=folder, exe_log=True)
    except (KeyboardInterrupt, Stopped):
        shutil.rmtree(folder, ignore_errors=True)
        raise
    seconds, wall = _child_seconds() - used, time.monotonic() - started

    log = "\n".join(text.read_text(errors="replace") for text in (folder / "deck.log", folder / "deck.exe.log") if text.is_file())
    found = errors(log)
    if code != 0 or found:
        reason = "; ".join(found[:3]) or f"exit code {code}"
        raise SimulationError(f"ngspice failed on {name}: {reason}; deck and log kept in {folder}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"ngspice wrote no {output} on {name}; deck and log kept in {folder}")
        log += f"\n@file {output}\n{(folder / output).read_text()}@endfile\n"

    # Write the cache entry whole, so that a concurrent reader never sees half a log
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_name(f"{cached.name}.{os.getpid()}.part")
    partial.write_text(log)
    os.replace(partial, cached)
    shutil.rmtree(folder)
    _record(name, log, False, seconds, wall)
    return log


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _record(name, log, cached, seconds, wall):
    """Append one line per run to the file named by ASYNCSETTLE_STATS, where it is set.

    ngspice prints one 'No. of Data Rows' line at the end of every transient, so counting them counts the
    transients of the deck. The CPU seconds are those of the finished ngspice child, which is exact because
    a worker runs one deck at a time.
    """
    path = os.environ.get(STATS)
    if not path:
        return
    entry = {"name": name, "cached": cached, "transients": log.count("No. of Data Rows"),
             "cpu_seconds": round(seconds, 3), "wall_seconds": round(wall, 3)}

    # Write each line in one call, because several workers append to the same file
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def workers():
    text = os.environ.get(WORKERS)
    if text is None:
        return len(os.sched_getaffinity(0))
    if not text.strip().isdigit() or int(text) < 1:
        raise SettingError(f"{WORKERS}={text!r} is not a positive whole number of workers")
    return int(text)


# Pool workers

_busy = False


def _stop_worker(number, frame):
    # An idle worker leaves at once. A busy one unwinds its job first, so that subprocess.run kills its ngspice.
    if not _busy:
        os._exit(128 + number)
    raise Stopped(number)


def _start_worker(parent):
    # Ask Linux for SIGTERM when the main process dies, even by SIGKILL
    if sys.platform.startswith("linux"):
        ctypes.CDLL(None).prctl(PR_SET_PDEATHSIG, int(signal.SIGTERM))
    if os.getppid() != parent:
        os._exit(1)

    # Leave SIGINT to the main process, which stops the workers itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)


def _job(function, arguments):
    global _busy
    _busy = True
    try:
        return function(*arguments)
    except Stopped:
        # Leave here, because the pool would otherwise hand this worker its next job
        os._exit(128 + signal.SIGTERM)
    finally:
        _busy = False


def _stop_pool(pool):
    # Terminate the workers before the shutdown, because a plain shutdown waits for every running job
    masked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        processes = list((pool._processes or {}).values())
        for process in processes:
            process.terminate()
        for process in processes:
            process.join()
        pool.shutdown(wait=False, cancel_futures=True)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, masked)


def _pool(count):
    return concurrent.futures.ProcessPoolExecutor(max_workers=count, initializer=_start_worker,
                                                  initargs=(os.getpid(),))


def _collect(pool, function, jobs, what):
    results = [None] * len(jobs)
    futures = {pool.submit(_job, function, job): at for at, job in enumerate(jobs)}
    try:
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            results[futures[future]] = future.result()
            progress(f"{what}: {count} of {len(jobs)} done")
    except BaseException:
        # Drop this call's queued jobs, because a shared pool goes on serving the other threads
        for future in futures:
            future.cancel()
        raise
    return results


_shared = None


@contextlib.contextmanager
def shared_pool():
    """One pool for every parallel call made inside it, from any thread, so that cells run side by side share the cores."""
    global _shared
    count = workers()
    pool = _pool(count)

    # Start every worker before other threads submit, because forking while another thread holds a lock can hang the child
    try:
        list(pool.map(time.sleep, [0.2] * count))
        _shared = pool
        yield pool
    except BaseException:
        _stop_pool(pool)
        raise
    finally:
        _shared = None
    pool.shutdown()


def parallel(function, jobs, what):
    """Run jobs (argument tuples) on one worker a core, in order of the list, and report progress."""
    jobs = list(jobs)
    if not jobs:
        return []
    if _shared is not None:
        return _collect(_shared, function, jobs, what)
    pool = _pool(min(workers(), len(jobs)))
    try:
        results = _collect(pool, function, jobs, what)
    except BaseException:
        _stop_pool(pool)
        raise
    pool.shutdown()
    return results
