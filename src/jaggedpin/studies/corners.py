"""Corners: ss_n40C_1v44 and ff_100C_1v95 beside tt_025C_1v80, for hd and hdll; reports/corners.md.

Reads what characterize, compare and effort wrote under build/ and reports/, and the shipped tables
(comparison only); simulates nothing but `variant_errors`:
* `miss_table`: every row over the specification's bound with what was measured about it (the kit's side
  state, the C-only and plain netlists);
* `side_state_match`: which side state a shipped table matches, per corner (hd has no `when`);
* `same_pmos_consistency`: the kit's own same-device slopes per corner, and inv_1's share;
* `ratio_table`, `pin_order`, `effort_table`: corner scaling, pin ranking and effort across corners;
* `variant_errors`: a cell at a corner's points with one condition changed (model section,
  temperature, body bias), through characterize's own code, to see how a miss moves.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..arcs import combinational
from ..arcs.capacitance import shipped_points
from ..characterize import logic, ports, runner
from ..characterize.cell import characterize_cell
from ..characterize.grids import shipped_grid
from ..check.compare import compare_models, index_of_ours, own_capacitances, positions, worst_table
from ..errors import MissingInput
from ..model import Cell, Header, load
from ..model import function as fn
from ..netlist import extract, netlist_path
from ..paths import make_command, out_dir, report_dir
from ..report.accuracy import BOUND
from ..report.format import md_table, run_date
from .common import find_same_pmos_cells, kit_share, large_load_slopes, spread_pct

CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
POINTS = ((1, 1), (1, 5), (3, 3), (5, 1), (5, 5))   # shipped (slew, load) indices


@dataclasses.dataclass
class Variant:
    """One change to a corner's conditions: model section, temperature, body (VPB/VNB) voltages."""
    name: str
    section: str | None = None
    temperature: float | None = None
    supplies: dict | None = None


def _header(h: Header, v: Variant) -> Header:
    """The corner's header with the variant's change; process_section reads the section from corner."""
    corner = h.corner if v.section is None else "_".join([v.section] + h.corner.split("_")[1:])
    vmap = dict(h.voltage_map, **(v.supplies or {}))
    return dataclasses.replace(h, corner=corner, voltage_map=vmap,
                               temperature=h.temperature if v.temperature is None else v.temperature)


def variant_errors(cell: str, lib: str, corner: str, variants: list[Variant], build: Path,
                   kind: str = "rc", points=POINTS, log=lambda m: None) -> pd.DataFrame:
    """Per variant, related pin and table: our value against the shipped one at `points`."""
    h0 = kit.header(lib, corner)
    shipped = kit.shipped_cell(cell, lib, corner)
    net = netlist_path(cell, kind, build, lib)
    if not net.is_file():
        extract(cell, net.parent, lib)
    cp = ports.cell_ports(cell, net, h0)
    tables = {o: {fn.state_key(st, cp.inputs): fn.eval_function(shipped.pins[o].function, st)
                  for st in fn.states(cp.inputs)} for o in cp.outputs}
    arcs = logic.plan_arcs(cp, tables, shipped)
    grids = {(a.pin, a.related_pin): shipped_grid(shipped, a.pin, a.related_pin) for a in arcs}
    rows = []
    for v in variants:
        h = _header(h0, v)
        specs = [s for s in combinational.sweep_specs(h, arcs, grids) if (s.i_slew, s.i_load) in points]
        work = Path(build) / "corners" / "work" / f"{lib}__{corner}" / cell / v.name
        ctx = runner.Context(cp, h, net, kind, work, log, lib, corner)
        res, _ = runner.run(ctx, combinational.KIND, specs)
        for (rp, rising), g in res.groupby(["related_pin", "out_rising"]):
            # the Liberty holds the slowest side state at each point (as characterize does)
            worst = g.groupby(["i_slew", "i_load"])[["delay", "transition"]].max()
            ref = [t for t in shipped.pins[g.pin.iloc[0]].timing if t.related_pin == rp]
            for q, table in (("delay", "cell_rise" if rising else "cell_fall"),
                             ("transition", "rise_transition" if rising else "fall_transition")):
                s = np.maximum.reduce([np.array(t.tables[table].values) for t in ref if table in t.tables])
                errs = [(worst.loc[(i, j), q] - s[i, j]) / s[i, j] * 100 for i, j in points]
                rows.append({"cell": cell, "library": lib, "corner": corner, "variant": v.name,
                             "section": kit.process_section(h.corner), "temperature": h.temperature,
                             "VPB": h.voltage_map.get("VPB"), "related_pin": rp, "table": table,
                             "median_signed_err_pct": float(np.median(errs)),
                             "min_err_pct": float(np.min(errs)), "max_err_pct": float(np.max(errs)),
                             "ours_mid_ps": worst.loc[(3, 3), q] * 1e12 if (3, 3) in points else np.nan,
                             "shipped_mid_ps": s[3, 3] * 1e12})
    return pd.DataFrame(rows)


