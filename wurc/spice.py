"""ngspice runner: one long-lived batch process per worker, results cached by deck content."""

from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import wurc

OUT_NAME = "out.txt"
DECK_NAME = "deck.sp"
SCRIPT_NAME = "control.sp"
LOG_NAME = "ngspice.log"
CONSOLE_NAME = "console.txt"
CACHED_NAME = "cached.txt"
MARK_BEGIN = "wurc-job-begin"
MARK_END = "wurc-job-end"
MAX_INCLUDE_DEPTH = 32
END_TOLERANCE = 1e-6

NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")
PARAM = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)
FORBIDDEN = re.compile(r"^\s*\.(include|inc|lib|control|endc|end)\b", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SWEEPS = {"dec": 10.0, "oct": 2.0}


class SpiceError(RuntimeError):
    """An ngspice run that failed; the message names each kept run folder."""

    def __init__(self, message, folders=()):
        super().__init__(message)
        self.folders = [Path(folder) for folder in folders]


@dataclass(frozen=True)
class Job:
    name: str
    params: dict[str, float]
    analysis: str | None = None

    def analysis_or(self, analysis: str) -> str:
        """The job's own analysis line where it has one, else the batch's."""
        return self.analysis or analysis


# deck rendering

def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (10n, 2.5meg, 1e-12)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(found.group(1))
    suffix = found.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SCALE.get(suffix[:1], 1.0)


@dataclass(frozen=True)
class Analysis:
    kind: str
    start: float = math.nan
    stop: float = math.nan
    sweep: str = ""
    points: int = 0


def parse_analysis(analysis: str) -> Analysis:
    """The analysis line's kind and the end it must reach (tran, ac, dc of one source upwards, and op)."""
    words = analysis.split()
    kind = words[0].lower() if words else ""
    if kind == "op" and len(words) == 1:
        return Analysis("op")
    if kind == "tran" and len(words) >= 3:
        return Analysis("tran", start=0.0, stop=spice_number(words[2]))
    if kind == "ac" and len(words) == 5 and words[1].lower() in ("dec", "oct", "lin"):
        sweep = words[1].lower()
        points = int(spice_number(words[2]))
        start, stop = spice_number(words[3]), spice_number(words[4])
        if sweep == "lin" and (points < 2 or not 0 <= start < stop):
            raise ValueError(f"analysis {analysis!r}: a linear sweep needs two points or more from F1 up to F2")
        if sweep != "lin" and (points < 1 or not 0 < start <= stop):
            raise ValueError(f"analysis {analysis!r}: a log sweep needs one point or more from F1 > 0 up to F2")
        return Analysis("ac", start=start, stop=stop, sweep=sweep, points=points)
    if kind == "dc" and len(words) == 5:
        start, stop, step = (spice_number(word) for word in words[2:])
        if not (step > 0 and start < stop):
            raise ValueError(f"analysis {analysis!r}: a dc sweep must rise from START to STOP by a STEP above zero")
        return Analysis("dc", start=start, stop=stop)
    raise ValueError(f"analysis {analysis!r}: expected 'op', 'tran TSTEP TSTOP ...', 'ac dec|oct|lin N F1 F2' or "
                     "'dc SOURCE START STOP STEP'")


def _value(value: float) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter value {value} is not finite")
    return repr(value)


def _param_line(job: Job) -> str:
    return ".param " + " ".join(f"{name}={_value(value)}" for name, value in job.params.items())


def _check_template(template: str) -> tuple[str, str]:
    if FORBIDDEN.search(template):
        raise ValueError("template must not hold .include, .lib, .control or .end lines")
    title, _, body = template.partition("\n")
    return title, body.rstrip("\n")


def render(template, job, includes, analysis, vectors, out_file) -> str:
    """The standalone deck of one job; `ngspice -b deck.sp` reruns it and writes out_file."""
    title, body = _check_template(template)
    analysis = job.analysis_or(analysis)
    parse_analysis(analysis)
    lines = [title]
    lines += [f'.include "{Path(path)}"' for path in includes]
    if job.params:
        lines.append(_param_line(job))
    if body:
        lines.append(body)
    lines += [
        ".control",
        "set wr_vecnames",
        "set numdgt=15",
        analysis,
        f"wrdata {out_file} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def worker_script(template, jobs, includes, analysis, vectors) -> str:
    """One worker's control script: the circuit loads once with the first job's parameters, then each later job
    runs after alterparam and reset."""
    title, body = _check_template(template)
    lines = [title]
    lines += [f'.include "{Path(path)}"' for path in includes]
    if jobs[0].params:
        lines.append(_param_line(jobs[0]))
    if body:
        lines.append(body)
    lines += [".control", "set wr_vecnames", "set numdgt=15"]
    for index, job in enumerate(jobs):
        lines.append(f"echo {MARK_BEGIN} {job.name}")

        # reset parses the whole circuit again (about 0.3 s with the kit's models), and the first job's
        # parameters are already those of the deck
        if index:
            lines += [f"alterparam {name}={_value(value)}" for name, value in job.params.items()]
            lines.append("reset")
        lines += [
            job.analysis_or(analysis),
            f"wrdata {job.name}/{OUT_NAME} {' '.join(vectors)}",
            "destroy all",
            f"echo {MARK_END} {job.name}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# cache key

_FILES: dict[Path, tuple[tuple, str]] = {}


def _stamp(path: Path) -> tuple:
    status = path.stat()
    return (str(path), status.st_mtime_ns, status.st_size)


def _include_target(argument: str, base: Path, where: str) -> tuple[Path, str]:
    argument = argument.strip()
    if argument[:1] in "\"'":
        quote = argument[0]
        name, _, rest = argument[1:].partition(quote)
    else:
        name, *others = argument.split(None, 1)
        rest = others[0] if others else ""
    path = Path(name).expanduser()
    if not path.is_absolute():
        path = base / path if (base / path).exists() else Path.cwd() / path
    if not path.is_file():
        raise SpiceError(f"{where}: included file {name} not found")
    return path.resolve(), rest.strip()


def _expand(text: str, base: Path, where: str, chain: tuple[Path, ...]) -> tuple[str, list[tuple]]:
    if len(chain) > MAX_INCLUDE_DEPTH:
        raise SpiceError(f"{where}: includes nested deeper than {MAX_INCLUDE_DEPTH}")
    pieces, stamps = [], []
    for line in text.splitlines(keepends=True):
        found = INCLUDE.match(line)
        words = found.group(2).split() if found else []
        # `.lib NAME` alone opens a section; only `.lib FILE SECTION` pulls a file in
        if not found or (found.group(1).lower() == "lib" and len(words) < 2):
            pieces.append(line)
            continue
        path, rest = _include_target(found.group(2), base, where)
        if path in chain:
            raise SpiceError(f"{where}: {path} includes itself")
        expanded, nested = _expand_file(path, chain + (path,))
        if found.group(1).lower() == "lib":
            pieces.append(f"* section {rest}\n")
        pieces.append(expanded if expanded.endswith("\n") else expanded + "\n")
        stamps += nested
    return "".join(pieces), stamps


def _expand_file(path: Path, chain: tuple[Path, ...]) -> tuple[str, list[tuple]]:
    cached = _FILES.get(path)
    if cached is not None:
        stamps, text = cached
        try:
            if all(_stamp(Path(stamp[0])) == stamp for stamp in stamps):
                return text, list(stamps)
        except OSError:
            pass
    stamp = _stamp(path)
    text, nested = _expand(path.read_text(errors="replace"), path.parent, str(path), chain)
    stamps = [stamp] + nested
    _FILES[path] = (tuple(stamps), text)
    return text, stamps


def expand_includes(deck: str, base=None) -> str:
    """The deck with every .include and .lib file's text in place of its line, recursively."""
    return _expand(deck, Path(base) if base else Path.cwd(), "deck", ())[0]


def cache_key(deck: str) -> str:
    """sha256 of the deck with its includes expanded, plus the wurc version."""
    text = f"* wurc {wurc.__version__}\n" + expand_includes(deck)
    return hashlib.sha256(text.encode()).hexdigest()


def _load_cached(path: Path) -> np.ndarray:
    try:
        return np.load(path, allow_pickle=False)
    except (OSError, ValueError) as problem:
        raise SpiceError(f"{path}: unreadable cache entry ({problem}); delete it to rerun") from None


def _store_cached(path: Path, data: np.ndarray):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.stem}.{os.getpid()}.tmp")
    with open(temporary, "wb") as handle:
        np.save(handle, data, allow_pickle=False)
    os.replace(temporary, path)


# output reading

def _groups(header: list[str], count: int, where: str) -> list[int]:
    """Column count of each vector (1 real, 2 complex) from wrdata's header of names."""
    scale = header[0] if header else ""
    widths, position = [], 0
    while position < len(header):
        if header[position] != scale or position + 1 >= len(header):
            raise SpiceError(f"{where}: header {' '.join(header)!r} is not scale, vector pairs")
        name = header[position + 1]
        follows = position + 2
        complex_vector = (follows < len(header) and header[follows] == name
                          and (follows + 1 == len(header) or header[follows + 1] == scale))
        widths.append(2 if complex_vector else 1)
        position = follows + (1 if complex_vector else 0)
    if len(widths) != count:
        raise SpiceError(f"{where}: {len(widths)} vectors written, {count} asked")
    return widths


def read_output(path, analysis, vectors) -> np.ndarray:
    """A wrdata file as one scale column and the vectors, checked against the analysis's end."""
    path = Path(path)
    where = str(path)
    expected = parse_analysis(analysis)
    if not path.is_file():
        raise SpiceError(f"{where}: no output written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{where}: no data rows")
    widths = _groups(lines[0], len(vectors), where)
    columns = sum(1 + width for width in widths)
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:] if len(row) == columns])
    except ValueError:
        raise SpiceError(f"{where}: a value is not a number") from None
    if table.shape[0] != len(lines) - 1:
        raise SpiceError(f"{where}: rows of other than {columns} columns")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{where}: values that are not finite")

    starts = np.cumsum([0] + [1 + width for width in widths[:-1]])
    if any(not np.array_equal(table[:, start], table[:, 0]) for start in starts):
        raise SpiceError(f"{where}: the scale columns differ")
    keep = [0] + [start + 1 + offset for start, width in zip(starts, widths) for offset in range(width)]
    data = table[:, keep]
    _check_end(data[:, 0], expected, where)
    return data


