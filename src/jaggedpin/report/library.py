"""The whole library as the unit: reports/library.md and library.csv, one row per shipped cell (its
family class, arcs, transients, run time, status, median |error| per edge for rc and plain), the
families summarised, a histogram, and the cells that failed with their recorded error.

Reads what characterize wrote under build/ (models, stats, <cell>.error.json) and the shipped
Liberty (the cell list and, for comparison only, its tables).  Nothing is simulated here.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..check import compare
from ..model import Cell, load
from ..characterize import sequential
from ..errors import MissingInput
from ..paths import make_command, offgrid_path, out_dir
from . import gaps
from .accuracy import BOUND
from .format import md_table, run_date, short


def classify(cell: Cell) -> str:
    """A shipped cell's class: sequential, three_state, multi_output, single_output, tie (outputs with
    constant functions), no_output (decap, diode, bleeder)."""
    if cell.sequential:
        return "sequential"
    outs = cell.outputs
    if not outs:
        return "no_output"
    if any(cell.pins[o].three_state for o in outs):
        return "three_state"
    if all((cell.pins[o].function or "").strip() in ("0", "1") for o in outs):
        return "tie"
    return "multi_output" if len(outs) > 1 else "single_output"


def cells(lib: str, corner: str, select: str = "nonsequential") -> list[str]:
    """Shipped cell names of a corner: all, sequential or nonsequential."""
    names = kit.shipped_cell_names(lib, corner)
    if select == "all":
        return names
    seq = {n for n in names if kit.shipped_cell(n, lib, corner).sequential}
    return [n for n in names if (n in seq) == (select == "sequential")]


def family(cell: str) -> str:
    """sky130_fd_sc_hd__a21oi_2 -> a21oi (the drive strength dropped)."""
    return re.sub(r"_\d+$", "", short(cell))


def gap_id(corner: str, cell: str, kind: str) -> str:
    """The GAPS.md id of a cell that could not be characterised."""
    return f"characterise/{corner}/{cell}/{kind}"


def _edge_medians(model: Cell, shipped: Cell) -> dict[str, float]:
    """Median |error| and signed median per output edge (cell_* and *_transition points), and the
    median |error| of the input pins' capacitance."""
    p = compare.point_errors(model, shipped)
    out = {}
    if p.empty:
        return out
    t = p[p.table.isin(compare.TABLE_EDGES)]
    for edge in ("rise", "fall"):
        e = t[t.table.map(compare.edge_of) == edge].err_pct
        if len(e):
            out[edge] = float(np.median(np.abs(e)))
            out[f"{edge}_signed"] = float(np.median(e))
    caps = p[p.table == "capacitance"].err_pct
    if len(caps):
        out["pin_cap"] = float(np.median(np.abs(caps)))
    return out


def require_run(lib: str, corner: str, kinds: list[str], build: Path) -> None:
    """MissingInput unless each netlist kind's folder holds a result (model or recorded error) of
    `make library`, which runs every cell and then this report."""
    for kind in kinds:
        folder = out_dir(build, lib, corner, kind)
        if not (folder.is_dir() and any(folder.glob("*.json"))):
            raise MissingInput(f"missing {folder}/<cell>.json: no cell characterised from {kind} netlists; "
                               f"run `{make_command('library', lib, corner, build, KINDS=' '.join(kinds))}` "
                               "(with -k -jN) first")


# the output stage's nfet width bins (um, total width of the nfets with a drain or source on an output)
STAGE_BINS = (0.65, 1.3, 2.6, 5.2)


def output_stage(cell: str, lib: str) -> str:
    """The output stage of the cell's own (kit) netlist: the transistor models with a drain or source on an
    output (sky130_fd_pr__ dropped) and the nfets' total width there, binned by STAGE_BINS, e.g.
    'nfet_01v8 + pfet_01v8_hvt, n <= 1.3 um'; '-' for a cell without outputs, transistors on them or netlist."""
    from ..netlist import plain, spicefile
    try:
        sub = spicefile.parse(plain.plain_netlist(cell, lib), cell)
        outs = set(kit.shipped_cell(cell, lib).outputs)
    except (kit.KitError, spicefile.NetlistError):
        return "-"
    on = [d for d in sub.devices if d.kind == "mos" and outs & {d.drain, d.source}]
    if not on:
        return "-"
    models = " + ".join(sorted({d.model.replace("sky130_fd_pr__", "") for d in on}))
    wn = sum(d.w for d in on if "nfet" in d.model) * 1e6
    edge = next((b for b in STAGE_BINS if wn <= b + 1e-9), None)
    return f"{models}, n {'<= ' + format(edge, 'g') if edge is not None else '> ' + format(STAGE_BINS[-1], 'g')} um"


