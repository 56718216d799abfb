import json

import pytest

from mahtix import logic_netlist
from mahtix.logic_netlist import NetlistError


def netlist(cells, ports=None):
    ports = ports or {"lock": {"direction": "output", "bits": [7]}, "rst_n": {"direction": "input", "bits": [2]}}
    return json.dumps({"modules": {"top": {"ports": ports, "cells": cells}}})


FLOP = {"type": "$_DFFE_PN0P_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
        "connections": {"C": [3], "D": [5], "Q": [7]}}
GATE = {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
        "connections": {"A": [3], "B": [5], "Y": [7]}}


def test_a_flop_output_passes():
    text = netlist({"flop": FLOP})
    assert logic_netlist.output_drivers(text, "top", "lock") == ["$_DFFE_PN0P_"]
    assert logic_netlist.from_flops(text, "top", "lock")


def test_a_gate_output_fails():
    assert not logic_netlist.from_flops(netlist({"gate": GATE}), "top", "lock")


def test_every_bit_must_come_from_a_flop():
    ports = {"state": {"direction": "output", "bits": [7, 9]}}
    second = dict(GATE, connections={"A": [3], "B": [5], "Y": [9]})
    assert not logic_netlist.from_flops(netlist({"flop": FLOP, "gate": second}, ports), "top", "state")
    assert not logic_netlist.from_flops(netlist({"gate": second, "flop": FLOP}, ports), "top", "state")


def test_a_flop_that_only_reads_the_bit_does_not_drive_it():
    reader = dict(FLOP, connections={"C": [3], "D": [7], "Q": [11]})
    assert logic_netlist.output_drivers(netlist({"reader": reader}), "top", "lock") == [None]
    assert not logic_netlist.from_flops(netlist({"reader": reader}), "top", "lock")


def test_a_tied_bit_fails():
    ports = {"lock": {"direction": "output", "bits": ["0"]}}
    assert not logic_netlist.from_flops(netlist({}, ports), "top", "lock")


@pytest.mark.parametrize("text, module, port", [
    ("", "top", "lock"),
    ("{\"modules\": ", "top", "lock"),
    (json.dumps({"cells": {}}), "top", "lock"),
    (netlist({"flop": FLOP}), "other", "lock"),
    (netlist({"flop": FLOP}), "top", "cal_fail"),
    (netlist({"flop": FLOP}), "top", "rst_n"),
])
def test_missing_or_garbled_input_fails(text, module, port):
    with pytest.raises(NetlistError):
        logic_netlist.from_flops(text, module, port)