def _check_end(scale: np.ndarray, analysis: Analysis, where: str):
    if analysis.kind == "op":
        if scale.size != 1:
            raise SpiceError(f"{where}: operating point with {scale.size} rows")
        return
    if scale.size < 2 or np.any(np.diff(scale) < 0):
        raise SpiceError(f"{where}: the scale runs backwards or has one row")
    last = scale[-1]

    # an ac sweep ends on the last grid point at or below its stop frequency, so the next one lies beyond
    if analysis.kind == "tran":
        reached = last >= analysis.stop * (1 - END_TOLERANCE)
    elif analysis.kind == "dc":
        reached = last >= analysis.stop - END_TOLERANCE * (analysis.stop - analysis.start)
    elif analysis.sweep == "lin":
        step = (analysis.stop - analysis.start) / (analysis.points - 1)
        reached = last + step > analysis.stop * (1 + END_TOLERANCE)
    else:
        ratio = SWEEPS[analysis.sweep] ** (1 / analysis.points)
        reached = last * ratio > analysis.stop * (1 + END_TOLERANCE)
    if not reached:
        raise SpiceError(f"{where}: {analysis.kind} stopped at {last:.6g}, before its end {analysis.stop:.6g}")


# log reading

def _log_sections(text: str) -> tuple[list[str], dict[str, list[str]], set[str]]:
    """Lines before the first job, lines of each job, and the jobs that reached their end mark."""
    preamble, sections, ended = [], {}, set()
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARK_BEGIN:
            current = sections.setdefault(words[1], [])
        elif len(words) == 2 and words[0] == MARK_END:
            ended.add(words[1])
            current = None
        elif current is None:
            preamble.append(line)
        else:
            current.append(line)
    return preamble, sections, ended