def model_states(verdicts) -> dict[str, str]:
    """model id -> written, or 'left out: <gate> <figure>; ...' (the gates it misses), from the run's verdicts."""
    from .written import by_model
    out = {}
    for model, vs in by_model(verdicts or []).items():
        misses = [v for v in vs if v.gate and not v.bound.met(v.figure)]
        out[model] = ("left out: " + "; ".join(f"{v.gate} {v.figure_text}" for v in misses)) if misses else "written"
    return out


def table(lib: str, corner: str, kinds: list[str], build: Path, verdicts=None) -> pd.DataFrame:
    """One row per shipped cell: the non-sequential ones and the flip-flops of the built families from
    the run's results (the other sequential cells listed as refused).  With the run's verdicts, each
    characterised (cell, kind) is `written` or `left out` with the gates it misses and their figures."""
    states = model_states(verdicts)
    rows = []
    for name in cells(lib, corner, "all"):
        shipped = kit.shipped_cell(name, lib, corner)
        row = {"cell": short(name), "family": family(name), "class": classify(shipped),
               "output_stage": output_stage(name, lib)}
        if shipped.sequential and family(name) not in sequential.BUILT_FAMILIES:
            row["status"] = f"refused: sequential ({shipped.sequential}), a later issue"
            rows.append(row)
            continue
        statuses = []
        for kind in kinds:
            folder = out_dir(build, lib, corner, kind)
            model, stats, err = folder / f"{name}.json", folder / f"{name}.stats.json", folder / f"{name}.error.json"
            if model.is_file() and stats.is_file():
                st = json.loads(stats.read_text())
                row[f"{kind}_arcs"] = st.get("arcs")
                row[f"{kind}_transients"] = st.get("transients")
                row[f"{kind}_seconds"] = round(st.get("wall_seconds", np.nan), 1)
                row[f"{kind}_ngspice_seconds"] = round(st.get("ngspice_seconds", np.nan), 1)
                verr = folder / f"{name}.verify.error.json"
                if verr.is_file() and not offgrid_path(build, lib, corner, kind, name).is_file():
                    # characterised, but `jaggedpin verify` could not run on its Liberty: not judged, not written
                    row[f"{kind}_error"] = f"verification: {json.loads(verr.read_text())['error']}"
                    statuses.append("failed")
                    continue
                for k, v in _edge_medians(load(model), shipped).items():
                    row[f"{kind}_{k}_med_err_pct" if not k.endswith("_signed") else f"{kind}_{k}_pct"] = round(v, 2)
                if verdicts is not None:
                    row[f"{kind}_state"] = states.get(gaps.model_id(lib, corner, kind, name), "not judged")
                statuses.append("ok")
            elif err.is_file():
                e = json.loads(err.read_text())
                row[f"{kind}_seconds"] = round(e.get("seconds", np.nan), 1)
                row[f"{kind}_error"] = e["error"]
                statuses.append("failed")
            elif (x := extract_error(build, lib, name, kind)) is not None:
                row[f"{kind}_error"] = x
                statuses.append("failed")
            else:
                statuses.append("not run")
        row["status"] = "ok" if all(s == "ok" for s in statuses) else "/".join(
            f"{k} {s}" for k, s in zip(kinds, statuses))
        rows.append(row)
    return pd.DataFrame(rows)


def extract_error(build: Path, lib: str, cell: str, kind: str) -> str | None:
    """The error `jaggedpin extract` recorded for a cell whose netlist of this kind it could not write
    (make then never ran its characterisation), or None."""
    f = Path(build) / "netlists" / lib / f"{cell}.extract_{'plain' if kind == 'plain' else 'all'}.error.json"
    return json.loads(f.read_text())["error"] if f.is_file() else None


def characterised(df: pd.DataFrame, kind: str) -> list[str]:
    """Short names of the cells characterised from one netlist kind (the others may have failed:
    lpflow_lsbuf_lh_isowell_4 is characterised from its layout, not from the kit's netlist)."""
    return [r.cell for r in df.itertuples() if r.status == "ok" or f"{kind} ok" in r.status.split("/")]


