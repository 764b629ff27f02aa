"""Device area count"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import block_area  # noqa: E402

NETLIST = """* two blocks
.subckt leaf a b vss
XM1 a b vss vss sg13_lv_nmos w=2u l=10u
XM2 a b vss vss sg13_hv_pmos w=1u l=0.5u
+ m=4
XC1 a vss cap_cmim w=10u l=20u
.ends
.subckt top a b vss
X1 a b vss leaf
X2 a b vss leaf
XR a b rhigh w=0.5u l=12u
.ends
"""


# known areas, with a continuation line and a multiplier
def test_leaf_and_hierarchy():
    blocks = block_area.subcircuits(NETLIST)
    assert block_area.block_area("leaf", blocks) == pytest.approx((22.0, 200.0))
    assert block_area.block_area("top", blocks) == pytest.approx((44.0, 406.0))


# scale letters
def test_numbers():
    assert block_area.number("2u") == pytest.approx(2e-6)
    assert block_area.number("0.5") == pytest.approx(0.5)
    assert block_area.number("3p") == pytest.approx(3e-12)


# garbled inputs fail
def test_garbled_number_fails():
    with pytest.raises(block_area.NetlistError):
        block_area.number("2 um")


def test_missing_length_fails():
    blocks = block_area.subcircuits(".subckt bad a\nXM1 a a a a sg13_lv_nmos w=2u\n.ends\n")
    with pytest.raises(block_area.NetlistError):
        block_area.block_area("bad", blocks)
