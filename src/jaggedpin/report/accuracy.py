"""Accuracy against the shipped tables, findings and the Release-1 report, from what characterize
wrote under build/ (cell models and sweep points) and the shipped tables (comparison only).
Nothing is simulated here.
"""
from __future__ import annotations

import fcntl
import json
import os
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit, paths
from ..check import compare
from ..model import Table
from ..paths import out_dir, report_dir
from . import bounds, gaps
from .format import atomic_csv, md_table, run_date, short

BOUND = {k: b.value for k, b in bounds.ACCURACY.items()}   # percent, for the reports' text (report.bounds)


def gap_id(corner: str, cell: str, kind: str, edge: str) -> str:
    """The GAPS.md id of a (corner, cell, netlist, edge) accuracy figure."""
    return f"accuracy/{corner}/{cell}/{kind}/{edge}"


def load_points(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path) -> pd.DataFrame:
    """Point errors against the shipped tables for every cell and netlist kind."""
    frames = []
    for kind in kinds:
        folder = out_dir(build, lib, corner, kind)
        frames.append(compare.compare_models([folder / f"{c}.json" for c in cells], lib, corner))
    return pd.concat(frames, ignore_index=True)


def edge_summary(points: pd.DataFrame, left: list[gaps.LeftOut] | None = None) -> pd.DataFrame:
    """Per corner, cell, netlist and output edge: median |error| over its delay and transition points,
    against the specification's bound; a row over it names its model's row in GAPS.md's left-out
    section (gap: the model id, "" if it has none).  A kind without a bound (c, the C-only diagnostic)
    is reported with bound_pct NaN and within_bound None."""
    p = points[points.table.isin(compare.TABLE_EDGES)].copy()
    p["edge"] = p.table.map(compare.edge_of)
    listed = {g.model: g for g in (gaps.left_out() if left is None else left)}
    out = []
    for (corner, cell, kind, edge), g in p.groupby(["corner", "cell", "netlist", "edge"]):
        delay = g[g.table.str.startswith("cell_")].err_pct
        tran = g[~g.table.str.startswith("cell_")].err_pct
        med = float(np.median(np.abs(g.err_pct)))
        bound = bounds.ACCURACY.get(kind)
        model = gaps.model_id(cell.split("__")[0], corner, kind, cell)
        gap = listed.get(model) if listed.get(model) and listed[model].miss(f"accuracy/{edge}") else None
        out.append({"corner": corner, "cell": cell, "netlist": kind, "edge": edge, "n_points": len(g),
                    "median_abs_err_pct": med,
                    "delay_median_signed_pct": float(np.median(delay)) if len(delay) else np.nan,
                    "transition_median_signed_pct": float(np.median(tran)) if len(tran) else np.nan,
                    "bound_pct": bound.value if bound else np.nan,
                    "within_bound": bound.met(med) if bound else None,
                    "gap": model if gap else "", "reason": gap.cause if gap else ""})
    return pd.DataFrame(out)


def edge_verdicts(points: pd.DataFrame, left: list[gaps.LeftOut] | None = None,
                  margin: float | None = None) -> list[bounds.Verdict]:
    """The accuracy gate: each (corner, cell, netlist, edge)'s median |error| over its delay and
    transition points against the specification's bound of its netlist kind (report.bounds.judge_model:
    a miss FAILs unless the model is left out of the written libraries).  A kind without a bound is an
    error (report.bounds.accuracy_bound); so is no point at all."""
    if points.empty or not points.table.isin(compare.TABLE_EDGES).any():
        raise bounds.GateError("no delay or transition point among the points to judge")
    out = []
    for r in edge_summary(points, left).itertuples():
        lib, cell = r.cell.split("__")[0], r.cell.split("__")[-1]
        out.append(bounds.judge_model(gaps.model_id(lib, r.corner, r.netlist, cell), f"accuracy/{r.edge}",
                                      gap_id(r.corner, r.cell, r.netlist, r.edge),
                                      f"vs shipped {lib.split('_')[-1]} {r.corner} {cell} {r.netlist} {r.edge}",
                                      r.median_abs_err_pct, bounds.accuracy_bound(r.netlist), left=left, margin=margin))
    return out


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def constraint_id(corner: str, cell: str, kind: str, timing_type: str, edge: str) -> str:
    """The GAPS.md id of a setup or hold table's figure against the shipped one."""
    return f"constraint/{corner}/{cell}/{kind}/{timing_type}/{edge}"


