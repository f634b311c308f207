"""The chains report's bookkeeping (studies.chains_report) on small synthetic inputs, no ngspice and no
OpenSTA: the worst stage of a path and the stages of largest |error| (both orders of the rows), a net's
receiver pins and Liberty load from a hand-written chain, the two groups of a list, and the runs that
must fail: a missing or garbled chain file, a chain that cannot be timed.

The figures themselves (reports/chains.md) come from `jaggedpin chains-report` on a built folder.
"""
from __future__ import annotations

import json

import pandas as pd
import pytest

from jaggedpin import kit
from jaggedpin.check import chains, tools
from jaggedpin.check.chains import Chain, ChainError, Load, Stage
from jaggedpin.model import Cell, Pin
from jaggedpin.studies import chains_report as cr

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
P = f"{LIB}__"


def _frame(errors: dict[tuple[int, str], list[float]]) -> pd.DataFrame:
    """Stage rows of list L: per (chain, edge) the stages' errors (ps), in the order given."""
    rows = [{"list": "L", "chain": c, "edge": e, "stage": k, "err_s": v * 1e-12, "spice": 100e-12}
            for (c, e), errs in errors.items() for k, v in enumerate(errs)]
    return pd.DataFrame(rows)


# chain 0's worst is a negative error beside a larger signed one, chain 1's a positive beside a more
# negative one: a signed max, a signed min or a least |error| each picks another stage
ERRORS = {(0, "fall"): [1.0, -5.0, 3.0], (1, "rise"): [-4.0, 1.0, 6.0]}
WORST = {(0, "fall"): (1, -5.0), (1, "rise"): (2, 6.0)}


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_worst_stage_is_largest_abs_error(reverse):
    """Each path's worst stage is the one of largest |error|, whatever the order of the rows."""
    f = _frame(ERRORS)
    if reverse:
        f = f.iloc[::-1].reset_index(drop=True)
    w = cr.worst_stages(f)
    got = {(r.chain, r.edge): (r.stage, round(r.err_s * 1e12, 6)) for r in w.itertuples()}
    assert got == WORST


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_largest_stages_by_abs_error(reverse):
    """The n stages of largest |error| over every path, largest first, in either order of the rows."""
    f = _frame(ERRORS)
    if reverse:
        f = f.iloc[::-1].reset_index(drop=True)
    top = cr.largest(f, 3)
    assert [(r.chain, r.stage, round(r.err_s * 1e12, 6)) for r in top.itertuples()] == [
        (1, 2, 6.0), (0, 1, -5.0), (1, 0, -4.0)]


def test_largest_refuses_fewer_stages_than_asked():
    with pytest.raises(ChainError, match="5 stages asked for, 3 timed"):
        cr.largest(_frame({(0, "rise"): [1.0, 2.0, 3.0]}), 5)


def test_worst_stage_of_nothing_fails():
    with pytest.raises(ChainError, match="no stage"):
        cr.worst_stages(_frame({}).reindex(columns=["list", "chain", "edge", "stage", "err_s"]))


def test_chain_line_names_the_worse_edge():
    """The per-chain line gives both edges' path errors and the stage of largest |error| over both."""
    paths_ = pd.DataFrame([{"list": "L", "chain": 0, "group": "written", "stages": 2, "edge": e, "err_pct": p}
                           for e, p in (("rise", -1.0), ("fall", 2.0))])
    worst = pd.DataFrame([{"list": "L", "chain": 0, "edge": "rise", "stage": 0, "cell": P + "inv_4", "pin": "A",
                           "err_s": -30e-12, "spice": 200e-12},
                          {"list": "L", "chain": 0, "edge": "fall", "stage": 1, "cell": P + "nand4_1", "pin": "B",
                           "err_s": 20e-12, "spice": 100e-12}])
    for w in (worst, worst.iloc[::-1]):
        line, = cr.chain_lines({"paths": paths_, "worst": w})
        assert "rise -1.00%, fall +2.00%" in line and "worst stage rise u0 inv_4.A -30.0 ps of ngspice's 200.0 ps" in line


# --- receivers of a net, from a hand-written chain ----------------------------------------------------

