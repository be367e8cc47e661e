import pathlib
import sys

import pytest

from bench_control import group

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmfb.sp"
COPIES = [("slave", "slave_open"), ("master", "master_open")]
sys.path.insert(0, str(ROOT / "layout"))

import join_fingers  # noqa: E402


def statements(path):
    return [text.lower().split() for _, text in join_fingers.lines(path)]


def subcircuit(path, name):
    body = None
    for tokens in statements(path):
        if tokens[:2] == [".subckt", name]:
            body = {"ports": tokens[2:], "elements": {}}
        elif body is not None and tokens[0] == ".ends":
            return body
        elif body is not None:
            body["elements"][tokens[0]] = tokens
    raise AssertionError(f"{path.name} has no subcircuit {name}")


def sense_positions():
    ports = subcircuit(ROOT / "cells" / "ota.spice", "ota")["ports"]
    return [1 + ports.index("sensep"), 1 + ports.index("sensen")]


def top_level(path):
    elements = {}
    depth = 0
    for tokens in statements(path):
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and not tokens[0].startswith("."):
            elements[tokens[0]] = tokens
    return elements


@pytest.mark.parametrize("cell, copy", COPIES)
def test_copy_differs_from_its_cell_only_in_the_sense_nets(cell, copy):
    original = subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    opened = subcircuit(BENCH, copy)
    assert opened["ports"][: len(original["ports"])] == original["ports"]
    assert sorted(opened["elements"]) == sorted(original["elements"])
    positions = sense_positions()
    sense_nets = set()
    for name, tokens in original["elements"].items():
        copied = opened["elements"][name]
        assert len(copied) == len(tokens), name
        for index, (net, copied_net) in enumerate(zip(tokens, copied)):
            if tokens[-1] == "ota" and index in positions:
                assert copied_net == f"sense_{net}", f"{name} senses {copied_net}"
                sense_nets.add(copied_net)
            else:
                assert copied_net == net, f"{name}: {copied_net} in place of {net}"
    extra = opened["ports"][len(original["ports"]) :]
    assert sense_nets <= set(extra)
    for port in extra:
        assert port in sense_nets or any(port in tokens[1:] for tokens in original["elements"].values()), port


@pytest.mark.parametrize("cell, copy", COPIES)
def test_every_sense_net_is_fed_through_its_break(cell, copy):
    # The series source runs from the junction to the node, the ammeter from
    # the junction to the sense net, and the current source into the junction.
    ports = subcircuit(BENCH, copy)["ports"]
    elements = top_level(BENCH)
    instances = [tokens for tokens in elements.values() if tokens[0].startswith("x") and tokens[-1] == copy]
    assert len(instances) == 1
    connected = dict(zip(ports, instances[0][1:-1]))
    sources = [tokens for tokens in elements.values() if tokens[0][0] in "vi"]
    for port in ports:
        if not port.startswith("sense_"):
            continue
        node = connected[port[len("sense_") :]]
        sense = connected[port]
        assert sense == f"sense_{node}"
        ammeters = [tokens for tokens in sources if tokens[0].startswith("vsense_") and tokens[2] == sense]
        assert len(ammeters) == 1, sense
        junction = ammeters[0][1]
        series = [tokens for tokens in sources if tokens[0].startswith("vbreak_") and tokens[1:3] == [junction, node]]
        shunt = [tokens for tokens in sources if tokens[0].startswith("ibreak_") and tokens[1:3] == ["0", junction]]
        assert len(series) == 1 and len(shunt) == 1, sense
        side = node[-1]
        assert series[0][0] == f"vbreak_{node[:-1]}_{side}"
        assert ammeters[0][0] == f"vsense_{node[:-1]}_{side}"
        assert shunt[0][0] == f"ibreak_{node[:-1]}_{side}"


def test_control_walks_every_break():
    lines = group("cmfb.sp", "common-mode loops in place")
    walks = [line.split()[2:] for line in lines if line.split()[:2] == ["foreach", "node"]]
    assert len(walks) == 1
    breaks = {name.split("_")[1] for name in top_level(BENCH) if name.startswith("vbreak_")}
    assert sorted(walks[0]) == sorted(breaks)
