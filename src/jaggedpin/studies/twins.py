"""hd against hdll, pin by pin: which library's twin is faster per related pin, and does the
fast pin stay the fast pin.  Reads our characterised models (build/lib/...json) and, beside
them for comparison only, the shipped tables; nothing is simulated here.

The two libraries ship the same index_1 (input transition) but different index_2 (load) grids,
so both are read at common points by the bilinear interpolation OpenSTA uses (model.lookup.interpolate):
fixed (slew, load) points, and a fanout point where each cell drives H times its own pin's
capacitance (load = H * C_pin), which compares the pins at equal electrical effort.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..check.compare import worst_table
from ..errors import MissingInput
from ..model import Cell, load
from ..model.lookup import interpolate
from ..paths import make_command, out_dir
from ..report.format import md_table, run_date

HD, HDLL = "sky130_fd_sc_hd", kit.HDLL
# (hd cell, hdll cell, note).  hdll has no a2111oi: its stand-in is a211oi_1, the same kind of stack
# (an AOI: A1/A2 in series in the pull-down, A1||A2 at the rail end of a series PMOS chain, the
# OR inputs as single series PMOS and parallel NMOS) with one series PMOS fewer (no D1).
PAIRS = [(c, c, "") for c in ("inv_1", "inv_4", "nand2_8", "nand4_1", "nor3_2", "a21oi_1", "o21ai_2",
                              "mux2i_1", "xnor2_1")]
STAND_IN_PAIR = (*kit.STAND_IN,
            "stand-in: hdll has no a2111oi; a211oi_1 is the same AOI stack (A1-A2 NMOS series, "
            "(A1||A2)-B1-C1 PMOS series) with one series PMOS (D1) fewer")
TWIN_OF_STAND_IN = ("a211oi_1", "a211oi_1", "true twin of the stand-in")


SLEW = 53.1329e-12                # index_1[2] of both libraries' grids
LOADS = (2e-15, 10e-15)           # inside both libraries' load ranges for every cell here
H = 4.0                           # fanout point: load = H * C_pin


def _tables(model: Cell, out: str, related: str, table: str):
    """The worst (largest at each point) of a related pin's timing groups: (index_1, index_2, values), SI."""
    t = worst_table(model, out, related, table)
    return None if t is None else (np.array(t.index_1), np.array(t.index_2), np.array(t.values))


def _pin_cap(model: Cell, pin: str) -> float:
    return float(model.pins[pin].capacitance)


def _models(lib: str, corner: str, cell: str, build: Path) -> tuple[Cell, Cell]:
    full = f"{lib}__{cell}"
    ours = load(out_dir(build, lib, corner, "rc") / f"{full}.json")
    return ours, kit.shipped_cell(full, lib, corner)


def compare_pair(hd: str, hdll: str, note: str, corner: str, build: Path) -> pd.DataFrame:
    """Per common related pin, edge and point: hd and hdll delays (ours and shipped)."""
    (o_hd, s_hd), (o_ll, s_ll) = _models(HD, corner, hd, build), _models(HDLL, corner, hdll, build)
    outs = [p for p, v in o_hd.pins.items() if v.direction == "output"]
    rows = []
    for out in outs:
        pins_hd = {t.related_pin for t in o_hd.pins[out].timing}
        pins_ll = {t.related_pin for t in o_ll.pins[out].timing}
        for rp in sorted(pins_hd & pins_ll):
            cin = {"hd": _pin_cap(o_hd, rp), "hdll": _pin_cap(o_ll, rp)}
            cin_s = {"hd": _pin_cap(s_hd, rp), "hdll": _pin_cap(s_ll, rp)}
            for table in ("cell_rise", "cell_fall"):
                t = {("hd", "ours"): _tables(o_hd, out, rp, table),
                     ("hdll", "ours"): _tables(o_ll, out, rp, table),
                     ("hd", "shipped"): _tables(s_hd, out, rp, table),
                     ("hdll", "shipped"): _tables(s_ll, out, rp, table)}
                points = [(f"{L * 1e15:g} fF", {lib: L for lib in ("hd", "hdll")}, {lib: L for lib in ("hd", "hdll")})
                          for L in LOADS]
                points.append((f"H={H:g}", {lib: H * cin[lib] for lib in cin}, {lib: H * cin_s[lib] for lib in cin_s}))
                for label, load_ours, load_ship in points:
                    r = {"corner": corner, "hd_cell": hd, "hdll_cell": hdll, "note": note, "pin": out,
                         "related_pin": rp, "table": table, "slew_ps": SLEW * 1e12, "point": label,
                         "hd_cin_fF": cin["hd"] * 1e15, "hdll_cin_fF": cin["hdll"] * 1e15}
                    for lib in ("hd", "hdll"):
                        for src, loads in (("ours", load_ours), ("shipped", load_ship)):
                            i1, i2, v = t[(lib, src)]
                            r[f"{lib}_{src}_ps"] = interpolate(i1, i2, v, SLEW, loads[lib]) * 1e12
                    r["hdll_over_hd_ours"] = r["hdll_ours_ps"] / r["hd_ours_ps"]
                    r["hdll_over_hd_shipped"] = r["hdll_shipped_ps"] / r["hd_shipped_ps"]
                    rows.append(r)
    return pd.DataFrame(rows)


