"""Running ngspice from the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eEdD][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def header_lines():
    """Model and netlist includes of the signoff run, or of a local run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return [f".include {header}", f".include {netlist}"]


def work_dir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "local"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(deck_text, name, directory=None, timeout_s=1800):
    """Run one deck in batch mode and return its log text.

    Any ngspice error line, a non-zero exit or a time-out raises, so that a
    bench never prints a figure from a run that failed.
    """
    directory = Path(directory or work_dir())
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=directory,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout_s} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "failed" in lowered and "meas" in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return text


def netlist_text(path):
    """Text of a netlist with its includes read in place."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).strip("'\""))
            lines.append(netlist_text(target if target.is_absolute() else path.parent / target))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"subcircuit {name} is not in the netlist")
    return match.group(0).splitlines()


def figures(text):
    """Lines 'name = number' of a log, as a dict."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2).replace("d", "e").replace("D", "e"))
    return found


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors into (x, [y1, y2, ...]).

    wrdata writes x and y for every vector, so a row has 2 * columns numbers.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 * columns:
            raise SimulationError(f"{path}:{number}: expected {2 * columns} numbers, got {len(parts)}")
        rows.append([float(value) for value in parts])
    if not rows:
        raise SimulationError(f"{path} is empty")
    data = np.array(rows)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def exit_with(name, main):
    """Run a bench's main and exit with its code, or with 1 on a failed simulation or reading."""
    try:
        code = main()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        code = 1
    sys.exit(code)
