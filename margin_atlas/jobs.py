"""ngspice jobs: one deck, one process, one thread, one run folder; raw vectors cached.

The cache holds raw files only, under a hash of the rendered deck, of every file it
includes or loads and of the ngspice version. Reduction always runs again from the
cached vectors, so a change to the reduction code shows in every output.
"""

import concurrent.futures
import dataclasses
import hashlib
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

from margin_atlas import AtlasError
from margin_atlas.rawfile import read_raw

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)", re.IGNORECASE | re.MULTILINE)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.MULTILINE)
FAILURE = re.compile(
    r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|no convergence|"
    r"stepping failed|iteration limit|solution failed|cannot open|could not find",
    re.IGNORECASE | re.MULTILINE)


@dataclasses.dataclass
class Job:
    name: str
    deck: str


@dataclasses.dataclass
class Summary:
    runs: int = 0
    hits: int = 0
    ngspice_cpu: float = 0.0
    ngspice_wall: float = 0.0
    worker_wall: float = 0.0
    wall: float = 0.0

    def add(self, other):
        for field in dataclasses.fields(self):
            setattr(self, field.name, getattr(self, field.name) + getattr(other, field.name))

    @property
    def overhead_pct(self):
        if self.ngspice_wall <= 0:
            return 0.0
        return 100.0 * (self.worker_wall - self.ngspice_wall) / self.ngspice_wall

    def lines(self):
        return [
            f"runs {self.runs}, cache hits {self.hits}",
            f"ngspice CPU {self.ngspice_cpu:.1f} s summed, wall {self.wall:.1f} s",
            f"job-control overhead {self.overhead_pct:.1f}% of summed ngspice time",
        ]


def spiceinit(osdi_path):
    return f"osdi {osdi_path}\nset num_threads=1\nset filetype=binary\n"


_version_lock = threading.Lock()
_version = None


def ngspice_version():
    global _version
    with _version_lock:
        if _version is None:
            if shutil.which("ngspice") is None:
                raise AtlasError("ngspice is not on PATH")
            result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
            match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
            if not match:
                raise AtlasError("ngspice -v printed no version")
            _version = match.group(0)
        return _version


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


class Runner:
    """Runs jobs on a pool of workers, each starting one ngspice process at a time."""

    def __init__(self, build_dir, osdi_path, workers=None, cache_only=False):
        self.build_dir = Path(build_dir)
        self.cache_dir = self.build_dir / "cache"
        self.run_dir = self.build_dir / "runs"
        self.init_text = spiceinit(osdi_path)
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.cache_only = cache_only
        self.hashes = FileHashes()
        self.summary = Summary()
        self._lock = threading.Lock()

    def key(self, deck):
        digest = hashlib.sha256()
        digest.update(ngspice_version().encode())
        digest.update(b"\0init\0" + self.init_text.encode())
        for path in OSDI.findall(self.init_text):
            digest.update(b"\0osdi\0" + self.hashes(path).encode())
        # included files enter by content, so a copy of the project finds the same entries
        text = INCLUDE.sub(lambda m: m.group(0).replace(m.group(1), self.hashes(m.group(1))), deck)
        digest.update(b"\0deck\0" + text.encode())
        return digest.hexdigest()

    def cache_path(self, key):
        return self.cache_dir / key[:2] / f"{key}.raw"

    def run(self, jobs):
        """Plots of every job, in order; the first failure raises after running jobs end."""
        start = time.monotonic()
        results = [None] * len(jobs)
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {pool.submit(self._one, job): i for i, job in enumerate(jobs)}
            failure = None
            for future in concurrent.futures.as_completed(futures):
                if future.cancelled():
                    continue
                try:
                    results[futures[future]] = future.result()
                except AtlasError as error:
                    if failure is None:
                        failure = error
                        for other in futures:
                            other.cancel()
        with self._lock:
            self.summary.wall += time.monotonic() - start
        if failure is not None:
            raise failure
        return results

    def _one(self, job):
        began = time.monotonic()
        key = self.key(job.deck)
        cached = self.cache_path(key)
        if cached.exists():
            plots = read_raw(cached)
            with self._lock:
                self.summary.hits += 1
                self.summary.worker_wall += time.monotonic() - began
            return plots
        if self.cache_only:
            raise AtlasError(f"no cached raw file for {job.name}: run 'margin-atlas run' before 'reduce'")
        folder = self.run_dir / f"{re.sub(r'[^A-Za-z0-9_.-]+', '_', job.name)}-{key[:12]}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        deck = folder / "deck.sp"
        deck.write_text(job.deck)
        (folder / ".spiceinit").write_text(self.init_text)
        raw = folder / "out.raw"
        log = folder / "ngspice.log"
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        spawned = time.monotonic()
        with open(log, "wb") as stream:
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, deck.name], cwd=folder,
                                       stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        ended = time.monotonic()
        with self._lock:
            self.summary.runs += 1
            self.summary.ngspice_cpu += usage.ru_utime + usage.ru_stime
            self.summary.ngspice_wall += ended - spawned
        text = log.read_text(errors="replace")
        failed = FAILURE.search(text)
        if process.returncode != 0 or failed or not raw.exists():
            reason = failed.group(0).strip() if failed else f"exit code {process.returncode}"
            if not raw.exists() and not failed and process.returncode == 0:
                reason = "no raw file written"
            raise AtlasError(f"ngspice failed on {deck} ({reason}); see {log}")
        try:
            plots = read_raw(raw)
        except AtlasError as error:
            raise AtlasError(f"ngspice run of {deck} left an unreadable raw file: {error}") from None
        cached.parent.mkdir(parents=True, exist_ok=True)
        temporary = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        shutil.copyfile(raw, temporary)
        os.replace(temporary, cached)
        shutil.rmtree(folder)
        with self._lock:
            self.summary.worker_wall += time.monotonic() - began
        return plots