# --- the report ------------------------------------------------------------------------------

LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
SIDE_SPREAD_PCT = 5.0
SIDE_CELLS = ("a21oi_1", "o21ai_2", "mux2i_1", "a2111oi_0", "a211oi_1")   # arcs with several side states


def edge_table(build: Path, libs=LIBS, corners=CORNERS) -> pd.DataFrame:
    """Median |error| per (library, cell, netlist, edge), one column per corner (from `jaggedpin compare`'s
    build/accuracy/<lib>__<corner>.edges.csv)."""
    frames = []
    for lib in libs:
        for c in corners:
            p = Path(build) / "accuracy" / f"{lib}__{c}.edges.csv"
            if p.is_file():
                frames.append(pd.read_csv(p).assign(library=lib))
    if not frames:
        return pd.DataFrame()
    df = pd.concat(frames, ignore_index=True)
    df["cell"] = df.cell.str.split("__").str[-1]
    return df


def ratio_table(build: Path, lib: str, corners=CORNERS, kind: str = "rc") -> pd.DataFrame:
    """corner / tt delay ratio at the shipped mid point (3, 3) of each corner's own grid, ours (from the
    runs on that grid) against the shipped tables', per cell, related pin and table."""
    rows = []
    for cell in corner_cells(build, lib, corners, kind)[0]:
        ours = {c: load(out_dir_of(build, lib, c, kind) / f"{cell}.json") for c in corners}
        ship = {c: kit.shipped_cell(cell, lib, c) for c in corners}
        for out, pin in ours[corners[0]].pins.items():
            if pin.direction != "output":
                continue
            for rp in sorted({t.related_pin for t in pin.timing}):
                for table in ("cell_rise", "cell_fall"):
                    def mid(m, c):
                        """The value at the corner's shipped grid point (3, 3), found on m's own grid."""
                        tab = worst_table(m, out, rp, table)
                        st = next(t for t in ship[c].pins[out].timing if t.related_pin == rp).tables[table]
                        x, y = st.index_1[3], st.index_2[3]
                        what = f"{cell} {rp}->{out} {table} at {c}"
                        i = positions([x], tab.index_1, what)[0]       # the shipped point, on the table's index
                        j = positions(index_of_ours(own_capacitances(m, ship[c], out), table, [y], what),
                                      tab.index_2, what)[0]
                        return float(np.array(tab.values)[i, j])
                    o = {c: mid(ours[c], c) for c in corners}
                    s = {c: mid(ship[c], c) for c in corners}
                    for c in corners[1:]:
                        rows.append({"library": lib, "cell": cell.split("__")[-1], "related_pin": rp, "table": table,
                                     "corner": c, "ours_ratio": o[c] / o[corners[0]],
                                     "shipped_ratio": s[c] / s[corners[0]]})
    return pd.DataFrame(rows)


def _model_files(folder: Path) -> list[Path]:
    """The cell models (<cell>.json) of a characterisation folder, not their .stats.json nor the
    .error.json a refused or failed cell leaves (a sequential cell refused by a test, for one)."""
    return [p for p in sorted(Path(folder).glob("*.json")) if not p.name.endswith((".stats.json", ".error.json"))]


