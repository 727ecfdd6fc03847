"""Batch ngspice runs of the project's benches, and their printed figures."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def figures(log_text, names):
    """The named figures that a run printed; every name must be there exactly once."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))
    return found


def deck(title, bench, params, includes=()):
    """A bench deck with its own title and .end dropped, fed the given includes and parameters."""
    lines = Path(bench).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [title] + [f".include {path}" for path in includes] + body
    text += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(text + [".end", ""])


def run(folder, text, names, timeout=900):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    try:
        return figures(log, names)
    except SimulationError as error:
        raise SimulationError(f"{folder}: {error}") from error


def run_all(jobs, workers=2):
    """jobs: list of (folder, text, names); results in the same order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
