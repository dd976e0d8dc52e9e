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
import threading
import time

import numpy as np

KIT_LIB = "{root}/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open", re.M)
SLOT_FOLDER = "/tmp/fusvern-ngspice-slots"
RUN_GB = 0.8
MEMORY_SHARE = 0.75


class SimulationError(RuntimeError):
    pass


class Stopped(SimulationError):
    """A run ended because another run of its group failed."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return root


def kit_lib(corner):
    return f".lib {KIT_LIB.format(root=pdk_root())} {corner}"


# ----------------------------------------------------------------------------
# Kit cells as extracted
# ----------------------------------------------------------------------------

# A kit cell as Magic extracts it from the kit's own layout carries its
# junction areas and wiring capacitance; the kit's bare cell netlists carry
# neither. Sign-off writes a bench's listed cells first in its netlist, and
# ngspice keeps the first definition of a subcircuit, so the extracted cell
# stands wherever the netlist also repeats a block's bare copy. A bench runs
# all its kit cells one way: as extracted, unless its command in
# signoff/fusvern.toml sets FUSVERN_KIT_CELLS=bare (the converter benches
# whose conversions would not fit CI's time as extracted, design notes 1.37).

EXTRACTED_MARK = ", extracted by Magic"   # sign-off's comment line above an extracted cell
KIT_CELLS_ENV = "FUSVERN_KIT_CELLS"
KIT_CELL_WAYS = ("extracted", "bare")

def kit_definitions(deck_text, folder="."):
    """{kit cell: True if its first definition is Magic's extraction} and the kit cells instantiated."""
    first, used, seen = {}, set(), set()

    def walk(text, here):
        previous = ""
        for line in text.splitlines():
            stripped = line.strip()
            found = INCLUDE.match(stripped)
            if found:
                path = pathlib.Path(found.group(1))
                path = path if path.is_absolute() else pathlib.Path(here) / path
                if "libs.tech" not in path.parts and path.resolve() not in seen:
                    if not path.is_file():
                        raise SimulationError(f"{path} does not exist")
                    seen.add(path.resolve())
                    walk(path.read_text(), path.parent)
            elif stripped.lower().startswith(".subckt"):
                name = stripped.split()[1]
                if KIT_CELL.fullmatch(name) and name not in first:
                    first[name] = previous == f"* {name}{EXTRACTED_MARK}"
            elif stripped and not stripped.startswith("*") and not stripped.lower().startswith(".ends"):
                used.update(KIT_CELL.findall(stripped))
            if stripped:
                previous = stripped

    walk(deck_text, folder)
    return first, used


def kit_cells_expected():
    """How the bench declares its kit cells: "extracted" (the default) or "bare"."""
    way = os.environ.get(KIT_CELLS_ENV, "extracted")
    if way not in KIT_CELL_WAYS:
        raise SimulationError(f"{KIT_CELLS_ENV} is {way!r}, not one of {', '.join(KIT_CELL_WAYS)}")
    return way


def check_kit_cells(deck_text, folder=".", expected=None):
    """Fail unless every kit cell that the deck instantiates is first defined the way the bench declares."""
    expected = expected or kit_cells_expected()
    first, used = kit_definitions(deck_text, folder)
    undefined = sorted(name for name in used if name not in first)
    if undefined:
        raise SimulationError(f"kit cells with no definition: {', '.join(undefined)}")
    if expected == "extracted":
        bare = sorted(name for name in used if not first[name])
        if bare:
            raise SimulationError(f"kit cells not simulated as extracted: {', '.join(bare)}; list them in the bench's "
                                  "cells in signoff/fusvern.toml")
    else:
        extracted = sorted(name for name in used if first[name])
        if extracted:
            raise SimulationError(f"kit cells simulated as extracted in a bench that declares them bare: "
                                  f"{', '.join(extracted)}; take them out of the bench's cells in signoff/fusvern.toml")


def bare_kit_cells(netlist):
    """True if the netlist holds no kit cell as Magic extracted it."""
    return not re.search(rf"(?m)^\* {KIT_CELL.pattern}{re.escape(EXTRACTED_MARK)}\s*$", pathlib.Path(netlist).read_text())


def solver_lines(netlist):
    """KLU on the kit's bare cells. On the cells as extracted, its solutions at
    ss_cold took some 20 Newton iterations a time point against 4 with the
    default solver (design notes 1.36), so those decks keep the default."""
    return [".option klu"] if bare_kit_cells(netlist) else []


# ----------------------------------------------------------------------------
# Run slots
# ----------------------------------------------------------------------------

# The benches of one sign-off start far more runs than the machine has cores:
# with some 35 runs on 8 cores every run, and so every chain of runs that a
# bench makes one after another, took four times its own CPU time, runs passed
# their time-outs, and the last chains to start ended the sign-off alone
# (design notes 1.38 and 1.39). Runs therefore take one of a fixed number of
# slots shared by every process on the machine, one a core and within three
# quarters of the memory (a run holds about 0.75 GB once the kit's models are
# read). A free slot goes to the waiting run of the lowest priority number
# (FUSVERN_RUN_PRIORITY, 0 to 9, 5 unless a bench's command sets it), and
# among those to the run of the bench that started first. A run's time-out
# counts from its slot.

PRIORITY_ENV = "FUSVERN_RUN_PRIORITY"
DEFAULT_PRIORITY = 5
# A run takes a slot no sooner than this after it joins the queue, so that the
# runs of the benches that sign-off starts at the same moment have all joined
# it and the first slots go by priority, not to the first comers.
QUEUE_SETTLE_S = 2.0
STARTED_NS = time.time_ns()   # the bench's start, its runs' place in the queue


def run_priority():
    value = os.environ.get(PRIORITY_ENV, str(DEFAULT_PRIORITY))
    if not (len(value) == 1 and value.isdigit()):
        raise SimulationError(f"{PRIORITY_ENV} is {value!r}, not one digit")
    return int(value)


def slot_count():
    configured = os.environ.get("FUSVERN_SPICE_SLOTS")
    if configured:
        return max(1, int(configured))
    found = re.search(r"^MemTotal:\s+(\d+) kB", pathlib.Path("/proc/meminfo").read_text(), re.M)
    if not found:
        raise SimulationError("/proc/meminfo gives no MemTotal")
    memory = max(2, int(int(found.group(1)) / 1e6 * MEMORY_SHARE / RUN_GB))
    return min(memory, max(1, len(os.sched_getaffinity(0))))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def ticket_name(priority, started_ns, joined_ns, pid, thread):
    """A queue ticket's name; sorted as text, the names give the order of service."""
    return f"{priority}{started_ns:020d}-{joined_ns:020d}-{pid}-{thread}"


def _first_waiting(queue, ticket):
    """True if ticket is the first live ticket in the queue; tickets of ended processes are removed."""
    live = []
    for path in queue.iterdir():
        parts = path.name.split("-")
        if len(parts) != 4 or not all(part.isdigit() for part in parts):
            continue
        if not _alive(int(parts[2])):
            path.unlink(missing_ok=True)
            continue
        live.append(path.name)
    return bool(live) and min(live) == ticket.name


def _take(folder, count):
    """The lock file handle of a free slot, or None."""
    for index in range(count):
        handle = open(folder / f"slot{index}.lock", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def slot(stop=None, what="ngspice"):
    """Hold a run slot; a run whose group has failed (stop is set) leaves the queue and raises Stopped."""
    folder = pathlib.Path(os.environ.get("FUSVERN_SLOT_FOLDER", SLOT_FOLDER))
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    ticket = queue / ticket_name(run_priority(), STARTED_NS, time.time_ns(), os.getpid(), threading.get_native_id())
    ticket.touch()
    joined = time.monotonic()
    try:
        while True:
            if stop is not None and stop.is_set():
                raise Stopped(f"{what} not started: another run of its group failed")
            settled = time.monotonic() - joined >= QUEUE_SETTLE_S
            handle = _take(folder, count) if settled and _first_waiting(queue, ticket) else None
            if handle is not None:
                break
            time.sleep(0.2 + 0.2 * random.random())
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        handle.close()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck_text, folder, minutes=30, stop=None):
    """Run one deck in its folder and return the log text. Any ngspice error raises.

    stop is a threading.Event shared by a group of runs whose figures are
    worth nothing without each other: once it is set, the run is ended and
    raises Stopped, so that a failed conversion frees the machine at once.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    check_kit_cells(deck_text, folder)
    with slot(stop, f"ngspice in {folder}"):
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        deadline = time.monotonic() + minutes * 60
        while True:
            try:
                stdout, stderr = process.communicate(timeout=2)
                break
            except subprocess.TimeoutExpired:
                stopped = stop is not None and stop.is_set()
                if not stopped and time.monotonic() < deadline:
                    continue
                process.kill()   # ngspice runs the controller's vvp in its own process
                stdout, stderr = process.communicate()
                (folder / "run.log").write_text(stdout + stderr)
                if stopped:
                    raise Stopped(f"ngspice stopped in {folder}: another run of its group failed") from None
                raise subprocess.TimeoutExpired(process.args, minutes * 60) from None
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    if process.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        line = log[log.rfind("\n", 0, found.start()) + 1:].splitlines()[0].strip() if found else f"exit {process.returncode}"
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
