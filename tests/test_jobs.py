import errno
import io
import json
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from margin_atlas import AtlasError, jobs
from margin_atlas.jobs import Job, Runner, Summary

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_failed_run_names_its_deck_and_leaves_no_cache_entry(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi, workers=1)
    with pytest.raises(AtlasError, match=r"deck\.sp"):
        runner.run([Job("broken", (CASES / "unknown_subcircuit.sp").read_text())])
    assert not list(tmp_path.glob("cache/**/*.raw"))
    # the run folder stays for inspection
    assert list((tmp_path / "runs").glob("broken-*/ngspice.log"))


def test_a_run_whose_log_cannot_be_read_fails_naming_the_log(kit, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "log_removing_ngspice", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    runner = Runner(tmp_path / "build", kit.osdi, workers=1, version="ngspice-stand-in")
    deck = "log gone\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 1\n.tran 1n 100n\n.end\n"
    with pytest.raises(AtlasError, match=r"ngspice log .*/ngspice\.log of c/x/tran/rc cannot be read "
                                         r"\(No such file or directory\), so the run is not taken"):
        runner.run([Job("c/x/tran/rc", deck)])
    # ngspice did finish with a raw file, and still nothing is cached
    assert list((tmp_path / "build" / "runs").glob("*/out.raw"))
    assert not list((tmp_path / "build").glob("cache/**/*.entry"))


def test_cache_only_runner_refuses_a_miss(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi, workers=1, cache_only=True)
    with pytest.raises(AtlasError, match="no cached raw"):
        runner.run([Job("rc", "cache miss\nr1 a 0 1\n.op\n.end\n")])


def test_cache_key_follows_deck_and_included_file(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi, workers=1)
    include = tmp_path / "part.sp"
    include.write_text("r1 a 0 1k\n")
    deck = f'key check\n.include "{include}"\nv1 a 0 1\n.op\n.end\n'
    first = runner.key(deck)
    assert runner.key(deck) == first
    include.write_text("r1 a 0 2k\n")
    assert runner.key(deck) != first
    assert runner.key(deck.replace("v1 a 0 1", "v1 a 0 2")) != runner.key(deck)


def test_overhead_against_hand_calculation():
    summary = Summary(runs=2, ngspice_wall=10.0, worker_wall=10.5)
    assert summary.overhead_pct == pytest.approx(5.0)


def copy_project(destination):
    for name in ("margin_atlas", "decks", "cells", "signoff", "tests"):
        shutil.copytree(ROOT / name, destination / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "margin_atlas.toml", destination)


def test_patched_reducer_with_warm_cache_changes_the_output(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    copy_project(copy)
    run = [sys.executable, "-m", "margin_atlas"]
    subprocess.run(run + ["run", "--corners", "tt_0p70v_25c", "--cells", "DHLx1_ASAP7_75t_R",
                          "--steps", "margins", "--jobs", "2"], cwd=copy, check=True, capture_output=True)
    table = copy / "build" / "results" / "tt_0p70v_25c" / "DHLx1_ASAP7_75t_R.json"
    before = json.loads(table.read_text())["margins"]["pins"]["D"]
    subprocess.run(["patch", "-p1", "-i", str(copy / "tests" / "faults" / "swap_vil_vih.patch")],
                   cwd=copy, check=True, capture_output=True)
    result = subprocess.run(run + ["reduce"], cwd=copy, check=True, capture_output=True, text=True)
    after = json.loads(table.read_text())["margins"]["pins"]["D"]
    assert "cached runs" in result.stdout
    assert before["vil"] < before["vih"]
    # every curve now reads its higher unity-slope point as VIL
    assert after["vil"] > after["vih"]
    assert abs(after["vil"] - before["vil"]) > 0.03


# two jobs, one cache entry, no shared run folder

def test_identical_decks_at_once_use_their_own_run_folders(kit, tmp_path):
    deck = (CASES / "rc_lowpass.sp").read_text()
    runner = Runner(tmp_path, kit.osdi, workers=2)
    first, second = runner.run([Job("rc", deck), Job("rc", deck)])
    assert first[0]["v(out)"][-1] == pytest.approx(second[0]["v(out)"][-1])
    assert len(list(tmp_path.glob("cache/**/*.entry"))) == 1
    assert not list((tmp_path / "runs").iterdir())


# damaged cache entries

def damage(entry, how):
    blob = entry.read_bytes()
    if how == "flipped bit":
        # an exponent bit of the last stored double
        at = len(blob) - 2
        entry.write_bytes(blob[:at] + bytes([blob[at] ^ 0x10]) + blob[at + 1:])
    else:
        entry.write_bytes(blob[:len(blob) // 2])


@pytest.mark.parametrize("how", ["flipped bit", "cut to half"])
def test_damaged_entry_is_discarded_and_run_again(kit, tmp_path, how):
    deck = (CASES / "rc_lowpass.sp").read_text()
    clean = Runner(tmp_path, kit.osdi, workers=1).run([Job("rc", deck)])[0][0]
    entry = next(tmp_path.glob("cache/**/*.entry"))
    damage(entry, how)
    runner = Runner(tmp_path, kit.osdi, workers=1)
    again = runner.run([Job("rc", deck)])[0][0]
    assert np.array_equal(again.data, clean.data)
    assert (runner.summary.runs, runner.summary.hits, runner.summary.discarded) == (1, 0, ["rc"])
    assert any("discarded and run again: 1 (rc)" in line for line in runner.summary.lines())
    # the entry made again passes its digest
    assert Runner(tmp_path, kit.osdi, workers=1).run([Job("rc", deck)])[0][0].data.tobytes() == clean.data.tobytes()


def test_damaged_entry_stops_reduce_and_is_removed(kit, tmp_path):
    deck = (CASES / "rc_lowpass.sp").read_text()
    Runner(tmp_path, kit.osdi, workers=1).run([Job("rc", deck)])
    entry = next(tmp_path.glob("cache/**/*.entry"))
    damage(entry, "flipped bit")
    with pytest.raises(AtlasError, match="failed its digest check"):
        Runner(tmp_path, kit.osdi, workers=1, cache_only=True).run([Job("rc", deck)])
    assert not entry.exists()


def test_entry_digest_limits():
    raw = b"Title: x\nBinary:\n" + bytes(range(16))
    key, other = "ab" * 32, "cd" * 32
    entry = jobs.entry_bytes(key, raw, 0.5)
    assert jobs.read_entry(entry, key) == (raw, 0.5)
    assert jobs.entry_raw(entry) == raw
    assert jobs.entry_problem(entry, other)[2] == "is filed under another key"
    assert jobs.entry_problem(entry[:-1], key)[2] == "failed its digest check"
    # a head renamed to the other key still fails, because the digest covers the key
    renamed = entry.replace(key.encode(), other.encode(), 1)
    assert jobs.entry_problem(renamed, other)[2] == "failed its digest check"
    assert jobs.read_entry(raw, key) is None
    assert jobs.read_entry(b"", key) is None


# an entry copied under another entry's key

def two_entries(kit, build):
    first = (CASES / "rc_lowpass.sp").read_text()
    second = first.replace("r1 in out 1k", "r1 in out 3k")
    runner = Runner(build, kit.osdi, workers=1)
    clean = [plots[0] for plots in runner.run([Job("rc 1k", first), Job("rc 3k", second)])]
    source, target = (runner.cache_path(runner.key(deck)) for deck in (first, second))
    target.write_bytes(source.read_bytes())
    return first, second, clean, target


def test_entry_under_another_key_is_discarded_and_run_again(kit, tmp_path):
    first, second, clean, target = two_entries(kit, tmp_path)
    runner = Runner(tmp_path, kit.osdi, workers=1)
    again = runner.run([Job("rc 3k", second)])[0][0]
    assert np.array_equal(again.data, clean[1].data)
    assert not np.array_equal(again.data, clean[0].data)
    assert (runner.summary.runs, runner.summary.discarded) == (1, ["rc 3k"])
    assert any("filed under another key, discarded and run again: 1 (rc 3k)" in line
               for line in runner.summary.lines())


def test_entry_under_another_key_stops_reduce_naming_it(kit, tmp_path):
    first, second, clean, target = two_entries(kit, tmp_path)
    with pytest.raises(AtlasError, match=rf"cache entry {target} of rc 3k is filed under another key"):
        Runner(tmp_path, kit.osdi, workers=1, cache_only=True).run([Job("rc 3k", second)])
    assert not target.exists()


# decks longer than any measurement needs

def test_a_stop_time_in_seconds_is_refused_before_ngspice_starts(kit, tmp_path):
    deck = (CASES / "rc_lowpass.sp").read_text().replace(".tran 1p 50p", ".tran 5e-13 665.669 0 5e-13")
    runner = Runner(tmp_path, kit.osdi, workers=1)
    with pytest.raises(AtlasError, match=r"deck of rc \('raw reader check: RC low-pass'\): stop time 665\.669 s"):
        runner.run([Job("rc", (CASES / "rc_lowpass.sp").read_text()), Job("rc", deck)])
    assert runner.summary.runs == 0 and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("line, refused", [
    (".tran 10e-12 1e-6 0 10e-12", False),
    (".tran 10e-12 1.001e-6 0 10e-12", True),
    (".tran 10e-12 1e-6 0 9.99e-12", True),
    (".tran 10e-12 1e-6 1e-9 10e-12", False),
    (".tran 2e-12 10e-9 0 0.1e-12", False),
    (".tran 2e-12 10e-9 0 0.099e-12", True),
    (".tran 1p 50p", False),
    (".dc v1 0 0.99999 1e-5", False),
    (".dc v1 0 1 1e-5", True),
    (".dc v1 0 1 0.01 v2 0 1 0.001", True),
    ("tran 1p 200n", True),
    ("tran 10p 200n", False),
])
def test_deck_extent_limits(line, refused):
    job = Job("limits", f"title\nv1 a 0 1\n{line}\n.end\n")
    if refused:
        with pytest.raises(AtlasError, match="deck of limits \\('title'\\)"):
            jobs.check_extent(job)
    else:
        jobs.check_extent(job)


@pytest.mark.parametrize("line", [".tran 1p", ".tran 0 50p", ".tran 1q 50p", ".dc v1 0 1", ".dc v1 0 1 0"])
def test_garbled_analysis_is_refused(line):
    with pytest.raises(AtlasError):
        jobs.check_extent(Job("garbled", f"title\n{line}\n.end\n"))


# a full disk and the first failure

def test_a_full_disk_names_the_file_it_could_not_write(kit, tmp_path, monkeypatch):
    real = Path.write_text

    def write_text(self, *args, **kwargs):
        if self.name == "deck.sp":
            # a failed write carries no file name, as from a full disk
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return real(self, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", write_text)
    runner = Runner(tmp_path, kit.osdi, workers=1)
    with pytest.raises(AtlasError, match=r"runs/rc-[^ ]*/deck\.sp: cannot write \(No space left on device\)"):
        runner.run([Job("rc", (CASES / "rc_lowpass.sp").read_text())])


def test_the_first_failure_is_reported_when_a_later_one_is_a_plain_error(kit, tmp_path, monkeypatch):
    runner = Runner(tmp_path, kit.osdi, workers=2)
    # two threads even on one core, which the barrier needs
    runner.workers = 2
    runner._closed = False
    both = threading.Barrier(2, timeout=60)

    def one(job):
        both.wait()
        if job.name == "first":
            raise AtlasError("first failure")
        # the second job fails after the first has closed the batch, waiting by count
        for _ in range(1000):
            if runner._closed:
                break
            time.sleep(0.01)
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(runner, "_one", one)
    with pytest.raises(AtlasError, match="first failure"):
        runner.run([Job("first", "x\n.end\n"), Job("second", "x\n.end\n")])


def test_no_job_starts_after_a_failure(kit, tmp_path):
    broken = (CASES / "unknown_subcircuit.sp").read_text()
    good = (CASES / "rc_lowpass.sp").read_text()
    runner = Runner(tmp_path, kit.osdi, workers=1)
    with pytest.raises(AtlasError, match="ngspice failed"):
        runner.run([Job("broken", broken)] + [Job(f"rc {k}", good.replace("1k", f"{k}k")) for k in range(2, 6)])
    assert runner.summary.runs == 1


# worker count

def test_workers_are_at_most_the_cores_and_the_jobs(kit, tmp_path):
    cores = len(os.sched_getaffinity(0))
    runner = Runner(tmp_path, kit.osdi, workers=100000)
    assert runner.workers == cores
    deck = (CASES / "rc_lowpass.sp").read_text()
    runner.run([Job("rc", deck)])
    assert runner.most_used == 1
    (line,) = runner.worker_lines()
    assert "1 used of 100000 asked" in line
    assert f"the process may use {cores} cores" in line and "no batch held more than 1 jobs" in line
    one = Runner(tmp_path, kit.osdi, workers=1)
    one.run([Job("rc", deck)])
    assert one.worker_lines() == []


# include paths with spaces

def test_cache_key_reads_an_include_path_with_a_space(kit, tmp_path):
    folder = tmp_path / "b c"
    folder.mkdir()
    part = folder / "part.sp"
    part.write_text("r1 in out 1k\n")
    # the name a cut at the space would give, present with other content
    (tmp_path / "b").write_text("r1 in out 5k\n")
    deck = (CASES / "rc_lowpass.sp").read_text().replace("r1 in out 1k\n", f'.include "{part}"\n')
    runner = Runner(tmp_path / "build dir", kit.osdi, workers=1)
    first = runner.key(deck)
    (tmp_path / "b").write_text("r1 in out 6k\n")
    assert runner.key(deck) == first
    part.write_text("r1 in out 2k\n")
    assert runner.key(deck) != first
    plot = runner.run([Job("rc", deck)])[0][0]
    assert plot["v(out)"][-1] > 0.5


# hangs and interrupts, with a stand-in ngspice that never returns

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "fake_ngspice", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    pids = tmp_path / "pids"
    pids.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_PIDS", str(pids))
    monkeypatch.setattr(jobs, "_version", None)
    yield pids
    jobs._version = None


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def test_hanging_run_is_ended_by_the_watchdog(kit, tmp_path, stand_in):
    runner = Runner(tmp_path / "build", kit.osdi, workers=1, watchdog_minutes=0.01)
    with pytest.raises(AtlasError, match=r"watchdog of 0\.01 minutes on .*deck\.sp"):
        runner.run([Job("hang", "never returns\n.end\n")])
    (pid,) = [int(p.name) for p in stand_in.iterdir()]
    assert not alive(pid)
    assert not list((tmp_path / "build").glob("cache/**/*.entry"))


@pytest.mark.parametrize("workers, count", [(1, 2), (2, 4)])
def test_the_watchdog_ends_the_batch(kit, tmp_path, stand_in, workers, count):
    runner = Runner(tmp_path / "build", kit.osdi, workers=workers, watchdog_minutes=0.01)
    batch = [Job(f"hang {k}", f"never returns {k}\n.end\n") for k in range(count)]
    with pytest.raises(AtlasError, match=r"watchdog of 0\.01 minutes on .*/hang_[0-9]-[^ ]*/deck\.sp and was ended"):
        runner.run(batch)
    started = [int(p.name) for p in stand_in.iterdir()]
    # one process a worker, and no job after the first kill
    assert len(started) == workers
    assert not any(alive(pid) for pid in started)


def test_the_version_probe_has_the_watchdog(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_HANG_VERSION", "1")
    with pytest.raises(AtlasError, match=r"'ngspice -v' gave no answer within the watchdog of 0\.01 minutes"):
        jobs.ngspice_version(0.01)
    (pid,) = [int(p.name) for p in stand_in.iterdir()]
    assert not alive(pid)


def test_run_with_a_hung_version_probe_ends(tmp_path, stand_in):
    environment = dict(os.environ, FAKE_NGSPICE_HANG_VERSION="1")
    result = subprocess.run([sys.executable, "-m", "margin_atlas", "run", "--cells", "DHLx1_ASAP7_75t_R",
                             "--corners", "tt_0p70v_25c", "--steps", "margins", "--watchdog", "0.01",
                             "--build", str(tmp_path / "build")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 2
    assert "'ngspice -v' gave no answer within the watchdog of 0.01 minutes" in result.stderr


def sleepers(seconds):
    found = []
    for status in Path("/proc").glob("[0-9]*/cmdline"):
        try:
            if status.read_bytes() == f"sleep\0{seconds}\0".encode():
                found.append(status.parent.name)
        except OSError:
            continue
    return found


def test_shell_line_that_sleeps_is_ended_with_its_children(kit, tmp_path):
    deck = (CASES / "sleeping_deck.sp").read_text()
    runner = Runner(tmp_path / "build", kit.osdi, workers=1, watchdog_minutes=0.05)
    with pytest.raises(AtlasError, match="watchdog"):
        runner.run([Job("sleeper", deck)])
    # the kill reaches the group at once, but a loaded host may take a moment to end it
    for _ in range(50):
        if not sleepers(3001):
            break
        time.sleep(0.1)
    assert sleepers(3001) == []


def default_interrupt():
    """A command started from a shell's background job inherits SIGINT ignored, and Python
    then never turns it into KeyboardInterrupt; the interrupt tests need the default."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start_hanging_run(build, pids, *extra):
    command = [sys.executable, "-m", "margin_atlas", "run", "--corners", "tt_0p70v_25c",
               "--cells", "DHLx1_ASAP7_75t_R", "--steps", "margins", "--jobs", "2", "--build", str(build), *extra]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=default_interrupt)
    for _ in range(600):
        if len(list(pids.iterdir())) >= 2 or process.poll() is not None:
            break
        time.sleep(0.1)
    started = [int(p.name) for p in pids.iterdir()]
    assert len(started) == 2
    return command, process, started


def test_second_run_on_a_build_folder_in_use_is_refused(tmp_path, stand_in):
    command, process, started = start_hanging_run(tmp_path / "build", stand_in)
    second = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    process.send_signal(signal.SIGINT)
    process.communicate(timeout=120)
    assert second.returncode == 2
    assert f"build folder {tmp_path / 'build'} is in use by margin-atlas pid {process.pid}" in second.stderr
    # the refused command started no ngspice and left the holder's run folders alone
    assert len(list(stand_in.iterdir())) == 2


def test_interrupt_ends_running_ngspice_and_starts_no_new_job(tmp_path, stand_in):
    _, process, started = start_hanging_run(tmp_path / "build", stand_in)
    process.send_signal(signal.SIGINT)
    out, err = process.communicate(timeout=120)
    assert process.returncode == 130
    assert err.strip().splitlines() == [
        "margin-atlas: interrupted: ended 2 running ngspice processes and started no new job"]
    assert sorted(int(p.name) for p in stand_in.iterdir()) == sorted(started)
    assert not any(alive(pid) for pid in started)
    assert not (tmp_path / "build" / "results").exists()


@pytest.mark.parametrize("number, code, name", [(signal.SIGTERM, 143, "SIGTERM"), (signal.SIGHUP, 129, "SIGHUP")])
def test_a_signal_ends_running_ngspice_like_an_interrupt(tmp_path, stand_in, number, code, name):
    _, process, started = start_hanging_run(tmp_path / "build", stand_in)
    process.send_signal(number)
    out, err = process.communicate(timeout=120)
    assert process.returncode == code
    assert err.strip().splitlines() == [
        f"margin-atlas: stopped by {name}: ended 2 running ngspice processes and started no new job"]
    assert sorted(int(p.name) for p in stand_in.iterdir()) == sorted(started)
    assert not any(alive(pid) for pid in started)


def test_the_watchdog_ends_a_command_after_one_period(tmp_path, stand_in):
    _, process, started = start_hanging_run(tmp_path / "build", stand_in, "--watchdog", "0.02")
    out, err = process.communicate(timeout=120)
    assert process.returncode == 2
    assert "watchdog of 0.02 minutes" in err and "/deck.sp" in err
    # the states batch holds more jobs than workers, yet none started after the first kill
    assert sorted(int(p.name) for p in stand_in.iterdir()) == sorted(started)
    assert not any(alive(pid) for pid in started)


# progress

class Stream(io.StringIO):
    def __init__(self, terminal):
        super().__init__()
        self.terminal = terminal

    def isatty(self):
        return self.terminal


def test_progress_lines_off_a_terminal(monkeypatch):
    now = [100.0]
    monkeypatch.setattr(jobs.time, "monotonic", lambda: now[0])
    stream = Stream(False)
    progress = jobs.Progress(stream)
    progress.start("curves", 20)
    for index in range(20):
        now[0] += 3.0
        progress.step(hit=index >= 16)
    progress.end()
    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    # 2 of 20 after 6 s leave 18 jobs at 3 s each
    assert lines[0] == "curves: 2 of 20 jobs, 0 from the cache, 6 s elapsed, about 54 s left"
    assert lines[-1] == "curves: 20 of 20 jobs, 4 from the cache, 1 min 00 s elapsed"


def test_progress_redraws_one_line_on_a_terminal(monkeypatch):
    now = [0.0]
    monkeypatch.setattr(jobs.time, "monotonic", lambda: now[0])
    stream = Stream(True)
    progress = jobs.Progress(stream)
    progress.start("states", 3)
    for _ in range(3):
        now[0] += 40.0
        progress.step(hit=False)
    progress.end()
    text = stream.getvalue()
    assert text.count("\r") == 3 and text.endswith("\n")
    assert "1 of 3 jobs, 0 from the cache, 40 s elapsed, about 1 min 20 s left" in text


def test_a_smaller_step_divides_both_transient_steps_and_keeps_the_rest():
    deck = "title\n.tran 8e-12 1.28e-09 0 8e-12\n.end\n"
    assert jobs.smaller_step(deck, 4) == "title\n.tran 2e-12 1.28e-09 0 2e-12\n.end\n"
    assert jobs.smaller_step("title\n.tran 5p 300p 0 5p\n", 4) == "title\n.tran 1.25e-12 300p 0 1.25e-12\n"
    assert jobs.smaller_step("title\n.dc v1 0 1 0.001\n", 4) is None
    with pytest.raises(AtlasError, match="not a SPICE number"):
        jobs.smaller_step("title\n.tran 5q 300p 0 5p\n", 4)


def test_a_collapsed_step_is_run_again_with_a_smaller_one_and_cached_under_the_deck(kit, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "collapsing_ngspice", folder / "ngspice")
    monkeypatch.setenv("REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    deck = (CASES / "rc_lowpass.sp").read_text().replace(".tran 1p 50p", ".tran 1e-12 50p 0 1e-12")
    runner = Runner(tmp_path / "build", kit.osdi, workers=1)
    plot = runner.run([Job("rc", deck)])[0][0]
    assert plot["v(out)"][-1] > 0.5
    assert runner.summary.runs == 2 and runner.summary.retried == ["rc (step / 8)"]
    assert any("smaller maximum step" in line for line in runner.summary.lines())
    again = Runner(tmp_path / "build", kit.osdi, workers=1)
    again.run([Job("rc", deck)])
    assert (again.summary.hits, again.summary.runs) == (1, 0)


def test_a_step_that_collapses_at_every_size_fails_naming_the_ladder(kit, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n[ \"$1\" = -v ] && echo ngspice-0-stand-in && exit 0\n"
                                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-11, timestep = 1e-23'\n"
                                    "exit 1\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(jobs, "_version", None)
    deck = (CASES / "rc_lowpass.sp").read_text().replace(".tran 1p 50p", ".tran 1e-12 50p 0 1e-12")
    runner = Runner(tmp_path / "build", kit.osdi, workers=1)
    with pytest.raises(AtlasError, match="also with the maximum step divided by 8 and 16"):
        runner.run([Job("rc", deck)])
    assert runner.summary.runs == 3
    jobs._version = None