def constraint_summary(points: pd.DataFrame) -> pd.DataFrame:
    """Per (corner, cell, netlist, group, data edge): each point's |error| against its allowance (10% of
    the shipped value, or 10 ps where the shipped value is under 100 ps in magnitude: setup and hold
    cross zero), and the median of that ratio in % (bounds.CONSTRAINT: 100%), with the median |error|
    in ps and the signed median."""
    p = points[points.table.isin(CONSTRAINT_TABLES)]
    out = []
    for (corner, cell, kind, group, table), g in p.groupby(["corner", "cell", "netlist", "timing_type", "table"]):
        err = (g.ours - g.shipped).to_numpy()
        allowance = np.where(g.shipped.abs() >= bounds.CONSTRAINT_SMALL, bounds.CONSTRAINT_SHARE * g.shipped.abs(),
                             bounds.CONSTRAINT_FLOOR)
        out.append({"corner": corner, "cell": cell, "netlist": kind, "timing_type": group,
                    "edge": compare.edge_of(table), "n_points": len(g),
                    "median_of_allowance_pct": float(np.median(np.abs(err) / allowance)) * 100,
                    "median_abs_err_ps": float(np.median(np.abs(err))) * 1e12,
                    "median_signed_err_ps": float(np.median(err)) * 1e12})
    return pd.DataFrame(out)


def constraint_verdicts(points: pd.DataFrame, left: list[gaps.LeftOut] | None = None,
                        margin: float | None = None) -> list[bounds.Verdict]:
    """The setup and hold gate of each model against the kit's tables: per group and data edge, the
    median over the shipped points of |error| / allowance at most 100% (constraint_summary; a gate of
    the model: report.bounds.judge_model).  A model without setup or hold tables has none."""
    out = []
    for r in constraint_summary(points).itertuples():
        lib, cell = r.cell.split("__")[0], r.cell.split("__")[-1]
        out.append(bounds.judge_model(gaps.model_id(lib, r.corner, r.netlist, cell), f"constraint/{r.timing_type}/{r.edge}",
                                      constraint_id(r.corner, r.cell, r.netlist, r.timing_type, r.edge),
                                      f"vs shipped {lib.split('_')[-1]} {r.corner} {cell} {r.netlist} {r.timing_type} "
                                      f"{r.edge}_constraint", r.median_of_allowance_pct, bounds.CONSTRAINT,
                                      detail=f"median |error| {r.median_abs_err_ps:.1f} ps, signed "
                                             f"{r.median_signed_err_ps:+.1f} ps, {r.n_points} points",
                                      left=left, margin=margin))
    return out


def pincap_id(corner: str, lib: str, kind: str, which: str) -> str:
    """The GAPS.md id of a pin-capacitance figure: which is "median" or "<cell short name>/<pin>"."""
    return f"pincap/{corner}/{lib}/{kind}/{which}"


