import re
import subprocess

import pytest

from enkapo import netlist

CELLS = """\
.subckt leaf A B GND
XM1 A B GND GND sg13_hv_nmos w=1u l=0.45u ; test device
XM2 A inner B B sg13_hv_pmos w=1u l=0.4u
XR1 inner GND GND rppd w=0.5u l=10u b=0
.ends
.subckt top IN OUT GND
X1 IN mid GND leaf
X2 mid OUT GND leaf
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    return netlist.read_subcircuits([path])


def test_every_hv_device_is_found_with_its_nets(cells):
    devices = dict(netlist.hv_terminals(cells, "top", top_nets={"in": "ac", "gnd": "0"}))
    assert sorted(devices) == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"]
    assert devices["xdut.x1.xm1"] == ["ac", "xdut.mid", "0", "0"]
    assert devices["xdut.x2.xm2"] == ["xdut.mid", "xdut.x2.inner", "out", "out"]


def test_port_count_mismatch_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.replace("X2 mid OUT GND leaf", "X2 mid OUT leaf"))
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.hv_terminals(netlist.read_subcircuits([path]), "top")


def test_missing_top_fails(cells):
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.hv_terminals(cells, "absent")


def test_stress_is_the_worst_pair_over_time(tmp_path):
    """Node a swings 0 to 3.2 V, b sits at -0.7 V, so the worst pair of the first device is 3.9 V.

    A dummy with every terminal on one net reads 0 V, so every device has its reading."""
    devices = [("first", ["a", "b", "0", "0"]), ("second", ["b", "0", "b", "b"]),
               ("dummy", ["a", "a", "a", "a"])]
    deck = tmp_path / "stress.sp"
    deck.write_text("\n".join([
        "stress known answer",
        "Va a 0 pwl(0 0 1u 3.2 2u 1.0)",
        "Vb b 0 -0.7",
        ".tran 10n 2u",
        ".control",
        "run",
        *netlist.stress_control(devices),
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    readings = dict(re.findall(r"^stress (\S+) (\S+)$", result.stdout, re.M))
    assert float(readings["first"]) == pytest.approx(3.9, abs=1e-6)
    assert float(readings["second"]) == pytest.approx(0.7, abs=1e-6)
    assert float(readings["dummy"]) == 0