def not_listed(df: pd.DataFrame, lib: str, corner: str, kinds: list[str]) -> list[str]:
    """'<cell> <kind>' of each failed or not-run (cell, netlist kind) that GAPS.md has no row for."""
    listed = {g.id for g in gaps.read()}
    return [f"{r.cell} {k}" for r in df.itertuples() if r.status != "ok" and not r.status.startswith("refused")
            for k in kinds if f"{k} ok" not in r.status.split("/") and gap_id(corner, f"{lib}__{r.cell}", k) not in listed]


def within(df: pd.DataFrame, kind: str, edge: str) -> pd.Series:
    """Cells within the specification's bound (none for a kind without one: c, C-only, is a diagnostic)."""
    col = f"{kind}_{edge}_med_err_pct"
    return df[col] <= BOUND[kind] if col in df and kind in BOUND else pd.Series(False, index=df.index)


def families(df: pd.DataFrame, kinds: list[str], by: str = "family") -> pd.DataFrame:
    """Per family (or another column, `by`): cells, characterised, written per kind (of the cells; with
    the run's verdicts), median of the cells' median errors per edge, cells within bound."""
    ok = df[df.status == "ok"]
    out = []
    for fam, g in df.groupby(by):
        o = ok[ok[by] == fam]
        r = {by: fam, "class": g["class"].iloc[0] if by == "family" else ", ".join(sorted(set(g["class"]))),
             "cells": len(g), "ok": len(o)}
        for kind in kinds:
            if f"{kind}_state" in g:
                r[f"{kind} written"] = f"{int((g[f'{kind}_state'] == 'written').sum())}/{len(g)}"
        for kind in kinds:
            for edge in ("rise", "fall"):
                col = f"{kind}_{edge}_med_err_pct"
                if col in o and o[col].notna().any():
                    r[f"{kind} {edge} median %"] = round(float(o[col].median()), 1)
                    if kind in BOUND:
                        r[f"{kind} {edge} within"] = f"{int(within(o, kind, edge).sum())}/{int(o[col].notna().sum())}"
        out.append(r)
    return pd.DataFrame(out)


def histogram(df: pd.DataFrame, kinds: list[str], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(kinds), figsize=(4 * len(kinds), 2.8), squeeze=False)
    bins = np.linspace(0, 50, 51)
    for ax, kind in zip(axes[0], kinds):
        for edge, color in (("rise", "C3"), ("fall", "C0")):
            col = f"{kind}_{edge}_med_err_pct"
            if col in df:
                ax.hist(df[col].dropna().clip(upper=50), bins=bins, alpha=0.6, color=color, label=edge)
        if kind in BOUND:
            ax.axvline(BOUND[kind], color="k", lw=0.8)
        ax.set_title(f"{kind}: median |error| per cell" + (f" (bound {BOUND[kind]:.0f}%)" if kind in BOUND else ""),
                     fontsize=8)
        ax.set_xlabel("% (clipped at 50)", fontsize=7)
        ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def gap_rows(df: pd.DataFrame, lib: str, corner: str, kinds: list[str]) -> list[str]:
    """GAPS.md rows for each cell that failed (its recorded error) and GAPS.md lacks.  The models that
    miss an accuracy gate get rows of the left-out section (report.written.left_out_rows, which
    `jaggedpin library --gap-rows` prints after these)."""
    listed = {g.id for g in gaps.read()}
    out = []
    owner = "issue 12; make library (reports/library.md)"
    for r in df.itertuples():
        d = df.loc[r.Index]
        name = f"{lib}__{d.cell}"
        for kind in kinds:
            err = d.get(f"{kind}_error")
            if isinstance(err, str):
                gid = gap_id(corner, name, kind)
                if gid not in listed:
                    out.append(f"| {gid} | {d.cell} characterised and verified from the {kind} netlist | characterised | failed | "
                               f"{err[:300].replace('|', '/')} | {owner} |")
    return out


def gate_kind(gate: str) -> str:
    """accuracy/rise, offgrid/A->Y/... -> offgrid, entries/function/Y -> entries/function, pincap/A -> pincap."""
    parts = gate.split("/")
    return "/".join(parts[:2]) if parts[0] in ("accuracy", "entries", "constraint", "clk-to-q") else parts[0]