def corner_cells(build: Path, lib: str, corners=CORNERS, kind: str = "rc") -> tuple[list[str], dict[str, list[str]]]:
    """The cells characterised at every corner (the ones compared across them), and each cell
    characterised at some corners only with the corners it lacks (the report names them: never passed
    over in silence).  No cell at every corner is an error naming the folders."""
    have = {c: {p.stem for p in _model_files(out_dir_of(build, lib, c, kind))} for c in corners}
    every = sorted(set.intersection(*have.values()))
    partial = {cell: [c for c in corners if cell not in have[c]] for cell in sorted(set.union(*have.values())) if
               cell not in every}
    if not every:
        raise MissingInput(f"{lib} {kind}: no cell characterised at every corner ({', '.join(corners)}) under "
                           f"{out_dir_of(build, lib, corners[0], kind).parent}")
    return every, partial


def out_dir_of(build: Path, lib: str, corner: str, kind: str) -> Path:
    return out_dir(Path(build), lib, corner, kind)


def pin_order(build: Path, lib: str, corners=CORNERS, kind: str = "rc") -> pd.DataFrame:
    """The related pins fastest first per cell, output edge and corner, at the shipped table's mid point
    (index 3 of its 7 x 7 grid), in our table (which holds the shipped points) and in the shipped one."""
    rows = []
    for cell in corner_cells(build, lib, corners, kind)[0]:
        for c in corners:
            m, s = load(out_dir_of(build, lib, c, kind) / f"{cell}.json"), kit.shipped_cell(cell, lib, c)
            for out, pin in m.pins.items():
                if pin.direction != "output":
                    continue
                rps = sorted({t.related_pin for t in pin.timing})
                if len(rps) < 2:
                    continue
                for table in ("cell_rise", "cell_fall"):
                    def at(model, rp):
                        mid = worst_table(s, out, rp, table)
                        x, y = mid.index_1[3], mid.index_2[3]
                        t = worst_table(model, out, rp, table)
                        what = f"{cell} {rp}->{out} {table}"
                        i = positions([x], t.index_1, what)[0]
                        j = positions(index_of_ours(own_capacitances(model, s, out), table, [y], what), t.index_2,
                                      what)[0]
                        return np.array(t.values)[i, j]
                    ours = sorted(rps, key=lambda r: at(m, r))
                    theirs = sorted(rps, key=lambda r: at(s, r))
                    rows.append({"library": lib, "cell": cell.split("__")[-1], "table": table, "corner": c,
                                 "ours": " < ".join(ours), "shipped": " < ".join(theirs)})
    return pd.DataFrame(rows)


def effort_table(reports: Path, lib: str, corners=CORNERS) -> pd.DataFrame:
    """tau, g and p per cell, pin and edge at each corner, from each corner's effort.csv."""
    frames = []
    for c in corners:
        p = report_dir(Path(reports), lib, c) / "effort.csv"
        if p.is_file():
            frames.append(pd.read_csv(p, keep_default_na=False).assign(library=lib, corner=c))
    return pd.concat(frames, ignore_index=True) if frames else pd.DataFrame()