def pincap_verdicts(points: pd.DataFrame, kind: str = "rc", left: list[gaps.LeftOut] | None = None,
                    margin: float | None = None, median: bool = True) -> list[bounds.Verdict]:
    """The pin-capacitance gate: every input pin's `capacitance` against the shipped value within 10%
    (report.bounds.PINCAP["pin"], a gate of the pin's model: report.bounds.judge_model), and the median
    |error| over the pins of the models that are not left out within 10% (a figure of the written
    library: a miss FAILs; median False: the pins' verdicts alone, for a check of one model).  points:
    compare_models rows (table "capacitance") of one corner and library."""
    p = points[(points.table == "capacitance") & (points.netlist == kind)]
    if p.empty:
        raise bounds.GateError(f"no input pin capacitance of netlist {kind} among the points to judge")
    sets = sorted({(c, cell.split("__")[0]) for c, cell in zip(p.corner, p.cell)})
    if len(sets) > 1:       # each verdict names one corner and library: several would be misnamed
        raise bounds.GateError(f"pin capacitance {kind}: points of {len(sets)} (corner, library) pairs "
                               f"({', '.join(f'{c} {lb}' for c, lb in sets)}); judge one at a time")
    corner, lib = sets[0]
    left = gaps.left_out() if left is None else left
    out = []
    for r in p.itertuples():
        cell = r.cell.split("__")[-1]
        out.append(bounds.judge_model(gaps.model_id(lib, corner, kind, cell), f"pincap/{r.pin}",
                                      pincap_id(corner, lib, kind, f"{cell}/{r.pin}"), f"pin capacitance {cell} {r.pin} {kind}",
                                      abs(r.err_pct), bounds.PINCAP["pin"], detail=f"{r.ours * 1e15:.3f} fF vs "
                                      f"shipped {r.shipped * 1e15:.3f} fF, {r.err_pct:+.1f}%", left=left, margin=margin))
    if not median:
        return out
    out_models = set(gaps.left_out_of(lib, corner, kind, left))
    written = p[~p.cell.isin(out_models)]
    if written.empty:
        raise bounds.GateError(f"pin capacitance {lib} {corner} {kind}: every model among the points is left out")
    med = float(np.median(np.abs(written.err_pct)))
    out.append(bounds.judge(pincap_id(corner, lib, kind, "median"),
                            f"pin capacitance {kind}, {len(written)} pins of the written models, median |error|",
                            med, bounds.PINCAP["median"], detail=f"signed median {np.median(written.err_pct):+.1f}%",
                            rows=[], margin=margin))
    return out


def histograms(points: pd.DataFrame, path: Path, kind: str) -> Path:
    """Error histograms per cell and output edge for one netlist kind, one small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = points[(points.netlist == kind) & points.table.isin(compare.TABLE_EDGES)].copy()
    p["edge"] = p.table.map(compare.edge_of)
    cells = sorted(p.cell.unique())
    fig, axes = plt.subplots(len(cells), 2, figsize=(7, 1.2 * len(cells) + 0.6), sharex=True, squeeze=False)
    bins = np.linspace(-50, 50, 41)
    for r, cell in enumerate(cells):
        for c, edge in enumerate(("rise", "fall")):
            ax = axes[r][c]
            g = p[(p.cell == cell) & (p.edge == edge)]
            for tab, color in (("cell_", "C0"), ("_transition", "C1")):
                e = g[g.table.str.contains(tab)].err_pct.clip(-50, 50)
                ax.hist(e, bins=bins, color=color, alpha=0.6, label="delay" if tab == "cell_" else "transition")
            ax.axvline(0, color="k", lw=0.5)
            ax.set_yticks([])
            ax.text(0.01, 0.8, f"{cell.split('__')[-1]} {edge}", transform=ax.transAxes, fontsize=7)
    axes[0][0].legend(fontsize=6, loc="upper right")
    for ax in axes[-1]:
        ax.set_xlabel("error vs shipped table, % (clipped at ±50)", fontsize=7)
    fig.suptitle(f"{kind} netlists: (ours - shipped) / shipped, all grid points", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def sweep_rows(cells: list[str], lib: str, corner: str, kind: str, build: Path) -> pd.DataFrame:
    folder = out_dir(build, lib, corner, kind)
    df = pd.concat([pd.read_csv(folder / f"{c}.points.csv") for c in cells], ignore_index=True)
    # our own grid only: at ss/ff the corner's shipped grid was run too, for the comparison
    return df[df.grid == "liberty"] if "grid" in df.columns else df


def stats(cells: list[str], lib: str, corner: str, kind: str, build: Path) -> pd.DataFrame:
    folder = out_dir(build, lib, corner, kind)
    return pd.DataFrame([json.loads((folder / f"{c}.stats.json").read_text()) for c in cells])


# --- shared with the findings (report.findings) ------------------------------------------

def common_points(a: Table, b: Table) -> tuple[np.ndarray, np.ndarray]:
    """Two tables' values on the index points both hold (each index refined on its own, both holding
    the shipped grid): (a's, b's), rows index_1 and columns index_2 in increasing order."""
    def pick(x, y):
        return [i for i, v in enumerate(x) if np.isclose(y, v, rtol=1e-9, atol=0).any()]
    ia, ib = pick(a.index_1, b.index_1), pick(b.index_1, a.index_1)
    ja, jb = pick(a.index_2, b.index_2), pick(b.index_2, a.index_2)
    return np.array(a.values)[np.ix_(ia, ja)], np.array(b.values)[np.ix_(ib, jb)]


# --- writers -----------------------------------------------------------------------

def write_accuracy(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path,
                   reports: Path) -> dict:
    """reports/accuracy.csv, the edge summary, histograms and release1.md's generated part."""
    for kind in kinds:      # every input checked before anything is written
        paths.require_results(cells, lib, corner, kind, build, (".json", ".points.csv", ".stats.json"))
    points = load_points(cells, lib, corner, kinds, build)
    points.to_csv(Path(build) / f"accuracy_points_{lib}__{corner}.csv", index=False)
    summary = compare.summarize(points)
    summary.insert(0, "library", lib)
    part = paths.accuracy_dir(build) / f"{lib}__{corner}.csv"
    part.parent.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)
    with open(part.parent / ".lock", "w") as lock:      # one gatherer at a time (make -j runs corners together)
        fcntl.flock(lock, fcntl.LOCK_EX)
        atomic_csv(summary, part)
        gather_accuracy(build, reports)
    edges = edge_summary(points)
    atomic_csv(edges, paths.accuracy_dir(build) / f"{lib}__{corner}.edges.csv")
    rdir = report_dir(reports, lib, corner)
    rdir.mkdir(parents=True, exist_ok=True)
    # histograms at tt only (a few PNGs); the corners are summarised in corners.md
    pngs = [histograms(points, rdir / f"errors_{k}.png", k) for k in kinds] if corner == kit.DEFAULT_CORNER else []
    return {"points": points, "summary": summary, "edges": edges, "pngs": pngs}


