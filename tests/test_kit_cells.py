# ============================================================================
# test_kit_cells.py  kit cells simulated as extracted, and their pin orders
# ============================================================================

import pytest

from simulation import gatelevel, spicerun

EXTRACTED = """* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 4.76e-17
.ends sky130_fd_sc_hd__inv_1
"""
BARE = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1
"""
BLOCK = """.subckt block vdd vss a y
xinv a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends block
"""


def deck(tmp_path, netlist):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    return f'* deck\n.include "{path}"\nx1 vdd 0 a y block\n.end\n'


def test_extracted_first_passes(tmp_path):
    spicerun.check_kit_cells(deck(tmp_path, EXTRACTED + BARE + BLOCK))


def test_bare_first_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="sky130_fd_sc_hd__inv_1"):
        spicerun.check_kit_cells(deck(tmp_path, BARE + EXTRACTED + BLOCK))


def test_bare_only_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="not simulated as extracted"):
        spicerun.check_kit_cells(deck(tmp_path, BARE + BLOCK))


def test_declared_bare_passes_bare(tmp_path, monkeypatch):
    monkeypatch.setenv(spicerun.KIT_CELLS_ENV, "bare")
    spicerun.check_kit_cells(deck(tmp_path, BARE + BLOCK))


def test_declared_bare_fails_extracted(tmp_path, monkeypatch):
    monkeypatch.setenv(spicerun.KIT_CELLS_ENV, "bare")
    with pytest.raises(spicerun.SimulationError, match="declares them bare"):
        spicerun.check_kit_cells(deck(tmp_path, EXTRACTED + BARE + BLOCK))


def test_unknown_declaration_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(spicerun.KIT_CELLS_ENV, "schematic")
    with pytest.raises(spicerun.SimulationError, match="not one of"):
        spicerun.check_kit_cells(deck(tmp_path, BARE + BLOCK))


def test_solver_follows_the_cells(tmp_path):
    bare, extracted = tmp_path / "bare.spice", tmp_path / "extracted.spice"
    bare.write_text(BARE + BLOCK)
    extracted.write_text(EXTRACTED + BARE + BLOCK)
    assert spicerun.solver_lines(bare) == [".option klu"]
    assert spicerun.solver_lines(extracted) == []


def test_undefined_cell_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="no definition: sky130_fd_sc_hd__inv_1"):
        spicerun.check_kit_cells(deck(tmp_path, BLOCK))


def test_missing_include_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="does not exist"):
        spicerun.check_kit_cells(f'.include "{tmp_path / "none.spice"}"\n')


def test_pin_order_of_first_definition():
    first = EXTRACTED.replace("A VGND VNB VPB VPWR Y", "Y A VGND VNB VPB VPWR")
    assert gatelevel.pin_orders(first + BARE)["sky130_fd_sc_hd__inv_1"] == ["Y", "A", "VGND", "VNB", "VPB", "VPWR"]
