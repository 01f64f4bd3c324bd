"""Block runs for the model"""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frozen  # noqa: E402
import measure  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")

# ngspice prints these for a deck that did not run as written
LOG_ERRORS = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|no such vector|"
                        r"could not find|unknown (subckt|model|parameter)|timestep too small|"
                        r"singular matrix|convergence failed", re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    pass


# the transistor record is the sfdr bench's own deck
DECK_FILES = {"record": os.path.join(ROOT, "benches", "sfdr.sp")}

# the corner's cells bring the extracted core, so a deck's own copy of it is dropped
CORE_INCLUDE = re.compile(r"^\.include \$ROOT/cells/hh_core\.spice\n", re.MULTILINE)


def write_deck(name, directory, header, netlist):
    """Deck NAME with the corner's header and cells ahead of its body."""
    with open(DECK_FILES.get(name, os.path.join(DECKS, name + ".sp"))) as handle:
        title = handle.readline()
        body = handle.read()
    body = CORE_INCLUDE.sub("", body).replace("$ROOT", ROOT)
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(title)
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(body)
    return path


def run_deck(name, directory, header, netlist, outputs=()):
    """Run one block deck in DIRECTORY; fail on a non-zero exit or an error in its log.

    OUTPUTS are removed first, because some decks append to them.
    """
    for output in outputs:
        path = os.path.join(directory, output)
        if os.path.exists(path):
            os.remove(path)
    deck = write_deck(name, directory, header, netlist)
    log = os.path.join(directory, name + ".log")
    print(f"blocks: running {name} in {directory}", flush=True)
    start = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    print(f"blocks: {name} took {time.time() - start:.0f} s", flush=True)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    found = LOG_ERRORS.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise BlockError(f"{name}: {line} (see {log})")
    return log


def read_values(path, keys):
    """NAME VALUE lines, read as the frozen-hold benches read theirs; every key must be there and finite."""
    try:
        return frozen.read_values(path, keys)
    except frozen.MeasureError as error:
        raise BlockError(str(error))


def read_rows(path, columns, minimum=2):
    """Rows of COLUMNS numbers each, at least MINIMUM of them."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BlockError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BlockError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < minimum:
        raise BlockError(f"{path}: {len(rows)} rows, need {minimum}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite value")
    return data
