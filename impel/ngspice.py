import ctypes
import hashlib
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache, partial
from pathlib import Path

import jinja2
import numpy as np

DECKS = Path(__file__).parent / "decks"
BUILD = Path(os.environ.get("IMPEL_BUILD", "build"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines that void a run, whatever ngspice's exit code says.
LOG_FAULTS = [
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"\bnan\b", re.IGNORECASE),
]


class NgspiceError(Exception):
    pass


# DECK TEMPLATES
_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **context):
    return _environment.get_template(template).render(**context)


# VERSION AND CACHE KEY
@lru_cache(maxsize=1)
def version():
    binary = shutil.which("ngspice")
    if binary is None:
        raise NgspiceError("ngspice is not on PATH")
    result = subprocess.run([binary, "-v"], capture_output=True, text=True, check=False)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise NgspiceError("could not read the ngspice version from 'ngspice -v'")
    return "ngspice-" + match.group(1)


INCLUDE_LINE = re.compile(r"""^\s*\.(?:lib|include|inc)\s+["']?([^"'\s]+)["']?""", re.IGNORECASE)


def included_files(text, base):
    """Every file reached from text through .lib and .include lines, nested, in order."""
    found = []
    seen = set()

    def follow(body, folder):
        for line in body.splitlines():
            match = INCLUDE_LINE.match(line)
            if not match:
                continue
            name = os.path.expandvars(match.group(1))
            path = Path(name)
            if not path.is_absolute():
                path = Path(folder) / path
            # a bare '.lib tt' inside a library file opens a section, not a file
            if not path.is_file():
                if line.strip().lower().startswith(".lib") and len(line.split()) == 2:
                    continue
                raise NgspiceError(f"included file {path} does not exist")
            path = path.resolve()
            if path in seen:
                continue
            seen.add(path)
            found.append(path)
            follow(path.read_text(errors="replace"), path.parent)

    follow(text, base)
    return found


def deck_key(text, base="."):
    digest = hashlib.sha256()
    digest.update(version().encode())
    digest.update(b"\0")
    digest.update(text.encode())
    for path in included_files(text, base):
        digest.update(b"\0")
        digest.update(str(path).encode())
        digest.update(b"\0")
        # Read every time, because the kit's files all carry the same 1970 stamp.
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
    return digest.hexdigest()


# RUNS
@dataclass
class Result:
    values: dict
    log: Path
    folder: Path
    files: dict = field(default_factory=dict)
    cpu: float | None = None  # s of ngspice CPU, None where the result came from the cache

    def array(self, name):
        return read_wrdata(self.files[name])


def run_folder(tag):
    folder = BUILD / "runs" / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(render("spiceinit.j2"))
    return folder


def check_log(text, log_path):
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in LOG_FAULTS:
            if pattern.search(line):
                raise NgspiceError(f"{log_path}:{number}: {line.strip()}")


def parse_values(text, names, log_path):
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", re.MULTILINE | re.IGNORECASE)
        matches = pattern.findall(text)
        if not matches:
            raise NgspiceError(f"{log_path}: no value for '{name}'")
        value = float(matches[-1])
        if not math.isfinite(value):
            raise NgspiceError(f"{log_path}: '{name}' is not finite")
        values[name] = value
    return values


def run(deck, tag, expect=(), outputs=()):
    """Run a deck in its own folder and return the named values and output files."""
    folder = run_folder(tag)
    (folder / "deck.sp").write_text(deck)
    log_path = folder / "run.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    binary = shutil.which("ngspice")
    if binary is None:
        raise NgspiceError("ngspice is not on PATH")
    before = children_cpu()
    # A worker is stopped with SIGKILL on an interrupt and cannot stop ngspice itself, so the kernel is asked to
    # kill ngspice when the process that started it ends.
    with open(log_path, "w") as log:
        process = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env,
                                 preexec_fn=partial(die_with_parent, os.getpid()), check=False)
    cpu = children_cpu() - before
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise NgspiceError(f"{log_path}: ngspice exited with {process.returncode}")
    check_log(text, log_path)
    values = parse_values(text, expect, log_path)
    files = {}
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise NgspiceError(f"{log_path}: the run wrote no {name}")
        files[name] = path
    return Result(values, log_path, folder, files, cpu)