def write_report(libs=LIBS, corners=CORNERS, build: Path = Path("build"), reports: Path = Path("reports"),
                 causes: pd.DataFrame | None = None) -> Path:
    """reports/corners.md: accuracy per corner, corner scaling ours vs shipped, effort parameters and
    pin ranking across corners."""
    build, reports = Path(build), Path(reports)
    L = ["# Corners: tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95 for hd and hdll", "",
         f"`jaggedpin corners` writes this file ({run_date()}) from the runs of `make everything` (each corner's thresholds, units, "
         "supplies and temperature from its own shipped header, models from the matching section of "
         "libs.tech/ngspice/sky130.lib.spice). Each corner's tables start from that corner's own shipped index "
         "(the kit's ss and ff grids differ from tt's: ss slews reach further) and are refined where probes "
         "show interpolation needs it, so the comparison is made on the shipped points, point by point, with "
         "no interpolation; OpenSTA reads the corners together all the same.", ""]
    e = edge_table(build, libs, corners)
    if e.empty:
        raise MissingInput(f"missing {Path(build) / 'accuracy' / f'{libs[0]}__{corners[0]}.edges.csv'}: no (library, "
                           f"corner) of {', '.join(libs)} at {', '.join(corners)} compared yet; run "
                           f"`{make_command('corner-libs', build=build)}` (and `make compare`) first")
    if len(e):
        L += ["## Accuracy against the shipped tables, per corner", "",
              f"Median |error| over every cell_* and *_transition point of an edge (bounds: rc {BOUND['rc']:.0f}%, "
              f"plain {BOUND['plain']:.0f}%; per-table figures in accuracy.csv).", ""]
        for lib in libs:
            sub = e[e.library == lib]
            if sub.empty:
                continue
            piv = sub.pivot_table(index=["cell", "netlist", "edge"], columns="corner", values="median_abs_err_pct")
            piv = piv[[c for c in corners if c in piv.columns]].reset_index()
            sig = sub.pivot_table(index=["cell", "netlist", "edge"], columns="corner", values="delay_median_signed_pct")
            for c in corners:
                if c in sig.columns:
                    piv[f"signed_{c.split('_')[0]}"] = sig[c].to_numpy()
            L += [f"### {lib}", "", md_table(piv), ""]
            for c in corners:
                s = sub[sub.corner == c]
                if len(s):
                    L.append(f"- {c}: {int(s.within_bound.eq(True).sum())} of {len(s)} (cell, netlist, edge) rows within the "
                             f"specification's bound; rc rows median of medians "
                             f"{s[s.netlist == 'rc'].median_abs_err_pct.median():.1f}%.")
            L += [""]
    misses = pd.concat([miss_table(build, lib, c) for lib in libs for c in corners], ignore_index=True)
    if len(misses):
        L += ["## Rows over the bound and what was measured about them", "",
              "Each row over the specification's bound, with the same statistic recomputed three ways from our own runs: "
              "`with_kit_side_state_pct` takes, per arc, the side state whose cell_* error against the shipped "
              "table is nearest zero (ours holds the slowest state, as a Liberty must; `side_states_differ` names "
              "the arcs where the kit's state is not the slowest); `c_netlist_pct` uses the Magic C-only netlist "
              "(no R: what is left is not resistance); `plain_netlist_pct` the kit's plain netlist. The bound is "
              "not widened; these are the measured reasons.", "",
              md_table(misses.drop(columns=["bound_pct"])), ""]
    cons, cons_sum = same_pmos_consistency(build, corners)
    L += ["## The kit's own consistency per corner: one PMOS, several shipped slopes", "",
          "Arcs whose output is pulled up by a single W=1 um, L=0.15 um hvt PMOS (found in the kit's netlists; "
          "reports/causes.md, section 1, at tt). The large-load slope of cell_rise (ns/pF, last three loads, "
          "smallest slew) measures that one device; the kit's tables should agree with each other. Ours: our runs "
          "on each corner's shipped grid, for the arcs characterised there. `kit_share_points`: the part of inv_1's "
          "error that its shipped table alone carries, against the median ours/shipped of our other same-PMOS "
          "arcs (causes.kit_share).", "",
          md_table(cons_sum, "{:.3f}"), "",
          md_table(cons.dropna(subset=["ours_over_shipped"]) if "ours_over_shipped" in cons else cons, "{:.3f}"), ""]
    sides = pd.concat([side_state_match(lib, [p.name[:-len(".points.csv")] for p in sorted(out_dir(build, lib, c, "rc").glob("*.points.csv"))
                                              if p.name[:-len(".points.csv")].endswith(tuple(f"__{x}" for x in SIDE_CELLS))], c, build)
                       .pipe(lambda d: d[d.nearest_shipped] if len(d) else d)
                       for lib in libs for c in corners
                       if out_dir(build, lib, c, "rc").is_dir()], ignore_index=True)
    if len(sides):
        piv = sides.pivot_table(index=["library", "cell", "related_pin", "table"], columns="corner",
                                values="side", aggfunc="first")
        piv = piv[[c for c in corners if c in piv.columns]]
        err = sides.pivot_table(index=["library", "cell", "related_pin", "table"], columns="corner",
                                values="median_signed_err_pct", aggfunc="first")
        spread = sides.pivot_table(index=["library", "cell", "related_pin", "table"], columns="corner",
                                   values="state_spread_pct", aggfunc="first")
        keep = (spread.reindex(piv.index)[piv.columns] > SIDE_SPREAD_PCT).all(axis=1) & piv.notna().all(axis=1)
        piv = piv[keep]
        out = piv.reset_index()
        out["min_state_spread_pct"] = spread.reindex(piv.index)[piv.columns].min(axis=1).to_numpy()
        out["same_state_at_every_corner"] = [len(set(r)) == 1 for r in piv.to_numpy()]
        changed = out[~out.same_state_at_every_corner]
        L += ["## Which side state the kit's tables used, per corner", "",
              "Per arc with several sensitising side states: the state whose cell_* table matches the shipped one "
              "best (median signed error nearest zero) at each corner. Where it changes from corner to corner, "
              "the kit characterised the arc under different side inputs at different corners, so the shipped "
              "corner-to-corner ratio of that arc is not a process/voltage/temperature ratio alone. Only arcs "
              f"whose states differ by more than {SIDE_SPREAD_PCT:.0f}% at every corner are listed (below that "
              "the nearest state is not a finding).", "",
              md_table(out), "",
              f"- {len(changed)} of {len(out)} such (cell, pin, edge) arcs change state across the corners; median "
              f"|error| of the best-matching state: {err.abs().median().median():.1f}% (our Liberty holds the "
              "slowest state at every corner).", ""]
    for lib in libs:
        r = ratio_table(build, lib, corners)
        if r.empty:
            continue
        r["ours_over_shipped"] = r.ours_ratio / r.shipped_ratio
        L += [f"## Corner scaling, {lib}: delay at the corner / delay at tt", "",
              "At each corner's own mid grid point (3, 3); ours from our runs on that grid, shipped from the kit. "
              "Where ours/shipped moves away from 1 at one corner only, our models and the kit's disagree about "
              "that corner, not about the cell.", ""]
        agg = r.groupby(["corner", "table"]).agg(ours_median=("ours_ratio", "median"),
                                                   shipped_median=("shipped_ratio", "median"),
                                                   ours_over_shipped_median=("ours_over_shipped", "median"),
                                                   ours_over_shipped_min=("ours_over_shipped", "min"),
                                                   ours_over_shipped_max=("ours_over_shipped", "max")).reset_index()
        L += [md_table(agg, "{:.3f}"), ""]
    for lib in libs:
        ef = effort_table(reports, lib, corners)
        if ef.empty:
            continue
        L += [f"## Logical effort across corners, {lib}", "",
              "From each corner's `jaggedpin effort` (reports/<lib>__<corner>/effort.md; hd tt: reports/effort.md).", ""]
        inv = ef[ef.cell == "inv_1"].pivot_table(index="edge", columns="corner", values="tau_ps")
        L += ["tau (ps, from inv_1's capacitive-load fit, per output edge):", "",
              md_table(inv[[c for c in corners if c in inv.columns]].reset_index(), "{:.2f}"), ""]
        g = ef.pivot_table(index=["cell", "pin", "edge"], columns="corner", values="g")
        p = ef.pivot_table(index=["cell", "pin", "edge"], columns="corner", values="p")
        cols = [c for c in corners if c in g.columns]
        if len(cols) > 1:
            gg = g[cols].reset_index()
            for c in cols[1:]:
                gg[f"g_{c.split('_')[0]}/g_tt"] = (g[c] / g[cols[0]]).to_numpy()
                gg[f"p_{c.split('_')[0]}-p_tt"] = (p[c] - p[cols[0]]).to_numpy()
            L += ["g per pin and output edge (tau scales out the corner's speed; g and p are what is left):", "",
                  md_table(gg, "{:.3f}"), ""]
            for c in cols[1:]:
                rel = (g[c] / g[cols[0]] - 1).abs() * 100
                L.append(f"- {c}: g moves from tt by a median {rel.median():.1f}% (max {rel.max():.1f}%, "
                         f"{g[c].index[int(np.argmax(rel.to_numpy()))]}); p by a median "
                         f"{(p[c] - p[cols[0]]).abs().median():.3f}.")
            L += [""]
    for lib in libs:
        partial = corner_cells(build, lib, corners)[1]
        if partial:
            L += [f"Cells of {lib} not characterised at every corner, left out of the corner scaling and the pin "
                  "ranking across corners: " + "; ".join(f"{c.split('__')[-1]} (not at {', '.join(m)})"
                                                        for c, m in partial.items()) + ".", ""]
        po = pin_order(build, lib, corners)
        if po.empty:
            continue
        L += [f"## Pin ranking across corners, {lib}", "",
              "Related pins fastest first at the mid grid point, per output edge (ours: our table's index 6 "
              "of 13, the same point at every corner; shipped: index 3 of 7 of that corner's grid).", ""]
        piv = po.pivot_table(index=["cell", "table"], columns="corner", values="ours", aggfunc="first")
        piv = piv[[c for c in corners if c in piv.columns]].dropna()
        ship = po.pivot_table(index=["cell", "table"], columns="corner", values="shipped", aggfunc="first")
        out = piv.reset_index()
        out["holds_ours"] = [len(set(r)) == 1 for r in piv.to_numpy()]
        out["holds_shipped"] = [len(set(r)) == 1 for r in ship.loc[piv.index, piv.columns].to_numpy()]
        fast = [len({x.split(" < ")[0] for x in r}) == 1 for r in piv.to_numpy()]
        out["fastest_holds"] = fast
        L += [md_table(out), "",
              f"- Full order holds across corners (ours) for {int(out.holds_ours.sum())} of {len(out)} "
              f"(cell, edge) rows; the fastest pin holds for {int(sum(fast))}; the shipped tables' order holds "
              f"for {int(out.holds_shipped.sum())}.", ""]
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "corners.md"
    path.write_text("\n".join(L))
    return path