def fast_pins(df: pd.DataFrame) -> pd.DataFrame:
    """Per pair, output edge and point: related pins fastest first, in hd and in hdll (ours and shipped)."""
    rows = []
    for (corner, hd, hdll, table, point), g in df.groupby(["corner", "hd_cell", "hdll_cell", "table", "point"], sort=False):
        if len(g) < 2:
            continue
        order = {k: list(g.sort_values(f"{k}_ps").related_pin) for k in
                 ("hd_ours", "hdll_ours", "hd_shipped", "hdll_shipped")}
        rows.append({"corner": corner, "hd_cell": hd, "hdll_cell": hdll, "table": table, "point": point,
                     "hd_ours": " < ".join(order["hd_ours"]), "hdll_ours": " < ".join(order["hdll_ours"]),
                     "same_fastest_ours": order["hd_ours"][0] == order["hdll_ours"][0],
                     "same_order_ours": order["hd_ours"] == order["hdll_ours"],
                     "same_fastest_shipped": order["hd_shipped"][0] == order["hdll_shipped"][0]})
    return pd.DataFrame(rows)


def run(corner: str, build: Path, pairs=None) -> dict:
    pairs = pairs if pairs is not None else PAIRS + [STAND_IN_PAIR, TWIN_OF_STAND_IN]
    have = [p for p in pairs if (out_dir(build, HD, corner, "rc") / f"{HD}__{p[0]}.json").is_file()
            and (out_dir(build, HDLL, corner, "rc") / f"{HDLL}__{p[1]}.json").is_file()]
    if not have:
        return {"pairs": [], "delays": pd.DataFrame(), "fast": pd.DataFrame(), "missing": list(pairs)}
    df = pd.concat([compare_pair(*p, corner, build) for p in have], ignore_index=True)
    return {"pairs": have, "delays": df, "fast": fast_pins(df),
            "missing": [p for p in pairs if p not in have]}


