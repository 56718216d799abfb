"""Fixed-seed threshold mismatch"""
import math
import re

import numpy as np

# A single fin's threshold offset, in volts; it falls with the square root of the fin count
SIGMA_V = 10e-3

SUBCIRCUIT = re.compile(r"(?ims)^\s*\.subckt\s+(\S+)\b.*?^\s*\.ends\b")
TRANSISTOR = re.compile(r"(?i)^(N\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_(?:lvt|rvt|slvt|sram)\b")
FINS = re.compile(r"(?i)\bnfin\s*=\s*(\d+)\b")


class MismatchError(ValueError):
    """A netlist that cannot take a mismatch draw."""


def _blocks(text):
    found = {}
    for match in SUBCIRCUIT.finditer(text):
        name = match.group(1).lower()
        if name in found:
            raise MismatchError(f"subcircuit {name} is defined twice")
        found[name] = match
    return found


def devices(text, cell):
    """(name, fins, line index) of every transistor of one subcircuit, in netlist order."""
    blocks = _blocks(text)
    if cell.lower() not in blocks:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    body = blocks[cell.lower()].group(0)
    if re.search(r"(?m)^\+", body):
        raise MismatchError(f"subcircuit {cell} has continuation lines, which the draw does not read")
    found = []
    for index, line in enumerate(body.split("\n")):
        match = TRANSISTOR.match(line.strip())
        if not match:
            if line.strip()[:1] in "nN":
                raise MismatchError(f"{cell}: unreadable transistor line: {line.strip()}")
            continue
        fins = FINS.search(line.split("$")[0])
        if not fins or int(fins.group(1)) < 1:
            raise MismatchError(f"{cell}: transistor {match.group(1)} has no fin count")
        if "delvtrand" in line.split("$")[0].lower():
            raise MismatchError(f"{cell}: transistor {match.group(1)} already carries a threshold offset")
        found.append((match.group(1), int(fins.group(1)), index))
    if not found:
        raise MismatchError(f"subcircuit {cell} has no transistor")
    return found


def draw(text, cells, seed):
    """Threshold offsets in volts for every transistor of the named subcircuits: {(cell, device): volts}.
    One generator per seed, drawn cell by cell in the order given and device by device in netlist order."""
    if not cells:
        raise MismatchError("no subcircuit to draw for")
    generator = np.random.default_rng(seed)
    values = {}
    for cell in cells:
        for name, fins, _ in devices(text, cell):
            values[(cell.lower(), name)] = float(generator.normal(0.0, SIGMA_V / math.sqrt(fins)))
    return values


def apply(text, values):
    """The netlist with delvtrand on every drawn transistor; every drawn cell must get all its offsets."""
    blocks = _blocks(text)
    pieces, last = [], 0
    cells = sorted({cell for cell, _ in values}, key=lambda cell: blocks[cell].start() if cell in blocks else -1)
    for cell in cells:
        if cell not in blocks:
            raise MismatchError(f"no subcircuit {cell} in the netlist")
        match = blocks[cell]
        lines = match.group(0).split("\n")
        listed = devices(text, cell)
        if {name for name, _, _ in listed} != {name for owner, name in values if owner == cell}:
            raise MismatchError(f"{cell}: the draw does not match the netlist's transistors")
        for name, _, index in listed:
            code, _, comment = lines[index].partition("$")
            lines[index] = f"{code.rstrip()} delvtrand={values[(cell, name)]:.6e}" + (f" ${comment}" if comment else "")
        pieces += [text[last:match.start()], "\n".join(lines)]
        last = match.end()
    return "".join(pieces + [text[last:]])


def copies(text, cell, count):
    """The netlist with `count` copies of one subcircuit appended, named cell_1 to cell_count, so that
    each instance of a block can take its own draw."""
    blocks = _blocks(text)
    if cell.lower() not in blocks:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    if count < 1:
        raise MismatchError(f"{count} copies of {cell} asked for")
    body = blocks[cell.lower()].group(0)
    added = []
    for number in range(1, count + 1):
        name = f"{cell}_{number}"
        if name.lower() in blocks:
            raise MismatchError(f"subcircuit {name} is already defined")
        added.append(re.sub(r"(?i)^(\s*\.subckt\s+)\S+", lambda match: match.group(1) + name, body, count=1))
    return text.rstrip("\n") + "\n" + "\n".join(added) + "\n"
