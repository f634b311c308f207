"""Planted faults for the tests, each made on a copy: the checks must catch every one on the arc it
hits, and a no-op of each (the same code, nothing changed) must not be caught.

Nothing here is part of the product (src/ holds no fault-planting code: tests/test_layering.py).
- Data faults, on copies of our files: table and group faults edit the typed model read from a copy
  of our Liberty and write it back through the one writer; the unit fault edits the header text (a
  file-level fault); the netlist faults edit one transistor's l= in a copy of a netlist.
- Code faults: tests/faults/*.patch, each applied to a copy of src/ (`apply_patch`) and run end to
  end by tests/test_patches.py.
- The verdicts: the off-grid playback's catch (`caught`, `fault_verdict`) and the effort study's
  (`compare_fits`, `effort_verdicts`), each through report.bounds.
"""
from __future__ import annotations

import copy
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from typing import Callable

import numpy as np
import pandas as pd

from jaggedpin.check.playback import TOLERANCE_PCT
from jaggedpin.errors import JaggedpinError
from jaggedpin.liberty.read import read_library
from jaggedpin.liberty.write import write_library
from jaggedpin.model import Cell, Table, TimingGroup
from jaggedpin.netlist import spicefile
from jaggedpin.report import bounds, gaps


class FaultError(JaggedpinError):
    """The fault cannot be planted where asked (no such cell, arc or device)."""


def _groups(cell: Cell, related_pin: str, timing_sense: str | None) -> list[TimingGroup]:
    found = [tg for _, tg in cell.timing_groups() if tg.related_pin == related_pin
             and (timing_sense is None or tg.timing_sense == timing_sense)]
    if not found:
        raise FaultError(f"{cell.name}: no timing group for related_pin {related_pin} {timing_sense or ''}")
    return found


def swap_rise_fall(cell: Cell, related_pin: str, timing_sense: str | None = None) -> Cell:
    """Swap cell_rise<->cell_fall and rise_transition<->fall_transition (rise_constraint<->fall_constraint)
    in the first timing group of that related_pin (and sense)."""
    c = copy.deepcopy(cell)
    tg = _groups(c, related_pin, timing_sense)[0]
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
            "fall_transition": "rise_transition", "rise_constraint": "fall_constraint",
            "fall_constraint": "rise_constraint"}
    tg.tables = {swap.get(k, k): v for k, v in tg.tables.items()}
    return c


def swap_constraints(cell: Cell, pin: str, timing_type: str) -> Cell:
    """rise_constraint <-> fall_constraint in the pin's group of that timing_type (setup_rising ...)."""
    c = copy.deepcopy(cell)
    found = [tg for tg in c.pins[pin].timing if tg.timing_type == timing_type] if pin in c.pins else []
    if not found or not {"rise_constraint", "fall_constraint"} <= set(found[0].tables):
        raise FaultError(f"{cell.name}: no {timing_type} group of {pin} with both constraint tables")
    tabs = found[0].tables
    tabs["rise_constraint"], tabs["fall_constraint"] = tabs["fall_constraint"], tabs["rise_constraint"]
    return c


def flip_timing_sense(cell: Cell, related_pin: str, timing_sense: str | None = None) -> Cell:
    """positive_unate <-> negative_unate in the first timing group of that related_pin (and sense)."""
    c = copy.deepcopy(cell)
    tg = _groups(c, related_pin, timing_sense)[0]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    if tg.timing_sense not in flip:
        raise FaultError(f"{cell.name} {related_pin}: no unate timing_sense to flip")
    tg.timing_sense = flip[tg.timing_sense]
    return c


def set_timing_type(cell: Cell, related_pin: str, timing_type: str) -> Cell:
    """Every timing group of that related_pin given another timing_type (combinational -> rising_edge;
    rising_edge -> falling_edge)."""
    c = copy.deepcopy(cell)
    for tg in _groups(c, related_pin, None):
        tg.timing_type = timing_type
    return c


def flip_edge(cell: Cell, related_pin: str) -> Cell:
    """rising_edge <-> falling_edge in every edge group of that related_pin (a flip-flop's clock-to-output
    groups claiming the clock's other edge); a related_pin with no edge group is an error."""
    c = copy.deepcopy(cell)
    flip = {"rising_edge": "falling_edge", "falling_edge": "rising_edge"}
    found = [tg for tg in _groups(c, related_pin, None) if tg.timing_type in flip]
    if not found:
        raise FaultError(f"{cell.name} {related_pin}: no rising_edge or falling_edge group to flip")
    for tg in found:
        tg.timing_type = flip[tg.timing_type]
    return c