def written_lines(df: pd.DataFrame, kinds: list[str]) -> list[str]:
    """The models written and left out per netlist kind, and the gates the left-out ones miss."""
    out = ["## Written or left out", "",
           "A characterised model is written when it meets every accuracy gate (report.written), else left out of "
           "the written library and listed in GAPS.md with its figures.", ""]
    rows, gates = [], {}
    for kind in kinds:
        col = f"{kind}_state"
        st = df[col].fillna("") if col in df else pd.Series("", index=df.index)
        left = st[st.str.startswith("left out")]
        rows.append({"netlist": kind, "cells": len(df), "written": int((st == "written").sum()),
                     "left out": len(left),
                     "not characterised": int((~df.status.str.startswith("refused") & (st == "")).sum()),
                     "refused (sequential)": int(df.status.str.startswith("refused").sum())})
        for text in left:
            for g in {gate_kind(m.split(" ")[0]) for m in text[len("left out: "):].split("; ")}:
                gates.setdefault(g, {k: 0 for k in kinds})[kind] += 1
    out += [md_table(pd.DataFrame(rows)), "", "Left-out models per gate they miss (a model may miss several):", "",
            md_table(pd.DataFrame([{"gate": g, **n} for g, n in sorted(gates.items())])) if gates else "none", ""]
    return out


def write(lib: str, corner: str, kinds: list[str], build: Path, reports: Path, checks: list[str] | None = None,
          verdicts=None) -> dict:
    """reports/library.csv and library.md (+ library_errors.png); returns the table and the failures
    that have no row in GAPS.md (which `make library` treats as an error).  verdicts: the run's, for
    each model's written or left-out state."""
    df = table(lib, corner, kinds, build, verdicts)
    reports.mkdir(parents=True, exist_ok=True)
    df.to_csv(reports / "library.csv", index=False)
    fam = families(df, kinds)
    png = histogram(df[df.status == "ok"], kinds, reports / "library_errors.png")
    failed = df[df.status.str.contains("failed|not run", regex=True)]
    unlisted = not_listed(df, lib, corner, kinds)
    ok = df[df.status == "ok"]
    lines = [f"# The library: {lib} {corner}", "",
             f"Generated by `make library` (`jaggedpin library`, {run_date()}): every cell of the shipped Liberty, characterised "
             "from its own netlists (rc: Magic R+C; plain: the kit's), compared with the shipped tables (comparison "
             "only). Median |error| per cell and output edge over the cell_* and *_transition points, as in "
             "release1.md; pin_cap: median over the input pins' `capacitance`.", "",
             "## Cells by class", "",
             md_table(df.groupby("class").agg(cells=("cell", "size"),
                                              ok=("status", lambda s: int((s == "ok").sum()))).reset_index()), "",
             "## The specification's bound per edge", ""]
    for kind in (k for k in kinds if k in BOUND):
        for edge in ("rise", "fall"):
            col = f"{kind}_{edge}_med_err_pct"
            n = int(ok[col].notna().sum()) if col in ok else 0
            w = int(within(ok, kind, edge).sum())
            lines.append(f"- {kind} {edge}: {w} of {n} cells within {BOUND[kind]:.0f}%"
                         + (f" (median of the cells' medians {ok[col].median():.1f}%)" if n else ""))
    lines += ["", f"Histogram: [{png.name}]({png.name}).", ""]
    if verdicts is not None:
        lines += written_lines(df, kinds)
        lines += ["## By output-stage device", "",
                  "The transistor models with a drain or source on an output in the kit's netlist of the cell, and "
                  "those nfets' total width, binned.", "",
                  md_table(families(df, kinds, by="output_stage").fillna("-")), ""]
    lines += ["## Families", "", md_table(fam.fillna("-")), "",
              "## Cells not characterised", "",
              "Each is a row of [GAPS.md](../GAPS.md) with its reason (the error recorded by the run)." if not unlisted
              else f"NOT IN GAPS.md: {', '.join(unlisted)}", ""]
    for r in failed.itertuples():
        errs = "; ".join(f"{k}: {getattr(r, f'{k}_error')}" for k in kinds
                         if f"{k}_error" in df and isinstance(getattr(r, f"{k}_error"), str))
        lines.append(f"- {r.cell} ({df.loc[r.Index, 'class']}): {errs[:400]}")
    if checks:
        lines += ["", "## The merged library in OpenSTA and Yosys", ""] + [f"- {c}" for c in checks]
    lines += ["", "Every cell: [library.csv](library.csv).", ""]
    (reports / "library.md").write_text("\n".join(lines))
    return {"table": df, "unlisted": unlisted}
