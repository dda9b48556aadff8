import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "xschem"

# The kit's bond-pad model is empty, so pad_esd carries the pad's own capacitance as a plain capacitor.
ALLOWED = {"pad_esd": {("pad", "vss")}}


def leaves():
    found = re.search(r"^LEAVES\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile lists no LEAVES"
    return found.group(1).split()


def plain_capacitors(text):
    """Nodes of each C element, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [tuple(line.split()[1:3]) for line in lines if re.match(r"^[Cc]\S*\s", line)]


@pytest.mark.parametrize("cell", leaves())
def test_no_plain_capacitor_in_leaf(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; run make netlist"
    text = path.read_text()
    assert re.search(rf"^\.subckt {cell}\s", text, re.M), f"{path} holds no .subckt {cell}"
    allowed = ALLOWED.get(cell, set())
    stray = [nodes for nodes in plain_capacitors(text) if tuple(sorted(nodes)) not in allowed]
    assert not stray, f"{cell} has plain capacitors on {stray}"


def test_capacitors_are_found():
    text = ".subckt x a b\nC1 a b 2f m=1\nc_load b\n+ vss 1f\nXC2 a b cap_cmim w=5u l=5u\n* C3 a b 1f\n.ends\n"
    assert plain_capacitors(text) == [("a", "b"), ("b", "vss")]


def test_bond_pad_is_the_only_exception():
    assert ("pad", "vss") in ALLOWED["pad_esd"]
    assert set(ALLOWED) == {"pad_esd"}


def test_tap_data_comes_through_the_predrive():
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "tx.spice").read_text())
    instances = {line.split()[-1]: line.split() for line in text.splitlines() if line.startswith("x")}
    mux_outputs = [line.split()[9:11] for line in text.splitlines() if line.startswith("xmux_tap ")]
    assert mux_outputs == [["tap_q", "tap_q_b"]]
    assert instances["tap_predrive"][1:5] == ["tap_q", "tap_q_b", "tap_data", "tap_data_b"]