def scale_table(cell: Cell, related_pin: str, table: str, factor: float, group: str = "timing") -> Cell:
    """One table of the first group (timing or internal_power) of that related_pin, times factor."""
    c = copy.deepcopy(cell)
    if group == "timing":
        found = [tg for tg in _groups(c, related_pin, None) if table in tg.tables]
    else:
        found = [pg for p in c.pins.values() for pg in p.internal_power
                 if pg.related_pin == related_pin and table in pg.tables]
    if not found:
        raise FaultError(f"{cell.name}: no {group} group of {related_pin} with a {table} table")
    tab = found[0].tables[table]
    found[0].tables[table] = Table(tab.kind, list(tab.index_1), list(tab.index_2),
                                   [[v * factor for v in row] for row in tab.values])
    return c


def scale_capacitance(cell: Cell, pin: str, factor: float) -> Cell:
    """One input pin's capacitance (and rise_/fall_capacitance where written) times factor."""
    c = copy.deepcopy(cell)
    p = c.pins.get(pin)
    if p is None or p.direction != "input" or p.capacitance is None:
        raise FaultError(f"{cell.name}: no input pin {pin} with a capacitance")
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if getattr(p, k, None) is not None:
            setattr(p, k, getattr(p, k) * factor)
    return c


def edit_library(lib: Path, out: Path, cell: str, edit: Callable[[Cell], Cell]) -> Path:
    """A copy of a Liberty file with one cell edited on the model, written by the one writer."""
    header, cells = read_library(lib)
    if cell not in {c.name for c in cells}:
        raise FaultError(f"no cell {cell} in {lib}")
    cells = [edit(c) if c.name == cell else c for c in cells]
    return write_library(cells, header, Path(out), header.library)


def unit_off_by_1000(text: str, attribute: str) -> str:
    """capacitive_load_unit (1, pf) -> (1, ff), or time_unit "1ns" -> "1ps": every value it
    scales is then read 1000 times too small."""
    if attribute == "capacitive_load_unit":
        new, n = re.subn(r"capacitive_load_unit \(1, pf\);", "capacitive_load_unit (1, ff);", text)
    elif attribute == "time_unit":
        new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text)
    else:
        raise FaultError(f"no unit fault for {attribute}")
    if n != 1:
        raise FaultError(f"{attribute} not found in the form this fault edits")
    return new


def _pin_span(text: str, cell: str | None, pin: str) -> tuple[int, int]:
    """Where a pin's group sits in a Liberty text (in the given cell's group, else the first cell's)."""
    start = 0
    if cell is not None:
        m = re.search(rf'cell \(\s*"?{re.escape(cell)}"?\s*\)', text)
        if not m:
            raise FaultError(f"no cell {cell} in the file")
        start = m.end()
    m = re.compile(rf'pin \(\s*"?{re.escape(pin)}"?\s*\)').search(text, start)
    if not m:
        raise FaultError(f"no pin {pin} in {cell or 'the file'}")
    nxt = [i for i in (text.find(" pin (", m.end()), text.find(" cell (", m.end())) if i > 0]
    return m.start(), min(nxt) if nxt else len(text)


def scale_limit(text: str, pin: str, attribute: str, factor: float, cell: str | None = None) -> str:
    """A pin limit (max_capacitance, max_transition) of one pin multiplied by factor in a Liberty text
    (a copy's); factor 1 rewrites it unchanged in value (the no-op)."""
    a, b = _pin_span(text, cell, pin)
    m = re.search(rf"{attribute} : ([0-9.eE+-]+);", text[a:b])
    if not m:
        raise FaultError(f"pin {pin} has no {attribute}")
    i, j = a + m.start(1), a + m.end(1)
    return text[:i] + f"{float(m.group(1)) * factor:.6g}" + text[j:]


def drop_limit(text: str, pin: str, attribute: str, cell: str | None = None) -> str:
    """A pin limit removed from one pin's group (a copy's text)."""
    a, b = _pin_span(text, cell, pin)
    block, n = re.subn(rf"\n\s*{attribute} : [0-9.eE+-]+;", "", text[a:b], count=1)
    if not n:
        raise FaultError(f"pin {pin} has no {attribute}")
    return text[:a] + block + text[b:]


def scale_length(netlist_text: str, device: str, factor: float) -> str:
    """A copy of a netlist with one transistor's channel length times factor (1.0: the no-op, the same
    text rewritten by the same code)."""
    out, done = [], False
    for line in netlist_text.splitlines():
        tok = line.split()
        if tok and tok[0] == device:
            m = re.search(r"\bl=(\S+)", line)
            if not m:
                raise FaultError(f"device {device} has no l=")
            line = line[:m.start(1)] + f"{factor * spicefile.value(m.group(1)):.6g}" + line[m.end(1):]
            done = True
        out.append(line)
    if not done:
        raise FaultError(f"no device {device} in the netlist")
    return "\n".join(out) + "\n"


