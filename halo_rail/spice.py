import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import tempfile
import threading
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from halo_rail import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find|is not a valid|failed!|"
                    r"too (few|many) parameters|singular matrix|gmin stepping failed", re.I | re.M)
CACHE_FORMAT = "halo-rail ngspice cache 2"
TRAN = re.compile(r"^\s*tran\s", re.I | re.M)
ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\S+)\s*$", re.M)
INCLUDE = re.compile(r"^(\s*\.inc\w*\s+)(\"[^\"]*\"|'[^']*'|\S+)(.*)$", re.I)
LIBRARY = re.compile(r"^(\s*\.lib\s+)(\"[^\"]*\"|'[^']*'|\S+)(\s+\S.*)$", re.I)
OSDI = re.compile(r"^\s*osdi\s+(\"[^\"]*\"|'[^']*'|\S+)", re.I)


class SpiceError(Exception):
    pass


def render(template, folder=DECKS, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def models(corner, netlist, header=None):
    """Model lines of a deck: the corner's cornerMOSlv section, or a header file as signoff writes it."""
    if header:
        return f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}"
    return f".lib cornerMOSlv.lib {kit.corner(corner).section}\n.include {netlist}"


@dataclass
class Job:
    name: str
    deck: str
    files: list                      # wrdata outputs the deck must leave
    tag: object = None
    results: dict = field(default_factory=dict)
    cpu: float = 0.0
    cached: bool = False
    iterations: int = 0              # transient iterations, as ngspice's rusage printed them
    account: str = ""                # what the iterations are booked to (the cell)


def environment():
    env = dict(os.environ)
    env.update(PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def spiceinit():
    path = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.exists():
        raise SpiceError(f"the kit's {path} is missing")
    return path


# INCLUDED FILES

def sourcepath():
    """Folders that the kit's .spiceinit puts on ngspice's sourcepath."""
    root = kit.kit_root()
    return [root / "libs.tech" / "ngspice" / "models", root / "libs.ref" / "sg13g2_stdcell" / "spice",
            root / "libs.ref" / "sg13g2_io" / "spice"]


def named_file(line):
    """(before, path, after) of an .include or .lib PATH SECTION line, else None."""
    match = INCLUDE.match(line) or LIBRARY.match(line)
    if match is None:
        return None
    return match.group(1), match.group(2).strip("\"'"), match.group(3)


def resolve(name, folder, source):
    """Where ngspice finds a named file: beside the file that names it, else on the sourcepath."""
    path = Path(name)
    candidates = [path] if path.is_absolute() else [Path(folder) / path] + [root / path for root in sourcepath()]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise SpiceError(f"{name}, named in {source}, is neither in {folder} nor on the kit's sourcepath")


_scanned = {}


def _scan(path, text=True):
    """sha256 of a file's bytes and the paths that its own lines name, kept per (path, size, mtime)."""
    status = path.stat()
    memo = (str(path), status.st_size, status.st_mtime_ns, text)
    if memo not in _scanned:
        data = path.read_bytes()
        names = []
        if text:
            names = [found[1] for found in map(named_file, data.decode(errors="replace").splitlines()) if found]
        _scanned[memo] = (hashlib.sha256(data).hexdigest(), names)
    return _scanned[memo]


def file_digest(path, chain=(), done=None):
    """Digest of a file and, in order, of every file that it names."""
    path = Path(path).resolve()
    done = {} if done is None else done
    if path in chain:
        raise SpiceError(f"{path} includes itself through {' -> '.join(str(item) for item in chain)}")
    if path not in done:
        own, names = _scan(path)
        digest = hashlib.sha256(own.encode())
        for name in names:
            if (name, path.parent) not in done:
                done[(name, path.parent)] = resolve(name, path.parent, path)
            digest.update(file_digest(done[(name, path.parent)], chain + (path,), done).encode())
        done[path] = digest.hexdigest()
    return done[path]


def deck_key_text(job, folder):
    """The deck with every named path replaced by the digest of that file."""
    lines = []
    for line in job.deck.splitlines():
        found = named_file(line)
        if found:
            before, name, after = found
            line = before + file_digest(resolve(name, folder, f"the deck of {job.name}")) + after
        lines.append(line)
    return "\n".join(lines)


def setup_digests(path):
    """Text of a .spiceinit and the digests of the OSDI files that it loads."""
    text = path.read_text()
    values = environment()

    def expand(match):
        if match.group(1) not in values:
            raise SpiceError(f"{path} names ${match.group(1)}, which is not set")
        return values[match.group(1)]

    digests = []
    for line in text.splitlines():
        match = OSDI.match(line)
        if match:
            name = re.sub(r"\$\{?(\w+)\}?", expand, match.group(1).strip("\"'"))
            if not Path(name).is_file():
                raise SpiceError(f"{path} loads {name}, which is missing")
            digests.append(_scan(Path(name).resolve(), text=False)[0])
    return text, digests


def ngspice_version():
    """The version line of the ngspice on PATH, so that another build of it misses the cache."""
    try:
        printed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                 env=environment(), timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice -v failed: {error}") from None
    found = [line.strip(" *") for line in printed.splitlines() if "ngspice-" in line]
    if not found:
        raise SpiceError("ngspice -v printed no version line")
    return found[0]


# RUNS

class Runner:
    """A pool of workers, each with its own run folder and a copy of the kit's .spiceinit. With a cache
    folder, results are kept under a digest of the deck, its included files and the .spiceinit."""

    def __init__(self, root, workers, cache=None):
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        self.root = Path(root)
        self.folders = queue.Queue()
        self.lock = threading.Lock()
        self.cpu = 0.0
        self.hits = 0
        self.runs = 0
        self.iterations = {}
        self.workers = max(1, int(workers))
        for index in range(self.workers):
            folder = self.root / f"w{index:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit(), folder / ".spiceinit")
            self.folders.put(folder)
        self.cache = None
        if cache is not None:
            self.cache = Path(cache)
            self.cache.mkdir(parents=True, exist_ok=True)
            self.setup = (*setup_digests(spiceinit()), ngspice_version())

    def key(self, job, folder):
        text = json.dumps([CACHE_FORMAT, deck_key_text(job, folder), *self.setup, list(job.files)])
        return hashlib.sha256(text.encode()).hexdigest()

    def run(self, jobs):
        with ThreadPoolExecutor(self.workers) as pool:
            for future in [pool.submit(self._one, job) for job in jobs]:
                future.result()
        return jobs

    def _one(self, job):
        folder = self.folders.get()
        try:
            stored = None
            if self.cache is not None:
                stored = self.cache / f"{self.key(job, folder)}.npz"
                if stored.exists():
                    job.results, job.iterations = load_results(stored, job)
                    job.cpu = 0.0
                    job.cached = True
                    with self.lock:
                        self.hits += 1
                        self.book(job)
                    return job
            for name in job.files:
                (folder / name).unlink(missing_ok=True)
            deck = folder / f"{job.name}.sp"
            deck.write_text(job.deck)
            log_path = folder / f"{job.name}.out"
            with open(log_path, "w") as log_file:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                                           stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT)
                # wait4 gives this child's own CPU time; os.times() would mix in the other workers'.
                _, status, usage = os.wait4(process.pid, 0)
            code = process.returncode = os.waitstatus_to_exitcode(status)
            job.cpu = usage.ru_utime + usage.ru_stime
            log = log_path.read_text()
            bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
            if code != 0 or bad:
                raise SpiceError(f"ngspice failed on {job.name} (exit {code}): "
                                 f"{'; '.join(bad[:3]) or log.strip().splitlines()[-1:]}; see {log_path}")
            job.iterations = transient_iterations(job, log, log_path)
            for name in job.files:
                try:
                    job.results[name] = read_wrdata(folder / name)
                except SpiceError as error:
                    raise SpiceError(f"{job.name}: {error}; see {log_path}") from None
                (folder / name).unlink()
            if stored is not None:
                store_results(stored, job)
            with self.lock:
                self.cpu += job.cpu
                self.runs += 1
                self.book(job)
        finally:
            self.folders.put(folder)
        return job


    def book(self, job):
        self.iterations[job.account] = self.iterations.get(job.account, 0) + job.iterations

    @property
    def total_iterations(self):
        return sum(self.iterations.values())


