import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import capacitors  # noqa: E402

NAMES = sorted(capacitors.ARRAYS)


@pytest.mark.parametrize("name", NAMES)
def test_committed_netlist_is_generated(name, tmp_path):
    assert capacitors.main([name, "--folder", str(tmp_path)]) == 0
    assert (tmp_path / f"{name}.spice").read_text() == (ROOT / "cells" / f"{name}.spice").read_text()


@pytest.mark.parametrize("name", NAMES)
def test_halves_share_centre(name):
    sites = capacitors.sites(name)
    halves = {which: [column for column, kind in sites if kind == which] for which in "AB"}
    assert len(halves["A"]) == len(halves["B"]) > 0
    centre = sum(halves["A"]) / len(halves["A"])
    assert centre == sum(halves["B"]) / len(halves["B"]) == (len(sites) - 1) / 2
    grounded = [column for column, kind in sites if kind in "PN"]
    if grounded:
        assert sum(grounded) / len(grounded) == centre


@pytest.mark.parametrize("name", NAMES)
def test_dummies_surround_row(name):
    columns = len(capacitors.sites(name))
    ring = set(capacitors.dummies(name))
    assert len(ring) == len(capacitors.dummies(name)) == 2 * (columns + 2) + 2
    expected = {(row, column) for row in (-1, 0, 1) for column in range(-1, columns + 1)}
    assert ring == expected - {(0, column) for column in range(columns)}


@pytest.mark.parametrize("name", NAMES)
def test_netlist_plates(name):
    lines = capacitors.netlist(name).splitlines()
    units = [line.split() for line in lines if line.startswith("x")]
    plates = [tuple(fields[1:3]) for fields in units]
    kinds = [kind for _, kind in capacitors.sites(name)]
    assert plates.count(("P", "N")) == kinds.count("A")
    assert plates.count(("N", "P")) == kinds.count("B")
    assert plates.count(("P", "VSS")) == kinds.count("P")
    assert plates.count(("N", "VSS")) == kinds.count("N")
    assert plates.count(("VSS", "VSS")) == len(capacitors.dummies(name))
    assert len(plates) == len(kinds) + len(capacitors.dummies(name))
    unit = f"w={capacitors.ARRAYS[name]['unit']:g}u"
    assert all(fields[3] == "cap_cmim" and fields[4] == unit for fields in units)


def test_c2_holds_grounded_units():
    kinds = [kind for _, kind in capacitors.sites("cap_c2")]
    assert kinds.count("P") == kinds.count("N") == 1


@pytest.mark.parametrize("name", NAMES)
def test_grounded_units_mirror(name):
    sites = capacitors.sites(name)
    grounded = {kind: [column for column, which in sites if which == kind] for kind in "PN"}
    assert len(grounded["P"]) == len(grounded["N"]) <= 1
    last = len(sites) - 1
    for column in grounded["P"]:
        assert last - column in grounded["N"]
        assert column in (0, last)


@pytest.mark.parametrize("name", NAMES)
def test_floating_halves_mirror(name):
    row = capacitors.ARRAYS[name]["row"]
    floating = "".join(kind for kind in row if kind in "AB")
    assert floating == floating[::-1]
    assert len(floating) == 4


def test_unknown_array_fails(tmp_path):
    assert capacitors.main(["cap_c9", "--folder", str(tmp_path)]) == 1
    assert not any(tmp_path.iterdir())
