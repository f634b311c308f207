"""SDF 3.0 writer: IOPATH delays of a design's cell instances, from our own measured delays.

TIMESCALE is the library's time_unit (the corner header), so the numbers read as the Liberty's
do; each delay is written as one (min:typ:max) triple with the three values equal.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ...model import Header


@dataclass
class IOPath:
    input: str
    output: str
    rise: float          # s, output rising
    fall: float          # s, output falling


@dataclass
class CellDelay:
    instance: str
    celltype: str
    iopaths: list[IOPath]


def _triple(x: float, unit: float) -> str:
    v = f"{x / unit:.6f}"
    return f"({v}:{v}:{v})"


def sdf_text(design: str, cells: list[CellDelay], header: Header) -> str:
    m = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", header.time_unit_text)
    if not m:
        raise ValueError(f"cannot write TIMESCALE for time_unit {header.time_unit_text!r}")
    timescale = f"{float(m.group(1)):g}{m.group(2).lower()}"
    tu = header.time_unit
    out = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")',
           '  (VENDOR "jaggedpin")', '  (PROGRAM "jaggedpin.sdf")', '  (VERSION "1")',
           '  (DIVIDER /)', f'  (VOLTAGE {header.voltage:g}::{header.voltage:g})',
           f'  (PROCESS "{header.corner}")', f'  (TEMPERATURE {header.temperature:g}::{header.temperature:g})',
           f"  (TIMESCALE {timescale})"]
    for c in cells:
        out += ["  (CELL", f'    (CELLTYPE "{c.celltype}")', f"    (INSTANCE {c.instance})",
                "    (DELAY", "      (ABSOLUTE"]
        for p in c.iopaths:
            out.append(f"        (IOPATH {p.input} {p.output} {_triple(p.rise, tu)} {_triple(p.fall, tu)})")
        out += ["      )", "    )", "  )"]
    out.append(")")
    return "\n".join(out) + "\n"


def write_sdf(path: Path, design: str, cells: list[CellDelay], header: Header) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sdf_text(design, cells, header))
    return path
