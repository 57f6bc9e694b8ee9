"""Parallel fingers of an extracted netlist merged into one device."""

import os

import pytest

from layout.merge_fingers import MergeError, merge

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def params(fields):
    return dict(item.split("=", 1) for item in fields if "=" in item)


def test_fingers_in_either_order_become_one_device():
    with open(CASE, encoding="ascii") as handle:
        merged, before, after = merge(handle.readlines())
    assert (before, after) == (4, 3)
    found = devices(merged)
    assert sorted(found) == ["X0", "X2", "X3", "X4"]
    pair = params(found["X0"])
    assert float(pair["w"]) == pytest.approx(3.2e-6, rel=1e-9)
    assert pair["ng"] == "2" and pair["l"] == "0.45u"
    # X1 runs from B to A: its drain area joins X0's source side and the other way round
    assert found["X0"][1:5] == ["A", "G", "B", "VSS"]
    assert float(pair["ad"]) == pytest.approx(0.3e-12 + 0.2e-12, rel=1e-9)
    assert float(pair["as"]) == pytest.approx(0.5e-12 + 0.7e-12, rel=1e-9)
    assert float(pair["pd"]) == pytest.approx(3e-6, rel=1e-9)
    assert float(pair["ps"]) == pytest.approx(7e-6, rel=1e-9)
    # another length is another transistor; the resistor and capacitor pass unchanged
    assert params(found["X3"])["l"] == "1u" and params(found["X3"])["ng"] == "1"
    assert found["X4"][-4:] == ["rppd", "l=36.85u", "w=1u", "b=0"]
    assert any(line.startswith("Cw0 A B 1.5e-15") for line in merged)


@pytest.mark.parametrize("line", [
    "X9 A G B sg13_hv_nmos w=1u l=1u\n",              # three nodes
    "X9 A G B VSS sg13_hv_nmos w=1u\n",               # no length
    "X9 A G B VSS sg13_hv_nmos w=1u l=1u m=2\n",      # a multiplier Magic never writes
    "X9 A G B VSS sg13_hv_nmos w=1u l=1u junk\n",     # a field that is no parameter
    "X9 A G B VSS sg13_hv_nmos w=one l=1u\n",         # a width that is no number
])
def test_garbled_devices_fail(line):
    with pytest.raises((MergeError, ValueError)):
        merge([".subckt core A B G VSS\n", line, ".ends core\n"])