def cached_run(deck, tag, expect=(), outputs=(), base="."):
    """run(), kept in build/cache under the deck key; a damaged entry is run again."""
    key = deck_key(deck, base)
    entry = BUILD / "cache" / key
    manifest_path = entry / "manifest.json"
    if manifest_path.is_file():
        try:
            manifest = json.loads(manifest_path.read_text())
            intact = set(manifest["values"]) >= set(expect) and set(manifest["files"]) >= set(outputs)
            for name, digest in manifest["files"].items():
                if hashlib.sha256((entry / name).read_bytes()).hexdigest() != digest:
                    intact = False
            if intact:
                return Result(manifest["values"], entry / "run.log", entry, {name: entry / name for name in manifest["files"]})
        except (OSError, ValueError, KeyError):
            pass
        shutil.rmtree(entry, ignore_errors=True)

    result = run(deck, tag, expect, outputs)
    staging = entry.with_name(key + ".partial")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    digests = {}
    for name, path in result.files.items():
        shutil.copy2(path, staging / name)
        digests[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    shutil.copy2(result.log, staging / "run.log")
    (staging / "manifest.json").write_text(json.dumps({"values": result.values, "files": digests}, indent=1))
    shutil.rmtree(entry, ignore_errors=True)
    staging.rename(entry)
    return Result(result.values, entry / "run.log", entry, {name: entry / name for name in digests})


def read_wrdata(path):
    """Columns of an ngspice wrdata file, as (scale, value) pairs collapsed to one scale and the values."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] % 2:
        raise NgspiceError(f"{path}: not a wrdata table")
    scale = data[:, 0]
    values = data[:, 1::2]
    return np.column_stack([scale, values])


# WORKERS
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workers():
    count = os.environ.get("IMPEL_JOBS")
    if count:
        try:
            return max(1, int(count))
        except ValueError:
            raise ValueError(f"IMPEL_JOBS must be a whole number of workers, not {count!r}") from None
    return os.cpu_count() or 1


def run_many(function, jobs, count=None, progress=None):
    """Map function over jobs in a process pool; each job must use its own run folder.

    progress(done, index) is called here as each job ends. A failed job raises once every job has ended, the first
    failed job of the list; an interrupt kills the workers and their ngspice runs at once."""
    jobs = list(jobs)
    count = min(count or workers(), max(1, len(jobs)))
    if count == 1:
        results = []
        for index, job in enumerate(jobs):
            results.append(function(job))
            if progress is not None:
                progress(index + 1, index)
        return results

    pool = ProcessPoolExecutor(max_workers=count, initializer=start_worker, initargs=(os.getpid(),))
    try:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            if progress is not None:
                progress(done, futures[future])
        results = [future.result() for future in futures]
    except BaseException:
        stop_workers(pool)
        raise
    pool.shutdown()
    return results


# INTERRUPTS
PR_SET_PDEATHSIG = 1
_prctl = ctypes.CDLL(None, use_errno=True).prctl


def die_with_parent(parent):
    """Have the kernel kill this process when its parent ends, and end at once if the parent is already gone.

    The kernel takes the thread that forked as the parent, which is the main thread for every fork here."""
    if _prctl(PR_SET_PDEATHSIG, int(signal.SIGKILL)) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def start_worker(parent):
    # A worker that raised KeyboardInterrupt would hand it back as its job's result and take the next job, so SIGINT
    # is ignored here and the main process kills the workers instead.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)  # forked with the main process's handler
    die_with_parent(parent)


def stop_workers(pool):
    # ProcessPoolExecutor has no call that stops busy workers before Python 3.14, so they are killed from its own
    # table, and shutdown then reaps them and cancels the jobs not yet started.
    for process in list((pool._processes or {}).values()):
        process.kill()
    pool.shutdown(wait=True, cancel_futures=True)


def progress_lines(command, labels):
    """A progress callback for run_many: one flushed line per ended job with its count, label and seconds so far."""
    start = time.monotonic()

    def progress(done, index):
        print(f"{command}: {done} of {len(labels)} done: {labels[index]} ({time.monotonic() - start:.0f} s)", flush=True)

    return progress