def _on_grid(slews, loads, slew: float, load: float) -> tuple[int, int] | None:
    """(i, j) of a run point on a shipped grid (relative 1e-6), or None when it is not a shipped point."""
    i, j = int(np.argmin(abs(slews - slew))), int(np.argmin(abs(loads - load)))
    ok = np.isclose(slews[i], slew, rtol=1e-6, atol=0) and np.isclose(loads[j], load, rtol=1e-6, atol=0)
    return (i, j) if ok else None


def side_state_match(lib: str, cells_: list[str], corner: str, build: Path, kind: str = "rc") -> pd.DataFrame:
    """Per cell, related pin, output edge and side state: the median signed cell_* error of that state
    alone against the shipped table, on the shipped points.  Our Liberty holds the slowest state; the
    state whose error is nearest zero is the one the kit's table most likely used.  Arcs whose shipped
    groups carry `when` (hdll) name their state and are left out."""
    rows = []
    for cell in cells_:
        full = cell if cell.startswith(lib + "__") else f"{lib}__{cell}"
        pts = pd.read_csv(out_dir(Path(build), lib, corner, kind) / f"{full}.points.csv")
        pts = pts[shipped_points(pts)]     # the shipped grid's points (no probe, no refined point)
        ship = kit.shipped_cell(full, lib, corner)
        for (out, rp, rising), g in pts.groupby(["pin", "related_pin", "out_rising"]):
            if g.side.nunique() < 2:
                continue
            table = "cell_rise" if rising else "cell_fall"
            groups = [t for t in ship.pins[out].timing if t.related_pin == rp and table in t.tables]
            if not groups or any(t.when for t in groups):
                continue    # the kit states its side states (`when`, hdll): compare.point_errors pairs them
            tabs = [t.tables[table] for t in groups]
            sl = np.array(tabs[0].index_1)
            ld = np.array(tabs[0].index_2)
            v = np.maximum.reduce([np.array(t.values) for t in tabs])
            for side, s in g.groupby("side"):
                errs = []
                for r in s.itertuples():
                    ij = _on_grid(sl, ld, r.slew, r.load)
                    if ij:
                        errs.append((r.delay - v[ij]) / v[ij] * 100)
                if errs:
                    rows.append({"library": lib, "corner": corner, "cell": full.split("__")[-1], "related_pin": rp,
                                 "table": table, "side": side, "n_points": len(errs),
                                 "median_signed_err_pct": float(np.median(errs))})
    df = pd.DataFrame(rows)
    if len(df):
        key = ["library", "corner", "cell", "related_pin", "table"]
        df["ours"] = df.groupby(key).median_signed_err_pct.transform("max") == df.median_signed_err_pct
        df["nearest_shipped"] = df.groupby(key).median_signed_err_pct.transform(lambda e: e.abs().min()) \
            == df.median_signed_err_pct.abs()
        # how far apart the states are: below a few percent the "nearest" state is not a finding
        df["state_spread_pct"] = df.groupby(key).median_signed_err_pct.transform(lambda e: e.max() - e.min())
    return df


