#!/usr/bin/env python3
"""ASAP7 standard cells for ngspice"""
import os
import re
import sys
from pathlib import Path

# Cells that the hand-written levels place between the logic and the circuits
WANTED = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVxp67_ASAP7_75t_R", "BUFx2_ASAP7_75t_R",
          "BUFx12f_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"


def subcircuits(text):
    parts = {}
    for chunk in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        body = chunk.split("\n.ends", 1)[0] if "\n.ends" in chunk else chunk
        name = body.split(None, 1)[0]
        parts[name.lower()] = (name, body)
    return parts


def convert(body):
    """Join continuations, drop the extractor's coordinates, and name MOSFETs as OSDI devices."""
    joined = re.sub(r"\n\+", " ", body)
    lines = []
    for line in joined.split("\n"):
        line = re.sub(r"\s\$\S*", "", line).rstrip()
        if not line or line.startswith("*"):
            continue
        if line[0] in "Mm":
            words = [word for word in line.split() if not word.lower().startswith("w=")]
            line = "N" + " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def main(out):
    if not LIBRARY.exists():
        sys.exit(f"kitcells: no kit netlist at {LIBRARY}")
    parts = subcircuits(LIBRARY.read_text())
    order, todo = [], list(WANTED)
    while todo:
        key = todo.pop().lower()
        if key in order:
            continue
        if key not in parts:
            sys.exit(f"kitcells: the kit has no cell {key}")
        order.append(key)
        for line in re.sub(r"\n\+", " ", parts[key][1]).split("\n"):
            words = re.sub(r"\s\$\S*", "", line).split()
            if words and words[0][0] in "Xx":
                todo.append(words[-1])
    text = ["* ASAP7 standard cells converted for ngspice by tools/kitcells.py (generated, do not edit)"]
    for key in reversed(order):
        text += [".subckt " + convert(parts[key][1]), ".ends"]
    Path(out).write_text("\n".join(text) + "\n")
    print(f"kitcells: {len(WANTED)} cells and {len(order) - len(WANTED)} parasitic parts in {out}")


if __name__ == "__main__":
    main(sys.argv[1])
