"""Pin limits: the kit's rule fitted over its shipped Liberty, ours set beside the shipped ones, and the
gate on every written file.

The rule is model.limits.  `kit_fit` applies it, and the other candidate rules, to every pin of the
shipped libraries (hd and hdll at three corners; the kit read for comparison only) and sets each beside
the shipped limit.  `ours` sets the limits written in our per-cell Liberty beside the rule on the same
file's tables and beside the shipped limits.  `file_verdicts` is the gate: each limit a written file
holds against the rule applied to that file's own tables (report.bounds.LIMITS), a missing one (or one
the rule does not give) FAILs; `jaggedpin compare`, `jaggedpin limits` and tests/test_release.py call it.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Callable

import pandas as pd

from .. import kit
from ..errors import JaggedpinError, MissingInput
from ..liberty.read import read_library
from ..model import Cell
from ..model import limits as rule
from ..paths import characterize_command, out_dir, require_results
from ..report import bounds, gaps
from ..report.format import atomic_csv, md_table, run_date, short

# the shipped libraries the rule is fitted over: every cell of each
KIT_SETS = tuple((lib, c) for lib in (kit.DEFAULT_LIB, kit.HDLL)
                 for c in ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"))
EXACT, CLOSE, NEAR = 0.01, 1.0, 5.0     # % bands of the fit's table (0.01%: the shipped file's printed digits)


class LimitsError(JaggedpinError):
    """A written file's limits cannot be judged (no default_max_transition in its header, tables the
    rule cannot read); the message names the file and cell."""


# --- candidate rules: (cell, pin, default_max_transition) -> value (SI) or None --------------------

def _first_slew(t):
    return [t.index_1[0]]


def _first_arc(pin) -> list:
    """The transition tables of the pin's first related pin (the file's order): the arc the kit searched."""
    groups = [tg for tg in pin.timing if any(n in rule.TRANSITIONS and t.kind == "delay" for n, t in tg.tables.items())]
    first = groups[0].related_pin if groups else None
    return [t for tg in groups if tg.related_pin == first for n, t in tg.tables.items()
            if n in rule.TRANSITIONS and t.kind == "delay"]


def _reached(slews, first_arc: bool = False):
    def f(cell: Cell, pin: str, dmt: float) -> float | None:
        p = cell.pins[pin]
        tables = _first_arc(p) if first_arc else rule.transition_tables(p)
        if not tables:
            return None
        load, _ = rule.load_reaching(tables, dmt, f"{cell.name} {pin}", slews)
        return load - (p.capacitance or 0.0)
    return f


def _last_load(less_own: bool):
    def f(cell: Cell, pin: str, dmt: float) -> float | None:
        tables = rule.transition_tables(cell.pins[pin])
        if not tables:
            return None
        return rule.load_range(tables, f"{cell.name} {pin}")[1] - ((cell.pins[pin].capacitance or 0.0) if less_own else 0.0)
    return f


def _worst_at(load_of, slews=rule.every_slew):
    def f(cell: Cell, pin: str, dmt: float) -> float | None:
        tables = rule.transition_tables(cell.pins[pin])
        if not tables:
            return None
        what = f"{cell.name} {pin}"
        return rule.worst_transition(tables, load_of(tables, dmt, what), what, slews)
    return f


def rule_limits(cell: Cell, pin: str, dmt: float) -> list[rule.Limit]:
    """The rule's limits of one pin (model.limits): an input's max_transition, an output's two."""
    if cell.pins[pin].direction == "input":
        return [rule.input_limit(cell, pin, dmt)]
    return rule.output_limits(cell, pin, dmt)


