"""The kit's own (plain, no parasitics) netlist of a cell, read where it lies: the library's
.spice netlist where it ships one (hd), else its CDL converted for ngspice (netlist.cdl; hdll)."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import kit
from .cdl import to_spice
from .spicefile import NetlistError, diode_units


@lru_cache(maxsize=4)
def _library_text(path: Path, mtime: float) -> str:
    return path.read_text()


def plain_netlist(cell: str, lib: str = kit.DEFAULT_LIB) -> str:
    """The .subckt ... .ends text of `cell` from kit.spice_library(lib), else from the CDL."""
    try:
        path = kit.spice_library(lib)
    except kit.KitError:
        try:
            cdl = kit.cdl_path(lib)
        except kit.KitError as e:
            raise kit.KitError(f"cell {cell}: library {lib} ships neither a .spice nor a .cdl netlist ({e})") from e
        return diode_units(to_spice(cell, cdl))
    text = _library_text(path, path.stat().st_mtime)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text,
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise NetlistError(f"cell {cell}: no .subckt in {path}")
    return diode_units(m.group(0) + "\n")
