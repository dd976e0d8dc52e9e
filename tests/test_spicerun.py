# ============================================================================
# test_spicerun.py  run slots shared between processes
# ============================================================================

import threading
import time

import pytest

from simulation import spicerun


def test_slot_waits_for_a_free_one(tmp_path, monkeypatch):
    monkeypatch.setenv("FUSVERN_SLOT_FOLDER", str(tmp_path))
    monkeypatch.setenv("FUSVERN_SPICE_SLOTS", "1")
    order = []

    def second():
        with spicerun.slot():
            order.append("second")

    with spicerun.slot() as index:
        assert index == 0
        waiting = threading.Thread(target=second)
        waiting.start()
        time.sleep(1.5)
        order.append("first done")
    waiting.join(timeout=10)
    assert order == ["first done", "second"]


def test_slot_count_from_memory(monkeypatch):
    monkeypatch.delenv("FUSVERN_SPICE_SLOTS", raising=False)
    assert spicerun.slot_count() >= 2


def test_error_names_the_whole_line(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Note: Starting true gmin stepping\nError: Transient op failed, timestep too small\n"
        stderr = ""

    monkeypatch.setenv("FUSVERN_SLOT_FOLDER", str(tmp_path / "slots"))
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(spicerun.SimulationError, match="Transient op failed, timestep too small$"):
        spicerun.run("* deck\n.end\n", tmp_path / "run")
