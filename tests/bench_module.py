"""Bench scripts loaded as modules"""
import importlib.util
from pathlib import Path


def load(name):
    """A fresh module of benches/NAME.py."""
    path = Path(__file__).resolve().parent.parent / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