def double_length(netlist_text: str, device: str) -> str:
    """A copy of a netlist with one transistor's channel length doubled."""
    return scale_length(netlist_text, device, 2.0)


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# --- the off-grid playback's catch -----------------------------------------------------------------

ARC = ["cell", "pin", "related_pin", "timing_type", "table"]
_POINT = ARC + ["input_edge", "slew", "load"]


def _typed(rows: pd.DataFrame) -> pd.DataFrame:
    """Rows with a timing_type column ("" where the rows have none)."""
    return rows if "timing_type" in rows else rows.assign(timing_type="")


def _percent(rows: pd.DataFrame) -> pd.DataFrame:
    """Setup and hold rows (judged in ps against 5 ps) with their error on the same footing as the
    others' (in % against 5%): err_pct = err_ps x TOLERANCE_PCT / 5."""
    if "err_ps" not in rows:
        return rows
    held = rows.timing_type.isin(("setup_rising", "hold_rising"))
    return rows.assign(err_pct=np.where(held, rows.err_ps * TOLERANCE_PCT / 5.0, rows.err_pct))


def caught(good: pd.DataFrame, fault: pd.DataFrame) -> pd.DataFrame:
    """The (cell, pin, related_pin, table) a planted fault moves past the tolerance: points of the
    faulted file over it where the good file's playback at the same point is within it (or has no such
    point), or is over it too but differs by more than the tolerance.  What the good file already
    misses is subtracted.  Columns: the arc, its worst faulted |error| and its largest change."""
    g, f = _percent(_typed(good)), _percent(_typed(fault))
    g = g.assign(abs_err=g.err_pct.abs())[_POINT + ["err_pct", "abs_err"]]
    f = f.assign(abs_err=f.err_pct.abs())
    m = f.merge(g, on=_POINT, how="left", suffixes=("", "_good"))
    change = (m.err_pct - m.err_pct_good).abs()
    both_failed = ~np.isfinite(m.err_pct) & m.err_pct_good.notna() & ~np.isfinite(m.err_pct_good)
    good_ok = m.abs_err_good <= TOLERANCE_PCT
    moved = m.err_pct_good.isna() | good_ok | (change > TOLERANCE_PCT) | (~np.isfinite(m.err_pct) & ~both_failed)
    hit = m[~(m.abs_err <= TOLERANCE_PCT) & moved & ~both_failed]
    if hit.empty:
        return pd.DataFrame(columns=ARC + ["abs_err", "change"])
    hit = hit.assign(change=change[hit.index].fillna(np.inf))
    return (hit.groupby(ARC).agg(abs_err=("abs_err", "max"), change=("change", "max"))
            .reset_index().sort_values("abs_err", ascending=False, ignore_index=True))


def listed(v: bounds.Verdict, rows: list[gaps.Gap] | None = None) -> bounds.Verdict:
    """A fault the checks do not catch FAILs, unless GAPS.md (rows: its figures table by default) lists
    it under its id with its measured move: then it is a gap whose move may not shrink further than the
    margin (report.bounds.judge's ceiling, for a bound that must be exceeded)."""
    if v.ok or not np.isfinite(v.figure):
        return v
    j = bounds.judge(v.gap_id, v.check, v.figure, v.bound, detail=v.detail, rows=rows)
    return j if j.status == "gap" else v


def fault_verdict(name: str, good: pd.DataFrame, fault: pd.DataFrame, expect,
                  rows: list[gaps.Gap] | None = None) -> bounds.Verdict:
    """The planted-fault gate: caught only where its expectation says (expect(related_pin, table)
    True), by a change the good file does not show, and nowhere else.  Caught on no arc, or on any arc
    the expectation does not name, FAILs (a listed miss of GAPS.md excepted: `listed`); the figure is
    the worst faulted |error| on the named arcs."""
    c = caught(good, fault)
    named = c[[bool(expect(r.related_pin, r.table)) for r in c.itertuples()]] if len(c) else c
    other = c.drop(named.index) if len(c) else c
    bound = bounds.Bound(TOLERANCE_PCT, "%", below=False)
    where = ", ".join(f"{r.related_pin}->{r.pin} {r.table}" for r in named.itertuples()) or "nothing"
    if len(named):
        figure = float(named.abs_err.max())
    else:       # not caught: its measured move, the worst faulted |error| on the arcs it names
        mine = fault[[bool(expect(r.related_pin, r.table)) for r in fault.itertuples()]] if len(fault) else fault
        figure = float(mine.err_pct.abs().max()) if len(mine) else 0.0
    v = dict(gap_id=f"fault/{name}", check=f"planted fault: {name}", figure=figure, bound=bound,
             detail=f"caught on {where}")
    if named.empty:
        return listed(bounds.Verdict(**v, status="FAIL", message=f"{name}: not caught on any arc it names"), rows)
    if len(other):
        wrong = ", ".join(f"{r.related_pin}->{r.pin} {r.table} ({r.abs_err:.1f}%)" for r in other.itertuples())
        return bounds.Verdict(**v, status="FAIL", message=f"{name}: caught on arcs it does not name: {wrong}")
    return bounds.Verdict(**v, status="pass")


