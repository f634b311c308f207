"""Setup and hold under three push-out criteria: how the tables move with the criterion, and which one
the kit's shipped tables sit closest to (reports/constraints.md).

For each flop (rc netlist), the constraint kind's searches (arcs.constraint.search) at the shipped
grid's points, with the push-out criteria 5%, 10% (the one our tables use) and 20% at once: every run
answers all three, so the extra criteria cost a few rounds more than the table's alone.  The 10%
values come from the same code as our Liberty's shipped-grid points (bisection from the same ends),
on the same points; the study says how far they are apart.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit, paths
from ..arcs import constraint
from ..characterize import sequential
from ..characterize.ports import cell_ports
from ..characterize.runner import Context, Stats, log_print, simulate
from ..liberty.read import read_models
from ..netlist import netlist_path
from ..report.format import md_table, run_date

CELLS = ("dfxtp_1", "dfxtp_2", "dfxtp_4", "dfxbp_1", "dfxbp_2")
CRITERIA = (constraint.STUDY_PCT[0], constraint.PUSH_OUT_PCT, constraint.STUDY_PCT[1])


def study_cell(cell: str, lib: str, corner: str, build: Path, kind: str = "rc", log=log_print) -> pd.DataFrame:
    """One row per shipped-grid point of each setup/hold table: the value at each criterion (the
    passing end of its bracket) and the shipped value."""
    header = kit.header(lib, corner)
    shipped = kit.shipped_cell(cell, lib, corner)
    net = netlist_path(cell, kind, build, lib)
    paths.require_results([cell], lib, corner, kind, build, (".lib",))
    cp = cell_ports(cell, net, header)
    work = paths.work_dir(build, lib, corner, kind, cell) / "constraints_study"
    ff, _, _ = sequential.behaviour(cp, header, net, kind, work)
    ctx = Context(cp, header, net, kind, work, log, lib, corner, shipped=shipped, ff=ff)
    k = constraint.KIND
    plan = k.plan(ctx)
    specs = [s for s in plan.specs if s.depth == 0]
    stats = Stats()
    constraint.search(ctx, specs, lambda batch, name: k.run_batch(
        ctx, batch, lambda b, n: simulate(ctx, k, b, n, stats), f"study_{name}"), CRITERIA)
    ours = read_models(paths.out_dir(build, lib, corner, kind) / f"{cell}.lib")[0]
    rows = []
    for s in specs:
        table = constraint.TABLE[s.data_rising]
        ref = next(tg for tg in shipped.pins[s.pin].timing if tg.timing_type == s.group).tables[table]
        lib_tab = next(tg for tg in ours.pins[s.pin].timing if tg.timing_type == s.group).tables[table]
        row = {"cell": cell, "timing_type": s.group, "table": table, "clock_slew": s.slew, "data_slew": s.data_slew,
               "shipped": ref.values[ref.index_1.index(s.slew)][ref.index_2.index(s.data_slew)],
               "ours_liberty": lib_tab.values[_at(lib_tab.index_1, s.slew)][_at(lib_tab.index_2, s.data_slew)],
               "reference_delay": s.reference, "runs": s.runs, "ngspice_seconds": stats.ngspice_seconds}
        for c in CRITERIA:
            row[f"at_{c:g}pct"] = s.found[c][0]
        rows.append(row)
    return pd.DataFrame(rows)


def _at(axis, x) -> int:
    return int(np.argmin(np.abs(np.asarray(axis, float) - x)))


def run(cells=CELLS, lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER, build: Path | str = "build",
        reports: Path | str = "reports", log=log_print) -> Path:
    t0 = time.perf_counter()
    build, reports = Path(build), Path(reports)
    full = [c if c.startswith(lib) else f"{lib}__{c}" for c in cells]
    df = pd.concat([study_cell(c, lib, corner, build, log=log) for c in full], ignore_index=True)
    out = build / "constraints"
    out.mkdir(parents=True, exist_ok=True)
    df.to_csv(out / f"{lib}__{corner}.csv", index=False)
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "constraints.md"
    path.write_text(report(df, lib, corner, time.perf_counter() - t0))
    return path


def summary(df: pd.DataFrame) -> pd.DataFrame:
    """Per cell, group and table: median |ours - shipped| (ps) at each criterion, the closest one, and
    the median move of the table from 10% to 5% and to 20% (ps)."""
    out = []
    for (cell, group, table), g in df.groupby(["cell", "timing_type", "table"], sort=False):
        r = {"cell": cell.split("__")[-1], "group": group, "table": table}
        for c in CRITERIA:
            r[f"vs shipped at {c:g}% (ps)"] = float(np.median(np.abs(g[f"at_{c:g}pct"] - g.shipped))) * 1e12
        r["closest"] = f"{min(CRITERIA, key=lambda c: r[f'vs shipped at {c:g}% (ps)']):g}%"
        r["10% -> 5% (ps)"] = float(np.median(g["at_5pct"] - g["at_10pct"])) * 1e12
        r["10% -> 20% (ps)"] = float(np.median(g["at_20pct"] - g["at_10pct"])) * 1e12
        out.append(r)
    return pd.DataFrame(out)


def report(df: pd.DataFrame, lib: str, corner: str, seconds: float) -> str:
    s = summary(df)
    votes = s.closest.value_counts()
    same = float(np.abs(df["at_10pct"] - df["ours_liberty"]).max()) * 1e12
    return "\n".join([
        "# Setup and hold: the push-out criterion", "",
        f"`jaggedpin constraints` writes this file; this one by `make constraints`, {run_date()} ({seconds:.0f} s), "
        f"{lib} {corner}, the rc netlists of {', '.join(sorted(set(c.split('__')[-1] for c in df.cell)))}. Every "
        "figure is from that run's ngspice searches (arcs/constraint.py: a search on the data-to-clock offset "
        f"to {constraint.RESOLUTION * 1e12:g} ps, the output loaded with the first load of its clock-to-output grid; "
        "the other outputs unloaded).", "",
        "A run passes a criterion when the output captures the data with a clock-to-output delay at most that "
        "many percent over its reference (the data settled far from the clock edge) and keeps the level (within "
        f"{constraint.GLITCH * 100:g}% of vdd after its crossing). Our tables use "
        f"{constraint.PUSH_OUT_PCT:g}%, the shipped libraries' `violation_delay_degrade_pct`. Each value below is "
        "at the shipped grid's points (3 x 3 per table); the shipped tables are another characterisation, "
        "not a reference.", "",
        md_table(s, "{:.1f}"), "",
        f"Closest to the shipped tables (median |difference| per table): "
        + ", ".join(f"{c} in {n} of {len(s)} tables" for c, n in votes.items()) + ".", "",
        f"The 10% values here and the characterised Liberty's at the same points differ by at most {same:.2f} ps "
        + ("(the same bisection, from the same ends, on the same points)." if same < 1e-3 else
           f"(each is the passing end of a bracket at most {constraint.RESOLUTION * 1e12:g} ps wide; the study's runs "
           "serve three criteria at once, so its brackets can end elsewhere)."), "",
    ])
