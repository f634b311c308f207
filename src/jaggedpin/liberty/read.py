"""Read a Liberty file (ours, or a planted-fault copy) back into cell models in SI units.

The same plain-data shape tables.cell_model gives, so checks can compare what a file says with
what was measured, after the file's own units have been applied.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit


def read_library(path: Path) -> tuple[kit.Header, list[dict]]:
    """Header (the file's own units and thresholds) and its cells in SI units."""
    parsed = kit._parse(Path(path))
    header = kit._header_from_library(parsed, str(parsed.args[0]) if parsed.args else "", "")
    t, c = header.time_unit, header.capacitive_load_unit
    cells = []
    for g in parsed.get_groups("cell"):
        d = kit._cell_to_dict(g)
        for pin in d["pins"].values():
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.get(k) is not None:
                    pin[k] *= c
            for tg in pin["timing"]:
                for tab in tg["tables"].values():
                    tab["index_1"] = [x * t for x in tab["index_1"]]
                    tab["index_2"] = [x * c for x in tab["index_2"]]
                    tab["values"] = [[v * t for v in row] for row in tab["values"]]
        cells.append(d)
    return header, cells


def read_models(path: Path) -> list[dict]:
    return read_library(path)[1]
