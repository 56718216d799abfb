"""MAHTIX bang-bang digital PLL on ASAP7."""
