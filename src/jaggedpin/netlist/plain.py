"""The kit's own (plain, no parasitics) netlist of a cell, read where it lies."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import kit
from .spicefile import NetlistError


@lru_cache(maxsize=4)
def _library_text(path: Path, mtime: float) -> str:
    return path.read_text()


def plain_netlist(cell: str, lib: str = kit.DEFAULT_LIB) -> str:
    """The .subckt ... .ends text of `cell` from kit.spice_library(lib)."""
    path = kit.spice_library(lib)
    text = _library_text(path, path.stat().st_mtime)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text,
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise NetlistError(f"cell {cell}: no .subckt in {path}")
    return m.group(0) + "\n"
