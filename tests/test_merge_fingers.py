import pytest

from corspin import merge_fingers
from corspin.merge_fingers import MergeError

NETLIST = [
    "* dda, extracted by Magic",
    ".subckt dda a b vss",
    "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5",
    "X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1.5k ps=10 w=5 l=0.5",
    "X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=1",
    "X3 a vss sky130_fd_pr__res_high_po_5p73 l=16",
    "Cw0 a b 1e-15",
    ".ends dda",
]


def test_parallel_fingers_become_one_device_with_summed_junctions():
    merged = merge_fingers.merge(NETLIST)
    devices = [line for line in merged if line.startswith("X") and "fet" in line]
    assert devices == [
        "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1501 as=5 pd=14 ps=14",
        "X1 a b vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1 as=2 pd=4 ps=6",
    ]


def test_resistors_capacitors_and_ports_are_kept():
    merged = merge_fingers.merge(NETLIST)
    assert merged[1] == ".subckt dda a b vss"
    assert "X3 a vss sky130_fd_pr__res_high_po_5p73 l=16" in merged
    assert "Cw0 a b 1e-15" in merged
    assert merged[-1] == ".ends dda"


def test_unreadable_transistor_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(["X0 a b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult"])


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
