import concurrent.futures
import contextvars
import dataclasses
import fcntl
import hashlib
import heapq
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from vestat.errors import VestatError

INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
END = re.compile(r"^vestat_end\s*=\s*(\S+)\s*$", re.MULTILINE)
STOP_TIME = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
OP_FAILED = re.compile(r"DC solution failed|operating point could not be simulated|op failed", re.IGNORECASE)
RELEASE_ABORTED = re.compile(r"simulation\(s\) aborted|Transient op failed", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^Error: measure\s+([A-Za-z_][A-Za-z0-9_]*)\s", re.MULTILINE)
TRAN_ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
ANALYSIS_MESSAGE = re.compile(r"^\s*doAnalyses:\s*(.*?)\s*$", re.MULTILINE)
TOO_SMALL = re.compile(r"Timestep too small", re.IGNORECASE)
PWL_SOURCE = re.compile(r"^(v\S*\s+\S+\s+\S+\s+pwl\()([^)]*)(\).*)$", re.IGNORECASE | re.MULTILINE)

# a transient that stops this close to a source's corner is stuck on the remainder of its step
STUCK_S = 1e-18
# its second run gets a breakpoint this far before the corner, half the 1 ps maximum step
BREAK_BEFORE_PS = 0.5


class RunError(VestatError):
    pass


class TransientAborted(RunError):
    def __init__(self, message, last, stuck):
        super().__init__(message)
        self.last = last
        self.stuck = stuck


def file_digest(path, memo):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: a file that the decks load is missing")
    key = str(path.resolve())
    if key not in memo:
        memo[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return memo[key]


def ngspice_version(executable="ngspice"):
    if shutil.which(executable) is None:
        raise RunError(f"{executable} is not on PATH")
    result = subprocess.run([executable, "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise RunError(f"{executable} -v did not print a version")
    return match.group(0)


def spice_time(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match:
        raise RunError(f"{word!r} is not a time")
    scale = {"": 1.0, "s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
             "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if match.group(2) not in scale:
        raise RunError(f"{word!r} has an unknown unit")
    return float(match.group(1)) * scale[match.group(2)]


def corner_breaks(text, time):
    """The deck with a breakpoint BREAK_BEFORE_PS ahead of every source corner within STUCK_S of `time`,
    on the segment into it so that the waveform is unchanged, and the corner's time; None where no
    corner lies there."""
    found = []

    def broken(match):
        words = match.group(2).split()
        if len(words) % 2:
            raise RunError(f"the source {match.group(0)[:40]!r} has an odd count of pwl words")
        try:
            points = [(spice_time(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]
        except ValueError:
            raise RunError(f"the source {match.group(0)[:40]!r} has a pwl level that is not a number") from None
        for k in range(1, len(points)):
            corner, level = points[k]
            if abs(corner - time) > STUCK_S:
                continue
            before, was = points[k - 1]
            moved = max(corner - BREAK_BEFORE_PS * 1e-12, (before + corner) / 2)
            value = was + (level - was) * (moved - before) / (corner - before)
            found.append(corner)
            words[2 * k:2 * k] = [f"{moved * 1e12:.4f}p", f"{value:.12g}"]
            break
        return match.group(1) + " ".join(words) + match.group(3)

    text = PWL_SOURCE.sub(broken, text)
    return (text, found[0]) if found else None


def parse_output(deck, output):
    name = deck.name
    end = END.findall(output)
    if "condition met: stop" in output:
        raise RunError(f"deck {name}: the run hit its stop count of time points and did not finish")
    if not end:
        raise RunError(f"deck {name}: ngspice ended without the end marker (the run aborted)")
    try:
        last = float(end[-1])
    except ValueError:
        raise RunError(f"deck {name}: the end marker {end[-1]!r} is not a number") from None
    if deck.analysis == "release":
        if RELEASE_ABORTED.search(output) or last != 0.0:
            raise RunError(f"deck {name}: the DC sweep that releases the held nodes stopped short of zero "
                           "(ngspice aborted the run)")
    elif deck.analysis == "tran":
        stop = STOP_TIME.search(deck.text)
        if not stop:
            raise RunError(f"deck {name}: the deck has no .tran line")
        wanted = spice_time(stop.group(1))

        # an abort on the last time point leaves the end marker at the stop time, so it is read from
        # ngspice's own message and not from the time reached
        if TRAN_ABORTED.search(output):
            message = ANALYSIS_MESSAGE.search(output)
            said = " ".join(message.group(1).split()) if message else "no message"
            raise TransientAborted(f"deck {name}: ngspice aborted the transient at {last:.6g} s of {wanted:.6g} s: "
                                   f"{said}", last, bool(TOO_SMALL.search(said)))
        if not math.isfinite(last) or abs(last - wanted) > 1e-9 * wanted:
            raise RunError(f"deck {name}: the transient ended at {last:.4g} s before its stop time {wanted:.4g} s "
                           "(ngspice aborted the run)")
    else:
        raise RunError(f"deck {name}: unknown analysis {deck.analysis!r}")
    if OP_FAILED.search(output):
        raise RunError(f"deck {name}: the operating point did not converge")

    found = {}
    for line in output.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1).lower() in [e.lower() for e in deck.expected]:
            key = next(e for e in deck.expected if e.lower() == match.group(1).lower())
            if key in found:
                raise RunError(f"deck {name}: measure {key} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"deck {name}: measure {key} is not a number ({match.group(2)!r})") from None
            if not math.isfinite(value):
                raise RunError(f"deck {name}: measure {key} is {value}")
            found[key] = value
    failed = {match.lower() for match in MEASURE_FAILED.findall(output)}
    for key in deck.optional:
        if key in deck.expected and key not in found and key.lower() in failed:
            found[key] = None
    missing = [e for e in deck.expected if e not in found]
    if missing:
        failures = [line.strip() for line in output.splitlines() if "failed" in line or "out of interval" in line]
        detail = f" ({'; '.join(failures[:4])})" if failures else ""
        raise RunError(f"deck {name}: measure {', '.join(missing)} is absent{detail}")

    for key, level in deck.levels.items():
        if level not in ("high", "low"):
            raise RunError(f"deck {name}: level check {key} expects {level!r}, not high or low")
        if key not in found:
            raise RunError(f"deck {name}: level check {key} is not among the deck's measures")
        if found[key] is None:
            raise RunError(f"deck {name}: level check {key} found no value (its measure failed)")
        if deck.vdd is None or not deck.vdd > 0:
            raise RunError(f"deck {name}: a level check needs the deck's supply voltage")
        value = found[key]
        if level == "high" and value < 0.9 * deck.vdd or level == "low" and value > 0.1 * deck.vdd:
            raise RunError(f"deck {name}: {key} is {value:.4g} V where the state the deck sets makes it {level}")
    return found


_CLAIMED = {}


def claim(runs_dir):
    """Hold the run folder for this process, so that a second process on the same build folder
    stops instead of sharing worker folders and reading another run's output."""
    runs_dir.mkdir(parents=True, exist_ok=True)
    key = str(runs_dir.resolve())
    if key in _CLAIMED:
        return
    handle = (runs_dir / "owner.lock").open("w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise RunError(f"{runs_dir} is in use by another vestat process; give each concurrent run its own "
                       "--build folder") from None
    _CLAIMED[key] = handle


# the order in which waiting runs get a worker folder, least first; a caller sets it for the runs of one
# table row, so that a row of an earlier table is not starved by the batches of later ones
PRIORITY = contextvars.ContextVar("run_priority", default=())


def with_priority(function):
    """`function` wrapped to run at the caller's priority, so that a thread pool's tasks keep it."""
    priority = PRIORITY.get()

    def run(*args, **kwargs):
        PRIORITY.set(priority)
        return function(*args, **kwargs)
    return run


class FolderPool:
    """Worker folders handed to waiting runs by priority, then by arrival."""

    def __init__(self, folders):
        self._free = list(reversed(folders))
        self._waiting = []
        self._arrival = itertools.count()
        self._lock = threading.Lock()

    def get(self, priority=()):
        with self._lock:
            if self._free and not self._waiting:
                return self._free.pop()
            entry = [tuple(priority), next(self._arrival), threading.Event(), None]
            heapq.heappush(self._waiting, entry)
        entry[2].wait()
        return entry[3]

    def put(self, folder):
        with self._lock:
            if not self._waiting:
                self._free.append(folder)
                return
            entry = heapq.heappop(self._waiting)
        entry[3] = folder
        entry[2].set()


class Runner:
    def __init__(self, root, osdi, workers=None, executable="ngspice"):
        self.root = Path(root)
        self.executable = executable
        self.workers = workers or os.cpu_count() or 1
        self.osdi = Path(osdi)
        self.version = ngspice_version(executable)
        self.spiceinit = f"set num_threads=1\nosdi {self.osdi}\n"
        self.cache_dir = self.root / "cache"
        self.runs_dir = self.root / "runs"
        self.failed_dir = self.root / "failed"
        self.counts = {"cached": 0, "simulated": 0, "shared": 0}
        # ngspice CPU and runs without a recorded CPU, by the first place of the callers' priority
        self.cpu = {}
        self.unrecorded = {}
        self._lock = threading.Lock()
        self._running = {}

        claim(self.runs_dir)

        # one folder a running ngspice, shared by every caller, so that searches on many
        # threads never run more than `workers` simulations at once
        self._folders = FolderPool([self.runs_dir / f"worker{worker}" for worker in range(self.workers)])

    def key(self, deck, memo=None):
        memo = {} if memo is None else memo
        text = INCLUDE.sub(lambda m: f".include sha256:{file_digest(m.group(1), memo)}", deck.text)
        init = self.spiceinit.replace(str(self.osdi), f"sha256:{file_digest(self.osdi, memo)}")
        digest = hashlib.sha256()
        checks = [deck.expected, deck.levels, deck.vdd] + ([deck.optional] if deck.optional else [])
        for part in (self.version, init, text, json.dumps(checks)):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def _cache_path(self, key):
        return self.cache_dir / key[:2] / f"{key}.json"

    def _simulate(self, deck, folder):
        """The deck's measures and the ngspice CPU of its run."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        (folder / "deck.sp").write_text(deck.text)

        # reap the child with wait4, whose resource usage is this run's alone among the threads
        process = subprocess.Popen([self.executable, "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        try:
            if process.returncode != 0:
                raise RunError(f"deck {deck.name}: ngspice exited with status {process.returncode}")
            return parse_output(deck, output), cpu
        except RunError as error:
            self.failed_dir.mkdir(parents=True, exist_ok=True)
            safe = re.sub(r"[^A-Za-z0-9_.+-]", "_", deck.name)
            (self.failed_dir / f"{safe}.sp").write_text(deck.text)
            (self.failed_dir / f"{safe}.out").write_text(output)
            error.cpu_s = cpu
            raise

    def _simulate_past_corners(self, deck, folder):
        """As _simulate, but a transient stuck just short of a source corner runs once more with a
        breakpoint before that corner; the measures, the CPU of both runs and the corner's time."""
        try:
            return (*self._simulate(deck, folder), None)
        except TransientAborted as error:
            broken = corner_breaks(deck.text, error.last) if error.stuck else None
            if broken is None:
                raise
            text, corner = broken
            try:
                measures, cpu = self._simulate(dataclasses.replace(deck, name=f"{deck.name}/corner_break", text=text),
                                               folder)
            except RunError as again:
                raise RunError(f"{error}; run again with a breakpoint {BREAK_BEFORE_PS:g} ps before the "
                               f"source corner at {corner:.6g} s, it failed too: {again}") from None
            return measures, cpu + error.cpu_s, corner

    def attempt(self, decks, progress=None):
        """As run, but a deck that fails gives its RunError in place of its measures."""
        return self.run(decks, progress, keep_errors=True)

    def run(self, decks, progress=None, keep_errors=False):
        results = [None] * len(decks)
        pending = []
        shared = []
        digests = {}
        keys = [self.key(deck, digests) for deck in decks]
        priority = PRIORITY.get()

        # a deck another caller is simulating is waited for, not simulated again, since many
        # points of a table share one reference run and ask for it at once
        with self._lock:
            for i, (deck, key) in enumerate(zip(decks, keys)):
                path = self._cache_path(key)
                if key in self._running:
                    shared.append((i, self._running[key]))
                    self.counts["shared"] += 1
                elif path.is_file():
                    stored = json.loads(path.read_text())
                    results[i] = stored["measures"]
                    self.counts["cached"] += 1
                    self._charge_locked(priority, stored.get("cpu_s"))
                else:
                    self._running[key] = concurrent.futures.Future()
                    pending.append((i, deck, key))

        def task(deck, key):
            folder = self._folders.get(priority)
            try:
                measures, cpu, corner = self._simulate_past_corners(deck, folder)
                path = self._cache_path(key)
                path.parent.mkdir(parents=True, exist_ok=True)
                temporary = path.with_suffix(f".{threading.get_ident()}.tmp")
                entry = {"deck": deck.name, "measures": measures, "cpu_s": round(cpu, 4)}
                if corner is not None:
                    entry["corner_break_s"] = corner
                temporary.write_text(json.dumps(entry))
                temporary.replace(path)
            except RunError as error:
                self._finish(key, error=error)
                if not keep_errors:
                    raise
                return error
            except BaseException as error:
                # a caller waiting for this deck must not wait for ever, whatever stopped it
                self._finish(key, error=RunError(f"deck {deck.name}: the run stopped: {error}"))
                raise
            finally:
                self._folders.put(folder)
            with self._lock:
                self.counts["simulated"] += 1
            self._charge(priority, cpu)
            self._finish(key, measures=measures)
            return measures

        if pending:
            with concurrent.futures.ThreadPoolExecutor(max_workers=min(self.workers, len(pending))) as pool:
                futures = {pool.submit(task, deck, key): (i, key) for i, deck, key in pending}
                try:
                    for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                        results[futures[future][0]] = future.result()
                        if progress:
                            progress(done, len(pending))
                except BaseException:
                    for future, (_, key) in futures.items():
                        if future.cancel():
                            self._finish(key, error=RunError(f"run of {key[:12]} was cancelled"))
                    raise

        for i, owner in shared:
            try:
                results[i] = owner.result()
            except RunError as error:
                if not keep_errors:
                    raise
                results[i] = error
        return results

    def _charge(self, priority, cpu):
        with self._lock:
            self._charge_locked(priority, cpu)

    def _charge_locked(self, priority, cpu):
        place = tuple(priority)[:1]
        if cpu is None:
            self.unrecorded[place] = self.unrecorded.get(place, 0) + 1
        else:
            self.cpu[place] = self.cpu.get(place, 0.0) + cpu

    def _finish(self, key, measures=None, error=None):
        with self._lock:
            owner = self._running.pop(key)
        if error is None:
            owner.set_result(measures)
        else:
            owner.set_exception(error)
