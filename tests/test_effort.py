"""Release 2: logical effort fitted from ngspice, on a subset (inv_1, nand4_1 and its planted fault).

Independent references: direct ngspice runs at loads the fit never saw (held-out points, and the
model file played back at f the flow never ran before writing it); the netlist itself for the
stack's bottom device.
"""
from __future__ import annotations

import json
import time
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from jaggedpin import kit, paths
from jaggedpin.characterize.ports import cell_ports
from jaggedpin.netlist import devices, extract, netlist_path
from jaggedpin.report import gaps
from jaggedpin.studies import effort

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
CELLS = ["inv_1", "nand4_1"]


@pytest.fixture(scope="module")
def eff(tmp_path_factory):
    """The whole effort flow for the subset, outputs in a fresh folder (netlists from the build)."""
    out = tmp_path_factory.mktemp("effort")
    t0 = time.perf_counter()
    res = effort.run(CELLS, LIB, CORNER, paths.build_dir(), out / "build", out / "reports", jobs=2,
                            log=lambda m: None)
    return SimpleNamespace(res=res, out=out, seconds=time.perf_counter() - t0)


def _cell(name: str) -> str:
    return f"{LIB}__{name}"


def test_tau_and_p_inv(eff, summary):
    """tau and p_inv of inv_1 (extracted) are in the range a 130 nm-class process gives (tau of tens
    of ps, p_inv near 1), and the fit reproduces direct ngspice runs at held-out f and at the model
    file's playback f (never used in the fit) within 5%."""
    inv = eff.res["inverter"]["capacitive"]
    tau, p_inv = inv["avg"]["tau"], inv["avg"]["p_inv"]
    summary("effort: tau (inv_1, rise/fall avg)", f"{tau * 1e12:.2f} ps", "5-50 ps", 5e-12 < tau < 50e-12)
    summary("effort: p_inv", f"{p_inv:.3f}", "0.4-2", 0.4 < p_inv < 2.0)
    assert 5e-12 < tau < 50e-12
    assert 0.4 < p_inv < 2.0
    for e in ("rise", "fall"):
        assert inv[e]["tau"] > 0 and 0.4 < inv[e]["p_inv"] < 2.0
    assert abs(inv["avg"]["holdout_err_pct"][10.0]) <= effort.TOLERANCE_PCT
    pb = eff.res["playback"]
    pb = pb[pb.cell == _cell("inv_1")]
    worst = pb.err_pct.abs().max()
    summary("effort: inv_1 model vs direct run (unseen f)", f"{worst:.2f}%", "5%", worst <= effort.TOLERANCE_PCT)
    assert len(pb) == 2 * len(effort.PLAYBACK_F)
    assert worst <= effort.TOLERANCE_PCT


@pytest.mark.parametrize("cell", CELLS)
def test_holdout_bound(eff, summary, cell):
    """Every pin and edge: the linear fit's worst error at the held-out loads (5, 7 inside; 10, 12, 16
    beyond the training range) is within 5% of direct ngspice runs.  A pin over it passes only with
    its row in GAPS.md (effort/<lib>/<corner>/<cell>/<pin>/<edge>); a listed pin that meets 5% fails."""
    fits = eff.res["fits"]
    rows = fits[fits.cell == _cell(cell)]
    assert len(rows) == 2 * len(set(rows.pin))
    assert all(set(h) == set(effort.HOLDOUT_F) for h in rows.holdout_f)
    worst = rows.holdout_max_err_pct.max()
    summary(f"effort: held-out worst {cell}", f"{worst:.2f}%", "5%", worst <= effort.TOLERANCE_PCT)
    for r in rows.itertuples():
        gap_id = f"effort/{LIB}/{CORNER}/{cell}/{r.pin}/{r.edge}"
        listed = gaps.find(gap_id) is not None
        if r.holdout_max_err_pct > effort.TOLERANCE_PCT:
            assert listed, f"{gap_id}: held-out worst {r.holdout_max_err_pct:.2f}% > 5% and no GAPS.md row"
            assert "holdout" in r.flagged
        else:
            assert not listed, f"{gap_id}: held-out worst {r.holdout_max_err_pct:.2f}% meets 5%: remove its GAPS.md row"


def test_bottom_nmos_from_netlist():
    """The stack's bottom NMOS of nand4_1 is the NMOS with a diffusion on VGND, read from the netlist."""
    cell = _cell("nand4_1")
    net = netlist_path(cell, "rc", paths.build_dir(), LIB)
    if not net.is_file():
        extract(cell, net.parent, LIB)
    header = kit.header(LIB, CORNER)
    bot = effort.bottom_nmos(net, cell_ports(cell, net, header), header)
    ref = [d for d in devices(net) if "nfet" in d.model and "VGND" in (d.drain, d.source)]
    assert bot["devices"] == [d.name for d in ref]
    assert bot["pin"] == ref[0].gate
    assert bot["stack_pins"] == ["A", "B", "C", "D"]


def test_planted_fault_moves_bottom_pin(eff, summary):
    """nand4_1 with its bottom NMOS at twice its length: g on that pin moves by more than the fit's
    tolerance (its worst training or held-out error), its arc delays too, and it is the pin whose g
    moved most."""
    f = eff.res["fault"]
    cmp, pin = f["compare"], f["bottom"]["pin"]
    assert pin == "D"
    mine = cmp[(cmp.pin == pin) & (cmp.edge == "fall")].iloc[0]
    summary("effort: fault nand4_1 bottom NMOS 2L, g(D fall)", f"{mine.g_change_pct:+.1f}%",
            f"> {mine.tolerance_pct:.2f}%", abs(mine.g_change_pct) > mine.tolerance_pct)
    assert abs(mine.g_change_pct) > mine.tolerance_pct
    assert min(abs(mine.delay_change_min_pct), abs(mine.delay_change_max_pct)) > mine.tolerance_pct
    top = cmp.loc[cmp.g_change_pct.abs().idxmax()]
    assert top.pin == pin
    # and its change stands above every other pin's
    others = cmp[cmp.pin != pin]
    assert abs(mine.g_change_pct) > others.g_change_pct.abs().max()


def test_outputs(eff):
    """effort.csv with the release's columns, effort.md, PNGs, and the model file readable back."""
    rep = eff.out / "reports"
    df = pd.read_csv(rep / "effort.csv")
    assert list(df.columns) == effort.CSV_COLUMNS
    assert set(df.cell) == set(CELLS)
    md = (rep / "effort.md").read_text()
    assert "Planted fault" in md and "tau and p_inv" in md
    assert list(rep.glob("*.png"))
    entries = effort.read_model(eff.res["model"])
    assert {e["cell"] for e in entries} == {_cell(c) for c in CELLS}
    doc = json.loads(Path(eff.res["model"]).read_text())
    assert all(e["f_max"] == max(effort.TRAIN_F) and e["load_max"] > e["load_min"] > 0 for e in doc["entries"])


def test_textbook():
    """The textbook values the comparison uses (Sutherland, Sproull & Harris; AOI/OAI by sizing)."""
    assert effort.textbook(_cell("nand4_1"), "A")[:2] == (2.0, 4.0)
    assert effort.textbook(_cell("nor3_2"), "A")[:2] == (7 / 3, 3.0)
    assert effort.textbook(_cell("a21oi_1"), "B1")[:2] == (5 / 3, 7 / 3)
    assert effort.textbook(_cell("a2111oi_0"), "A1")[:2] == (10 / 3, 13 / 3)
    with pytest.raises(effort.EffortError):
        effort.textbook(_cell("dfxtp_1"), "D")
