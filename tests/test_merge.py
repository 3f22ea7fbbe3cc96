import pytest

from layout import merge

EXTRACTED = """\
* a cell, extracted
.subckt cell A B G VDD
X0 A G B VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 B G A VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X2 A G B VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=8u pre_layout=0
X3 A VDD G rsil l=10u w=1u
X4 A VDD G rsil l=10u w=1u
C0 A G 1f
.ends
"""


def test_parallel_units_merge_with_one_finger_each():
    text, units, devices = merge.merge(EXTRACTED.splitlines())
    assert (units, devices) == (5, 3)
    first = next(line for line in text if line.startswith("XM0 "))
    assert "w=4e-06" in first and "ng=2" in first and "l=1u" in first
    # X1 is drawn the other way round, so its drain area joins the merged source
    assert "ad=3e-12" in first and "as=3e-12" in first
    resistor = next(line for line in text if " rsil " in line)
    assert "w=2e-06" in resistor and "l=10u" in resistor
    assert "C0 A G 1f" in text


def test_a_garbled_value_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A G B VDD sg13_hv_pmos w=2x l=1u", "X1 A G B VDD sg13_hv_pmos w=2u l=1u"])
