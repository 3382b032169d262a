from pathlib import Path

import pytest

from tabby_quad import netlist
from tabby_quad.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_npn_nets_are_flattened():
    subcircuits = netlist.parse_subcircuits((CASES / "hier.spice").read_text())
    devices = netlist.npn_devices(subcircuits, "top", "xdut")
    bound = netlist.bind_ports(devices, {"vdd": "vdd", "vss": "0", "a": "a", "y": "y"})
    assert bound == [
        ("xdut.x1.xq1", "xdut.n1", "xdut.x1.tail"),
        ("xdut.x1.xq2", "vdd", "xdut.x1.mid"),
        ("xdut.x2.xq1", "y", "xdut.x2.tail"),
        ("xdut.x2.xq2", "vdd", "xdut.x2.mid"),
    ]
    assert ".save v(xdut.n1)" in netlist.save_lines(bound)


def test_wrong_node_count_fails():
    text = (CASES / "hier.spice").read_text().replace("X2 vdd vss n1 y leaf", "X2 vdd n1 y leaf")
    with pytest.raises(MeasureError):
        netlist.npn_devices(netlist.parse_subcircuits(text), "top", "xdut")


def test_unbound_port_fails():
    subcircuits = netlist.parse_subcircuits((CASES / "hier.spice").read_text())
    devices = netlist.npn_devices(subcircuits, "top", "xdut")
    with pytest.raises(MeasureError):
        netlist.bind_ports(devices, {"vdd": "vdd"})