def same_pmos_consistency(build: Path, corners=CORNERS, lib: str = "sky130_fd_sc_hd", kind: str = "rc",
                          slew_index: int = 0) -> tuple[pd.DataFrame, pd.DataFrame]:
    """The kit's own consistency at each corner, for the arcs pulled up by one W=1 um hvt PMOS
    (common.find_same_pmos_cells, from the kit's netlists): the shipped large-load cell_rise slope
    (ns/pF, last three loads, smallest slew) per arc, and, for the arcs characterised, ours on the
    same points (our runs on that corner's shipped grid) and ours/shipped.  Returns (per arc, per corner
    summary with the kit share of inv_1's error against the median of our other same-PMOS arcs)."""
    arcs = find_same_pmos_cells()
    rows = []
    for c in corners:
        for cell, pins in arcs:
            ship = kit.shipped_cell(cell, lib, c)
            f = out_dir(Path(build), lib, c, kind) / f"{cell}.json"
            ours = load(f) if f.is_file() else None
            for pin in pins:
                st = next(t for t in ship.pins["Y"].timing if t.related_pin == pin).tables["cell_rise"]
                x = np.array(st.index_2) * 1e12          # pF
                s = large_load_slopes(x, np.array(st.values) * 1e9)[slew_index]
                r = {"corner": c, "cell": cell.split("__")[-1], "pin": pin, "shipped_ns_per_pF": s}
                if ours is not None:
                    ot = next(t for t in ours.pins["Y"].timing if t.related_pin == pin).tables["cell_rise"]
                    ox = np.array(ot.index_2) * 1e12
                    r["ours_ns_per_pF"] = large_load_slopes(ox, np.array(ot.values) * 1e9)[slew_index]
                    r["ours_over_shipped"] = r["ours_ns_per_pF"] / s
                rows.append(r)
    df = pd.DataFrame(rows)
    summ = []
    for c, g in df.groupby("corner", sort=False):
        ours = g.dropna(subset=["ours_over_shipped"]) if "ours_over_shipped" in g else g.iloc[:0]
        inv = ours[ours.cell == "inv_1"]
        peers = ours[ours.cell != "inv_1"]
        r = {"corner": c, "arcs": len(g), "shipped_spread_pct": spread_pct(g.shipped_ns_per_pF),
             "inv_1_shipped_rank": int((g.shipped_ns_per_pF < g[g.cell == "inv_1"].shipped_ns_per_pF.iloc[0]).sum()) + 1}
        if len(ours):
            r["ours_spread_pct"] = spread_pct(ours.ours_ns_per_pF)
        if len(inv) and len(peers):
            ref = float(peers.ours_over_shipped.median())
            r.update(inv_1_ours_over_shipped=float(inv.ours_over_shipped.iloc[0]), peers_ours_over_shipped=ref,
                     peers=", ".join(f"{p.cell} {p.pin}" for p in peers.itertuples()),
                     kit_share_points=kit_share(float(inv.ours_over_shipped.iloc[0]), ref))
        summ.append(r)
    return df, pd.DataFrame(summ)


