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

At library scale (`edge_bias`, `scaled_errors`): per cell and output edge the signed median error of
every cell_* and *_transition point against the shipped tables for each netlist kind (plain: the
kit's, no parasitics; c: Magic C only; rc: R and C), and what is left of it once each arc's points
are divided by the median ours/shipped ratio of its output stage's device model (per netlist kind
and edge): what one scale per device explains, and what stays for the layout's parasitics.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..check.compare import TABLE_EDGES, edge_of, index_of_ours, own_capacitances, point_errors, positions
from ..errors import MissingInput
from ..model import load
from ..netlist import netlist_path, spicefile
from ..paths import make_command, out_dir
from ..report.format import md_table, run_date, short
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
            m = load(f)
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
                        oj = positions(index_of_ours(own_capacitances(m, ship, out), name, st.index_2, cell),
                                       ot.index_2, f"{cell} {name}")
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


def point_table(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path) -> pd.DataFrame:
    """Every compared cell_* / *_transition point of the default groups, with its cell, netlist kind,
    edge and output stage: the rows the library-scale figures are medians of."""
    frames = []
    for cell in cells:
        ship = kit.shipped_cell(cell, lib, corner)
        plain = netlist_path(cell, "plain", build, lib)
        stages: dict = {}
        for kind in kinds:
            f = out_dir(build, lib, corner, kind) / f"{cell}.json"
            if not f.is_file() or not plain.is_file():
                continue
            p = point_errors(load(f), ship)
            p = p[p.table.isin(TABLE_EDGES) & (p.when == "")]
            if p.empty:
                continue
            p = p.assign(cell=short(cell), netlist=kind, edge=p.table.map(edge_of))
            p["stage"] = [stages.setdefault((pin, e), output_stage(plain, pin, e)) for pin, e in zip(p.pin, p.edge)]
            frames.append(p)
    return pd.concat(frames, ignore_index=True) if frames else pd.DataFrame()


def edge_bias(points: pd.DataFrame) -> pd.DataFrame:
    """Per netlist kind and output edge, over the cells: how many, the median of the cells' signed
    median errors, the median of their median |error|, the share of cells whose signed median is
    positive (ours slower), and its spread over cells (p10-p90 of the signed medians)."""
    per_cell = points.groupby(["netlist", "edge", "cell"]).err_pct.agg(
        signed="median", abs=lambda e: float(np.median(np.abs(e)))).reset_index()
    out = []
    for (kind, edge), g in per_cell.groupby(["netlist", "edge"]):
        out.append({"netlist": kind, "edge": edge, "cells": len(g),
                    "signed_median_pct": float(g.signed.median()), "abs_median_pct": float(g["abs"].median()),
                    "cells_slower_pct": float((g.signed > 0).mean() * 100),
                    "signed_p10_pct": float(np.percentile(g.signed, 10)),
                    "signed_p90_pct": float(np.percentile(g.signed, 90))})
    return pd.DataFrame(out)


def device_scale(points: pd.DataFrame) -> pd.DataFrame:
    """Per netlist kind, edge and output-stage device model: the median ours/shipped ratio over every
    point of the arcs that stage drives (the one scale per device that best explains the shipped
    tables, in the median of the points)."""
    r = points.assign(ratio=points.ours / points.shipped)
    return (r.groupby(["netlist", "edge", "stage"])
            .agg(cells=("cell", "nunique"), points=("ratio", "size"), scale=("ratio", "median"))
            .reset_index())


def scaled_errors(points: pd.DataFrame, scale: pd.DataFrame) -> pd.DataFrame:
    """Per netlist kind and edge: the cells' median |error| as measured and with every point divided
    by its stage's scale (a finding: what one scale per device explains), and how many cells are
    within the specification's bound either way."""
    from ..report.accuracy import BOUND
    m = points.merge(scale[["netlist", "edge", "stage", "scale"]], on=["netlist", "edge", "stage"])
    m["err_scaled"] = (m.ours / m.scale - m.shipped) / m.shipped.abs() * 100.0
    per_cell = m.groupby(["netlist", "edge", "cell"]).agg(
        measured=("err_pct", lambda e: float(np.median(np.abs(e)))),
        scaled=("err_scaled", lambda e: float(np.median(np.abs(e))))).reset_index()
    out = []
    for (kind, edge), g in per_cell.groupby(["netlist", "edge"]):
        b = BOUND.get(kind, np.nan)
        out.append({"netlist": kind, "edge": edge, "cells": len(g),
                    "median_abs_measured_pct": float(g.measured.median()),
                    "median_abs_scaled_pct": float(g.scaled.median()),
                    "within_bound_measured": int((g.measured <= b).sum()) if b == b else np.nan,
                    "within_bound_scaled": int((g.scaled <= b).sum()) if b == b else np.nan})
    return pd.DataFrame(out)


def run(lib: str, corner: str, kinds: list[str], build: Path, reports: Path) -> Path:
    """reports/drive.md and drive.csv from the library's results under build/."""
    cells = [c for c in kit.shipped_cell_names(lib, corner)
             if any((out_dir(build, lib, corner, k) / f"{c}.json").is_file() for k in kinds)]
    if not cells:
        raise MissingInput(f"missing {out_dir(build, lib, corner, kinds[0])}/<cell>.json: no cell of {lib} "
                           f"{corner} characterised; run `{make_command('libs', lib, corner, build, KINDS=' '.join(kinds))}` "
                           "(or `make -k library` for every cell) first")
    df = arc_slopes(cells, lib, corner, kinds, build)
    reports.mkdir(parents=True, exist_ok=True)
    df.to_csv(reports / "drive.csv", index=False, float_format="%.4f")
    scale = scale_per_device(df)
    points = point_table(cells, lib, corner, kinds, build)
    bias, dscale = edge_bias(points), device_scale(points)
    explained = scaled_errors(points, dscale)
    for name, frame in (("drive_bias.csv", bias), ("drive_scale.csv", dscale), ("drive_scaled.csv", explained)):
        frame.to_csv(reports / name, index=False, float_format="%.4f")
    lines = [f"# Output-stage drive against the shipped tables ({lib} {corner})", "",
             "## The library's bias per output edge", "",
             f"Per netlist kind ({', '.join(kinds)}) and output edge, over the characterised cells: the median of each "
             "cell's signed median error (cell_* and *_transition points of the default groups, ours - shipped), of its "
             "median |error|, and the share of cells where ours is slower.", "",
             md_table(bias, "{:.1f}"), "",
             "## One scale per device model", "",
             "The median ours/shipped ratio over every point of the arcs an output-stage device model drives (per "
             "netlist kind and edge), and what is left of the error once each point is divided by its stage's scale: a "
             "finding, never applied to our Liberty.", "",
             md_table(dscale[dscale.points >= 50], "{:.3f}"), "",
             md_table(explained, "{:.1f}"), "",
             "## Large-load slopes", "",
             f"Generated by `jaggedpin drive` ({run_date()}) from the library's results (studies/drive.py says how): per arc, "
             "the large-load slope of cell_rise / cell_fall at the middle input slew, ours over the shipped, "
             "grouped by the transistor model of the output stage. A ratio above 1: our drive is weaker than "
             "the shipped table's. The median ratio per model is the one scale per device that best explains "
             "the shipped tables: a finding, not applied to any Liberty.", "",
             md_table(scale, "{:.3f}"), "", f"Every arc: [drive.csv](drive.csv) ({len(df)} rows, {df.cell.nunique()} cells).", ""]
    path = reports / "drive.md"
    path.write_text("\n".join(lines))
    return path