RULE = "the rule (model.limits)"
# per (direction, attribute): the other candidates, name -> function (RULE, what we write, is rule_limits)
CANDIDATES: dict[tuple[str, str], dict[str, Callable]] = {
    ("output", "max_capacitance"): {
        "the tables' last load": _last_load(False),
        "the tables' last load less the pin's own capacitance": _last_load(True),
        "the first related pin's tables reach it at their last input slew (the kit's search)": _reached(
            rule.last_slew, first_arc=True),
        "every table reaches it at any input slew": _reached(rule.every_slew),
        "every table reaches it at its first input slew": _reached(_first_slew),
    },
    ("output", "max_transition"): {
        "default_max_transition": lambda cell, pin, dmt: dmt if rule.transition_tables(cell.pins[pin]) else None,
        "the worst transition at the tables' last load": _worst_at(lambda t, d, w: rule.load_range(t, w)[1]),
        "the worst transition at the last input slew and last load": _worst_at(
            lambda t, d, w: rule.load_range(t, w)[1], rule.last_slew),
    },
    ("input", "max_transition"): {
        "default_max_transition": lambda cell, pin, dmt: dmt,
    },
}


def _err_pct(value: float | None, ref: float | None) -> float:
    if value is None or ref is None or ref == 0:
        return float("nan")
    return (value / ref - 1.0) * 100.0


def kit_rows(sets=KIT_SETS) -> pd.DataFrame:
    """One row per (library, corner, cell, pin, limit, candidate rule): the shipped limit, the rule's
    value on the shipped tables, the error in %, and the rule's basis (RULE rows).  Pins the kit gives no
    limit and the rule none either are left out; a candidate the tables cannot give is NaN with a note."""
    rows = []
    for lib, corner in sets:
        dmt = kit.header(lib, corner).default_max_transition
        for name in kit.shipped_cell_names(lib, corner):
            cell = kit.shipped_cell(name, lib, corner)
            for pin, p in cell.pins.items():
                direction = "input" if p.direction == "input" else "output" if p.direction in ("output", "inout") else None
                if direction is None:
                    continue
                try:
                    mine, why = {x.attribute: x for x in rule_limits(cell, pin, dmt)}, ""
                except rule.LimitError as e:
                    mine, why = {}, str(e)
                for (d, attribute), cands in CANDIDATES.items():
                    if d != direction:
                        continue
                    shipped = getattr(p, attribute)
                    for cand in (RULE, *cands):
                        note, basis = "", ""
                        if cand == RULE:
                            lim = mine.get(attribute)
                            value, note, basis = (lim.value, "", lim.basis) if lim else (None, why, "")
                        else:
                            try:
                                value = cands[cand](cell, pin, dmt)
                            except rule.LimitError as e:
                                value, note = None, str(e)
                        if value is None and shipped is None:
                            continue
                        rows.append(dict(library=lib, corner=corner, cell=short(name), pin=pin, direction=direction,
                                         attribute=attribute, candidate=cand, shipped=shipped,
                                         value=float("nan") if value is None else value,
                                         error_pct=_err_pct(value, shipped), basis=basis, note=note))
    return pd.DataFrame(rows)


def fit_summary(rows: pd.DataFrame) -> pd.DataFrame:
    """Per (direction, limit, candidate, library, corner): pins with a shipped limit, how many the candidate
    reproduces within 0.01%, 0.1%, 0.5%, 1% and 5%, the median and worst |error| and the worst pin."""
    out = []
    keys = ["direction", "attribute", "candidate", "library", "corner"]
    for key, g in rows[rows.shipped.notna()].groupby(keys, sort=False):
        a = g.error_pct.abs()
        worst = g.loc[a.idxmax()] if a.notna().any() else None
        out.append(dict(zip(keys, key), pins=len(g), within_001=int((a <= EXACT).sum()), within_01=int((a <= 0.1).sum()),
                        within_05=int((a <= 0.5).sum()), within_1=int((a <= CLOSE).sum()),
                        within_5=int((a <= NEAR).sum()), no_value=int(a.isna().sum()),
                        median_abs_pct=float(a.median()) if a.notna().any() else float("nan"),
                        worst_abs_pct=float(a.max()) if a.notna().any() else float("nan"),
                        worst_pin=f"{worst.cell} {worst.pin}" if worst is not None else ""))
    return pd.DataFrame(out)