def _edge_err(rows: pd.DataFrame, ship: Cell, out_rising: bool, pick) -> float:
    """Median |error| of one output edge (cell_* and *_transition, shipped points) when each arc's
    value is taken from the side state `pick(related_pin)` (None: the slowest state, as our Liberty)."""
    errs = []
    g = rows[rows.out_rising == out_rising]
    for (out, rp), a in g.groupby(["pin", "related_pin"]):
        state = pick(rp)
        if state is not None:
            a = a[a.side == state]
        for q, table in (("delay", "cell_rise" if out_rising else "cell_fall"),
                         ("transition", "rise_transition" if out_rising else "fall_transition")):
            tabs = [t.tables[table] for t in ship.pins[out].timing if t.related_pin == rp and table in t.tables]
            sl = np.array(tabs[0].index_1)
            ld = np.array(tabs[0].index_2)
            v = np.maximum.reduce([np.array(t.values) for t in tabs])
            worst = a.groupby(["slew", "load"])[q].max()
            for (s, c), val in worst.items():
                ij = _on_grid(sl, ld, s, c)
                if ij:
                    errs.append((val - v[ij]) / v[ij] * 100)
    return float(np.median(np.abs(errs))) if errs else np.nan


def _characterize_c(args) -> str:
    cell, lib, corner, build = args
    import os
    os.environ["JAGGEDPIN_BUILD"] = str(build)
    characterize_cell(cell, lib, corner, "c", build, log=lambda m: None)
    return cell


