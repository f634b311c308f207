"""reports/verify.md: every Liberty entry type we write against the verification stage (check.verify),
cell by cell, with its worst figure, and the planted faults of issue 22 with the test that plants each.

Figures per (netlist kind, cell, entry type): the timing tables' worst |error| in % off the grid and on
it (a default group's against the slowest of its states), three-state enable and disable tables, the
setup and hold tables' worst |file - ngspice| in ps, the non-table entries' share that disagrees in %,
an output's max_transition against ngspice in %, and the pin capacitance by delay equivalence in % (rc;
reported, not a gate: GAPS.md's notbuilt fault row pin_capacitance_x2 and README say why), beside it the
same check on the kit's shipped capacitance of the pin.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..check import playback
from ..check.verify import cell as vcell
from . import unbuilt
from .format import md_table, run_date, short

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _worst(values) -> str:
    v = pd.to_numeric(pd.Series(values), errors="coerce").abs()
    if v.empty:
        return "-"
    w = v.fillna(np.inf).max()
    return "FAIL (no value)" if not np.isfinite(w) else f"{w:.2f}"


def matrix(cells: list[str], lib: str, corner: str, kind: str, build: Path) -> pd.DataFrame:
    """One row per cell, a column per entry type: the worst figure (module docstring)."""
    tim = playback.read_offgrid(cells, lib, corner, kind, build)
    ent = vcell.read_entries(cells, lib, corner, kind, build)
    pc = vcell.read_pincap(cells, lib, corner, kind, build) if kind in vcell.PINCAP_KINDS else pd.DataFrame()
    rows = []
    for c in cells:
        t = tim[tim.cell == c]
        e = ent[ent.cell == c]
        held = t.timing_type.isin(("setup_rising", "hold_rising"))
        r = {"cell": short(c)}
        for name in TIMING:
            for where in ("offgrid", "ongrid"):
                sub = t[(t.table == name) & ~held & (t["where"] == where) & ~t.timing_type.str.startswith("three_state")]
                r[f"{name} {where} %"] = _worst(sub.err_pct)
        for tt in ("three_state_enable", "three_state_disable"):
            r[f"{tt} %"] = _worst(t[t.timing_type == tt].err_pct)
        states = pd.to_numeric(t[~held]["states"], errors="coerce").dropna() if "states" in t else pd.Series(dtype=float)
        r["states per point (most)"] = int(states.max()) if len(states) else "-"
        r["setup/hold ps"] = _worst(t[held].err_ps) if "err_ps" in t and held.any() else "-"
        for entry in ("function", "three_state", "timing_sense", "timing_type", "max_capacitance", "max_transition",
                      "max_transition_ngspice"):
            r[f"{entry} %"] = _worst(e[e.entry == entry].figure)
        r["pin cap (delay eq.) %"] = _worst(pc[pc.cell == c].err_pct) if not pc.empty else "-"
        r["kit's pin cap, same check %"] = (_worst(pc[pc.cell == c].kit_err_pct)
                                            if not pc.empty and "kit_err_pct" in pc else "-")
        rows.append(r)
    return pd.DataFrame(rows)


def asked() -> pd.DataFrame:
    """Issue 22's planted faults (and issues 21 and 26's for flops) with the test that plants each."""
    return pd.DataFrame(unbuilt.verify_asked((21, 22, 26)))


def write(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path, out: Path,
          extra: list[str] | None = None) -> Path:
    """reports/verify.md (module docstring); extra: cells beside the sample (rc), in no written library."""
    lines = ["# The verification stage: every entry type against direct ngspice", "",
             f"Run: `make` (`jaggedpin verify` per cell, then `jaggedpin compare`), {lib} {corner}, {run_date()}. "
             "Each figure is the worst over the cell's groups and points: timing tables |error| in % off the grid "
             "(25 midpoints per table, each side state) and on it (four corners and the middle); setup and hold "
             "|file - ngspice boundary| in ps; entries the share that disagrees in %; max_transition_ngspice the "
             "output's max_transition against ngspice's worst transition at its max_capacitance; pin cap the "
             "delay-equivalence figure (rc, reported only; the library's inv_1 drives the pin, and a twin of it a "
             "capacitor of the file's value), beside it the same check with the kit's shipped value. The gates: 5% (timing, max_transition_ngspice), 5 ps "
             "(setup and hold), 0% (entries); a model that misses one is left out of the written libraries "
             "(GAPS.md).", ""]
    for kind in kinds:
        lines += [f"## {kind}", "", md_table(matrix(cells, lib, corner, kind, build), "{:.2f}"), ""]
    if extra:
        lines += ["## rc, beside the sample (in no written library; tests/test_three_state.py and tests/test_verify.py "
                  "judge them)", "", md_table(matrix(extra, lib, corner, "rc", build), "{:.2f}"), ""]
    lines += ["## Planted faults (tests/, each must fail on its group and on no other)", "", md_table(asked()), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