def odd_pins(rows: pd.DataFrame) -> dict[str, pd.DataFrame]:
    """Where the kit is odd: pins it leaves without a limit the rule gives, limits it gives pins without
    tables, and pins the rule misses by over 5%."""
    r = rows[rows.candidate == RULE]
    return {"no shipped limit": r[r.shipped.isna()],
            "a shipped limit with no table to read it from": r[r.shipped.notna() & r.value.isna()],
            "the rule over 5% from the shipped limit": r[r.error_pct.abs() > NEAR]}


# --- ours ----------------------------------------------------------------------------------------

def cell_files(cells: list[str] | None, lib: str, corner: str, kind: str, build: Path) -> list[Path]:
    """The per-cell Liberty files of cells (full names; every one in the folder when None), each checked
    before any is read: a missing one (or none at all) is MissingInput naming it and the make command."""
    folder = out_dir(Path(build), lib, corner, kind)
    if cells is None:
        found = sorted(folder.glob(f"{lib}__*.lib"))
        if not found:
            raise MissingInput(f"missing {folder}/<cell>.lib: no cell characterised; run "
                               f"`{characterize_command(['<cells>'], lib, corner, kind, build)}` first")
        return found
    require_results(cells, lib, corner, kind, build, (".lib",))
    return [folder / f"{c}.lib" for c in cells]


def _read(path: Path):
    from ..liberty.read import LibertyError
    if not Path(path).is_file():
        raise LimitsError(f"no Liberty file at {path}")
    try:
        header, cells = read_library(path)
    except LibertyError as e:
        raise LimitsError(f"{path}: {e}") from None
    if header.default_max_transition is None:
        raise LimitsError(f"{path}: the header has no default_max_transition: its limits cannot be read by the rule")
    if not cells:
        raise LimitsError(f"{path}: no cell")
    return header, cells


def limit_rows(path: Path) -> list[dict]:
    """Every limit of a written file beside the rule applied to its own tables: one row per (cell, pin,
    attribute) either gives, with the drift |written / rule - 1| in % (inf where one of them is missing)."""
    header, cells = _read(path)
    rows = []
    for cell in cells:
        try:
            lims = {(x.pin, x.attribute): x for x in rule.cell_limits(cell, header.default_max_transition)}
        except rule.LimitError as e:
            raise LimitsError(f"{path}: {e}") from None
        written = {(n, a): getattr(p, a) for n, p in cell.pins.items() for a in rule.ATTRIBUTES
                   if getattr(p, a) is not None}
        for key in sorted(set(lims) | set(written)):
            lim, w = lims.get(key), written.get(key)
            drift = abs(w / lim.value - 1.0) * 100.0 if (lim is not None and w is not None) else math.inf
            rows.append(dict(cell=cell.name, pin=key[0], direction=cell.pins[key[0]].direction, attribute=key[1],
                             written=w, rule=lim.value if lim else None, basis=lim.basis if lim else "no rule",
                             load=lim.load if lim else None, drift_pct=drift))
    return rows


def file_verdicts(path: Path, lib: str, corner: str, kind: str, left: list[gaps.LeftOut] | None = None,
                  margin: float | None = None) -> list[bounds.Verdict]:
    """The gate on one written Liberty file (per cell or merged): each limit it writes against the rule on
    its own tables (report.bounds.LIMITS), a limit missing where the rule gives one, or written where it
    gives none, a FAIL (figure inf).  A file that cannot be read, or has no default_max_transition, is a
    LimitsError: never a pass."""
    out = []
    for r in limit_rows(path):
        model = gaps.model_id(lib, corner, kind, r["cell"])
        gate = f"limits/{r['pin']}/{r['attribute']}"
        if r["written"] is None:
            detail = "missing"
        elif r["rule"] is None:
            detail = "written, the rule gives none"
        else:
            detail = f"written {r['written']:.6g}, rule {r['rule']:.6g} ({r['basis']})"
        out.append(bounds.judge_model(model, gate, f"{model}/{gate}", f"{model} {r['pin']} {r['attribute']} "
                                      f"against the rule on its tables", r["drift_pct"], bounds.LIMITS,
                                      detail=detail, left=left, margin=margin))
    if not out:
        raise LimitsError(f"{path}: no pin limit to judge (no input and no output with tables)")
    return out


