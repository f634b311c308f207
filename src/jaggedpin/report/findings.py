"""Findings a designer can act on: which pin of each gate is the fast one, with ties measured and the
kit's disagreements sized; the lever of input ordering; rise against fall and the side-state spread
above a floor.  From what characterize wrote under build/ (cell models, sweep points, off-grid
playback rows) and, for comparison only, the shipped tables.  Nothing is simulated here.

Two pins are a tie when their delays differ by no more than the margin of the tables that rank them:
- ours: twice the run-to-run spread of two fresh builds (check.repeat: each pin's value may move by it)
  plus each pin's off-grid error next to the point (the worst |Liberty - ngspice| of that pin's table
  among the playback probes in the grid intervals touching the point: a designer's point lies between
  grid points, where our order is read by interpolation);
- the kit's: its own spread for one device (check.kit_consistency): two pins of one cell pulled up by
  the same PMOS differ by that much in its tables, so a smaller difference is not an order.
Where ours and the kit's order a pair oppositely, each beyond its own margin, the kit disagrees.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..check import compare, repeat
from ..check.kit_consistency import kit_margin_pct
from ..errors import JaggedpinError
from ..model import Cell, Table, load
from ..paths import out_dir, report_dir
from .accuracy import common_points, sweep_rows
from .format import md_table, run_date, short

# the three operating points: positions on the corner's shipped index (slew, load)
POINTS = (("fast input, light load", "first"), ("middle of the grid", "middle"), ("slow input, heavy load", "last"))
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
RANKED_TYPES = ("combinational",)      # arcs whose pins a designer can swap (not enables, not clocks)
LECTURE = ("Lecture 10: Performance Optimization for Complex CMOS Gates, sections \"Fast complex gates: "
           "technique #2\" (input re-ordering: the critical path on the transistor nearest the output) and "
           "\"Sizing and ordering effects\" (its example: input ordering saves 6%)")


class FindingsError(JaggedpinError):
    """A characterised cell whose findings cannot be made (no shipped table to rank against, no probe)."""


@dataclass(frozen=True)
class Margins:
    """The inputs of the tie margins: run-to-run (ps) and the kit's one-device spread (%), with sources."""
    repeat_ps: float
    repeat_source: str
    kit_pct: float
    kit_source: str


