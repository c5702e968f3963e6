"""ngspice jobs: one deck, one process, one thread, one run folder; raw vectors cached."""

import concurrent.futures
import contextlib
import csv
import dataclasses
import hashlib
import io
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

from margin_atlas import AtlasError, Interrupted, Signalled, stop_text
from margin_atlas.files import write_atomic
from margin_atlas.rawfile import parse_raw

INCLUDE = re.compile(r'^[ \t]*\.(?:include|inc|lib)[ \t]+(?:"([^"\n]+)"|([^\s"]+))', re.IGNORECASE | re.MULTILINE)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.MULTILINE)
# A failed gmin or source stepping is only a warning: ngspice goes on to a transient
# operating point, and when that fails too it prints an error line matched here.
FAILURE = re.compile(
    r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|no convergence|"
    r"iteration limit|solution failed|cannot open|could not find",
    re.IGNORECASE | re.MULTILINE)
# a transient whose step collapsed after time zero; an operating point that fails is not retried
COLLAPSED = re.compile(r"Timestep too small; time = ", re.IGNORECASE)
TRAN = re.compile(r"^\.tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+0[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
ANALYSIS = re.compile(r"^[ \t]*\.?(tran|dc)[ \t]+([^\n]*)$", re.IGNORECASE | re.MULTILINE)
RETRY_DIVISORS = (8, 16)
ENTRY_HEAD = b"margin-atlas raw "
WATCHDOG_MINUTES = 10.0
# The longest run here is the 200 ns leakage cross-check of the tests, and the most
# points are the 20,000 of that run. A deck past these limits is a rendering mistake
# (a stop time in seconds, a step in seconds), refused before ngspice starts.
MAX_STOP_S = 1e-6
MAX_POINTS = 100_000


@dataclasses.dataclass
class Job:
    name: str
    deck: str


@dataclasses.dataclass
class Record:
    """One job as the log keeps it; made_cpu is what the raw file cost when it was run."""
    name: str
    hit: bool
    cpu: float
    wall: float
    made_cpu: float | None


@dataclasses.dataclass
class Summary:
    runs: int = 0
    hits: int = 0
    discarded: list = dataclasses.field(default_factory=list)
    retried: list = dataclasses.field(default_factory=list)
    records: list = dataclasses.field(default_factory=list)
    ngspice_cpu: float = 0.0
    ngspice_wall: float = 0.0
    worker_wall: float = 0.0
    wall: float = 0.0

    @property
    def overhead_pct(self):
        if self.ngspice_wall <= 0:
            return 0.0
        return 100.0 * (self.worker_wall - self.ngspice_wall) / self.ngspice_wall

    def lines(self):
        lines = [
            f"runs {self.runs}, cache hits {self.hits}",
            f"ngspice CPU {self.ngspice_cpu:.1f} s summed, wall {self.wall:.1f} s",
            f"job-control overhead {self.overhead_pct:.1f}% of summed ngspice time",
        ]
        if self.discarded:
            lines.append(f"cache entries damaged or filed under another key, discarded and run again: "
                         f"{len(self.discarded)} ({', '.join(self.discarded)})")
        if self.retried:
            lines.append(f"transients run again with a smaller maximum step after the step collapsed: "
                         f"{len(self.retried)} ({', '.join(self.retried)})")
        return lines


def spiceinit(osdi_path):
    return f"osdi {osdi_path}\nset num_threads=1\nset filetype=binary\n"


_version_lock = threading.Lock()
_version = None


def ngspice_version(watchdog_minutes=WATCHDOG_MINUTES):
    global _version
    with _version_lock:
        if _version is None:
            if shutil.which("ngspice") is None:
                raise AtlasError("ngspice is not on PATH")
            process = subprocess.Popen(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, text=True, start_new_session=True)
            try:
                output, _ = process.communicate(timeout=60.0 * watchdog_minutes)
            except subprocess.TimeoutExpired:
                _kill(process.pid)
                process.communicate()
                raise AtlasError(f"'ngspice -v' gave no answer within the watchdog of {watchdog_minutes:g} minutes "
                                 f"and was ended") from None
            except BaseException:
                _kill(process.pid)
                raise
            match = re.search(r"ngspice-\S+", output)
            if not match:
                raise AtlasError("ngspice -v printed no version")
            _version = match.group(0)
        return _version


class StepCollapsed(AtlasError):
    """A transient stopped with its time step collapsed."""


class Skipped(Exception):
    """A job that did not start, or was ended, because its batch had stopped."""


def check_extent(job):
    """Refuse a deck whose transient or DC sweep is longer than any measurement needs."""
    title = job.deck.split("\n", 1)[0].strip()
    where = f"deck of {job.name} ('{title}')"
    for kind, text in ANALYSIS.findall(job.deck):
        fields = text.split()
        if kind.lower() == "tran":
            if len(fields) < 2:
                raise AtlasError(f"{where}: '{kind} {text.strip()}' needs a step and a stop time")
            step, stop = spice_number(fields[0]), spice_number(fields[1])
            numbers = [f for f in fields[2:4] if f.lower() != "uic"]
            maximum = spice_number(numbers[1]) if len(numbers) == 2 else step
            finest = min(step, maximum)
            if not (stop > 0 and finest > 0):
                raise AtlasError(f"{where}: '{kind} {text.strip()}' needs a positive step and stop time")
            if stop > MAX_STOP_S * (1 + 1e-9):
                raise AtlasError(f"{where}: stop time {stop:.6g} s is past the {MAX_STOP_S * 1e6:g} us that any "
                                 f"measurement here needs")
            points = stop / finest
        else:
            points = 1.0
            for at in range(1, len(fields), 4):
                sweep = fields[at:at + 3]
                if len(sweep) != 3:
                    raise AtlasError(f"{where}: '{kind} {text.strip()}' needs a source, start, stop and step")
                start, end, increment = (spice_number(f) for f in sweep)
                if increment == 0:
                    raise AtlasError(f"{where}: '{kind} {text.strip()}' has a step of 0")
                points *= abs(end - start) / abs(increment) + 1
        if points > MAX_POINTS * (1 + 1e-9):
            raise AtlasError(f"{where}: '{kind} {text.strip()}' takes {points:,.0f} steps, past the "
                             f"{MAX_POINTS:,} that any measurement here needs")


def smaller_step(deck, divisor):
    """The deck with its transient print and maximum steps divided, or None without a .tran line."""
    match = TRAN.search(deck)
    if not match:
        return None
    step = spice_number(match.group(1)) / divisor
    maximum = spice_number(match.group(3)) / divisor
    return deck[:match.start()] + f".tran {step:.6g} {match.group(2)} 0 {maximum:.6g}" + deck[match.end():]


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    try:
        if text[-1:].lower() in SCALES:
            return float(text[:-1]) * SCALES[text[-1].lower()]
        return float(text)
    except ValueError:
        raise AtlasError(f"'{text}' is not a SPICE number") from None


class FileHashes:
    def __init__(self):
        self._known = {}
        self._lock = threading.Lock()

    def __call__(self, path):
        path = Path(path)
        try:
            stat = path.stat()
        except OSError:
            raise AtlasError(f"file {path} named in a deck is missing") from None
        key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
        with self._lock:
            if key not in self._known:
                self._known[key] = hashlib.sha256(path.read_bytes()).hexdigest()
            return self._known[key]


# cache entries

def entry_digest(key, cost, raw):
    """Over the key, the cost as the head writes it and the raw bytes."""
    return hashlib.sha256(key.encode() + b"\n" + cost + b"\n" + raw).hexdigest()


def entry_bytes(key, raw, cpu):
    cost = f"{cpu:.3f}".encode()
    head = f"key {key} sha256 {entry_digest(key, cost, raw)} cpu ".encode() + cost
    return ENTRY_HEAD + head + b"\n" + raw


def entry_problem(blob, key):
    """(raw bytes, CPU seconds, None) of a good entry, or (None, None, what is wrong with it).

    The digest covers the key, the cost and the raw bytes, so an entry copied under
    another key, or one whose cost was edited, fails as surely as a damaged one. Entries
    of the older heads are refused the same way.
    """
    head, _, raw = blob.partition(b"\n")
    fields = head[len(ENTRY_HEAD):].split(b" ") if head.startswith(ENTRY_HEAD) else []
    if len(fields) != 6 or fields[0::2] != [b"key", b"sha256", b"cpu"]:
        return None, None, "has no head of this margin-atlas"
    if fields[1] != key.encode():
        return None, None, "is filed under another key"
    try:
        cpu = float(fields[5])
    except ValueError:
        return None, None, "has a garbled cost"
    if not (cpu >= 0 and cpu < float("inf")):
        return None, None, "has a garbled cost"
    if fields[3] != entry_digest(key, fields[5], raw).encode():
        return None, None, "failed its digest check"
    return raw, cpu, None


def read_entry(blob, key):
    """Raw bytes and CPU seconds of the entry filed under key, or None when it is refused."""
    raw, cpu, problem = entry_problem(blob, key)
    return None if problem else (raw, cpu)


def entry_raw(blob):
    """The raw bytes of an entry that passes under the key its own head names, else None."""
    head = blob.partition(b"\n")[0]
    fields = head[len(ENTRY_HEAD):].split(b" ")
    if len(fields) < 2:
        return None
    entry = read_entry(blob, fields[1].decode(errors="replace"))
    return None if entry is None else entry[0]


# job log

LOG_FIELDS = ("job", "cache_hit", "cpu_s", "wall_s", "made_cpu_s")


def job_log_text(summary):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(LOG_FIELDS)
    for record in summary.records:
        made = "" if record.made_cpu is None else f"{record.made_cpu:.3f}"
        writer.writerow([record.name, int(record.hit), f"{record.cpu:.3f}", f"{record.wall:.3f}", made])
    return stream.getvalue()


def write_job_log(path, summary):
    """Every job of the command in the order it ended, as CSV."""
    return write_atomic(path, job_log_text(summary))


def read_job_log(path):
    """The records of a job log; a garbled line raises and names its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AtlasError(f"job log {path}: {error.strerror}") from None
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or tuple(rows[0]) != LOG_FIELDS:
        raise AtlasError(f"job log {path}: the first line must be {','.join(LOG_FIELDS)}")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        where = f"job log {path} line {number}"
        if len(row) != len(LOG_FIELDS):
            raise AtlasError(f"{where}: {len(row)} fields, not {len(LOG_FIELDS)}")
        name, hit, cpu, wall, made = row
        if hit not in ("0", "1"):
            raise AtlasError(f"{where}: cache_hit is {hit!r}, not 0 or 1")
        try:
            cpu, wall = float(cpu), float(wall)
            made = None if made == "" else float(made)
        except ValueError:
            raise AtlasError(f"{where}: a time is not a number") from None
        if any(not (value >= 0 and value < float("inf")) for value in (cpu, wall, 0 if made is None else made)):
            raise AtlasError(f"{where}: a time is negative or not finite")
        if made is None and hit == "0":
            raise AtlasError(f"{where}: a run without its CPU seconds")
        records.append(Record(name, hit == "1", cpu, wall, made))
    return records


class Progress:
    """Runs done of the total, cache hits, elapsed time and an estimate of the rest.

    On a terminal one line is redrawn after every job. Elsewhere a plain line is printed
    at every tenth of the batch, so that a CI log stays short.
    """

    def __init__(self, stream=None):
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()

    def start(self, label, total):
        self.label, self.total, self.done, self.hits = label, total, 0, 0
        self.began = time.monotonic()
        self.next_line = 1

    def step(self, hit):
        self.done += 1
        self.hits += int(hit)
        if self.terminal:
            self.stream.write("\r" + self.text() + "\033[K")
            self.stream.flush()
        elif self.done * 10 >= self.next_line * self.total:
            self.stream.write(self.text() + "\n")
            self.stream.flush()
            self.next_line = self.done * 10 // self.total + 1

    def end(self):
        if self.terminal and self.total:
            self.stream.write("\n")
            self.stream.flush()

    def text(self):
        elapsed = time.monotonic() - self.began
        run = self.done - self.hits
        rest = ""
        if self.done < self.total and run:
            rest = f", about {clock(elapsed / self.done * (self.total - self.done))} left"
        return (f"{self.label}: {self.done} of {self.total} jobs, {self.hits} from the cache, "
                f"{clock(elapsed)} elapsed{rest}")


def clock(seconds):
    seconds = int(round(seconds))
    return f"{seconds // 60} min {seconds % 60:02d} s" if seconds >= 60 else f"{seconds} s"


class Runner:
    """Runs jobs on a pool of workers, each starting one ngspice process at a time.

    After a failed job no worker starts another job of the batch. An interrupt, a signal
    or a run past the watchdog also ends the running ngspice processes.
    """

    def __init__(self, build_dir, osdi_path, workers=None, cache_only=False, version=None,
                 watchdog_minutes=WATCHDOG_MINUTES, progress=None, limit=None):
        if workers is not None and workers < 1:
            raise AtlasError(f"the worker count must be 1 or more, not {workers}")
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, int) or limit < 1):
            raise AtlasError(f"the limit of ngspice runs must be a whole number of 1 or more, not {limit!r}")
        if not watchdog_minutes > 0:
            raise AtlasError(f"the watchdog must be a positive number of minutes, not {watchdog_minutes}")
        self.build_dir = Path(build_dir)
        self.cache_dir = self.build_dir / "cache"
        self.run_dir = self.build_dir / "runs"
        self.init_text = spiceinit(osdi_path)
        self.cores = len(os.sched_getaffinity(0)) or 1
        self.asked = workers
        self.workers = min(workers or self.cores, self.cores)
        self.most_used = 0
        self.cache_only = cache_only
        self.version = version
        self.watchdog_minutes = watchdog_minutes
        self.progress = progress
        # the configured count of ngspice runs this part may start; cache hits are not runs
        self.limit = limit
        self.started = 0
        self.hashes = FileHashes()
        self.summary = Summary()
        self._lock = threading.Lock()
        self._running = {}
        self._expired = set()
        self._ended = set()
        self._stopping = False
        # ngspice processes ended by a stop: those running at it, and those a worker had
        # started but not yet registered, which are ended as they register
        self._stopped = 0
        self._closed = False
        self._failures = []

    def worker_lines(self):
        """What the summary says of the worker count, when fewer were busy than were asked for."""
        wanted = self.asked or self.cores
        if self.most_used >= wanted:
            return []
        reasons = []
        if wanted > self.cores:
            reasons.append(f"the process may use {self.cores} cores")
        if self.most_used < self.workers:
            reasons.append(f"no batch held more than {self.most_used} jobs")
        return [f"workers: {self.most_used} used of {wanted} {'asked' if self.asked else 'by default'}, because "
                + " and ".join(reasons)]

    def key(self, deck):
        digest = hashlib.sha256()
        digest.update((self.version or ngspice_version(self.watchdog_minutes)).encode())
        digest.update(b"\0init\0" + self.init_text.encode())
        for path in OSDI.findall(self.init_text):
            digest.update(b"\0osdi\0" + self.hashes(path).encode())
        # included files enter by content, so a copy of the project finds the same entries
        text = INCLUDE.sub(self._hashed_include, deck)
        digest.update(b"\0deck\0" + text.encode())
        return digest.hexdigest()

    def _hashed_include(self, match):
        group = 1 if match.group(1) is not None else 2
        line = match.group(0)
        begin, end = match.start(group) - match.start(0), match.end(group) - match.start(0)
        return line[:begin] + self.hashes(match.group(group)) + line[end:]

    def cache_path(self, key):
        return self.cache_dir / key[:2] / f"{key}.entry"

    def run(self, jobs, label="jobs"):
        """Plots of every job, in order; the first failure raises after running jobs end."""
        for job in jobs:
            check_extent(job)
        start = time.monotonic()
        results = [None] * len(jobs)
        if self.progress:
            self.progress.start(label, len(jobs))
        self._closed = False
        self._failures = []
        size = max(1, min(self.workers, len(jobs)))
        self.most_used = max(self.most_used, min(self.workers, len(jobs)))
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=size)
        skipped = None
        interrupted = None
        try:
            futures = {pool.submit(self._guarded, job): i for i, job in enumerate(jobs)}
            for future in concurrent.futures.as_completed(futures):
                if future.cancelled():
                    continue
                try:
                    results[futures[future]], hit = future.result()
                except Exception as error:
                    if skipped is None:
                        skipped = error
                        for other in futures:
                            other.cancel()
                    continue
                if self.progress:
                    self.progress.step(hit)
        except (KeyboardInterrupt, Signalled) as stop:
            interrupted = getattr(stop, "number", signal.SIGINT)
            self.stop()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
            if self.progress:
                self.progress.end()
            with self._lock:
                self.summary.wall += time.monotonic() - start
        if interrupted is not None:
            # counted after every worker has ended, so that a process started just before the
            # stop and registered after it is counted too
            ended = self._stopped
            raise Interrupted(f"{stop_text(interrupted)}: ended {ended} running ngspice process"
                              f"{'' if ended == 1 else 'es'} and started no new job", interrupted) from None
        # the first failure in time, which _guarded recorded; skipped jobs only follow it
        if self._failures:
            raise self._failures[0]
        if skipped is not None:
            raise skipped
        return results

    def stop(self):
        """End every running ngspice process group and let no worker start another."""
        with self._lock:
            if not self._stopping:
                self._stopped += len(self._running)
            self._stopping = True
            for pid in self._running:
                _kill(pid)
            return len(self._running)

    def _expire(self, pid):
        """The watchdog: end this process and every other running one, and close the batch."""
        with self._lock:
            if pid not in self._running:
                return
            self._expired.add(pid)
            self._closed = True
            for other in self._running:
                if other != pid:
                    self._ended.add(other)
                _kill(other)

    def _cached(self, job, key):
        path = self.cache_path(key)
        try:
            blob = path.read_bytes()
        except FileNotFoundError:
            return None
        except OSError as error:
            raise AtlasError(f"cache entry {path} of {job.name}: {error.strerror}") from None
        raw, cpu, problem = entry_problem(blob, key)
        if problem is None:
            try:
                return parse_raw(raw, path), cpu
            except AtlasError:
                problem = "holds an unreadable raw file"
        path.unlink(missing_ok=True)
        with self._lock:
            self.summary.discarded.append(job.name)
        if self.cache_only:
            raise AtlasError(f"cache entry {path} of {job.name} {problem} and was discarded; "
                             f"run 'margin-atlas run' to make it again")
        return None

    def _guarded(self, job):
        """One job, unless the batch has stopped; a failure closes the batch before the worker goes on."""
        if self._stopping:
            raise Interrupted("interrupted")
        if self._closed:
            raise Skipped(job.name)
        try:
            return self._one(job)
        except Exception as error:
            with self._lock:
                if not isinstance(error, (Skipped, Interrupted)):
                    self._failures.append(error)
                self._closed = True
            raise

    def _one(self, job):
        began = time.monotonic()
        key = self.key(job.deck)
        cached = self._cached(job, key)
        if cached is not None:
            with self._lock:
                self.summary.hits += 1
                self.summary.worker_wall += time.monotonic() - began
                self.summary.records.append(Record(job.name, True, 0.0, 0.0, cached[1]))
            return cached[0], True
        if self.cache_only:
            raise AtlasError(f"no cached raw file for {job.name}: run 'margin-atlas run' before 'reduce'")

        # The same deck with a smaller maximum step, when the step collapses mid-run
        # (one ICGx1 hold run in the main run). The ladder is fixed, so a deck always ends the same
        # way and its entry is kept under the deck's own key.
        text, attempt = job.deck, 0
        while True:
            try:
                plots, blob, cpu = self._attempt(job, key, text)
                break
            except StepCollapsed as error:
                if attempt == len(RETRY_DIVISORS):
                    raise AtlasError(f"{error}, also with the maximum step divided by "
                                     f"{', '.join(map(str, RETRY_DIVISORS[:-1]))} and {RETRY_DIVISORS[-1]}") from None
                text = smaller_step(job.deck, RETRY_DIVISORS[attempt])
                if text is None:
                    raise AtlasError(str(error)) from None
                with self._lock:
                    self.summary.retried.append(f"{job.name} (step / {RETRY_DIVISORS[attempt]})")
                attempt += 1
        write_atomic(self.cache_path(key), entry_bytes(key, blob, cpu))
        with self._lock:
            self.summary.worker_wall += time.monotonic() - began
        return plots, False

    def _attempt(self, job, key, text):
        """One ngspice run of the deck text in a folder of its own."""
        if self._closed:
            raise Skipped(job.name)
        safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", job.name)[-80:]
        try:
            self.run_dir.mkdir(parents=True, exist_ok=True)
            folder = Path(tempfile.mkdtemp(prefix=f"{safe}-{key[:12]}-", dir=self.run_dir))
        except OSError as error:
            raise AtlasError(f"run folder in {self.run_dir} for {job.name}: {error.strerror}") from None
        deck = folder / "deck.sp"
        write_file(deck, text)
        write_file(folder / ".spiceinit", self.init_text)
        raw = folder / "out.raw"
        log = folder / "ngspice.log"
        with self._lock:
            self.started += 1
            number = self.started
        if self.limit is not None and number > self.limit:
            shutil.rmtree(folder, ignore_errors=True)
            raise AtlasError(f"{job.name} would be ngspice run {number}, past this part's "
                             f"configured limit of {self.limit} runs: the part has grown, so make it cheaper "
                             f"or change its count in margin_atlas.toml [ci] with the measured cost")
        status, usage, spawned, ended, expired, halted = self._spawn(folder, deck, raw, log)
        cpu = usage.ru_utime + usage.ru_stime
        with self._lock:
            self.summary.runs += 1
            self.summary.ngspice_cpu += cpu
            self.summary.ngspice_wall += ended - spawned
            self.summary.records.append(Record(job.name, False, cpu, ended - spawned, cpu))
        if self._stopping:
            shutil.rmtree(folder, ignore_errors=True)
            raise Interrupted("interrupted")
        if expired:
            raise AtlasError(f"ngspice ran past the watchdog of {self.watchdog_minutes:g} minutes on {deck} "
                             f"and was ended, with every other running job, and no new job was started; "
                             f"see {log}")
        if halted:
            shutil.rmtree(folder, ignore_errors=True)
            raise Skipped(job.name)
        # an unread log could hide a failure line, so the run is not taken
        try:
            output = log.read_text(errors="replace")
        except OSError as error:
            raise AtlasError(f"ngspice log {log} of {job.name} cannot be read ({error.strerror}), so the run "
                             f"is not taken") from None
        failed = FAILURE.search(output)
        code = os.waitstatus_to_exitcode(status)
        if code != 0 or failed or not raw.exists():
            reason = failed.group(0).strip() if failed else f"exit code {code}"
            if not raw.exists() and not failed and code == 0:
                reason = "no raw file written"
            message = f"ngspice failed on {deck} ({reason}); see {log}"
            if COLLAPSED.search(output):
                raise StepCollapsed(message)
            raise AtlasError(message)
        try:
            blob = raw.read_bytes()
        except OSError as error:
            raise AtlasError(f"{raw}: {error.strerror}") from None
        try:
            plots = parse_raw(blob, raw)
        except AtlasError as error:
            raise AtlasError(f"ngspice run of {deck} left an unreadable raw file: {error}") from None
        shutil.rmtree(folder)
        return plots, blob, cpu

    def _spawn(self, folder, deck, raw, log):
        """Start ngspice in a session of its own and wait for it under the watchdog.

        The process is waited for without reaping first, so that its PID cannot be
        reused while an interrupt or the watchdog may still signal it.
        """
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            stream = open(log, "wb")
        except OSError as error:
            raise AtlasError(f"{log}: cannot write ({error.strerror})") from None
        with stream:
            spawned = time.monotonic()
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, deck.name], cwd=folder,
                                       stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env=environment, start_new_session=True)
        pid = process.pid
        with self._lock:
            self._running[pid] = process
            if self._stopping or self._closed:
                self._ended.add(pid)
                _kill(pid)
                if self._stopping:
                    self._stopped += 1
        watchdog = threading.Timer(60.0 * self.watchdog_minutes, self._expire, (pid,))
        watchdog.daemon = True
        watchdog.start()
        try:
            os.waitid(os.P_PID, pid, os.WEXITED | os.WNOWAIT)
        finally:
            watchdog.cancel()
            with self._lock:
                del self._running[pid]
                expired = pid in self._expired
                halted = pid in self._ended
                self._expired.discard(pid)
                self._ended.discard(pid)
        # the group may hold children of a 'shell' line after ngspice itself ended
        _kill(pid)
        _, status, usage = os.wait4(pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return status, usage, spawned, time.monotonic(), expired, halted


def write_file(path, text):
    """A run folder's deck or init file; a full disk names the file."""
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise AtlasError(f"{path}: cannot write ({error.strerror})") from None


def _kill(pid):
    with contextlib.suppress(ProcessLookupError, PermissionError):
        os.killpg(pid, signal.SIGKILL)
