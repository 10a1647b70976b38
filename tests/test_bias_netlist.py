import re

import pytest

from thetaclk.ngspice import ROOT

NETLIST = ROOT / "analog/bias.spice"


def devices():
    lines = NETLIST.read_text().splitlines()
    return [line.split("$")[0].split() for line in lines if line.lower().startswith("x")]


def branch(side):
    """The reference core's resistors from vtop down one branch, in order."""
    chain = {}
    for fields in devices():
        name = fields[0].lower()
        if re.fullmatch(rf"xr2{side}\d+", name):
            chain[int(name[4:])] = fields
    return [chain[index] for index in sorted(chain)]


def test_no_device_carries_m():
    for fields in devices():
        assert not any(re.match(r"(m|mult)=", field, re.I) for field in fields), fields[0]


@pytest.mark.parametrize("side", ["a", "b"])
def test_branch_runs_from_vtop_to_its_emitter(side):
    chain = branch(side)
    assert chain[0][1] == "vtop"
    assert chain[-1][2] == f"{side}2"
    for upper, lower in zip(chain, chain[1:]):
        assert upper[2] == lower[1]


def test_branches_are_drawn_alike():
    a, b = branch("a"), branch("b")
    assert len(a) == len(b) > 1
    assert [fields[4:] for fields in a] == [fields[4:] for fields in b]
    taps = [[index for index, fields in enumerate(chain) if fields[2] == f"m2{side}"] for side, chain in (("a", a), ("b", b))]
    assert taps[0] == taps[1] and len(taps[0]) == 1
