"""ngspice runs and their cache"""

import concurrent.futures
import concurrent.futures.process
import contextlib
import ctypes
import hashlib
import itertools
import json
import os
import re
import resource
import shutil
import signal
import sys
import tempfile
import threading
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
REPLACEMENTS = 3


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


_printing = threading.Lock()


def _unlock_printing():
    global _printing
    _printing = threading.Lock()


# Give a forked worker its own lock, because a new pool is forked while this one is held
os.register_at_fork(after_in_child=_unlock_printing)


def progress(message):
    """One progress line, led by the seconds since the process started."""
    with _printing:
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
_journal = None


def _stop_worker(number, frame):
    # An idle worker leaves at once. A busy one unwinds its job first, so that subprocess.run kills its ngspice.
    if not _busy:
        os._exit(128 + number)
    raise Stopped(number)


def _start_worker(parent, journal):
    global _journal

    # Ask Linux for SIGTERM when the main process dies, even by SIGKILL
    if sys.platform.startswith("linux"):
        ctypes.CDLL(None).prctl(PR_SET_PDEATHSIG, int(signal.SIGTERM))
    if os.getppid() != parent:
        os._exit(1)

    # Leave SIGINT to the main process, which stops the workers itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)
    _journal = os.open(journal, os.O_WRONLY | os.O_APPEND)


def _job(number, function, arguments):
    global _busy

    # Log the job before it starts, in one appended write that needs no lock and survives a SIGKILL
    os.write(_journal, f"{os.getpid()} {number}\n".encode())
    _busy = True
    try:
        return function(*arguments)
    except Stopped:
        # Leave here, because the pool would otherwise hand this worker its next job
        os._exit(128 + signal.SIGTERM)
    finally:
        _busy = False


# Pools that outlive a dead worker

_numbers = itertools.count()


def _signal_name(number):
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def _brief(arguments):
    """The job's arguments in a few words, with objects by their name."""
    words = []
    for value in arguments:
        if isinstance(value, float):
            words.append(f"{value:g}")
        elif isinstance(value, (str, int)):
            words.append(str(value))
        else:
            words.append(str(getattr(value, "name", type(value).__name__)))
    text = ", ".join(words)
    return text if len(text) <= 80 else f"{text[:77]}..."


def _last_jobs(journal):
    """The number of the job each worker started last."""
    found = {}
    with contextlib.suppress(OSError):
        for line in Path(journal).read_text().splitlines():
            pid, number = line.split()
            found[int(pid)] = int(number)
    return found