def load_slopes(rows: pd.DataFrame) -> pd.DataFrame:
    """Per arc, table, input edge and slew: the file's slope over load (between the smallest and the
    largest load played) over ngspice's.  About 1 for a good file; a capacitive_load_unit read 1000x
    too small shows 1000, a time_unit read 1000x too small 1/1000 (the factor a unit fault plants)."""
    out = []
    for key, g in rows.dropna(subset=["liberty", "spice"]).groupby(ARC + ["input_edge", "slew"]):
        g = g.sort_values("load")
        if len(g) < 2 or g.load.iloc[-1] <= g.load.iloc[0]:
            continue
        d_spice = g.spice.iloc[-1] - g.spice.iloc[0]
        if d_spice <= 0:
            continue
        out.append({**dict(zip(ARC + ["input_edge", "slew"], key)),
                    "ratio": (g.liberty.iloc[-1] - g.liberty.iloc[0]) / d_spice})
    return pd.DataFrame(out, columns=ARC + ["input_edge", "slew", "ratio"])


# --- the effort study's stack fault: nand4_1's bottom NMOS at twice its length ---------------------

STACK_FAULT = "bottom_nmos_2L"      # the stack's rail NMOS at twice its length


def stack_netlist(netlist: Path, bottom: dict, out: Path, factor: float = 2.0) -> Path:
    """A copy of a cell's netlist with the bottom NMOS of its stack (bottom: studies.effort.bottom_nmos,
    found from the netlist) at factor times its length; factor 1.0 is the no-op."""
    text = Path(netlist).read_text()
    for dev in bottom["devices"]:
        text = scale_length(text, dev, factor)
    return write(Path(out), text)


def compare_fits(good: pd.DataFrame, bad: pd.DataFrame, good_pts: pd.DataFrame, bad_pts: pd.DataFrame,
                 good_cin: dict, bad_cin: dict) -> pd.DataFrame:
    """Per (pin, edge): g, p, Cin and the arc delays (at every f, same Cin-relative loads; at the
    same absolute loads is not possible: Cin itself moved) good against faulted.  tolerance_pct: the
    good fit's worst training or held-out error."""
    rows = []
    for r in good.itertuples():
        q = bad[(bad.pin == r.pin) & (bad.output == r.output) & (bad.edge == r.edge)].iloc[0]
        gp = good_pts[(good_pts.pin == r.pin) & (good_pts.edge == r.edge)].set_index("f").delay
        bp = bad_pts[(bad_pts.pin == r.pin) & (bad_pts.edge == r.edge)].set_index("f").delay
        dchg = (bp / gp - 1) * 100
        tol = max(r.fit_max_err_pct, r.holdout_max_err_pct)
        rows.append({"pin": r.pin, "edge": r.edge, "g": r.g, "g_fault": q.g, "g_change_pct": (q.g / r.g - 1) * 100,
                     "p": r.p, "p_fault": q.p, "cin_fF": good_cin[r.pin] * 1e15, "cin_fault_fF": bad_cin[r.pin] * 1e15,
                     "delay_change_min_pct": float(dchg.min()), "delay_change_max_pct": float(dchg.max()),
                     "tolerance_pct": tol})
    return pd.DataFrame(rows)


def effort_fault_id(lib: str, corner: str, cell: str, which: str) -> str:
    """The id of a stack-fault figure: which is `<pin>/<edge>/g`, `<pin>/<edge>/delay` or `most`."""
    return f"effort-fault/{lib}/{corner}/{cell.split('__')[-1]}/{STACK_FAULT}/{which}"