def _chain() -> Chain:
    """nand2_1 (B held at 1) -> inv_1 -> a2111oi_0 (A1=1, others 0), side loads on the first and last nets."""
    return Chain(3, 50e-12, [
        Stage("u0", P + "nand2_1", "A", "Y", {"B": 1}, True),
        Stage("u1", P + "inv_1", "A", "Y", {}, True),
        Stage("u2", P + "a2111oi_0", "D1", "Y", {"A1": 1, "A2": 0, "B1": 0, "C1": 0}, True)],
        [[Load("l0_0", P + "xnor2_1", "B", {"A": 0}), Load("l0_1", P + "inv_4", "A", {})],
         [],
         [Load("l2_0", P + "buf_2", "A", {})]])


def _models() -> dict[str, Cell]:
    """Pins with a rise capacitance of 1, 2, 3 ... fF and the fall one 10x larger (each edge told apart)."""
    out, k = {}, 1
    for cell, pins in (("nand2_1", "AB"), ("inv_1", "A"), ("a2111oi_0", ["A1", "A2", "B1", "C1", "D1"]),
                       ("xnor2_1", "AB"), ("inv_4", "A"), ("buf_2", "A")):
        ps = {}
        for p in pins:
            ps[p] = Pin(p, "input", rise_capacitance=k * 1e-15, fall_capacitance=k * 10e-15)
            k += 1
        out[P + cell] = Cell(P + cell, pins=ps)
    return out


def test_receivers_of_a_net():
    """The next stage's path pin (its side state as its ties) then the side loads; the last net: side
    loads only; a net with neither: none."""
    c = _chain()
    r0 = cr.receivers(c, 0)
    assert [(r.name, r.cell, r.pin, r.ties, r.role, r.output) for r in r0] == [
        ("u1", P + "inv_1", "A", {}, "path", "Y"),
        ("l0_0", P + "xnor2_1", "B", {"A": 0}, "side", None),
        ("l0_1", P + "inv_4", "A", {}, "side", None)]
    r1 = cr.receivers(c, 1)
    assert [(r.name, r.pin, r.ties, r.role) for r in r1] == [
        ("u2", "D1", {"A1": 1, "A2": 0, "B1": 0, "C1": 0}, "path")]
    assert [(r.name, r.cell, r.role) for r in cr.receivers(c, 2)] == [("l2_0", P + "buf_2", "side")]
    assert cr.receivers_text(c, 0) == "inv_1.A (path); xnor2_1.B; inv_4.A"
    c.loads[2] = []
    assert cr.receivers(c, 2) == [] and cr.receivers_text(c, 2) == "none"


def test_net_load_takes_the_edge_of_the_net():
    """The net's Liberty load is its receivers' rise capacitances on a rising net, fall ones on a falling
    net (inv_1.A 3 fF, xnor2_1.B 10 fF, inv_4.A 11 fF rising; ten times that falling)."""
    c, m = _chain(), _models()
    assert cr.net_load(c, 0, True, m) == pytest.approx(24e-15, rel=1e-9, abs=0)
    assert cr.net_load(c, 0, False, m) == pytest.approx(240e-15, rel=1e-9, abs=0)
    assert cr.net_load(c, 1, True, m) == pytest.approx(8e-15, rel=1e-9, abs=0)       # a2111oi_0.D1


def test_driver_alone_keeps_side_inputs_and_receivers():
    """The experiment's one-stage chain: the driver with its side state, every receiver a load with its
    ties (the next stage's side state), the ramp's slew the one given."""
    c = _chain()
    one = cr.driver_chain(c, 1, 123e-12, cr.receivers(c, 1))
    assert one.slew == 123e-12 and one.stages == [c.stages[1]]
    assert one.loads == [[Load("r_u2", P + "a2111oi_0", "D1", {"A1": 1, "A2": 0, "B1": 0, "C1": 0})]]
    names = [v.name for v in cr.variants(cr.receivers(c, 0), 20e-15)]
    assert names == ["cap", "pins", "only_u1", "only_l0_0", "only_l0_1", "slope"]


# --- the two groups, and the runs that must fail ---------------------------------------------------------

def test_split_puts_left_out_chains_apart():
    """A chain of written models runs on the written library; one that needs a left-out model runs on the
    put-back library, named with what it needs."""
    a, b = _chain(), _chain()
    b.index = 4
    b.loads[1] = [Load("l1_0", P + "dfxtp_2", "D", {"CLK": 0})]
    held = set(chains.cells_of([a]))
    runs = cr.split({"L": [a, b]}, held, {P + "dfxtp_2"})
    assert [(r.list, r.group, [c.index for c in r.chains], r.needs) for r in runs] == [
        ("L", cr.WRITTEN, [3], {}), ("L", cr.PUT_BACK, [4], {4: [P + "dfxtp_2"]})]