def _first_error(lines: list[str]) -> str | None:
    return next((line.strip() for line in lines if ERROR_LINE.search(line)), None)


# progress

@dataclass(eq=False)
class _Step:
    name: str
    total: int | None
    done: int = 0


# one stack shared by every thread rather than a context variable, because pool threads (the study's nets)
# do not inherit the caller's context and would count nowhere
_STEPS: list[_Step] = []
_STEPS_LOCK = threading.Lock()


@contextmanager
def progress(name: str, total: int | None):
    """Every batch run inside prints one line to stderr with the step's runs done and, given a total, to go.

    A nested step takes over the count until it closes.
    """
    step = _Step(name, None if total is None else int(total))
    with _STEPS_LOCK:
        _STEPS.append(step)
    try:
        yield
    finally:
        with _STEPS_LOCK:
            _STEPS.remove(step)


def expect(more: int):
    """Add runs to the innermost step's total; a step without one starts from the runs it has done."""
    with _STEPS_LOCK:
        if _STEPS:
            step = _STEPS[-1]
            step.total = (step.done if step.total is None else step.total) + int(more)


# every run of this process, from the cache and made, whatever step it ran in
_TALLY = {"cached": 0, "made": 0}


def tally() -> tuple[int, int]:
    """Runs of this process so far: taken from the cache, and made by ngspice (failed ones too)."""
    with _STEPS_LOCK:
        return _TALLY["cached"], _TALLY["made"]


