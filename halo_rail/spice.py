import os
import queue
import re
import shutil
import subprocess
import threading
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


class SpiceError(Exception):
    pass


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def models(corner, netlist):
    return f".lib cornerMOSlv.lib {kit.corner(corner).section}\n.include {netlist}"


@dataclass
class Job:
    name: str
    deck: str
    files: list                      # wrdata outputs the deck must leave
    tag: object = None
    results: dict = field(default_factory=dict)
    cpu: float = 0.0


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


class Runner:
    """A pool of workers, each with its own run folder and a copy of the kit's .spiceinit."""

    def __init__(self, root, workers):
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        self.root = Path(root)
        self.folders = queue.Queue()
        self.lock = threading.Lock()
        self.cpu = 0.0
        self.workers = max(1, int(workers))
        for index in range(self.workers):
            folder = self.root / f"w{index:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit(), folder / ".spiceinit")
            self.folders.put(folder)

    def run(self, jobs):
        with ThreadPoolExecutor(self.workers) as pool:
            for future in [pool.submit(self._one, job) for job in jobs]:
                future.result()
        return jobs

    def _one(self, job):
        folder = self.folders.get()
        try:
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
            for name in job.files:
                try:
                    job.results[name] = read_wrdata(folder / name)
                except SpiceError as error:
                    raise SpiceError(f"{job.name}: {error}; see {log_path}") from None
                (folder / name).unlink()
            with self.lock:
                self.cpu += job.cpu
        finally:
            self.folders.put(folder)
        return job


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