def test_split_refuses_a_chain_it_cannot_time():
    """A cell neither written nor left out: the run fails naming the list, chain and cell (no skip)."""
    a, b = _chain(), _chain()
    b.index = 4
    held = set(chains.cells_of([a])) - {P + "inv_4"}
    with pytest.raises(ChainError, match=r"L chain 3: sky130_fd_sc_hd__inv_4 neither in the written library"):
        cr.split({"L": [a, b]}, held, set())


def test_committed_lists_are_the_three_files():
    paths_ = cr.list_paths(LIB, CORNER)
    assert [p.name for p in paths_] == [f"chains_{LIB}__{CORNER}.json", f"chains_seed54_{LIB}__{CORNER}.json",
                                        f"chains_seed55_{LIB}__{CORNER}.json"]
    read = cr.load_lists(paths_)
    assert [len(v) for v in read.values()] == [4, 24, 16]
    assert [cr.label(p, LIB, CORNER) for p in paths_] == ["chains", "chains_seed54", "chains_seed55"]
    assert [cr.seed_of(json.loads(p.read_text())["note"]) for p in paths_] == ["7", "54", "55"]


@pytest.mark.parametrize("text", [None, "", "{not json", '{"chains": [{"index": 0}]}', '{"chains": []}'],
                         ids=["missing", "empty", "garbled", "no-stages", "no-chain"])
def test_bad_chain_file_fails_naming_it(tmp_path, text):
    """A missing, empty or garbled list fails the study's run before anything else, naming the file."""
    good = cr.list_paths(LIB, CORNER)[0]
    bad = tmp_path / "chains_bad.json"
    if text is not None:
        bad.write_text(text)
    with pytest.raises(ChainError, match="chains_bad.json"):
        cr.load_lists([good, bad])
    with pytest.raises(ChainError, match="chains_bad.json"):
        cr.run(LIB, CORNER, tmp_path / "no_build", tmp_path / "work", [good, bad])


def _timed(chain: Chain, edges=("rise", "fall")) -> dict:
    return {(chain.index, e): tools.PortPath(1e-9, []) for e in edges}


def test_a_chain_opensta_did_not_time_fails(monkeypatch, tmp_path):
    """OpenSTA's report lacks one edge of a chain: the run fails naming it."""
    c = _chain()
    monkeypatch.setattr(chains, "sta", lambda *a, **k: _timed(c, ("rise",)))
    monkeypatch.setattr(chains, "run_spice", lambda *a, **k: pytest.fail("ngspice run after OpenSTA failed"))
    with pytest.raises(ChainError, match="L chain 3: no OpenSTA fall path"):
        cr.time_run(cr.Run("L", cr.WRITTEN, [c]), tmp_path / "x.lib", {}, None, {}, tmp_path, 1, print)


def test_a_chain_ngspice_did_not_time_fails(monkeypatch, tmp_path):
    """ngspice gives no result for one chain, or fails on one (an output that never settles): the run
    fails, naming it; no chain is left out of the report unsaid."""
    a, b = _chain(), _chain()
    b.index = 4
    timed = {**_timed(a), **_timed(b)}
    monkeypatch.setattr(chains, "sta", lambda *a_, **k: timed)
    monkeypatch.setattr(chains, "run_spice", lambda *a_, **k: {3: {}})
    with pytest.raises(ChainError, match="L chain 4: no ngspice result"):
        cr.time_run(cr.Run("L", cr.WRITTEN, [a, b]), tmp_path / "x.lib", {}, None, {}, tmp_path, 1, print)

    def fails(*a_, **k):
        raise ChainError("chain 4 (...): the output has not settled")
    monkeypatch.setattr(chains, "run_spice", fails)
    with pytest.raises(ChainError, match="chain 4"):
        cr.time_run(cr.Run("L", cr.WRITTEN, [a, b]), tmp_path / "x.lib", {}, None, {}, tmp_path, 1, print)


def test_stage_table_fails_on_a_missing_result():
    """stage_table with a chain ngspice or OpenSTA did not time: a ChainError naming it, not a KeyError."""
    c = _chain()
    with pytest.raises(ChainError, match="L chain 3: no ngspice result"):
        cr.stage_table("L", cr.WRITTEN, [c], {}, _timed(c), _models())
    with pytest.raises(ChainError, match="L chain 3: no OpenSTA fall path"):
        cr.stage_table("L", cr.WRITTEN, [c], {3: {}}, _timed(c, ("rise",)), _models())