def c_models(build: Path, cells_corners: list[tuple[str, str, str]], jobs: int = 4) -> None:
    """The Magic C-only (no R) models of (cell, lib, corner) that the build lacks, characterised here
    (`make` runs rc and plain only): the resistance's share of a miss is measured, not assumed."""
    from concurrent.futures import ProcessPoolExecutor
    todo = sorted({(c, lib, corner, str(build)) for c, lib, corner in cells_corners
                   if not (out_dir(Path(build), lib, corner, "c") / f"{c}.json").is_file()})
    if todo:
        for _, lib, corner, _ in todo:   # parse each shipped header once, before the workers
            kit.header(lib, corner)
            kit.header(lib, kit.DEFAULT_CORNER)
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            list(ex.map(_characterize_c, todo))


def miss_table(build: Path, lib: str, corner: str) -> pd.DataFrame:
    """Every (cell, netlist, edge) row over the specification's bound at (lib, corner), with what was measured
    about it: the same statistic with the side state the kit's table matches best (per arc, by its
    cell_* error), with the Magic C-only netlist (no R: the resistance's share; characterised here
    where the build lacks it), and the plain netlist."""
    p = Path(build) / "accuracy" / f"{lib}__{corner}.edges.csv"
    if not p.is_file():
        return pd.DataFrame()
    edges = pd.read_csv(p)
    c_models(build, [(r.cell, lib, corner) for r in edges[edges.within_bound.eq(False)].itertuples()])
    rows = []
    for r in edges[edges.within_bound.eq(False)].itertuples():
        cell, rising = r.cell, r.edge == "rise"
        short = cell.split("__")[-1]
        out = {"library": lib, "corner": corner, "cell": short, "netlist": r.netlist, "edge": r.edge,
               "median_abs_err_pct": r.median_abs_err_pct, "bound_pct": BOUND[r.netlist]}
        pts = pd.read_csv(out_dir(Path(build), lib, corner, r.netlist) / f"{cell}.points.csv")
        pts = pts[shipped_points(pts)]     # the shipped grid's points (no probe, no refined point)
        ship = kit.shipped_cell(cell, lib, corner)
        sm = side_state_match(lib, [cell], corner, build, r.netlist)
        if len(sm):
            table = "cell_rise" if rising else "cell_fall"
            near = sm[(sm.table == table) & sm.nearest_shipped].set_index("related_pin").side.to_dict()
            out["with_kit_side_state_pct"] = _edge_err(pts, ship, rising, lambda rp: near.get(rp))
            out["side_states_differ"] = ", ".join(sorted(rp for rp, s in near.items()
                                                         if not sm[(sm.table == table) & (sm.related_pin == rp)
                                                                   & (sm.side == s)].ours.iloc[0]))
        for kind in ("c", "plain"):
            f = out_dir(Path(build), lib, corner, kind) / f"{cell}.json"
            if f.is_file():
                d = compare_models([f], lib, corner)
                d = d[d.table.isin(["cell_rise", "rise_transition"] if rising else ["cell_fall", "fall_transition"])]
                out[f"{kind}_netlist_pct"] = float(np.median(np.abs(d.err_pct)))
        rows.append(out)
    return pd.DataFrame(rows)
