"""Runs ngspice jobs in a pool: one run folder a job, one thread an ngspice run."""
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

# ngspice's echo prints some results as `name=value` (i_vgnd, though not i_vnb)
RESULT = re.compile(r"^@ (\S+) ([^\s=]+) ?= ?(.*)$")
# ngspice reports a measure that found no crossing this way; such a point is retried, not failed here
MEASURE_NOISE = re.compile(r"measure|no such variable|failed!|out of interval|meas tran", re.I)
# an alter with too many numbers is refused with only this line, and the point would run on its old edge
ERROR = re.compile(r"\berror\b|\bfatal\b|singular|timestep too small|aborted|too many args", re.I)


class JobError(Exception):
    pass


class Job:
    def __init__(self, name, kind, cell, corner, deck, points):
        self.name, self.kind, self.cell, self.corner = name, kind, cell, corner
        self.deck, self.points = deck, points
        self.results, self.seconds, self.status, self.errors = {}, 0.0, "new", []
        self.crashed, self.retried, self.history = False, False, []


def parse(text, keys):
    """{key: {name: float or None}} from the deck's '@ key name = value' lines; None where a measure was unset.

    Any other line that starts with '@ ' raises, as does a value that is neither empty nor a finite number.
    """
    found = {key: {} for key in keys}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("@ "):
            continue
        match = RESULT.match(line)
        if not match:
            raise JobError(f"unparsed result line: {line}")
        key, name, value = match.groups()
        if key not in found:
            raise JobError(f"ngspice printed a result for unknown point {key}")
        value = value.strip()
        if not value:
            found[key][name] = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise JobError(f"unparsed value in result line: {line}")
        if not math.isfinite(number):
            raise JobError(f"no finite value in result line: {line}")
        found[key][name] = number
    return found


def errors_in(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not MEASURE_NOISE.search(line)]


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise JobError("ngspice is not on PATH")
    match = re.search(r"ngspice-(\S+)", out)
    return match.group(1) if match else out.strip()[:40]


def run_one(job, folder):
    """Runs a job once in folder; job.crashed where the process failed without an error from the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise JobError("ngspice is not on PATH")
    job.seconds = time.monotonic() - started
    log = done.stdout + "\n" + done.stderr
    (folder / "ngspice.log").write_text(log)
    job.errors = errors_in(log)
    job.crashed = done.returncode < 0 or (done.returncode != 0 and not job.errors)
    if done.returncode < 0:
        job.errors.insert(0, f"ngspice was killed by signal {-done.returncode}")
    elif done.returncode != 0:
        job.errors.insert(0, f"ngspice exited with {done.returncode}")
    if job.errors:
        job.status = "failed"
        return job
    try:
        job.results = parse(done.stdout, job.points)
    except JobError as error:
        job.status, job.errors = "failed", [str(error)]
        return job
    missing = [key for key in job.points if not job.results.get(key)]
    if missing:
        job.status, job.errors = "failed", [f"no result printed for points {missing[:5]}"]
        return job
    job.status = "done"
    return job


class Runner:
    """A pool of workers writing under build/runs/<run>/, and the run's manifest."""

    def __init__(self, root, run_id, workers, configuration, seeds=None):
        self.folder = Path(root) / "build" / "runs" / run_id
        self.folder.mkdir(parents=True, exist_ok=True)
        self.run_id, self.workers = run_id, max(1, workers)
        self.configuration, self.seeds = configuration, seeds or {}
        self.done = []
        self.started = time.time()

    def run(self, jobs):
        """Runs jobs and returns them with results; failed jobs keep their errors for the caller to fail its cell.

        The decks with the most points start first, so that the short ones fill the workers at a batch's end.
        """
        largest_first = sorted(jobs, key=lambda job: -len(job.points))
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {pool.submit(self.run_with_retry, job): job for job in largest_first}
            for count, future in enumerate(as_completed(futures), 1):
                job = future.result()
                self.done.append(job)
                print(f"[{self.run_id} {count}/{len(jobs)}, {time.time() - self.started:.0f} s] {job.status:6s} "
                      f"{job.name} ({len(job.points)} points, {job.seconds:.1f} s"
                      + (", retried)" if job.retried else ")")
                      + (f": {job.errors[0]}" if job.errors else ""), file=sys.stderr, flush=True)
        return jobs

    def run_with_retry(self, job):
        """Runs a job, and once more in a fresh folder if its process failed.

        Only a process failure is retried (a signal, or an exit code with no error from the deck), because
        ngspice gives the same error from the same deck every time.
        """
        run_one(job, self.folder / job.name)
        if not job.crashed:
            return job

        job.retried = True
        job.history.append("; ".join(job.errors))
        first_seconds = job.seconds
        run_one(job, self.folder / f"{job.name}.retry")
        job.seconds += first_seconds
        if job.status == "failed":
            job.errors = job.history + [f"retry: {error}" for error in job.errors]
        return job

    def manifest(self, extra=None):
        data = {
            "run": self.run_id,
            "commit": _commit(),
            "configuration": self.configuration,
            "seeds": self.seeds,
            "tools": {"ngspice": ngspice_version(), "python": sys.version.split()[0]},
            "workers": self.workers,
            "wall_seconds": round(time.time() - self.started, 2),
            "jobs": [{"name": job.name, "kind": job.kind, "cell": job.cell, "corner": job.corner,
                      "points": len(job.points), "seconds": round(job.seconds, 3), "status": job.status,
                      "errors": job.errors[:3], "retried": job.retried, "history": job.history}
                     for job in self.done],
        }
        data.update(extra or {})
        (self.folder / "manifest.json").write_text(json.dumps(data, indent=1))
        return data


def _commit():
    try:
        out = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
        return out.stdout.strip() + ("+changes" if dirty.stdout.strip() else "") if out.returncode == 0 else "none"
    except FileNotFoundError:
        return "none"
