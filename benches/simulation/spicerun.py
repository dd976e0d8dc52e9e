# ============================================================================
# spicerun.py  ngspice runs and their output tables
# ============================================================================
"""Runs ngspice in batch mode in a folder of its own and reads what it wrote."""

import contextlib
import fcntl
import os
import pathlib
import random
import re
import subprocess
import time

import numpy as np

KIT_LIB = "{root}/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open", re.M)
SLOT_FOLDER = "/tmp/fusvern-ngspice-slots"
RUN_GB = 0.8
MEMORY_SHARE = 0.75


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return root


def kit_lib(corner):
    return f".lib {KIT_LIB.format(root=pdk_root())} {corner}"


def kit_cells():
    return f".include {CELLS.format(root=pdk_root())}"


# ----------------------------------------------------------------------------
# Run slots
# ----------------------------------------------------------------------------

# Every ngspice run holds about 0.75 GB once the kit's models are read,
# whatever its length, and the benches of one sign-off run together start
# more runs than the machine has memory for. Runs therefore take one of a
# fixed number of slots shared by every process on the machine, which keeps
# them within three quarters of the memory, leaving the rest to the decks
# that sign-off runs itself and to the flow.

def slot_count():
    configured = os.environ.get("FUSVERN_SPICE_SLOTS")
    if configured:
        return max(1, int(configured))
    found = re.search(r"^MemTotal:\s+(\d+) kB", pathlib.Path("/proc/meminfo").read_text(), re.M)
    if not found:
        raise SimulationError("/proc/meminfo gives no MemTotal")
    return max(2, int(int(found.group(1)) / 1e6 * MEMORY_SHARE / RUN_GB))


@contextlib.contextmanager
def slot():
    folder = pathlib.Path(os.environ.get("FUSVERN_SLOT_FOLDER", SLOT_FOLDER))
    folder.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}.lock", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(1 + random.random())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck_text, folder, minutes=30):
    """Run one deck in its folder and return the log text. Any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    with slot():
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        line = log[log.rfind("\n", 0, found.start()) + 1:].splitlines()[0].strip() if found else f"exit {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {line}")
    return log


def run_table(deck_text, folder, name, minutes=30):
    """Run a deck that writes a wrdata table, and return the table as an array."""
    run(deck_text, folder, minutes)
    path = pathlib.Path(folder) / name
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {name} in {folder}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{name} in {folder} is empty")
    return data
