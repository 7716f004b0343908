"""ngspice batch runs and their outputs."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

DONE_MARK = "model_deck_done"

# ngspice keeps going after most errors and still exits 0, so the log is the verdict
ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"\bmeas\w*\b.*\bfailed", re.IGNORECASE),
    re.compile(r"not available or has zero length", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"can't find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)

PRINT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eEinfINFaN]+)\s*$")


class SimulationError(RuntimeError):
    pass


def check_log(text, deck="deck"):
    """Raise on any ngspice error line, or when the deck never reached its end."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SimulationError(f"{deck}: {line.strip()}")
    if DONE_MARK not in text:
        raise SimulationError(f"{deck}: ngspice stopped before the end of the deck")


def parse_prints(text):
    """Scalars that the deck printed as `name = value`, each required to be finite."""
    values = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        value = float(number)
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {number}")
        values[name] = value
    return values


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors come as two columns under one name, so each name maps to a
    real or a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise SimulationError(f"{path.name}: unreadable line ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: {len(names)} names against rows of another width")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")

    table = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def run(deck_text, folder, name):
    """Write one deck into folder, run it in batch and return its printed scalars."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # SPICE_USERINIT_DIR from signoff carries its own start-up file, so the
    # environment is passed on unchanged
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=os.environ.copy(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            )
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(result.stdout, name)
    return parse_prints(result.stdout)


def transient_fallback(log_text):
    """True when an operating point converged only through ngspice's transient start."""
    return "Transient op started" in log_text
