# ============================================================================
# test_merge.py  parallel kit devices joined for simulation
# ============================================================================

import pytest

from simulation import merge

ARRAY = """* array
.subckt array vdd vss a b
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=15 l=4
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=4 pd=20 as=2 ps=10 w=15 l=4
X2 vss g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=20 as=2 ps=10 w=15 l=4
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=700 ps=4000 w=5 l=0.15
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=8 l=4
X5 b vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X6 b vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
C0 a b 1e-15
C1 b a 2e-15
C2 vss vss 5e-15
.ends array
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XC"]


def test_fingers_join_with_mean_junctions():
    joined = devices(merge.merged_text(ARRAY))
    fingers = [words for words in joined if words[1:5] == ["a", "g", "vss", "vss"] and "w=15" in words]
    assert len(fingers) == 1
    assert {"m=2", "ad=3", "as=3", "pd=15", "ps=15"} <= set(fingers[0])


def test_drain_source_order_kept_apart():
    joined = devices(merge.merged_text(ARRAY))
    reversed_order = [words for words in joined if words[1:5] == ["vss", "g", "a", "vss"]]
    assert len(reversed_order) == 1 and not any(word.startswith("m=") for word in reversed_order[0])


def test_other_width_kept_apart():
    joined = devices(merge.merged_text(ARRAY))
    assert len([words for words in joined if "w=8" in words]) == 1


def test_shorted_devices_dropped():
    joined = devices(merge.merged_text(ARRAY))
    assert not any(len(set(words[1:5])) == 1 for words in joined if "fet" in " ".join(words))
    assert not any(words[1] == words[2] for words in joined)


def test_capacitors_summed():
    joined = devices(merge.merged_text(ARRAY))
    wiring = [words for words in joined if words[0].startswith("C")]
    assert len(wiring) == 1 and float(wiring[0][3]) == pytest.approx(3e-15)
    mims = [words for words in joined if "sky130_fd_pr__cap_mim_m3_1" in words]
    assert len(mims) == 1 and "m=2" in mims[0]


def test_devices_with_m_and_other_lines_kept():
    text = ".subckt cell a b\nX0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\nR0 a b 1k\n.ends cell\n"
    assert devices(merge.merged_text(text)) == [["X0", "a", "b", "b", "b", "sky130_fd_pr__nfet_01v8", "w=1", "l=1", "m=2"]]
    assert "R0 a b 1k" in merge.merged_text(text)


def test_continuation_read_whole():
    text = ".subckt cell a g\nX0 a g 0 0 sky130_fd_pr__nfet_01v8\n+ w=1 l=1\nX1 a g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends cell\n"
    joined = devices(merge.merged_text(text))
    assert len(joined) == 1 and "m=2" in joined[0]


def test_junctions_on_some_fingers_only_fail():
    text = ".subckt cell a g\nX0 a g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1\nX1 a g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends cell\n"
    with pytest.raises(merge.MergeError):
        merge.merged_text(text)


@pytest.mark.parametrize("text", [".subckt cell a\nX0 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                                  ".ends cell\n",
                                  ".subckt cell a g\nX0 a g 0 0 sky130_fd_pr__nfet_01v8 w=1 l\n.ends cell\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge.MergeError):
        merge.merged_text(text)


def test_mismatch_keeps_netlist(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(ARRAY)
    header.write_text(".param MC_MM_SWITCH=1\n")
    assert merge.merged(netlist, header, tmp_path / "run") == netlist
    header.write_text(".param MC_MM_SWITCH=0\n")
    copy = merge.merged(netlist, header, tmp_path / "run")
    assert copy != netlist and "m=2" in copy.read_text()


def test_copy_replaced_whole_and_kept_when_unchanged(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(ARRAY)
    header.write_text(".param MC_MM_SWITCH=0\n")
    first = merge.merged(netlist, header, tmp_path / "run")
    stamp = first.stat().st_mtime_ns
    assert merge.merged(netlist, header, tmp_path / "run") == first and first.stat().st_mtime_ns == stamp
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["cells_joined.spice"]