def gather_accuracy(build: Path, reports: Path) -> Path:
    """reports/accuracy.csv: the per-(library, corner) summaries under build/accuracy/, one file,
    hd tt first; each `jaggedpin compare` rewrites its own part and gathers again."""
    parts = sorted(paths.accuracy_dir(build).glob("*.csv"))
    parts = [p for p in parts if not p.name.endswith(".edges.csv")]
    df = pd.concat([pd.read_csv(p, keep_default_na=False) for p in parts], ignore_index=True)
    path = Path(reports) / "accuracy.csv"
    if path.is_file():
        # rows of a (library, corner) this build folder has not run are kept as they were committed
        old = pd.read_csv(path, keep_default_na=False)
        if "library" not in old.columns:
            old.insert(0, "library", kit.DEFAULT_LIB)
        ran = set(zip(df.library, df.corner))
        old = old[[(lb, c) not in ran for lb, c in zip(old.library, old.corner)]]
        # a column this run's summaries have and the committed rows predate (timing_type, issue 26) is empty there
        df = pd.concat([df, old.reindex(columns=df.columns, fill_value="")], ignore_index=True)
    first = (df.library == kit.DEFAULT_LIB) & (df.corner == kit.DEFAULT_CORNER)
    df = pd.concat([df[first], df[~first]], ignore_index=True)
    atomic_csv(df, path)
    return path


CAP_WINDOW = ("Pin capacitance is the charge the input source delivers while the input moves between its "
              "slew thresholds, divided by that swing (arcs/capacitance.py, window `slew`): chosen among five "
              "windows measured in the same transients by OpenSTA against whole-path ngspice on random chains "
              "(reports/pincap.md). Per side state the figure is the median over the grid, and the Liberty value is "
              "the worst (largest) state; `capacitance` is the mean of rise_capacitance and fall_capacitance.")


