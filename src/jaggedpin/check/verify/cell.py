"""One characterised cell through the verification stage: its timing groups off the grid and on it,
and its entries; the rows written beside its Liberty for `jaggedpin compare` to judge.

<cell>.offgrid.csv: a row per (timing group, table, input edge, point), column `where` offgrid or
ongrid (check.playback.offgrid_verdicts judges them); <cell>.entries.csv: a row per entry
(check.verify.entries; report.written judges them as gates entries/<entry>/<pin>).
"""
from __future__ import annotations

import json
from pathlib import Path

import pandas as pd

from ... import paths
from ...liberty.read import read_library
from ...netlist import netlist_path
from . import entries, pincap, sequential, timing
from .bench import Bench, VerifyError, conditions
from ...files import keep_last, worker, write_atomic


def bench_for(lib_file: Path, cell: str, netlist: Path, kind: str, corner: str, workdir: Path,
              build: Path | None = None) -> Bench:
    """A Bench of one cell of a Liberty file (its own header's conditions) on a netlist."""
    header, models = read_library(lib_file)
    model = next((m for m in models if m.name == cell), None)
    if model is None:
        raise VerifyError(f"{lib_file}: no cell {cell}")
    return Bench(model, conditions(header, model), Path(netlist), kind, corner, Path(lib_file), Path(workdir), build)


def timing_rows(bench: Bench, slew_pick=None, load_pick=None, on_grid: bool = False, stats=None,
                name: str = "timing", held: bool = True, edges: bool = True) -> pd.DataFrame:
    """The timing rows of a bench's cell at one point set: a flip-flop's by its clock train and setup
    and hold searches (check.verify.sequential; held, edges: which of them), any other cell's by
    check.verify.timing."""
    if bench.model.sequential:
        return sequential.rows(bench, slew_pick, load_pick, on_grid, stats, held=held, edges=edges)
    return timing.check(bench, slew_pick, load_pick, on_grid, name, stats)


def index_notes(model, stats_file: Path, rows: pd.DataFrame) -> list[str]:
    """Per timing row: its table's index as rows x columns, with "at the cap" where the cell's
    refinement stopped at a cap with probes still missing on that table's grid (<cell>.stats.json,
    characterize.refine); "" for a row of no table of the model."""
    capped = set()
    if stats_file.is_file():
        for r in json.loads(stats_file.read_text()).get("refinement", []):
            if r["capped"]:
                edges = ("rise", "fall") if r["edge"] == "both" else (r["edge"],)
                capped |= {(r["pin"], r["related_pin"], e) for e in edges}
    shapes = {}
    for out, pin in model.pins.items():
        for tg in pin.timing:
            for name, tab in tg.tables.items():
                if tab.index_1 and tab.index_2:
                    edge = "rise" if "rise" in name else "fall"
                    cap = " at the cap" if (out, tg.related_pin, edge) in capped else ""
                    shapes[(out, tg.related_pin, name)] = f"{len(tab.index_1)}x{len(tab.index_2)}{cap}"
    return [shapes.get((r.pin, r.related_pin, r.table), "") for r in rows.itertuples()]


def entries_path(build: Path, lib: str, corner: str, kind: str, cell: str) -> Path:
    return paths.offgrid_path(build, lib, corner, kind, cell).with_name(f"{cell}.entries.csv")


def pincap_path(build: Path, lib: str, corner: str, kind: str, cell: str) -> Path:
    return paths.offgrid_path(build, lib, corner, kind, cell).with_name(f"{cell}.pincap.csv")


# the netlist kinds whose pin capacitance by delay equivalence is measured (reported, not a gate: as
# report.bounds.PINCAP, the rc ones only)
PINCAP_KINDS = ("rc",)


def _write(df: pd.DataFrame, out: Path) -> Path:
    return write_atomic(out, df.to_csv(index=False))


def verify_cell(cell: str, lib: str, corner: str, kind: str, build: Path, log=print) -> Path:
    """A characterised cell's Liberty against ngspice on its own unreduced netlist: off-grid and on-grid
    timing rows, then its entries; both files written; returns the timing rows' path."""
    paths.require_results([cell], lib, corner, kind, build, (".lib",))
    lib_file = paths.out_dir(build, lib, corner, kind) / f"{cell}.lib"
    work = paths.work_dir(build, lib, corner, kind, cell) / "verify" / worker()   # one run folder per worker
    bench = bench_for(lib_file, cell, netlist_path(cell, kind, build, lib), kind, corner, work, Path(build))
    stats = {"sessions": 0, "seconds": 0.0}
    rows = pd.concat([timing_rows(bench, stats=stats, name="offgrid").assign(where="offgrid"),
                      timing_rows(bench, on_grid=True, stats=stats, name="ongrid").assign(where="ongrid")],
                     ignore_index=True)
    if rows.empty:
        raise VerifyError(f"{lib_file}: {cell} has no timing group to verify")
    rows["index"] = index_notes(bench.model, lib_file.with_suffix(".stats.json"), rows)
    ent = entries.check(bench, rows, stats)
    if kind in PINCAP_KINDS and not bench.model.sequential:
        _write(pincap.check(bench, stats), pincap_path(build, lib, corner, kind, cell))
    log(f"{cell} ({kind}): verified {len(rows)} timing rows and {len(ent)} entries in {stats['sessions']} ngspice "
        f"sessions, {stats['seconds']:.1f} s of ngspice")
    _write(ent, entries_path(build, lib, corner, kind, cell))
    out = _write(rows, paths.offgrid_path(build, lib, corner, kind, cell))
    keep_last(work)
    return out


def read_pincap(cells: list[str], lib: str, corner: str, kind: str, build: Path) -> pd.DataFrame:
    """The pin capacitance rows verify_cell wrote (rc, combinational cells; a flop has none)."""
    frames = [pd.read_csv(f, keep_default_na=False) for c in cells
              if (f := pincap_path(build, lib, corner, kind, c)).is_file() and f.stat().st_size > 1]
    return pd.concat(frames, ignore_index=True) if frames else pd.DataFrame()


def read_entries(cells: list[str], lib: str, corner: str, kind: str, build: Path) -> pd.DataFrame:
    """The entry rows verify_cell wrote for each cell (a missing file names the make command that makes it)."""
    files = [paths.require(entries_path(build, lib, corner, kind, c), paths.offgrid_command([c], lib, corner, kind, build))
             for c in cells]
    frames = []
    for f in files:
        df = pd.read_csv(f, keep_default_na=False)
        if df.empty:
            raise VerifyError(f"{f}: no entry row")
        df["figure"] = pd.to_numeric(df["figure"], errors="raise")
        frames.append(df)
    return pd.concat(frames, ignore_index=True)