def transient_iterations(job, log, log_path):
    """The count that the deck's closing 'rusage traniter' printed, which ngspice sums over every tran of the
    process; a deck with no tran counts none."""
    if not TRAN.search(job.deck):
        return 0
    found = ITERATIONS.findall(log)
    if not found:
        raise SpiceError(f"{job.name} runs tran but ngspice printed no transient iteration count; see {log_path}")
    try:
        return int(found[-1])
    except ValueError:
        raise SpiceError(f"{job.name}: transient iteration count {found[-1]!r} is not a whole number; see {log_path}") from None


# CACHE FILES

def store_results(path, job):
    arrays, manifest = {}, []
    for name in job.files:
        for vector, values in job.results[name].items():
            label = f"a{len(manifest)}"
            manifest.append([name, vector, label])
            arrays[label] = values

    # Another worker may read the same key, so the file appears whole or not at all.
    with tempfile.NamedTemporaryFile(dir=path.parent, prefix=path.stem, suffix=".tmp", delete=False) as handle:
        np.savez(handle, manifest=np.array(json.dumps(manifest)), iterations=np.array(job.iterations), **arrays)
    os.replace(handle.name, path)


def load_results(path, job):
    """The stored columns of a job and the transient iterations of the run that made them."""
    results = {}
    try:
        with np.load(path, allow_pickle=False) as stored:
            for name, vector, label in json.loads(str(stored["manifest"])):
                results.setdefault(name, {})[vector] = stored[label]
            iterations = int(stored["iterations"])
    except (OSError, ValueError, TypeError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise SpiceError(f"cache file {path} can't be read ({error}); remove it to run {job.name} again") from None
    if sorted(results) != sorted(job.files):
        raise SpiceError(f"cache file {path} holds {sorted(results)} where {job.name} leaves {sorted(job.files)}")
    return results, iterations


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice left no {path.name}")
    text = path.read_text()
    lines = text.splitlines()
    if len(lines) < 2:
        raise SpiceError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        values = np.array(text[len(lines[0]):].split(), dtype=float)
    except ValueError:
        raise SpiceError(f"{path.name}: a word below the names is not a number") from None
    counts = {len(line.split()) for line in lines[1:]}
    if counts != {len(names)}:
        number = next(index for index, line in enumerate(lines[1:], start=2) if len(line.split()) != len(names))
        raise SpiceError(f"{path.name}: line {number} holds {len(lines[number - 1].split())} values under {len(names)} names")
    data = values.reshape(-1, len(names))
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