def write_release1(acc: dict, cells: list[str], lib: str, corner: str, kinds: list[str], build: Path,
                   reports: Path, verdicts: list[bounds.Verdict] | None = None) -> Path:
    """reports/release1.md (reports/<lib>__<corner>/ off hd tt): the medians per cell and edge, the
    written libraries (from verdicts: report.written), pin capacitance and run times."""
    from .written import written_section
    edges = acc["edges"].copy()
    edges["cell"] = edges.cell.map(short)
    caps = acc["points"][acc["points"].table.isin(["capacitance", "rise_capacitance", "fall_capacitance"])]
    capt = caps.pivot_table(index=["cell", "pin", "table"], columns="netlist", values="err_pct").reset_index()
    capt["cell"] = capt.cell.map(short)
    ship = caps.drop_duplicates(["cell", "pin", "table"]).set_index(["cell", "pin", "table"]).shipped * 1e15
    capt.insert(3, "shipped_fF", [round(ship[(f"{lib}__{c}", p, t)], 3) for c, p, t in zip(capt.cell, capt.pin, capt.table)])
    st = pd.concat([stats(cells, lib, corner, k, build) for k in kinds], ignore_index=True)
    st["cell"] = st.cell.map(short)
    misses = edges[edges["within_bound"].eq(False)]
    rdir = report_dir(reports, lib, corner)
    lines = [f"# Release 1: per-arc characterisation, {lib} {corner}", "",
             f"Generated by `make` (`jaggedpin compare`, {run_date()}) from this run's ngspice sweeps; errors are "
             "(ours - shipped) / shipped over every point of the shipped 7x7 grids. Each of our tables starts "
             "from the shipped grid and carries midpoints where probes showed interpolation needs them "
             "(characterize.refine: its own index per table), and every model is played back against direct "
             "ngspice at the midpoints of its final index (`make offgrid`, check.playback); the comparison "
             "uses the shipped points. Where several side states sensitise an arc, the "
             "Liberty holds the slowest state at every point (all states: findings.md).", "",
             "## Median error per cell and output edge", "",
             f"Bounds (the specification): median |error| at most {BOUND['rc']:.0f}% for extracted (rc) netlists "
             f"and {BOUND['plain']:.0f}% for plain netlists, per cell and edge, over cell_* and *_transition "
             "points. Signed medians show the direction (positive: ours slower).", "",
             md_table(edges.drop(columns=["corner", "reason", "gap"])), "",
             f"{int(edges['within_bound'].eq(True).sum())} of {len(edges)} (cell, netlist, edge) rows within bound.", ""]
    if len(misses):
        link = os.path.relpath(gaps.ROOT / "GAPS.md", rdir.resolve())
        lines += [f"Rows over the bound: each model is left out of the written libraries and listed in "
                  f"[GAPS.md]({link}) ('{gaps.LEFT_OUT}') with its measured cause (the bound is not widened):", ""]
        lines += [f"- {r.cell} {r.netlist} {r.edge}: {r.median_abs_err_pct:.1f}% -- "
                  f"{r.reason or 'NOT LISTED in GAPS.md: the model misses and is not left out'}"
                  for r in misses.itertuples()]
        lines += [""]
    held = constraint_summary(acc["points"])
    if len(held):
        held["cell"] = held.cell.map(short)
        lines += ["## Setup and hold against the kit's tables", "",
                  "Per cell, netlist, group and data edge, over the shipped grid's points: the median of each "
                  "point's |ours - shipped| over its allowance (10% of the shipped value, or 10 ps where that is "
                  f"under 100 ps in magnitude; bound {bounds.CONSTRAINT.text()}), the median |error| and the signed "
                  "median (positive: our constraint larger) in ps. The criterion and grid: arcs/constraint.py.", "",
                  md_table(held.drop(columns=["corner"]), "{:.1f}"), ""]
    if verdicts is not None:
        lines += written_section(verdicts, lib, corner, [k for k in kinds if k in bounds.ACCURACY])
    up = "" if rdir == Path(reports) else "../"
    lines += [f"Per-table figures for every arc: [accuracy.csv]({up}accuracy.csv)" +
              ("; histograms: " + ", ".join(f"[{p.name}]({p.name})" for p in acc["pngs"]) if acc["pngs"] else
               "; across corners: [corners.md](../corners.md)") + ".", "",
              "## Pin capacitance", "", CAP_WINDOW, "", "Error in % against the shipped value:", "",
              md_table(capt), "",
              "## Run", "",
              md_table(st[["cell", "netlist", "arcs", "transients", "sessions", "ngspice_seconds", "wall_seconds"]]),
              ""]
    rdir.mkdir(parents=True, exist_ok=True)
    path = rdir / "release1.md"
    path.write_text("\n".join(lines))
    return path