class _Pool:
    """A process pool that is replaced by a fresh one when a worker dies, shared by the threads that submit to it.

    Every job gets a number, which its worker writes to the journal with its PID before it starts. When the pool
    breaks, a worker that exited with its own code or by a signal other than SIGTERM was killed, and the job it
    started last fails. The executor tears the other workers down by SIGTERM, and their jobs are run again.
    """

    def __init__(self, count):
        self.count = count
        self.lock = threading.Lock()
        self.stopping = False
        self.failure = None
        self.replaced = 0
        self.faults = {}
        self.closed = threading.Event()
        self._start()

    def _start(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        handle, self.journal = tempfile.mkstemp(prefix="workers-", suffix=".txt", dir=BUILD)
        os.close(handle)
        self.executor = concurrent.futures.ProcessPoolExecutor(max_workers=self.count, initializer=_start_worker,
                                                               initargs=(os.getpid(), self.journal))
        self.processes = {}

    def warm(self):
        """Start every worker now, so that none is forked while another thread holds a lock."""
        list(self.executor.map(time.sleep, [0.2] * self.count))
        self.processes.update(self.executor._processes or {})

    def submit(self, function, arguments):
        """Submit one job to the current executor; returns its future, its number and that executor."""
        number = next(_numbers)
        while True:
            with self.lock:
                if self.failure:
                    raise SimulationError(self.failure)
                executor = self.executor
                try:
                    future = executor.submit(_job, number, function, arguments)
                except concurrent.futures.process.BrokenProcessPool:
                    pass
                else:
                    self.processes.update(executor._processes or {})
                    return future, number, executor
            self.recover(executor)

    def recover(self, broken):
        """Replace a broken executor, once however many jobs report it, and note the jobs of the killed workers."""
        with self.lock:
            if self.failure:
                raise SimulationError(self.failure)
            if self.stopping:
                raise concurrent.futures.process.BrokenProcessPool("the worker pool is being stopped")
            if broken is not self.executor:
                return

            # Find the killed workers
            broken.shutdown(wait=True)
            started = _last_jobs(self.journal)
            killed = []
            for pid, process in self.processes.items():
                code = process.exitcode
                if code in (None, 0, -signal.SIGTERM, 128 + signal.SIGTERM):
                    continue
                reason = f"killed by {_signal_name(-code)}" if code < 0 else f"exited with code {code}"
                killed.append(f"worker {pid} {reason}")
                if pid in started:
                    self.faults[started[pid]] = reason
            Path(self.journal).unlink(missing_ok=True)
            cause = ", ".join(killed) or "a worker ended"

            # Give up after a few replacements
            self.replaced += 1
            if self.replaced > REPLACEMENTS:
                self.failure = (f"the worker pool broke {self.replaced} times, the last time because {cause}, "
                                f"so the remaining jobs are given up")
                raise SimulationError(self.failure)

            # Fork the new workers from a thread that lives as long as the pool, because Linux sends
            # PR_SET_PDEATHSIG when the thread that forked a worker ends, and the calling thread may end first
            progress(f"worker pool: {cause}; running the lost jobs on a new pool "
                     f"({self.replaced} of at most {REPLACEMENTS} replacements)")
            ready, errors = threading.Event(), []
            threading.Thread(target=self._keep, args=(ready, errors), name="worker pool keeper", daemon=True).start()
            ready.wait()
            if errors:
                raise errors[0]

    def _keep(self, ready, errors):
        # Start while no thread is printing, because a child forked inside print would hang on its lock
        try:
            with _printing:
                self._start()
                self.warm()
        except BaseException as error:
            errors.append(error)
        finally:
            ready.set()
        self.closed.wait()

    def shutdown(self):
        self.executor.shutdown()
        Path(self.journal).unlink(missing_ok=True)
        self.closed.set()


def _stop_pool(pool):
    # Terminate the workers before the shutdown, because a plain shutdown waits for every running job
    pool.stopping = True
    masked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        with pool.lock:
            processes = list((pool.executor._processes or {}).values())
            for process in processes:
                process.terminate()
            for process in processes:
                process.join()
            pool.executor.shutdown(wait=False, cancel_futures=True)
            Path(pool.journal).unlink(missing_ok=True)
            pool.closed.set()
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, masked)


def _collect(pool, function, jobs, what):
    results = [None] * len(jobs)
    waiting = {}
    done = 0
    try:
        for at, arguments in enumerate(jobs):
            future, number, executor = pool.submit(function, arguments)
            waiting[future] = at, number, executor

        while waiting:
            finished, _ = concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                at, number, executor = waiting.pop(future)
                try:
                    results[at] = future.result()
                except concurrent.futures.process.BrokenProcessPool:
                    # Fail the job of a killed worker, and run every other lost job again
                    pool.recover(executor)
                    if number in pool.faults:
                        raise SimulationError(f"{what}: job {at + 1} of {len(jobs)} ({_brief(jobs[at])}) failed "
                                              f"because its worker was {pool.faults[number]}") from None
                    future, number, executor = pool.submit(function, jobs[at])
                    waiting[future] = at, number, executor
                    continue
                done += 1
                progress(f"{what}: {done} of {len(jobs)} done")
    except BaseException:
        # Drop this call's queued jobs, because a shared pool goes on serving the other threads
        for future in waiting:
            future.cancel()
        raise
    return results


_shared = None


@contextlib.contextmanager
def shared_pool():
    """One pool for every parallel call made inside it, from any thread, so that cells run side by side share the cores."""
    global _shared
    pool = _Pool(workers())

    # Start every worker before other threads submit, because forking while another thread holds a lock can hang the child
    try:
        pool.warm()
        _shared = pool
        yield pool
    except BaseException:
        _stop_pool(pool)
        raise
    finally:
        _shared = None
    pool.shutdown()


def parallel(function, jobs, what):
    """Run jobs (argument tuples) on one worker a core, in order of the list, and report progress.

    A job whose worker is killed by a signal raises SimulationError, and the jobs lost with it run again on a new pool.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    if _shared is not None:
        return _collect(_shared, function, jobs, what)
    pool = _Pool(min(workers(), len(jobs)))
    try:
        results = _collect(pool, function, jobs, what)
    except BaseException:
        _stop_pool(pool)
        raise
    pool.shutdown()
    return results