def _count(batch: str, done: int, cached: int, failed: int):
    with _STEPS_LOCK:
        _TALLY["cached"] += cached
        _TALLY["made"] += done - cached + failed
        if not _STEPS:
            return
        step = _STEPS[-1]
        step.done += done
        runs = f"{done} run{'' if done == 1 else 's'} ({cached} from the cache)"
        if failed:
            runs += f", {failed} failed"
        if step.total is None:
            tally = f"{step.done} done"
        elif step.done <= step.total:
            tally = f"{step.done} of {step.total} done, {step.total - step.done} to go"
        else:
            tally = f"{step.done} done, {step.done - step.total} past the {step.total} expected"

        # one write under the lock keeps lines from several threads whole and in count order
        stream = sys.stderr
        stream.write(f"wurc {step.name}: {batch}: {runs}; {tally}\n")
        stream.flush()


# running

def _check_jobs(jobs: list[Job], batch: str):
    if not NAME.match(batch):
        raise ValueError(f"batch name {batch!r}: use letters, digits, '_', '.' and '-'")
    if not jobs:
        raise ValueError(f"batch {batch}: no jobs")
    names = [job.name for job in jobs]
    for name in names:
        if not NAME.match(name):
            raise ValueError(f"job name {name!r}: use letters, digits, '_', '.' and '-'")
    if len(set(names)) != len(names):
        raise ValueError(f"batch {batch}: job names repeat")
    keys = list(jobs[0].params)
    for job in jobs:
        if list(job.params) != keys:
            raise ValueError(f"batch {batch}: job {job.name} has parameters {list(job.params)}, "
                             f"job {jobs[0].name} has {keys}")
    for key in keys:
        if not PARAM.match(key):
            raise ValueError(f"parameter name {key!r} is not a SPICE identifier")


def _workers(workers) -> int:
    if workers is None:
        workers = os.environ.get("WURC_WORKERS") or len(os.sched_getaffinity(0))
    count = int(workers)
    if count < 1:
        raise ValueError(f"workers must be 1 or more, not {workers!r}")
    return count


def _run_worker(folder: Path, ngspice: str) -> int:
    # ngspice starts two OpenMP threads for the device models unless num_threads is set before the deck is
    # read; with two workers on two cores their spinning threads slowed a 2 s run to several minutes
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / CONSOLE_NAME, "wb") as console:
        finished = subprocess.run([ngspice, "-b", "-o", LOG_NAME, SCRIPT_NAME], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT)
    return finished.returncode


