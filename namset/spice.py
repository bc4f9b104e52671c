import multiprocessing
import re
import shutil
import subprocess
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import numpy as np
from spicelib import RawRead

ERROR_LINE = re.compile(r"^.*\berror\b.*$", re.I | re.M)
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$", re.M)


class SpiceError(Exception):
    pass


@cache
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not found:
        raise SpiceError(f"ngspice -v printed no version:\n{result.stdout}{result.stderr}")
    return f"ngspice-{found.group(1)}"


@dataclass
class Job:
    name: str
    deck: str
    raws: tuple = ()
    tag: object = None


@dataclass
class Result:
    job: Job
    plots: dict = field(default_factory=dict)
    printed: dict = field(default_factory=dict)
    output: str = ""


class RunFolder:
    """One ngspice run folder; a worker owns it and runs its decks there one after another."""

    def __init__(self, path, kit):
        self.path = Path(path)
        self.kit = kit
        self.path.mkdir(parents=True, exist_ok=True)
        # ngspice reads .spiceinit from the run folder only; it loads the psp103 models
        text = kit.spiceinit.read_text()
        (self.path / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")

    def run(self, job):
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        for name in job.raws:
            (self.path / name).unlink(missing_ok=True)
        deck = self.path / f"{job.name}.sp"
        deck.write_text(job.deck)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.path, env=self.kit.environment(),
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
        (self.path / f"{job.name}.out").write_text(output)
        errors = ERROR_LINE.findall(output)
        if result.returncode != 0 or errors:
            reason = errors[0].strip() if errors else f"exit status {result.returncode}"
            raise SpiceError(f"ngspice failed on {deck}: {reason} (output in {deck.with_suffix('.out')})")
        plots = {name: read_raw(self.path / name, deck) for name in job.raws}
        return Result(job, plots, printed(output, deck), output)


def read_raw(path, deck):
    if not path.is_file() or path.stat().st_size == 0:
        raise SpiceError(f"ngspice wrote no {path.name} for {deck}")
    try:
        # read every trace in one pass; trace-by-trace reading rereads the file and takes about 1 GB
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        names = raw.get_trace_names()
        waves = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except Exception as error:
        raise SpiceError(f"{path} (from {deck}) cannot be read: {error}") from None
    if not waves or any(len(wave) == 0 for wave in waves.values()):
        raise SpiceError(f"{path} (from {deck}) holds no data")
    return waves


def printed(output, deck="ngspice"):
    values = {}
    for name, value in PRINTED.findall(output):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise SpiceError(f"{deck}: ngspice printed {name} = {value}, not a number") from None
    return values


_worker = {}


def _start_worker(folder, kit, counter):
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _worker["folder"] = RunFolder(Path(folder) / f"worker{index}", kit)


def _run_in_worker(job, reduce):
    result = _worker["folder"].run(job)
    return reduce(result) if reduce else result


def batch(jobs, kit, folder, workers=1, progress=None, reduce=None):
    """Run the jobs in `workers` processes, each on its own run folder under `folder`.

    Yields (job, value) as jobs end, where value is the Result or what `reduce` made of it in
    the worker. The first failure stops the batch; jobs not yet started are dropped.
    """
    jobs = list(jobs)
    workers = max(1, min(workers, len(jobs) or 1))
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    done_count = 0
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                             initargs=(folder, kit, counter)) as pool:
        pending = {pool.submit(_run_in_worker, job, reduce): job for job in jobs}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    job = pending.pop(future)
                    value = future.result()
                    done_count += 1
                    if progress:
                        progress(done_count, len(jobs), job)
                    yield job, value
        finally:
            for future in pending:
                future.cancel()