def model_verdicts(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path,
                   left: list[gaps.LeftOut] | None = None, margin: float | None = None) -> list[bounds.Verdict]:
    """The limits gate on the per-cell Liberty of every model (cells x kinds) of a build."""
    out = []
    for kind in kinds:
        for path in cell_files(cells, lib, corner, kind, build):
            out += file_verdicts(path, lib, corner, kind, left, margin)
    return out


def ours(cells: list[str] | None, lib: str, corner: str, kinds: list[str], build: Path) -> pd.DataFrame:
    """Per model and pin limit: written, the rule on the written tables, its basis, the drift, the shipped
    limit, the rule on the shipped tables, and ours against shipped in %."""
    dmt = kit.header(lib, corner).default_max_transition
    rows = []
    for kind in kinds:
        for path in cell_files(cells, lib, corner, kind, build):
            for r in limit_rows(path):
                shipped_cell = kit.shipped_cell(r["cell"], lib, corner)
                sp = shipped_cell.pins.get(r["pin"])
                shipped = getattr(sp, r["attribute"]) if sp is not None else None
                try:
                    on_shipped = next((x.value for x in rule_limits(shipped_cell, r["pin"], dmt)
                                       if x.attribute == r["attribute"]), None)
                except (rule.LimitError, KeyError):     # no such pin, or tables the rule cannot read
                    on_shipped = None
                rows.append(dict(library=lib, corner=corner, netlist=kind, **{**r, "cell": short(r["cell"])},
                                 shipped=shipped, rule_on_shipped=on_shipped,
                                 ours_vs_shipped_pct=_err_pct(r["written"], shipped)))
    return pd.DataFrame(rows)


# --- the report ------------------------------------------------------------------------------------

def _si(attribute: str, v) -> str:
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "-"
    return f"{v * 1e15:.2f} fF" if attribute == "max_capacitance" else f"{v * 1e12:.1f} ps"