def point_index(n: int, where: str) -> int:
    return {"first": 0, "middle": n // 2, "last": n - 1}[where]


# --- ties and orders ---------------------------------------------------------------------------

def ours_margin(err_a: float, err_b: float, repeat_s: float) -> float:
    """The difference (s) below which two of our pins are a tie: each value may move by the run-to-run
    spread, and each is read off-grid within its own playback error."""
    return 2.0 * repeat_s + err_a + err_b


def kit_margin(d_a: float, d_b: float, kit_pct: float) -> float:
    """The difference (s) below which two of the kit's pins are a tie: its one-device spread of the
    smaller delay."""
    return kit_pct / 100.0 * min(abs(d_a), abs(d_b))


def is_tie(d_a: float, d_b: float, margin: float) -> bool:
    return abs(d_a - d_b) <= margin


def ranked(delays: dict[str, float], margin) -> dict:
    """One side's order at a point: the fastest pin, the slowest, their difference (s and % of the
    slowest's delay), and the pins that tie with the fastest (margin(a, b) in s)."""
    order = sorted(delays, key=lambda p: (delays[p], p))
    fast, slow = order[0], order[-1]
    ties = [p for p in order[1:] if is_tie(delays[fast], delays[p], margin(fast, p))]
    diff = delays[slow] - delays[fast]
    return {"order": order, "fast": fast, "slow": slow, "diff": diff,
            "diff_pct": diff / delays[slow] * 100.0 if delays[slow] > 0 else np.nan, "ties": ties}


def disagreements(ours: dict[str, float], kit_d: dict[str, float], m_ours, m_kit) -> list[dict]:
    """Pairs the two sides order oppositely, each beyond its own margin: (ahead in the kit, ahead in
    ours, the kit's difference and ours in % of the slower pin's delay), the kit's largest first."""
    out = []
    pins = sorted(ours)
    for i, a in enumerate(pins):
        for b in pins[i + 1:]:
            for x, y in ((a, b), (b, a)):      # the kit has x ahead of y, ours y ahead of x
                if (kit_d[y] - kit_d[x] > m_kit(x, y)) and (ours[x] - ours[y] > m_ours(x, y)):
                    out.append({"kit_ahead": x, "ours_ahead": y,
                                "kit_pct": (kit_d[y] - kit_d[x]) / kit_d[y] * 100.0,
                                "ours_pct": (ours[x] - ours[y]) / ours[x] * 100.0})
    return sorted(out, key=lambda d: -d["kit_pct"])


# --- the tables at the three points ------------------------------------------------------------

def ranked_outputs(model: Cell) -> dict[str, list[str]]:
    """Per output pin, its related pins of the ranked timing types (two or more, or one)."""
    out = {}
    for name, pin in model.pins.items():
        if pin.direction not in ("output", "inout"):
            continue
        rel = sorted({t.related_pin for t in pin.timing if (t.timing_type or "combinational") in RANKED_TYPES})
        if rel:
            out[name] = rel
    return out


def shipped_table(ship: Cell, cell: str, out: str, related: str, table: str) -> Table:
    t = compare.worst_table(ship, out, related, table) if out in ship.pins else None
    if t is None:
        raise FindingsError(f"{cell}: the kit ships no {table} for {related}->{out}; nothing to rank against")
    return t


def at_points(table: Table, slews, loads, what: str) -> np.ndarray:
    """A table's values at the shipped grid points (ours holds them: characterize.grids)."""
    oi = compare.positions(slews, table.index_1, what)
    oj = compare.positions(loads, table.index_2, what)
    return np.array(table.values, float)[np.ix_(oi, oj)]


def offgrid_error(rows: pd.DataFrame, out: str, related: str, table: str, slews, loads, i: int, j: int,
                  cell: str) -> tuple[float, str]:
    """The worst |Liberty - ngspice| (s) of one pin's table among the playback probes in the shipped
    grid intervals touching point (i, j); the table's worst over all its probes when none lies there
    (said in the second value).  No probe of the table at all is an error naming it."""
    mine = rows[(rows.pin == out) & (rows.related_pin == related) & (rows.table == table)
                & (rows.failure.fillna("") == "")]
    if mine.empty:
        raise FindingsError(f"{cell}: no off-grid playback of {related}->{out} {table}; no margin for its order")
    lo_s, hi_s = slews[max(i - 1, 0)], slews[min(i + 1, len(slews) - 1)]
    lo_l, hi_l = loads[max(j - 1, 0)], loads[min(j + 1, len(loads) - 1)]
    near = mine[(mine.slew >= lo_s) & (mine.slew <= hi_s) & (mine.load >= lo_l) & (mine.load <= hi_l)]
    use = near if len(near) else mine
    return float((use.liberty - use.spice).abs().max()), ("next to the point" if len(near) else "the table's worst")


def pin_points(cell: str, model: Cell, ship: Cell, offgrid: pd.DataFrame, margins: Margins) -> pd.DataFrame:
    """Per output, edge and operating point: our order and the kit's, ties, disagreements."""
    rows = []
    for out, related in ranked_outputs(model).items():
        if len(related) < 2:
            continue
        for edge, table in EDGES:
            ours_t = {r: compare.worst_table(model, out, r, table) for r in related}
            kit_t = {r: shipped_table(ship, cell, out, r, table) for r in related}
            ref = kit_t[related[0]]
            slews, loads = ref.index_1, ref.index_2
            ours_v = {r: at_points(t, slews, loads, f"{cell} {r}->{out} {table}") for r, t in ours_t.items()}
            kit_v = {r: np.array(t.values, float) for r, t in kit_t.items()}
            for name, where in POINTS:
                i, j = point_index(len(slews), where), point_index(len(loads), where)
                o = {r: float(v[i, j]) for r, v in ours_v.items()}
                k = {r: float(v[i, j]) for r, v in kit_v.items()}
                errs = {r: offgrid_error(offgrid, out, r, table, slews, loads, i, j, cell) for r in related}
                m_o = lambda a, b: ours_margin(errs[a][0], errs[b][0], margins.repeat_ps * 1e-12)  # noqa: E731
                m_k = lambda a, b: kit_margin(k[a], k[b], margins.kit_pct)  # noqa: E731
                ro, rk = ranked(o, m_o), ranked(k, m_k)
                dis = disagreements(o, k, m_o, m_k)
                rows.append({
                    "cell": cell, "pin": out, "edge": edge, "point": name, "i_slew": i, "i_load": j,
                    "slew_ps": slews[i] * 1e12, "load_fF": loads[j] * 1e15,
                    "ours_fast": ro["fast"], "ours_slow": ro["slow"], "ours_diff_ps": ro["diff"] * 1e12,
                    "ours_diff_pct": ro["diff_pct"], "ours_ties": " ".join(ro["ties"]),
                    "ours_margin_ps": max(m_o(ro["fast"], p) for p in related if p != ro["fast"]) * 1e12,
                    "kit_fast": rk["fast"], "kit_slow": rk["slow"], "kit_diff_ps": rk["diff"] * 1e12,
                    "kit_diff_pct": rk["diff_pct"], "kit_ties": " ".join(rk["ties"]),
                    "disagreement": (f"kit {dis[0]['kit_ahead']} ahead of {dis[0]['ours_ahead']} by "
                                     f"{dis[0]['kit_pct']:.1f}%, ours {dis[0]['ours_ahead']} ahead by "
                                     f"{dis[0]['ours_pct']:.1f}%") if dis else "",
                    "disagree_kit_pct": dis[0]["kit_pct"] if dis else np.nan,
                    "ours_order": " < ".join(ro["order"]), "kit_order": " < ".join(rk["order"]),
                    "offgrid_where": ", ".join(sorted({w for _, w in errs.values()}))})
    return pd.DataFrame(rows)


def lever(cell: str, model: Cell, ship: Cell) -> pd.DataFrame:
    """For each output with two or more pins: the delay saved by putting the latest-arriving signal on the
    fast pin rather than the slow one, at the three points.  A signal's edge may be either, so each pin is
    taken at the mean of its cell_rise and cell_fall; ours beside the kit's, each with its own pins."""
    rows = []
    for out, related in ranked_outputs(model).items():
        if len(related) < 2:
            continue
        ref = shipped_table(ship, cell, out, related[0], "cell_rise")
        slews, loads = ref.index_1, ref.index_2
        mean_o, mean_k = {}, {}
        for r in related:
            o = [at_points(compare.worst_table(model, out, r, t), slews, loads, f"{cell} {r}->{out} {t}")
                 for _, t in EDGES]
            k = [shipped_table(ship, cell, out, r, t) for _, t in EDGES]
            for t in k:
                if t.index_1 != slews or t.index_2 != loads:
                    raise FindingsError(f"{cell}: the kit's {r}->{out} tables are on another grid than "
                                        f"{related[0]}'s cell_rise")
            mean_o[r] = (o[0] + o[1]) / 2.0
            mean_k[r] = (np.array(k[0].values, float) + np.array(k[1].values, float)) / 2.0
        for name, where in POINTS:
            i, j = point_index(len(slews), where), point_index(len(loads), where)
            row = {"cell": cell, "pin": out, "point": name, "slew_ps": slews[i] * 1e12, "load_fF": loads[j] * 1e15}
            for side, mean in (("ours", mean_o), ("kit", mean_k)):
                d = {r: float(v[i, j]) for r, v in mean.items()}
                fast, slow = min(d, key=lambda p: (d[p], p)), max(d, key=lambda p: (d[p], p))
                row.update({f"{side}_fast": fast, f"{side}_slow": slow, f"{side}_saved_ps": (d[slow] - d[fast]) * 1e12,
                            f"{side}_saved_pct": (d[slow] - d[fast]) / d[slow] * 100.0})
            rows.append(row)
    return pd.DataFrame(rows)


# --- rise against fall, side states: above a floor ---------------------------------------------

def floor_mask(values: np.ndarray) -> np.ndarray:
    """Points of a delay table (rows slew increasing, columns load) at or above the floor: the delay at
    the fastest input slew and the same load.  Below it the input ramp, not the gate, sets the delay: the
    output crosses its threshold before the input has moved far, the delay falls with a slower input and
    passes through zero (inv_1's cell_fall at 1.5 ns and a light load)."""
    v = np.asarray(values, float)
    return v >= v[0:1, :]


def rise_fall(cell: str, model: Cell) -> pd.DataFrame:
    """Per output and related pin: cell_rise / cell_fall on the points both tables hold, where both are
    at or above their floor (floor_mask); the excluded points counted; the middle point's ratio where
    it is kept."""
    rows = []
    for out, related in ranked_outputs(model).items():
        for r in related:
            rise_t, fall_t = (compare.worst_table(model, out, r, t) for _, t in EDGES)
            if rise_t is None or fall_t is None:
                raise FindingsError(f"{cell}: {r}->{out} lacks cell_rise or cell_fall")
            rise, fall = common_points(rise_t, fall_t)
            keep = floor_mask(rise) & floor_mask(fall)
            ratio = rise / fall
            i, j = rise.shape[0] // 2, rise.shape[1] // 2
            kept = ratio[keep]
            rows.append({"cell": cell, "pin": out, "related_pin": r, "points": int(ratio.size),
                         "excluded": int((~keep).sum()),
                         "rise_over_fall_mid": float(ratio[i, j]) if keep[i, j] else np.nan,
                         "min_kept": float(kept.min()), "max_kept": float(kept.max())})
    return pd.DataFrame(rows, columns=["cell", "pin", "related_pin", "points", "excluded", "rise_over_fall_mid",
                                       "min_kept", "max_kept"])


def side_state_spread(rows: pd.DataFrame, threshold_pct: float = 5.0) -> pd.DataFrame:
    """Where several side-input states sensitise one arc: (slowest - fastest) / fastest delay over those
    states, per (slew, load) point at or above every state's floor (floor_mask: its delay at the fastest
    slew and the same load); the excluded points counted; the states named."""
    out = []
    if "on_shipped" in rows:          # the shipped grid's points: every run's, however each index is refined
        rows = rows[rows.on_shipped.astype(bool)]
    for (cell, rp, pin, sense, rising), g in rows.groupby(["cell", "related_pin", "pin", "timing_sense", "input_rising"]):
        if g.side.nunique() < 2:      # states of one group, or of several `when` groups (hdll)
            continue
        piv = g.pivot_table(index=["slew", "load"], columns="side", values="delay").sort_index()
        # each state's floor per load: its delay at the fastest slew of that load
        floors = piv.groupby(level="load").transform("first")
        keep = (piv >= floors).all(axis=1) & piv.notna().all(axis=1)
        kept = piv[keep]
        spread = (kept.max(axis=1) - kept.min(axis=1)) / kept.min(axis=1) * 100.0
        worst = spread.idxmax()
        mean_by_state = kept.mean()
        out.append({"cell": cell, "related_pin": rp, "pin": pin, "timing_sense": sense,
                    "input_edge": "rise" if rising else "fall", "states": g.side.nunique(),
                    "points": len(piv), "excluded": int((~keep).sum()),
                    "median_spread_pct": float(spread.median()), "max_spread_pct": float(spread.max()),
                    "at_slew_ps": worst[0] * 1e12, "at_load_fF": worst[1] * 1e15,
                    "slowest_state": mean_by_state.idxmax(), "fastest_state": mean_by_state.idxmin(),
                    "over_threshold": bool(spread.max() > threshold_pct)})
    return pd.DataFrame(out, columns=["cell", "related_pin", "pin", "timing_sense", "input_edge", "states", "points",
                                      "excluded", "median_spread_pct", "max_spread_pct", "at_slew_ps", "at_load_fF",
                                      "slowest_state", "fastest_state", "over_threshold"])


# --- one line per cell -------------------------------------------------------------------------

def _pct_range(vals) -> str:
    lo, hi = min(vals), max(vals)
    return f"{lo:.0f}%" if round(lo) == round(hi) else f"{lo:.0f}-{hi:.0f}%"


def cell_line(cell: str, model: Cell, pts: pd.DataFrame, status: str, run: str) -> str:
    """What a designer reads first: per cell, the fast pin per edge (ties named), how far ahead, and
    whether the kit agrees beyond the margins."""
    name = short(cell)
    outs = ranked_outputs(model)
    if not outs:
        return f"- {name}: no combinational arc to order (its arcs are clocked or enables) [{status}; {run}]"
    if all(len(r) < 2 for r in outs.values()):
        pins = ", ".join(f"{r[0]}->{o}" for o, r in outs.items())
        return f"- {name}: one input per output ({pins}); nothing to order [{status}; {run}]"
    parts = []
    for out in outs:
        mine = pts[(pts.cell == cell) & (pts.pin == out)]
        if mine.empty:
            continue
        per_edge = {}
        for edge, _ in EDGES:
            e = mine[mine.edge == edge]
            lead = ["=".join([r.ours_fast] + (r.ours_ties.split() if r.ours_ties else [])) for r in e.itertuples()]
            per_edge[edge] = (lead, e)
        words = []
        same_all = len({x for lead, _ in per_edge.values() for x in lead}) == 1
        if same_all:
            lead = per_edge["rise"][0][0]
            slow = sorted(set(mine.ours_slow))
            tie = "=" in lead
            words.append(f"{lead} {'tie as the fast pins' if tie else 'is the fast pin'} on both edges at the three points, "
                         f"{_pct_range(mine.ours_diff_pct)} ahead of {'/'.join(slow)}")
        else:
            for edge, (lead, e) in per_edge.items():
                if len(set(lead)) == 1:
                    words.append(f"on {edge} {lead[0]} at the three points ({_pct_range(e.ours_diff_pct)} ahead of "
                                 f"{'/'.join(sorted(set(e.ours_slow)))})")
                else:
                    words.append(f"on {edge} " + ", ".join(f"{x} at the {p.split(',')[0]}" for x, p in zip(lead, e.point)))
        dis = mine[mine.disagreement != ""]
        if dis.empty:
            words.append("the kit agrees (no pair ordered oppositely beyond both margins)")
        else:
            w = dis.loc[dis.disagree_kit_pct.idxmax()]
            words.append(f"a disagreement at {len(dis)} of {len(mine)} (edge, point): on {w.edge} at the "
                         f"{w.point.split(',')[0]} the {w.disagreement}")
        parts.append((f"{out}: " if len(outs) > 1 else "") + "; ".join(words))
    return f"- {name}: " + " | ".join(parts) + f" [{status}; {run}]"


# --- the report --------------------------------------------------------------------------------

def margins_for(lib: str, corner: str, kind: str, repeat_csv: Path) -> Margins:
    rep_ps, rep_src = repeat.spread_ps(repeat.read(repeat_csv), lib, corner, kind)
    kit_pct, kit_src = kit_margin_pct(lib, corner)
    return Margins(rep_ps, rep_src, kit_pct, kit_src)


def write_findings(cells: list[str], lib: str, corner: str, build: Path, reports: Path, kind: str,
                   offgrid: pd.DataFrame, status: dict[str, str], repeat_csv: Path | None = None) -> dict:
    """<report dir>/findings.md for one (library, corner) run on one netlist kind; status: per cell, the
    written / left-out state of its models (report.written)."""
    repeat_csv = Path(reports) / "repeat.csv" if repeat_csv is None else Path(repeat_csv)
    margins = margins_for(lib, corner, kind, repeat_csv)
    folder = out_dir(build, lib, corner, kind)
    models = {c: load(folder / f"{c}.json") for c in cells}
    ships = {c: kit.shipped_cell(c, lib, corner) for c in cells}
    pts = pd.concat([pin_points(c, models[c], ships[c], offgrid[offgrid.cell == c], margins) for c in cells]
                    + [pd.DataFrame()], ignore_index=True)
    lev = pd.concat([lever(c, models[c], ships[c]) for c in cells] + [pd.DataFrame()], ignore_index=True)
    ratio = pd.concat([rise_fall(c, models[c]) for c in cells], ignore_index=True)
    sweeps = sweep_rows(cells, lib, corner, kind, build)
    spread = side_state_spread(sweeps[sweeps.measurement == "combinational"] if "measurement" in sweeps else sweeps)
    run = f"{short(lib)} {corner.split('_')[0]} {kind}, `jaggedpin compare` {run_date()}"
    L = [f"# Findings ({lib}, {corner}, {kind} netlists)", "",
         f"Generated by `jaggedpin compare` ({run_date()}) from our ngspice sweeps, our off-grid playback and, for "
         "comparison only, the shipped tables. Each line below names its run and its models' state in the written "
         "libraries (GAPS.md lists what is left out and why).", "",
         "## Which pin is the fast one", ""]
    L += [cell_line(c, models[c], pts, status.get(c, "not judged"), run) for c in cells]
    L += ["", "## The tie margins", "",
          "Two pins whose delays differ by no more than the margin of the tables that rank them are a tie:",
          f"- ours: 2 x the run-to-run spread ({margins.repeat_ps:.3g} ps; {margins.repeat_source}) plus each pin's "
          "off-grid error next to the point (the worst |Liberty - ngspice| of that pin's table among this run's "
          "playback probes in the grid intervals touching the point; `ours_margin_ps` below is the largest over the "
          "fast pin's pairs);",
          f"- the kit's: {margins.kit_pct:.1f}% of the smaller delay, the kit's own spread for one device "
          f"({margins.kit_source}).",
          "- A disagreement: a pair ours orders one way and the kit the other, each beyond its own margin.", ""]
    if len(pts):
        first = pts.groupby("point", sort=False).first()
        L += ["## Per output edge at three points", "",
              "Points on the corner's shipped index (the first, middle and last of each axis): " +
              "; ".join(f"{p}: slew index {int(r.i_slew)}, load index {int(r.i_load)}" for p, r in first.iterrows()) +
              " (values per cell: each cell's own load index). Differences in % of the slower pin's delay.", ""]
        cols = ["cell", "pin", "edge", "point", "slew_ps", "load_fF", "ours_fast", "ours_slow", "ours_diff_ps",
                "ours_diff_pct", "ours_ties", "ours_margin_ps", "kit_fast", "kit_slow", "kit_diff_ps", "kit_diff_pct",
                "kit_ties", "disagreement"]
        L += [md_table(pts[cols].assign(cell=pts.cell.map(short), point=pts.point.str.split(",").str[0])), ""]
        far = pts[pts.offgrid_where.str.contains("worst")]
        if len(far):
            L += [f"- {len(far)} of {len(pts)} rows took a pin's off-grid error as its table's worst: no playback "
                  "probe lies in the intervals next to the point.", ""]
    if len(lev):
        L += ["## The lever: which pin the latest signal should drive", "",
              "The delay saved by putting the latest-arriving signal on the fast pin rather than the slow one, "
              "each pin at the mean of its cell_rise and cell_fall (the signal's edge may be either), in ps and % "
              "of the slow pin's; ours beside the kit's. The claim it is read beside (not a pass mark): "
              f"{LECTURE}.", "",
              md_table(lev.assign(cell=lev.cell.map(short), point=lev.point.str.split(",").str[0])), ""]
    L += ["## Rise against fall", "",
          "cell_rise / cell_fall per related pin on the points both tables hold, only where both delays are at "
          "or above their floor: the delay at the fastest input slew and the same load (below it the input ramp, "
          "not the gate, sets the delay, which falls with a slower input and passes through zero). `excluded` "
          "counts the points left out; the middle point's ratio is blank where it is one of them.", "",
          md_table(ratio.assign(cell=ratio.cell.map(short)), "{:.2f}"), "",
          "## Side-state spread", "",
          "Where several side-input states sensitise one arc, (slowest - fastest) / fastest delay over those "
          "states, per shipped grid point at or above every state's floor (as above; `excluded` counts the rest); "
          "the Liberty holds the slowest state at every point. Arcs over 5% are marked.", "",
          md_table(spread.assign(cell=spread.cell.map(short)), "{:.1f}"), ""]
    rdir = report_dir(reports, lib, corner)
    rdir.mkdir(parents=True, exist_ok=True)
    (rdir / "findings.md").write_text("\n".join(L))
    return {"points": pts, "lever": lev, "ratio": ratio, "spread": spread, "margins": margins}
