"""Worker pool, progress lines and the cache"""

import concurrent.futures
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from asyncsettle import kits, runner
from asyncsettle.cells import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_1"
POLLS = 600
POLL = 0.1

# Stopping must take far less than one balance deck, so that a pool left to finish its jobs is caught
STOP_POLLS = 50
PROBE = "* cache probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


# Process tree

def children(pid):
    found = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            found += [int(child) for child in (task / "children").read_text().split()]
        except OSError:
            pass
    return found


def descendants(pid):
    found = []
    for child in children(pid):
        found += [child, *descendants(child)]
    return found


def name_of(pid):
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return ""


def alive(pid):
    """Whether the process exists and is not a zombie waiting to be reaped."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def busy_workers(pid):
    """Children of the main process that run an ngspice child of their own."""
    return [child for child in children(pid) if any(name_of(grandchild) == "ngspice" for grandchild in children(child))]


# Jobs of the pool test

def sleeper(folder):
    (folder / "sleeper").write_text(str(os.getpid()))
    subprocess.run(["sleep", "600"])


def failer(folder):
    for _ in range(POLLS):
        marked = folder / "sleeper"
        if marked.is_file() and children(int(marked.read_text())):
            worker = int(marked.read_text())
            (folder / "pids").write_text(" ".join(map(str, [worker, *children(worker)])))
            raise RuntimeError("planned failure")
        time.sleep(POLL)
    raise AssertionError("the sleeper never started its child")


def job(kind, folder):
    return {"sleep": sleeper, "fail": failer}[kind](folder)


# Tests

def test_progress_line(capsys):
    print("runner: a progress line starts with the elapsed whole seconds")
    capsys.readouterr()
    runner.progress("check: something")
    line = capsys.readouterr().out
    assert re.fullmatch(r"\[ {0,5}\d+ s\] check: something\n", line), line
    assert len(line.split("]")[0]) == len("[     0 s")


def test_parallel_ends_its_workers_on_a_failure(tmp_path, monkeypatch):
    print("runner: a failed job ends the other workers and their children at once")
    monkeypatch.setenv(runner.WORKERS, "2")
    with pytest.raises(RuntimeError, match="planned failure"):
        runner.parallel(job, [("sleep", tmp_path), ("fail", tmp_path)], "pool test")
    recorded = [int(pid) for pid in (tmp_path / "pids").read_text().split()]
    assert len(recorded) == 2
    for _ in range(POLLS):
        if not any(alive(pid) for pid in recorded):
            break
        time.sleep(POLL)
    assert not [pid for pid in recorded if alive(pid)]


def test_fresh_reruns_and_overwrites_the_cache(tmp_path, monkeypatch):
    print("runner: a fresh run ignores the cached log and writes its own in its place")
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    monkeypatch.delenv(runner.FRESH, raising=False)
    kit = kits.kit("sky130hd")
    log = runner.run(kit, PROBE, "probe")
    digest = runner.key(kit, PROBE)
    cached = tmp_path / "build" / "cache" / digest[:2] / f"{digest}.log"
    assert cached.read_text() == log
    cached.write_text("stale")
    assert runner.run(kit, PROBE, "probe") == "stale"
    monkeypatch.setenv(runner.FRESH, "1")
    rerun = runner.run(kit, PROBE, "probe")
    assert rerun != "stale" and "v(a) = 1" in rerun
    assert cached.read_text() == rerun
    assert not any((tmp_path / "build" / "runs").iterdir())


@pytest.mark.parametrize("stop", [signal.SIGTERM, signal.SIGINT])
def test_stopping_the_main_process_ends_every_worker(stop, tmp_path, extracted):
    print(f"runner: {stop.name} to a characterisation ends its workers and their ngspice runs")
    log = tmp_path / "log"
    environment = dict(os.environ, **{runner.WORKERS: "2"})
    environment.pop(runner.FRESH, None)
    # Give the command a default SIGINT, because a shell starts a background job with SIGINT ignored
    with open(log, "w") as output:
        main = subprocess.Popen([sys.executable, "-m", "asyncsettle", "characterise", CELL, "--fresh",
                                 "--out", str(tmp_path / "lib")], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT,
                                preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # Wait for the pool, after the normal delays that run in the main process
        for _ in range(POLLS):
            if busy_workers(main.pid) or main.poll() is not None:
                break
            time.sleep(POLL)
        assert main.poll() is None, log.read_text()
        assert busy_workers(main.pid), log.read_text()

        recorded = descendants(main.pid)
        assert any(name_of(pid) == "ngspice" for pid in recorded)
        print(f"  {len(recorded)} processes below the main process: "
              f"{', '.join(f'{pid} {name_of(pid)}' for pid in recorded)}")
        main.send_signal(stop)
        for _ in range(STOP_POLLS):
            if main.poll() is not None and not any(alive(pid) for pid in recorded):
                break
            time.sleep(POLL)
        left = [(pid, name_of(pid)) for pid in recorded if alive(pid)]
        assert not left, left
        assert main.returncode == 128 + stop, log.read_text()
        text = log.read_text()
        assert "Traceback" not in text and f"stopped by {stop.name}" in text
        assert not (tmp_path / "lib").exists()
    finally:
        if main.poll() is None:
            main.kill()
            main.wait()


# Shared pool and run records

TRANSIENTS = "* record probe\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 1n 20n\ntran 1n 10n\n.endc\n.end\n"


def worker_pid(at):
    time.sleep(0.05)
    return at, os.getpid()


def fail_at(at):
    if at == 3:
        raise RuntimeError("planned failure")
    time.sleep(0.2)
    return at


def test_shared_pool_serves_every_thread(monkeypatch):
    print("runner: two threads inside one shared pool get their own results, in order, from the same workers")
    monkeypatch.setenv(runner.WORKERS, "2")
    with runner.shared_pool() as pool, concurrent.futures.ThreadPoolExecutor(2) as threads:
        workers = set(pool.processes)
        calls = [threads.submit(runner.parallel, worker_pid, [(at,) for at in range(start, start + 6)], f"thread {start}")
                 for start in (0, 100)]
        found = [call.result() for call in calls]
    assert [at for at, _ in found[0]] == list(range(6)) and [at for at, _ in found[1]] == list(range(100, 106))
    assert {pid for results in found for _, pid in results} <= workers


def test_shared_pool_failure_leaves_the_pool_serving(monkeypatch):
    print("runner: a failed job in a shared pool fails its own call, and the pool still runs the next call")
    monkeypatch.setenv(runner.WORKERS, "2")
    with runner.shared_pool():
        with pytest.raises(RuntimeError, match="planned failure"):
            runner.parallel(fail_at, [(at,) for at in range(12)], "failing call")
        assert runner.parallel(fail_at, [(0,), (1,)], "next call") == [0, 1]


def square_or_die(value):
    if value == "die":
        os.kill(os.getpid(), signal.SIGKILL)
    time.sleep(0.1)
    return value * value


def test_killed_worker_fails_only_its_own_call(monkeypatch):
    print("runner: a worker killed by SIGKILL fails its own call, and the other thread's jobs finish on a new pool")
    monkeypatch.setenv(runner.WORKERS, "2")
    with runner.shared_pool() as pool:
        with concurrent.futures.ThreadPoolExecutor(2) as threads:
            victim = threads.submit(runner.parallel, square_or_die, [(2,), ("die",), (3,)], "cell A pin capacitance")
            survivor = threads.submit(runner.parallel, square_or_die, [(at,) for at in range(12)], "cell B edges")
            with pytest.raises(runner.SimulationError) as failure:
                victim.result()
            assert survivor.result() == [at * at for at in range(12)]

        # Check that the new workers outlive the threads that replaced the pool
        assert runner.parallel(square_or_die, [(5,), (6,)], "after the threads") == [25, 36]
        assert pool.replaced == 1
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message
    assert message.startswith("cell A pin capacitance: job 2 of 3 (die)") and "SIGKILL" in message


def test_killed_worker_fails_a_plain_parallel_call(monkeypatch):
    print("runner: a worker killed by SIGKILL fails a parallel call that has a pool of its own")
    monkeypatch.setenv(runner.WORKERS, "2")
    with pytest.raises(runner.SimulationError, match=r"^plain call: job 2 of 3 \(die\) .*SIGKILL"):
        runner.parallel(square_or_die, [(2,), ("die",), (4,)], "plain call")
    assert runner.parallel(square_or_die, [(2,), (4,)], "next call") == [4, 16]


def test_pool_replacements_are_limited(monkeypatch):
    print(f"runner: after {runner.REPLACEMENTS} replacements the next broken pool fails every remaining call")
    monkeypatch.setenv(runner.WORKERS, "1")
    calls = runner.REPLACEMENTS + 2
    with runner.shared_pool() as pool, concurrent.futures.ThreadPoolExecutor(calls) as threads:
        futures = [threads.submit(runner.parallel, square_or_die, [("die",)], f"call {at}") for at in range(calls)]
        messages = []
        for future in futures:
            with pytest.raises(runner.SimulationError) as failure:
                future.result()
            messages.append(str(failure.value))
        with pytest.raises(runner.SimulationError, match="given up"):
            runner.parallel(square_or_die, [(2,)], "late call")
    print("\n".join(f"  {message}" for message in messages))
    assert pool.replaced == runner.REPLACEMENTS + 1
    assert sum("SIGKILL" in message and "given up" not in message for message in messages) == runner.REPLACEMENTS
    assert sum(message.startswith(f"the worker pool broke {runner.REPLACEMENTS + 1} times") for message in messages) == 2


def test_run_records_transients_and_cache(tmp_path, monkeypatch):
    print("runner: with ASYNCSETTLE_STATS set, each run appends its transients, its CPU time and whether it was cached")
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    monkeypatch.delenv(runner.FRESH, raising=False)
    stats = tmp_path / "runs.jsonl"
    monkeypatch.setenv(runner.STATS, str(stats))
    kit = kits.kit("sky130hd")
    runner.run(kit, TRANSIENTS, "probe-fresh")
    runner.run(kit, TRANSIENTS, "probe-cached")
    first, second = [json.loads(line) for line in stats.read_text().splitlines()]
    assert (first["name"], first["cached"], first["transients"]) == ("probe-fresh", False, 2)
    assert first["cpu_seconds"] >= 0 and first["wall_seconds"] > 0
    assert (second["name"], second["cached"], second["transients"], second["cpu_seconds"]) == ("probe-cached", True, 2, 0)