def effort_verdicts(compare: pd.DataFrame, pin: str, lib: str, corner: str, cell: str = "nand4_1",
                    edge: str = "fall", *, rows: list[gaps.Gap] | None = None,
                    margin: float | None = None) -> list[bounds.Verdict]:
    """The stack fault's verdicts on compare_fits' table (bottom NMOS at 2L, on `pin`, the edge its
    stack pulls): g of that row moves by more than the good fit's tolerance (its worst training or
    held-out error), so do its arc delays at every f, and it is the pin whose g moved most (its |move|
    above every other pin's, either edge; a FAIL names the pin that moved more).  Verdicts: g, delay, most."""
    mine = compare[(compare.pin == pin) & (compare.edge == edge)]
    others = compare[compare.pin != pin]
    if len(mine) != 1 or others.empty:
        raise bounds.GateError(f"{cell} fault {STACK_FAULT}: need one row for pin {pin} {edge} and rows of other "
                               f"pins in the fault comparison (have {sorted(set(zip(compare.pin, compare.edge)))})")
    m = mine.iloc[0]
    tol = bounds.Bound(float(m.tolerance_pct), "%", below=False)
    name = f"effort fault {cell} {STACK_FAULT}"
    g = bounds.judge(effort_fault_id(lib, corner, cell, f"{pin}/{edge}/g"), f"{name}: g({pin} {edge}) move",
                     abs(m.g_change_pct), tol, detail=f"g {m.g:.3f} -> {m.g_fault:.3f}, {m.g_change_pct:+.2f}%",
                     rows=rows, margin=margin)
    # the smaller |change| of the delay's smallest and largest change over f
    dmin, dmax = float(m.delay_change_min_pct), float(m.delay_change_max_pct)
    d = bounds.judge(effort_fault_id(lib, corner, cell, f"{pin}/{edge}/delay"), f"{name}: delay({pin} {edge}) move",
                     min(abs(dmin), abs(dmax)), tol, detail=f"{dmin:+.2f}% to {dmax:+.2f}% over f",
                     rows=rows, margin=margin)
    top = others.loc[others.g_change_pct.abs().idxmax()]
    most = bounds.judge(effort_fault_id(lib, corner, cell, "most"), f"{name}: g moved most on {pin}",
                        abs(m.g_change_pct), bounds.Bound(abs(float(top.g_change_pct)), "%", below=False),
                        detail=f"{pin} {edge} {m.g_change_pct:+.2f}%, next {top.pin} {top.edge} "
                               f"{top.g_change_pct:+.2f}%", rows=rows, margin=margin)
    if not most.ok:
        most = replace(most, message=f"{most.message}: g moved most on pin {top.pin} ({top.edge}, "
                                     f"{top.g_change_pct:+.2f}%), not on the faulted pin {pin} "
                                     f"({edge}, {m.g_change_pct:+.2f}%)")
    return [g, d, most]


# --- code faults: a patch of tests/faults/ applied to a copy of src/ ------------------------------

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "faults"
DECLARATION = "A deliberate test bug"     # how every patch file opens


def patch_files() -> dict[str, Path]:
    """Every code fault: tests/faults/<name>.patch, by name."""
    return {p.stem: p for p in sorted(PATCHES.glob("*.patch"))}


def copy_src(dest: Path) -> Path:
    """A copy of the project's src/ (no caches, no egg-info) under dest; returns dest."""
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "src", dest / "src",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info", "*.pyc"))
    return dest


def apply_patch(patch: Path, dest: Path, reverse: bool = False) -> list[str]:
    """Apply a patch (git apply, paths a/src/...) to the copy at dest; returns the files it touches.
    A patch that does not open with DECLARATION, or that does not apply, is an error naming it."""
    text = Path(patch).read_text()
    if not text.startswith(DECLARATION):
        raise FaultError(f"{patch}: does not open with '{DECLARATION}'")
    cmd = ["git", "apply", "--whitespace=nowarn", *(["-R"] if reverse else []), str(Path(patch).resolve())]
    res = subprocess.run(cmd, cwd=dest, capture_output=True, text=True)
    if res.returncode != 0:
        raise FaultError(f"{patch}: does not apply to a copy of src/ ({res.stderr.strip().splitlines()[-1:]})")
    return re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)


def same_tree(a: Path, b: Path) -> list[str]:
    """The .py, .sp and .tcl files that differ between two src/ trees, as src/... (none: the same code)."""
    def files(root):
        return {Path("src") / p.relative_to(root): p.read_bytes() for p in root.rglob("*")
                if p.is_file() and p.suffix in (".py", ".sp", ".tcl") and "__pycache__" not in p.parts}
    fa, fb = files(a), files(b)
    return sorted(str(k) for k in fa.keys() | fb.keys() if fa.get(k) != fb.get(k))
