"""From measured points to a cell model: Liberty tables and pin capacitances, SI units.

Where several side states sensitise one timing group, each table holds, point by point, the
worst (largest) value over those states; every state's figures stay in the sweep rows.
The model is plain JSON-able data, written by the Liberty writer and read by compare.
"""
from __future__ import annotations

import os

import json
from pathlib import Path

import numpy as np
import pandas as pd

from . import cells

TABLE_OF = {(True, "delay"): "cell_rise", (False, "delay"): "cell_fall",
            (True, "transition"): "rise_transition", (False, "transition"): "fall_transition"}


class TableError(Exception):
    """Measured points do not fill a table."""


def _grid_table(df: pd.DataFrame, quantity: str, slews, loads, what: str) -> list[list[float]]:
    worst = df.groupby(["i_slew", "i_load"])[quantity].max()
    values = np.full((len(slews), len(loads)), np.nan)
    for (i, j), v in worst.items():
        values[int(i), int(j)] = v
    if np.isnan(values).any():
        missing = [(slews[i], loads[j]) for i, j in zip(*np.nonzero(np.isnan(values)))]
        raise TableError(f"{what}: no measured value at (slew, load) {missing[:3]}")
    return values.tolist()


def pg_pin_types(devices, pg_pins: list[str]) -> dict[str, str]:
    """pg_type of each supply pin from the transistors: the bulk of pfets is the nwell, of nfets the
    pwell; a supply on a pfet's diffusion is primary_power, on an nfet's primary_ground."""
    types: dict[str, str] = {}
    for d in devices:
        pfet = "pfet" in d.model
        if d.bulk in pg_pins:
            types[d.bulk] = "nwell" if pfet else "pwell"
    for d in devices:
        pfet = "pfet" in d.model
        for net in (d.drain, d.source):
            if net in pg_pins and net not in types:
                types[net] = "primary_power" if pfet else "primary_ground"
    missing = [p for p in pg_pins if p not in types]
    if missing:
        raise TableError(f"supply pins {missing} touch no transistor: cannot tell their pg_type")
    return {p: types[p] for p in pg_pins}


def grid_tables(sub: pd.DataFrame, g, what: str) -> dict:
    """cell_rise/cell_fall/rise_transition/fall_transition of one arc's rows on grid g (worst side state)."""
    tables = {}
    for out_rising in (True, False):
        part = sub[sub.out_rising == out_rising]
        if part.empty:
            continue
        for q in ("delay", "transition"):
            name = TABLE_OF[(out_rising, q)]
            tables[name] = {"index_1": list(g.slews), "index_2": list(g.loads),
                            "values": _grid_table(part, q, g.slews, g.loads, f"{what} {name}")}
    return tables


def cell_model(cell: str, area: float, ports, functions: dict[str, str], arcs: list[cells.Arc],
               grids: dict, rows: pd.DataFrame, pg_types: dict[str, str]) -> dict:
    """A cell's Liberty content as plain data (SI units)."""
    pins = {}
    for p in ports.inputs:
        sub = rows[rows.related_pin == p]
        if sub.empty:
            raise TableError(f"{cell}: input {p} has no measured arc")
        # per side state, the median over the grid of the charge-derived capacitance; the worst state
        per_state = sub.groupby(["arc", "state", "input_rising"])["cin"].median()
        rise = float(per_state.xs(True, level="input_rising").max())
        fall = float(per_state.xs(False, level="input_rising").max())
        pins[p] = {"direction": "input", "capacitance": (rise + fall) / 2,
                   "rise_capacitance": rise, "fall_capacitance": fall,
                   "max_transition": max(grids[k].slews[-1] for k in grids if k[1] == p)}
    for o in ports.outputs:
        timing = []
        for ai, a in enumerate(arcs):
            if a.pin != o:
                continue
            g = grids[(a.pin, a.related_pin)]
            tables = grid_tables(rows[rows.arc == ai], g, f"{cell} {a.name}")
            tg = {"related_pin": a.related_pin, "timing_sense": a.timing_sense,
                  "timing_type": "combinational", "side_states": a.side_states, "tables": tables}
            if a.when:
                tg["when"] = a.when
            timing.append(tg)
        pins[o] = {"direction": "output", "function": functions[o], "timing": timing,
                   "max_capacitance": max(grids[k].loads[-1] for k in grids if k[0] == o)}
    return {"name": cell, "area": area, "pg_pins": pg_types, "pins": pins}


def save(model: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(model, indent=1))
    tmp.replace(path)


def load(path: Path) -> dict:
    return json.loads(Path(path).read_text())
