"""Drivers of the logic's outputs in a Yosys JSON netlist"""
import json
import re


class NetlistError(Exception):
    pass


FLOP = re.compile(r"dff", re.IGNORECASE)


def _module(text, name):
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"the netlist is not JSON: {error}") from error
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError("the netlist has no modules")
    if name not in design["modules"]:
        raise NetlistError(f"the netlist has no module {name}")
    return design["modules"][name]


def output_drivers(text, module, port):
    """Type of the cell that drives each bit of an output port, least significant bit first: a cell
    type, 'constant' for a tied bit, or None where no cell output reaches the bit."""
    found = _module(text, module)
    ports = found.get("ports", {})
    if port not in ports:
        raise NetlistError(f"module {module} has no port {port}")
    if ports[port].get("direction") != "output":
        raise NetlistError(f"port {port} of {module} is not an output")
    drivers = {}
    for cell in found.get("cells", {}).values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = cell["type"]
    return [("constant" if isinstance(bit, str) else drivers.get(bit)) for bit in ports[port]["bits"]]


def from_flops(text, module, port):
    """True when every bit of the output port comes straight from a flip-flop's output."""
    drivers = output_drivers(text, module, port)
    return all(driver is not None and FLOP.search(driver) is not None for driver in drivers)
