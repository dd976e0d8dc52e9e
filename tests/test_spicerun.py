# ============================================================================
# test_spicerun.py  run slots shared between processes
# ============================================================================

import os
import subprocess
import threading
import time

import pytest

from simulation import spicerun


def one_slot(tmp_path, monkeypatch):
    """One run slot, in a folder of the test's own."""
    monkeypatch.setenv("FUSVERN_SLOT_FOLDER", str(tmp_path))
    monkeypatch.setenv("FUSVERN_SPICE_SLOTS", "1")


def test_slot_waits_for_a_free_one(tmp_path, monkeypatch):
    one_slot(tmp_path, monkeypatch)
    order = []

    def second():
        with spicerun.slot():
            order.append("second")

    with spicerun.slot():
        waiting = threading.Thread(target=second)
        waiting.start()
        time.sleep(1.5)
        order.append("first done")
    waiting.join(timeout=10)
    assert order == ["first done", "second"]


def test_slot_goes_to_the_bench_that_started_first(tmp_path, monkeypatch):
    # a run of a bench that started before this one waits in the queue
    one_slot(tmp_path, monkeypatch)
    queue = tmp_path / "queue"
    queue.mkdir()
    earlier = queue / spicerun.ticket_name(spicerun.DEFAULT_PRIORITY, spicerun.STARTED_NS - 1, 1, os.getpid(), 1)
    earlier.touch()
    entered = threading.Event()

    def later():
        with spicerun.slot():
            entered.set()

    waiting = threading.Thread(target=later)
    waiting.start()
    assert not entered.wait(1.5)
    earlier.unlink()
    assert entered.wait(10)
    waiting.join(timeout=10)


def test_lower_priority_number_goes_first(tmp_path, monkeypatch):
    # a bench that started later but sets priority 1 passes a run of priority 5
    one_slot(tmp_path, monkeypatch)
    monkeypatch.setenv(spicerun.PRIORITY_ENV, "1")
    queue = tmp_path / "queue"
    queue.mkdir()
    earlier = queue / spicerun.ticket_name(5, spicerun.STARTED_NS - 10**9, 1, os.getpid(), 1)
    earlier.touch()
    with spicerun.slot():
        assert earlier.exists()


def test_priority_is_one_digit(monkeypatch):
    monkeypatch.setenv(spicerun.PRIORITY_ENV, "high")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run_priority()


def test_ticket_of_an_ended_process_is_dropped(tmp_path, monkeypatch):
    one_slot(tmp_path, monkeypatch)
    ended = subprocess.run(["sh", "-c", "echo $$"], capture_output=True, text=True, check=True)
    queue = tmp_path / "queue"
    queue.mkdir()
    stale = queue / spicerun.ticket_name(0, 1, 1, int(ended.stdout), 1)
    stale.touch()
    with spicerun.slot():
        assert not stale.exists()


def test_waiting_run_of_a_failed_group_leaves_the_queue(tmp_path, monkeypatch):
    one_slot(tmp_path, monkeypatch)
    stop = threading.Event()
    raised = []

    def waiting():
        try:
            with spicerun.slot(stop):
                raised.append("ran")
        except spicerun.Stopped:
            raised.append("stopped")

    with spicerun.slot():
        thread = threading.Thread(target=waiting)
        thread.start()
        time.sleep(1)
        stop.set()
        thread.join(timeout=10)
        assert raised == ["stopped"]
    assert list((tmp_path / "queue").iterdir()) == []


def test_first_slot_waits_for_the_queue_to_settle(tmp_path, monkeypatch):
    # a run of priority 1 that joins just after a run of priority 5 still goes first
    one_slot(tmp_path, monkeypatch)
    order = []

    def run(priority, name):
        monkeypatch.setattr(spicerun, "run_priority", lambda: priority)
        with spicerun.slot():
            order.append(name)
            time.sleep(0.5)

    late = threading.Thread(target=run, args=(5, "priority 5"))
    late.start()
    time.sleep(0.5)
    run(1, "priority 1")
    late.join(timeout=10)
    assert order == ["priority 1", "priority 5"]


def test_slot_count_within_cores_and_memory(monkeypatch):
    monkeypatch.delenv("FUSVERN_SPICE_SLOTS", raising=False)
    assert 1 <= spicerun.slot_count() <= len(os.sched_getaffinity(0))


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs the given shell lines."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FUSVERN_SLOT_FOLDER", str(tmp_path / "slots"))
    monkeypatch.setattr(spicerun, "QUEUE_SETTLE_S", 0.0)


def test_stop_ends_a_running_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo started\nexec sleep 60\n")
    stop = threading.Event()
    threading.Timer(0.5, stop.set).start()
    began = time.monotonic()
    with pytest.raises(spicerun.Stopped, match="another run of its group failed"):
        spicerun.run("* deck\n.end\n", tmp_path / "run", stop=stop)
    assert time.monotonic() - began < 10
    assert "started" in (tmp_path / "run" / "run.log").read_text()


def test_deck_past_its_minutes_times_out(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 60\n")
    with pytest.raises(spicerun.subprocess.TimeoutExpired):
        spicerun.run("* deck\n.end\n", tmp_path / "run", minutes=0.05)


def test_deck_that_ends_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo done\n")
    assert spicerun.run("* deck\n.end\n", tmp_path / "run", stop=threading.Event()) == "done\n"


def test_error_names_the_whole_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Starting true gmin stepping'\n"
                                        "echo 'Error: Transient op failed, timestep too small'\n")
    with pytest.raises(spicerun.SimulationError, match="Transient op failed, timestep too small$"):
        spicerun.run("* deck\n.end\n", tmp_path / "run")
