import pytest

from corspin import area

NETLIST = """* two levels
.subckt leaf a b
XM1 a b a a sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1
XR1 a b a sky130_fd_pr__res_high_po_5p73 L=16 mult=1 m=1
.ends
.subckt top a b
x1 a b leaf
x2 a b leaf
x3 a b y sky130_fd_sc_hd__buf_2
.ends
"""


def test_areas_add_up_through_the_levels():
    areas = area.cell_areas([NETLIST], {"sky130_fd_sc_hd__buf_2": 5.0})
    assert areas["leaf"] == pytest.approx(10 * 0.5 + 10 * 20 + 5.73 * 16)
    assert areas["top"] == pytest.approx(2 * areas["leaf"] + 5.0)


def test_repeated_device_counts_each_copy():
    text = ".subckt c a\nXM1 a a a a sky130_fd_pr__pfet_01v8 L=1 W=4 m=3\n.ends\n"
    assert area.cell_areas([text], {})["c"] == pytest.approx(12.0)


def test_unknown_cell_fails():
    with pytest.raises(area.AreaError, match="not in the netlists"):
        area.cell_areas([".subckt c a\nx1 a missing_cell\n.ends\n"], {})


def test_unknown_device_fails():
    with pytest.raises(area.AreaError, match="no area rule"):
        area.cell_areas([".subckt c a b\nXD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends\n"], {})


def test_garbled_size_fails():
    with pytest.raises(area.AreaError, match="not a number"):
        area.cell_areas([".subckt c a\nXM1 a a a a sky130_fd_pr__nfet_01v8 L=x W=2\n.ends\n"], {})