def write_report(corners, build: Path, reports: Path) -> Path:
    """reports/twins.md and twins.csv: hd and hdll side by side, per pin, edge and corner."""
    runs = [run(c, Path(build)) for c in corners]
    runs = [r for r in runs if r["pairs"]]
    if not runs:
        first = out_dir(Path(build), HDLL, corners[0], "rc") / f"{HDLL}__{PAIRS[0][1]}.json"
        raise MissingInput(f"missing {first}: no corner has both hd and hdll models (rc) of a twin pair; "
                           f"run `{make_command('corner-libs', build=build)}` first")
    delays = pd.concat([r["delays"] for r in runs], ignore_index=True)
    fast = pd.concat([r["fast"] for r in runs], ignore_index=True)
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    delays.to_csv(reports / "twins.csv", index=False, float_format="%.4g")
    L = ["# hd against hdll, pin by pin", "",
         f"`jaggedpin twins` writes this file ({run_date()}) from our characterised models (Magic R+C netlists, ngspice; "
         "hdll extracted from the library GDS) and, for comparison, the shipped tables. The two libraries "
         f"share index_1 but not index_2, so both are read by OpenSTA's bilinear interpolation at input "
         f"transition {SLEW * 1e12:.1f} ps and at common points: fixed loads ({', '.join(f'{x * 1e15:g} fF' for x in LOADS)}) "
         f"and a fanout point where each cell drives H = {H:g} times its own pin's measured capacitance "
         "(equal electrical effort). Ratio = hdll delay / hd delay: above 1, hd is faster.", "",
         f"Stand-in ({STAND_IN_PAIR[0]} -> {STAND_IN_PAIR[1]}): {STAND_IN_PAIR[2].removeprefix('stand-in: ')}. hdll has neither a2111oi nor o2111ai; a211oi_1 is the nearest cell of "
         "the same kind of stack. Its true hd twin (hd a211oi_1) is compared as well, so the stand-in's "
         "effect (one series PMOS fewer) is separated from the library's.", ""]
    missing = sorted({p for r in runs for p in r["missing"]})
    if missing:
        L += [f"Not compared (models missing under build/lib): {missing}.", ""]
    for r in runs:
        c = r["delays"].corner.iloc[0]
        d = r["delays"]
        L += [f"## {c}", ""]
        pt = d[d.point == f"H={H:g}"].copy()
        pt["edge"] = pt.table.str.replace("cell_", "")
        pt = pt.assign(pair=[f"{a}" if a == b else f"{a} / {b}" for a, b in zip(pt.hd_cell, pt.hdll_cell)])
        cols = ["pair", "related_pin", "edge", "hd_cin_fF", "hdll_cin_fF", "hd_ours_ps", "hdll_ours_ps",
                "hdll_over_hd_ours", "hdll_over_hd_shipped"]
        L += [f"At H = {H:g} (load = {H:g} x the pin's own capacitance), ours and shipped:", "",
              md_table(pt[cols], "{:.2f}"), ""]
        for lbl in [f"{x * 1e15:g} fF" for x in LOADS]:
            q = d[d.point == lbl]
            faster = (q.hdll_over_hd_ours > 1).mean() * 100
            L += [f"- At {lbl}: hd faster on {faster:.0f}% of {len(q)} (pin, edge) rows (ours); median ratio "
                  f"{q.hdll_over_hd_ours.median():.3f} ours, {q.hdll_over_hd_shipped.median():.3f} shipped."]
        faster = (pt.hdll_over_hd_ours > 1).mean() * 100
        L += [f"- At H = {H:g}: hd faster on {faster:.0f}% of {len(pt)} rows (ours); median ratio "
              f"{pt.hdll_over_hd_ours.median():.3f} ours, {pt.hdll_over_hd_shipped.median():.3f} shipped."]
        twins_only = pt[pt.hd_cell == pt.hdll_cell]
        for e, g in twins_only.groupby("edge"):
            L.append(f"- True twins at H = {H:g}, output {e}: hdll/hd {g.hdll_over_hd_ours.min():.2f}-"
                     f"{g.hdll_over_hd_ours.max():.2f} (median {g.hdll_over_hd_ours.median():.3f}) ours, "
                     f"median {g.hdll_over_hd_shipped.median():.3f} shipped; hd faster on "
                     f"{(g.hdll_over_hd_ours > 1).sum()} of {len(g)} pins.")
        L += [""]
        f = r["fast"]
        if len(f):
            fh = f[f.point == f"H={H:g}"]
            L += ["Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:", "",
                  md_table(fh.drop(columns=["corner", "point"])), "",
                  f"Same fastest pin in hd and hdll (ours): {int(f.same_fastest_ours.sum())} of {len(f)} "
                  f"(cell, edge, point) rows; same full order: {int(f.same_order_ours.sum())}; shipped tables "
                  f"agree on the fastest pin in {int(f.same_fastest_shipped.sum())} of {len(f)}.", ""]
    path = reports / "twins.md"
    path.write_text("\n".join(L))
    return path