def _judge(folder: Path, jobs: list[Job], status: int, analysis, vectors) -> dict[str, np.ndarray | str]:
    """Each job's data, or the reason it failed."""
    log = folder / LOG_NAME
    text = log.read_text(errors="replace") if log.is_file() else ""
    preamble, sections, ended = _log_sections(text)
    loading = _first_error(preamble)
    verdicts = {}
    for job in jobs:
        if loading:
            verdicts[job.name] = f"ngspice failed while loading the circuit: {loading}"
        elif job.name not in ended:
            verdicts[job.name] = f"ngspice exited with status {status} before the job finished"
        elif error := _first_error(sections.get(job.name, [])):
            verdicts[job.name] = error
        else:
            try:
                verdicts[job.name] = read_output(folder / job.name / OUT_NAME, job.analysis_or(analysis),
                                                 vectors)
            except SpiceError as problem:
                verdicts[job.name] = str(problem)
    return verdicts


def runs_folder(root=Path("build")) -> Path:
    """Where run folders go: $WURC_RUNS when set (the benches point it into $SIGNOFF_DIR), else ROOT/runs."""
    return Path(os.environ.get("WURC_RUNS") or Path(root) / "runs")


def run(template, jobs, *, includes, analysis, vectors, batch, root=Path("build"), workers=None,
        runs=None) -> dict[str, np.ndarray]:
    """Run every job not in the cache; per job name, the scale column and one column per vector part.

    Run folders go under `runs` (default ROOT/runs, or $WURC_RUNS when set, as the benches do to work in
    $SIGNOFF_DIR); the cache stays in ROOT/cache. Inside a `progress` step the batch prints its line when it
    ends, failed or not.
    """
    jobs = list(jobs)
    _check_jobs(jobs, batch)
    _check_template(template)
    for job in jobs:
        parse_analysis(job.analysis_or(analysis))
    vectors = list(vectors)
    if not vectors or any(len(vector.split()) != 1 for vector in vectors):
        raise ValueError(f"vectors {vectors!r}: give one or more names without spaces")
    includes = [Path(path).resolve() for path in includes]
    count = min(_workers(workers), len(jobs))
    root = Path(root)
    runs = Path(runs) if runs else runs_folder(root)

    results, cached = {}, set()
    try:
        _run_batch(template, jobs, includes, analysis, vectors, runs / batch, root / "cache", count, results,
                   cached)
    finally:
        _count(batch, len(results), len(cached), len(jobs) - len(results))
    return {job.name: results[job.name] for job in jobs}


def _run_batch(template, jobs, includes, analysis, vectors, batch_folder, cache, count, results, cached):
    """Fill results with each job's data and cached with the names that came from the cache."""
    if batch_folder.exists():
        shutil.rmtree(batch_folder)

    # jobs go round robin to the workers in job order, so a job keeps its folder whatever the cache holds
    shares = [jobs[index::count] for index in range(count)]
    folders = [batch_folder / f"w{index}" for index in range(count)]
    pending = []
    for folder, share in zip(folders, shares):
        waiting = []
        for job in share:
            deck = render(template, job, includes, analysis, vectors, OUT_NAME)
            entry = cache / f"{cache_key(deck)}.npy"
            (folder / job.name).mkdir(parents=True)
            (folder / job.name / DECK_NAME).write_text(deck)
            if entry.is_file():
                results[job.name] = _load_cached(entry)
                cached.add(job.name)
                (folder / job.name / CACHED_NAME).write_text(f"{entry.resolve()}\n")
            else:
                waiting.append((job, entry))
        if waiting:
            script = worker_script(template, [job for job, _ in waiting], includes, analysis, vectors)
            (folder / SCRIPT_NAME).write_text(script)
            pending.append((folder, waiting))
    if not pending:
        return

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    with ThreadPoolExecutor(max_workers=len(pending)) as pool:
        statuses = list(pool.map(_run_worker, [folder for folder, _ in pending], [ngspice] * len(pending)))

    failures = []
    for (folder, waiting), status in zip(pending, statuses):
        verdicts = _judge(folder, [job for job, _ in waiting], status, analysis, vectors)
        for job, entry in waiting:
            verdict = verdicts[job.name]
            if isinstance(verdict, str):
                failures.append((folder / job.name, verdict))
            else:
                _store_cached(entry, verdict)
                results[job.name] = verdict

    if failures:
        lines = [f"{folder}: {reason}" for folder, reason in failures]
        raise SpiceError(f"{len(failures)} of {len(jobs)} ngspice jobs failed\n" + "\n".join(lines),
                         [folder for folder, _ in failures])
