"""Leaf schematic rewrite"""
import sys
from pathlib import Path

from . import bias, detector, divider, ring

folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "xschem"
for module in (ring, bias, detector, divider):
    for build in module.SHEETS:
        print("wrote", build().save(folder))