def write_report(fit_rows: pd.DataFrame, our_rows: pd.DataFrame, reports: Path, note: str,
                 verdicts: list[bounds.Verdict]) -> Path:
    """reports/limits.md, limits.csv (ours per model and pin) and limits_fit.csv (the fit's table)."""
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    summary = fit_summary(fit_rows)
    atomic_csv(summary, reports / "limits_fit.csv", "%.4f")
    atomic_csv(our_rows, reports / "limits.csv", "%.6g")
    lines = ["# Pin limits (issue 23)", "",
             f"Run: {note} ({run_date()}; `jaggedpin limits`).", "",
             "## The rule", "",
             "Read off the kit's shipped Liberty (model.limits):", "",
             "- an output's **max_capacitance** is the load at which its transition, at the last input slew of each "
             "rise_transition and fall_transition table of its timing groups (the driving input at its own "
             "max_transition), first reaches the header's default_max_transition on any of them, less the pin's own "
             "capacitance where it has one (the kit's three-state outputs); where none reaches it up to the tables' "
             "last load, that last load (basis `last load`; never beyond the tables). The kit searched its first "
             "arc only (the candidate so named below); ours counts every arc;",
             "- an output's **max_transition** is the worst transition at that load over every table and input slew;",
             "- an input's **max_transition** is the largest input slew of the tables it is an index of "
             "(default_max_transition where it is of none).", "",
             "## The rule and the other candidates over the kit", "",
             "Every pin with a shipped limit, each candidate applied to the shipped tables; within 0.01% is the "
             "shipped file's printed digits.", ""]
    for (direction, attribute), g in summary.groupby(["direction", "attribute"], sort=False):
        lines += [f"### {direction} {attribute}", ""]
        t = g.assign(**{"within 0.01%": g.within_001.astype(str) + "/" + g.pins.astype(str),
                        "within 0.1%": g.within_01.astype(str), "within 0.5%": g.within_05.astype(str),
                        "within 1%": g.within_1.astype(str), "within 5%": g.within_5.astype(str),
                        "no value": g.no_value.astype(str),
                        "median": g.median_abs_pct.map(lambda v: f"{v:.3f}%"),
                        "worst": g.worst_abs_pct.map(lambda v: f"{v:.2f}%") + " " + g.worst_pin})
        lines += [md_table(t[["candidate", "library", "corner", "within 0.01%", "within 0.1%", "within 0.5%", "within 1%",
                              "within 5%", "no value", "median", "worst"]]), ""]
    rule_rows = fit_rows[(fit_rows.candidate == RULE) & fit_rows.shipped.notna() & (fit_rows.basis != "")]
    lines += ["### The rule by basis", "",
              "The three corners together.  `reached`: a transition at the last input slew reaches "
              "default_max_transition inside the shipped tables (their last load lies past it: the kit's search, or "
              "an arc other than the one it searched, went over it); `last load`: none does (the kit's search stopped "
              "short of it); `slew end` / `default`: inputs.  \"no value\" above: pins with a shipped limit and no "
              "table (below).  Within 0.1%, 0.5% beside 1%: the kit's search tolerance.", ""]
    by = rule_rows.groupby(["library", "direction", "attribute", "basis"], sort=False)
    lines += [md_table(pd.DataFrame([dict(library=k[0], direction=k[1], limit=k[2], basis=k[3], pins=len(g),
                                          **{"within 0.01%": int((g.error_pct.abs() <= EXACT).sum()),
                                             "within 0.1%": int((g.error_pct.abs() <= 0.1).sum()),
                                             "within 0.5%": int((g.error_pct.abs() <= 0.5).sum()),
                                             "within 1%": int((g.error_pct.abs() <= CLOSE).sum()),
                                             "median": f"{g.error_pct.abs().median():.3f}%",
                                             "worst": f"{g.error_pct.abs().max():.2f}%"})
                                     for k, g in by])), ""]
    lines += ["## Where the kit is odd", ""]
    for title, g in odd_pins(fit_rows).items():
        lines.append(f"**{title}** ({len(g)} pin limits)" + (":" if len(g) else "."))
        if len(g):
            lines.append("")
            gg = g.assign(key=g.library.str.replace("sky130_fd_sc_", "") + " " + g.corner + " " + g.attribute)
            for key, h in gg.groupby("key", sort=False):
                items = ", ".join(f"{r.cell} {r.pin} {_si(r.attribute, r.shipped)}"
                                  + (f" (rule {_si(r.attribute, r.value)})" if math.isfinite(r.value) else "")
                                  for r in h.itertuples())
                lines.append(f"- {key}: {items}")
        lines.append("")
    lines += ["## Ours against shipped", "",
              "Our written per-cell Liberty: each limit as written, the rule on the same file's tables (the gate: "
              f"within {bounds.LIMITS.text()}), and the shipped limit.", ""]
    if len(our_rows):
        o = our_rows[our_rows.direction != "input"]
        t = pd.DataFrame(dict(model=o.netlist + " " + o.cell, pin=o.pin, limit=o.attribute,
                              ours=[_si(a, v) for a, v in zip(o.attribute, o.written)],
                              basis=o.basis, shipped=[_si(a, v) for a, v in zip(o.attribute, o.shipped)],
                              **{"ours vs shipped": o.ours_vs_shipped_pct.map(lambda v: f"{v:+.1f}%"),
                                 "drift": o.drift_pct.map(lambda v: f"{v:.4f}%")}))
        lines += [md_table(t), ""]
        i = our_rows[our_rows.direction == "input"]
        lines += [f"Inputs: {len(i)} max_transition limits, {int((i.ours_vs_shipped_pct.abs() <= EXACT).sum())} equal "
                  "to the shipped one within 0.01% (our grids keep the shipped index's ends).", ""]
    bad = [v for v in verdicts if not v.ok]
    lines += ["## The gate", "", f"{len(verdicts)} written limits judged, {len(bad)} FAIL."
              + ("" if not bad else " " + "; ".join(v.message for v in bad[:10])), ""]
    path = reports / "limits.md"
    path.write_text("\n".join(lines))
    return path

