"""Device-level drive across the library: is the rising-output excess a drive imbalance between
today's models and the shipped tables' (issue 12, "causes measured, not assumed")?

At large loads a cell's delay grows linearly with load, at a slope set by its output stage's drive
(d delay / d C = R_drive).  Per arc and output edge, the slope over the last three loads of
cell_rise / cell_fall at a middle input slew, ours (plain and rc netlists) against the shipped
table's, grouped by the transistor model of the output stage (the devices of that polarity on the
output net): a ratio that is the same for every cell of one device model, and different between
models, points at the models; one that follows the layout (rc against plain) points at parasitics.
The median ratio per device model is reported as the one scale per device that best explains the
shipped tables: a finding, never applied to our Liberty.  Reads build/ only (make library).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..check.compare import on_shipped_grid, positions
from ..model import load
from ..netlist import netlist_path, spicefile
from ..paths import out_dir
from ..report.format import md_table, short
from .common import large_load_slopes

TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


def output_stage(netlist: Path, output: str, edge: str) -> str:
    """The model(s) of the transistors of the edge's polarity with a diffusion on the output net
    (pfets pull up for a rising output, nfets pull down for a falling one), e.g. 'pfet_01v8_hvt'."""
    pol = "pfet" if edge == "rise" else "nfet"
    models = sorted({d.model.replace("sky130_fd_pr__", "") for d in spicefile.devices(netlist)
                     if d.kind == "mos" and pol in d.model and output in (d.drain, d.source)})
    return "+".join(models) or "none"


def arc_slopes(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path) -> pd.DataFrame:
    """One row per (cell, netlist kind, arc, edge): large-load slopes (s/F) ours and shipped, their
    ratio, and the output stage's device model."""
    rows = []
    for cell in cells:
        ship = kit.shipped_cell(cell, lib, corner)
        plain = netlist_path(cell, "plain", build, lib)
        for kind in kinds:
            f = out_dir(build, lib, corner, kind) / f"{cell}.json"
            if not f.is_file() or not plain.is_file():
                continue
            m = on_shipped_grid(load(f))
            for out, pin in m.pins.items():
                for tg in pin.timing:
                    if tg.when or tg.timing_type != "combinational":
                        continue
                    ref = next((t for t in ship.pins[out].timing if t.related_pin == tg.related_pin
                                and t.timing_sense == tg.timing_sense and not t.when), None)
                    if ref is None:
                        continue
                    for edge, name in TABLES.items():
                        if name not in tg.tables or name not in ref.tables:
                            continue
                        st, ot = ref.tables[name], tg.tables[name]
                        i = len(st.index_1) // 2
                        oi = positions([st.index_1[i]], ot.index_1, f"{cell} {name}")[0]
                        oj = positions(st.index_2, ot.index_2, f"{cell} {name}")
                        ours = large_load_slopes(st.index_2, [[ot.values[oi][j] for j in oj]])[0]
                        theirs = large_load_slopes(st.index_2, [st.values[i]])[0]
                        rows.append({"cell": short(cell), "netlist": kind, "pin": out, "related_pin": tg.related_pin,
                                     "edge": edge, "stage": output_stage(plain, out, edge),
                                     "slope_ours_ns_per_pF": ours * 1e-3,        # s/F -> ns/pF
                                     "slope_shipped_ns_per_pF": theirs * 1e-3,
                                     "ratio": ours / theirs})
    return pd.DataFrame(rows)


def scale_per_device(df: pd.DataFrame) -> pd.DataFrame:
    """Per netlist kind, edge and output-stage model: arcs, median ratio (the one scale per device
    that best explains the shipped tables, in the median), and its spread (p10-p90)."""
    out = []
    for (kind, edge, stage), g in df.groupby(["netlist", "edge", "stage"]):
        r = g.ratio.to_numpy()
        out.append({"netlist": kind, "edge": edge, "stage": stage, "arcs": len(r), "cells": g.cell.nunique(),
                    "median_ratio": float(np.median(r)), "p10": float(np.percentile(r, 10)),
                    "p90": float(np.percentile(r, 90))})
    return pd.DataFrame(out)


def run(lib: str, corner: str, kinds: list[str], build: Path, reports: Path) -> Path:
    """reports/drive.md and drive.csv from the library's results under build/."""
    cells = [c for c in kit.shipped_cell_names(lib, corner)
             if any((out_dir(build, lib, corner, k) / f"{c}.json").is_file() for k in kinds)]
    df = arc_slopes(cells, lib, corner, kinds, build)
    reports.mkdir(parents=True, exist_ok=True)
    df.to_csv(reports / "drive.csv", index=False, float_format="%.4f")
    scale = scale_per_device(df)
    lines = [f"# Output-stage drive against the shipped tables ({lib} {corner})", "",
             "Generated by `jaggedpin drive` from the library's results (studies/drive.py says how): per arc, "
             "the large-load slope of cell_rise / cell_fall at the middle input slew, ours over the shipped, "
             "grouped by the transistor model of the output stage. A ratio above 1: our drive is weaker than "
             "the shipped table's. The median ratio per model is the one scale per device that best explains "
             "the shipped tables: a finding, not applied to any Liberty.", "",
             md_table(scale, "{:.3f}"), "", f"Every arc: [drive.csv](drive.csv) ({len(df)} rows, {df.cell.nunique()} cells).", ""]
    path = reports / "drive.md"
    path.write_text("\n".join(lines))
    return path
