"""The CI gate: a fixed sample of cells characterised through make (CI's `make` writes them afresh in
a clean clone; the tests reuse them), read by OpenSTA and Yosys, checked against the shipped tables
and against direct ngspice runs, with planted faults caught.

Independent references: the kit's shipped Liberty (accuracy), direct transistor-level runs at
off-grid points (check.playback.check_library), and OpenSTA's own interpolation (one point).
A figure that misses its bound passes only as a row of GAPS.md (conftest.judge).
"""
from __future__ import annotations

import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.check import chains, faults, tools
from jaggedpin.check import playback as verify
from jaggedpin.liberty.merge import merge
from jaggedpin.liberty.read import read_models
from jaggedpin.model import function as fn
from jaggedpin.model import load as load_model
from jaggedpin.netlist import netlist_path
from jaggedpin.paths import out_dir
from jaggedpin.report import accuracy, gaps

from conftest import make_libs, up_to_date

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
SAMPLE = [f"{LIB}__{c}" for c in ("inv_1", "buf_1", "nand2_1", "nand4_1", "xnor2_1", "a2111oi_0")]
KINDS = ("rc", "plain")
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def release(tmp_path_factory):
    """The sample's per-cell results through make (what `make` built is reused, nand2_1 characterised
    here), merged per netlist kind into a folder of the test's own."""
    made = make_libs(LIB, CORNER, SAMPLE, KINDS)
    kit.header(LIB, CORNER)
    out = tmp_path_factory.mktemp("merged")
    merged = {k: merge(SAMPLE, LIB, CORNER, k, made.build, out / f"sample_{LIB}__{CORNER}.{k}.lib") for k in KINDS}
    return SimpleNamespace(build=made.build, merged=merged, seconds=made.seconds, made=made)


def test_sample_characterised(release, summary):
    """Every per-cell Liberty file of the sample exists and is up to date with the characterisation
    sources (make -q: what make would rebuild, nothing)."""
    ok = all(f.is_file() for f in release.made.files) and up_to_date(release.made.command)
    summary("characterise sample (6 cells x rc, plain)",
            f"{release.made.made} of {len(release.made.files)} made now, {release.seconds:.0f} s", "up to date", ok)
    assert ok


def _all_libs(release):
    per_cell = [out_dir(release.build, LIB, CORNER, k) / f"{c}.lib" for c in SAMPLE for k in KINDS]
    return per_cell + list(release.merged.values())


def test_opensta_reads_every_liberty_file(release, summary, tmp_path):
    """OpenSTA reads every file with no Warning/Error line and reports a path through each cell."""
    bad = []
    for k, lib in enumerate(_all_libs(release)):
        models = read_models(lib)
        res = tools.sta_check([lib], models, tmp_path / f"sta{k}", input_transition=0.1, load=0.01)
        if res.problems or len(res.paths) != len(models) or any(p.arrival <= 0 for p in res.paths):
            bad.append((lib.name, res.problems[:3], len(res.paths)))
    n = len(_all_libs(release))
    summary("OpenSTA reads Liberty, path per cell", f"{n - len(bad)}/{n} files clean", "0 warnings", not bad)
    assert not bad


@pytest.mark.parametrize("design", ["adder4", "compare4"])
@pytest.mark.parametrize("kind", KINDS)
def test_yosys_maps_onto_our_cells(release, summary, tmp_path, design, kind):
    """abc maps a small design onto the library; stat counts only our cells (buf_1 is in it)."""
    lib = release.merged[kind]
    ours = {m.name for m in read_models(lib)}
    y = tools.yosys_map(lib, CASES / f"{design}.v", design, tmp_path)
    foreign = [c for c in y.cells if c not in ours]
    ok = bool(y.cells) and not foreign and not y.problems
    summary(f"Yosys abc {design} on {kind} lib", f"{sum(y.cells.values())} cells, {len(foreign)} foreign",
            "only ours, 0 warnings", ok)
    assert y.cells and not foreign and not y.problems, (y.cells, y.problems)


def test_multi_output_cells_left_out_of_abc(tmp_path):
    """tests/cases/multi_output.lib (functions only; jp_ha has two outputs): abc warns of the
    multi-output cell it cannot map onto, which `jaggedpin check` counts as a problem (the whole
    library has ha, fa); named in dont_use, it maps onto the same cells with no warning."""
    lib = CASES / "multi_output.lib"
    plain = tools.yosys_map(lib, CASES / "adder4.v", "adder4", tmp_path / "all")
    assert any("multi-output" in p for p in plain.problems)
    named = tools.yosys_map(lib, CASES / "adder4.v", "adder4", tmp_path / "named", dont_use=["jp_ha"])
    assert named.problems == [] and named.cells == plain.cells and "jp_ha" not in named.cells


# --- the Liberty against direct transistor-level runs, at points no table saw -----------------

@pytest.fixture(scope="session")
def offgrid(release, tmp_path_factory):
    """verify.check_library for every sample cell and both netlist kinds (lib vs its own netlist)."""
    work = tmp_path_factory.mktemp("verify")
    rows = {}
    for kind in KINDS:
        for cell in SAMPLE:
            lib = out_dir(release.build, LIB, CORNER, kind) / f"{cell}.lib"
            rows[(cell, kind)] = verify.check_library(lib, cell, netlist_path(cell, kind, release.build, LIB),
                                                      LIB, CORNER, work / kind / cell, kind, log=lambda m: None)
    return rows


def offgrid_id(corner: str, cell: str, kind: str, row) -> str:
    """The GAPS.md id of an arc's off-grid playback figure."""
    return f"offgrid/{corner}/{cell}/{kind}/{row.related_pin}->{row.pin}/{row.timing_sense}/{row.table}"


def judge_offgrid(unmet, rows, corner: str, cell: str, kind: str, label: str) -> None:
    """Every arc and table: the worst off-grid point within 5% of ngspice, or a row of GAPS.md."""
    w = verify.worst_by_arc(rows)
    failures = []
    for r in w.itertuples():
        try:
            unmet(offgrid_id(corner, cell, kind, r), f"off-grid {label} {r.related_pin}->{r.pin} {r.timing_sense} {r.table}",
                  f"{r.abs_err:.1f}% = {r.abs_s * 1e12:.2f} ps at {r.slew * 1e12:.0f} ps, {r.load * 1e15:.2f} fF",
                  f"{verify.TOLERANCE_PCT:.0f}%", not r.flagged)
        except AssertionError as e:
            failures.append(str(e))
    assert not failures, "\n".join(failures)


def test_liberty_matches_spice_off_grid(offgrid, unmet):
    """Worst error of the Liberty, interpolated as OpenSTA does, against ngspice at off-grid points,
    per arc and table: within 5%, or a row of GAPS.md."""
    failures = []
    for (cell, kind), rows in offgrid.items():
        try:
            judge_offgrid(unmet, rows, CORNER, cell, kind, f"{cell.split('__')[-1]} {kind}")
        except AssertionError as e:
            failures.append(str(e))
    assert not failures, "\n".join(failures)


def test_interpolation_is_opensta_s(release, tmp_path):
    """Our bilinear read-back equals OpenSTA's delay for one off-grid (slew, load) of nand4_1."""
    lib = release.merged["rc"]
    cell = f"{LIB}__nand4_1"
    model = next(m for m in read_models(lib) if m.name == cell)
    tg = next(t for t in model.pins["Y"].timing if t.related_pin == "A")
    tab = tg.tables["cell_fall"]
    slew, load = verify.midpoints(tab.index_1, [4])[0], verify.midpoints(tab.index_2, [5])[0]
    ours = verify.interpolate(tab.index_1, tab.index_2, tab.values, slew, load)
    (tmp_path / "t.v").write_text(f"module t (a, b, c, d, y); input a, b, c, d; output y;\n"
                                  f"  {cell} u (.A(a), .B(b), .C(c), .D(d), .Y(y));\nendmodule\n")
    out = tools.run_sta(f"read_liberty {lib}\nread_verilog {tmp_path / 't.v'}\nlink_design t\n"
                        f"set_input_transition {slew * 1e9:.9g} [get_ports a]\nset_load {load * 1e12:.9g} [get_ports y]\n"
                        f"report_checks -unconstrained -rise_from [get_ports a] -digits 6\n", tmp_path)
    import re
    sta = float(re.search(r"^\s*([\d.]+)\s+[\d.]+\s+v u/Y", out, re.MULTILINE).group(1)) * 1e-9
    assert sta == pytest.approx(ours, rel=1e-4, abs=2e-15)


# --- planted faults: each caught by a value outside its tolerance, on the arc it hits ----------

def _check_fault(summary, name, rows, expect, corner=CORNER, kind="rc"):
    """expect(row) says whether a flagged arc is one the fault hits; the worst flagged arc must be one,
    and no other arc may be flagged beyond those the good library already misses (rows of GAPS.md)."""
    w = verify.worst_by_arc(rows)
    f = w[w.flagged]
    hit = f[f.apply(expect, axis=1)]
    other = f[~f.apply(expect, axis=1)]
    wrong = other[[gaps.find(offgrid_id(corner, r.cell, kind, r)) is None for r in other.itertuples()]]
    where = f"{f.iloc[0].related_pin}->{f.iloc[0].pin} {f.iloc[0].table}" if len(f) else "nothing flagged"
    ok = len(hit) > 0 and len(wrong) == 0 and bool(expect(f.iloc[0]))
    summary(f"planted fault: {name}", f"caught on {where} ({f.iloc[0].abs_err:.0f}%)" if len(f) else where,
            "caught on its arc only", ok)
    assert len(hit) > 0, f"{name}: not caught"
    assert expect(f.iloc[0]), f"{name}: the worst error is on {where}, not on the arc the fault hits"
    assert len(wrong) == 0, f"{name}: caught on the wrong arc(s): {wrong[['related_pin', 'table', 'err_pct']]}"


def _fault_lib(release, tmp_path, cell, edit):
    """A copy of the cell's Liberty with one fault planted on the model (any table kind)."""
    lib = out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.lib"
    return faults.edit_library(lib, tmp_path / f"{cell}.fault.lib", cell, edit)


def _verify(release, lib, cell, tmp_path, netlist=None):
    return verify.check_library(lib, cell, netlist or netlist_path(cell, "rc", release.build, LIB), LIB, CORNER,
                                tmp_path / "v", "rc", log=lambda m: None)


def test_fault_rise_fall_swapped(release, summary, tmp_path):
    """nand4_1 A->Y: cell_rise and cell_fall differ by more than 2x at most points (checked)."""
    cell = f"{LIB}__nand4_1"
    model = next(m for m in read_models(out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.lib"))
    tg = next(t for t in model.pins["Y"].timing if t.related_pin == "A")
    r, f = np.array(tg.tables["cell_rise"].values), np.array(tg.tables["cell_fall"].values)
    assert np.median(np.abs(r / f - 1)) > 2 * verify.TOLERANCE_PCT / 100
    lib = _fault_lib(release, tmp_path, cell, lambda m: faults.swap_rise_fall(m, "A"))
    _check_fault(summary, "rise/fall swapped (nand4_1 A)", _verify(release, lib, cell, tmp_path),
                 lambda row: row.related_pin == "A")


def test_fault_unit_off_by_1000(release, summary, tmp_path):
    """capacitive_load_unit pf -> ff: every arc of the cell reads loads 1000x too small."""
    cell = f"{LIB}__inv_1"
    good = out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.lib"
    lib = faults.write(tmp_path / f"{cell}.fault.lib", faults.unit_off_by_1000(good.read_text(), "capacitive_load_unit"))
    _check_fault(summary, "capacitive_load_unit x1000 (inv_1)", _verify(release, lib, cell, tmp_path),
                 lambda row: True)


def test_fault_wrong_timing_sense(release, summary, tmp_path):
    """nand4_1 C->Y said positive_unate: ngspice shows the output falling on C rising."""
    cell = f"{LIB}__nand4_1"
    lib = _fault_lib(release, tmp_path, cell, lambda m: faults.flip_timing_sense(m, "C"))
    _check_fault(summary, "timing_sense flipped (nand4_1 C)", _verify(release, lib, cell, tmp_path),
                 lambda row: row.related_pin == "C")


def test_fault_transistor_length_doubled(release, summary, tmp_path):
    """nand4_1: the pull-up PMOS whose gate is D (found from the netlist; D sits at the bottom of
    the NMOS stack, so it is no twin of A, B or C) with L doubled.  The good Liberty against the
    faulty netlist is off on D->Y, and on no other arc: the PMOS are in parallel, each switched
    by its own pin."""
    from jaggedpin.netlist import devices
    cell = f"{LIB}__nand4_1"
    good = netlist_path(cell, "rc", release.build, LIB)
    pmos = [d for d in devices(good) if "pfet" in d.model and d.gate == "D"]
    assert len(pmos) == 1
    bad = faults.write(tmp_path / f"{cell}.rc.spice", faults.double_length(good.read_text(), pmos[0].name))
    lib = out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.lib"
    _check_fault(summary, "PMOS L doubled (nand4_1 D)", _verify(release, lib, cell, tmp_path, bad),
                 lambda row: row.related_pin == "D")


# --- pin capacitance: against the shipped values, and through STA on random chains -------------

PINCAP_BOUND = 10.0    # % median |error| of `capacitance` against the shipped (issue 12)


def test_pin_capacitance_against_shipped(release, unmet):
    """Median |error| of every input pin's `capacitance` (rc) against the shipped value over the
    sample: within 10%, or a row of GAPS.md."""
    errs = []
    for cell in SAMPLE:
        ours = load_model(out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.json")
        ship = kit.shipped_cell(cell, LIB, CORNER)
        errs += [(ours.pins[p].capacitance / ship.pins[p].capacitance - 1) * 100 for p in ours.inputs]
    med = float(np.median(np.abs(errs)))
    unmet(f"pincap/{CORNER}/{LIB}/rc/median", f"pin capacitance vs shipped, {len(errs)} pins, median |error|",
          f"{med:.1f}% (signed median {np.median(errs):+.1f}%)", f"{PINCAP_BOUND:.0f}%", med <= PINCAP_BOUND)

# --- random chains: OpenSTA on our Liberty against whole-path ngspice ---------------------------

CHAIN_SEED, N_CHAINS = 7, 4
CHAIN_BOUNDS = {"worst": 5.0, "median": 2.0}    # % of ngspice (issue 12; reports/pincap.md)


def chain_id(which: str, corner: str = CORNER, lib: str = LIB) -> str:
    """The GAPS.md id of a random-chain figure of the release sample."""
    return f"chains/{corner}/{lib}/rc/{which}"


@pytest.fixture(scope="session")
def chain_run(release, tmp_path_factory):
    """N_CHAINS random chains of the rc sample (fixed seed): OpenSTA on the merged rc Liberty and
    whole-path ngspice on the sample's rc netlists (check.chains)."""
    work = tmp_path_factory.mktemp("chains")
    t0 = time.perf_counter()
    header = kit.header(LIB, CORNER)
    models = [load_model(out_dir(release.build, LIB, CORNER, "rc") / f"{c}.json") for c in SAMPLE]
    ch = chains.generate(models, N_CHAINS, CHAIN_SEED)
    timed = chains.sta([release.merged["rc"]], ch, {m.name: m for m in models}, header, work / "sta")
    expect = {c.index: max(timed[(c.index, e)].arrival for e in ("rise", "fall")) for c in ch}
    nets = {c: netlist_path(c, "rc", release.build, LIB) for c in SAMPLE}
    spice = chains.run_spice(ch, header, nets, release.build, work / "spice", expect, jobs=2, log=lambda m: None)
    return SimpleNamespace(rows=chains.errors(ch, spice, timed), seconds=time.perf_counter() - t0)


def test_random_chains_against_spice(chain_run, unmet):
    """Path delay of random 5-8 stage chains of the sample (side loads, side inputs held), OpenSTA on
    our rc Liberty against whole-path ngspice: worst and median |error| within their bounds, or rows
    of GAPS.md."""
    s = chains.summary(chain_run.rows)
    label = f"random chains ({N_CHAINS} x rise/fall, seed {CHAIN_SEED}, {chain_run.seconds:.0f} s)"
    failures = []
    for which, value in (("worst", s["worst_abs_pct"]), ("median", s["median_abs_pct"])):
        try:
            unmet(chain_id(which), f"{label} {which} |error|", f"{value:.1f}% (mean {s['mean_pct']:+.1f}%)",
                  f"{CHAIN_BOUNDS[which]:.0f}%", value <= CHAIN_BOUNDS[which])
        except AssertionError as e:
            failures.append(str(e))
    assert not failures, "\n".join(failures) + "\n" + chain_run.rows.to_string()


# --- against the kit's shipped tables ---------------------------------------------------------

def test_accuracy_against_shipped_tables(release, unmet):
    """Median |error| per cell and output edge against the shipped tables: at most 10% for rc,
    25% for plain (the mission's bounds), or a row of GAPS.md with its measured cause."""
    points = accuracy.load_points(SAMPLE, LIB, CORNER, list(KINDS), release.build)
    edges = accuracy.edge_summary(points)
    failures = []
    for r in edges.itertuples():
        try:
            unmet(accuracy.gap_id(r.corner, r.cell, r.netlist, r.edge),
                  f"vs shipped {r.cell.split('__')[-1]} {r.netlist} {r.edge}", f"{r.median_abs_err_pct:.1f}%",
                  f"{r.bound_pct:.0f}%", bool(r.within_bound))
        except AssertionError as e:
            failures.append(str(e))
    assert not failures, "\n".join(failures)


def test_function_and_arcs_match_shipped(release):
    """Our function (from the DC truth table) is logically the shipped one; our timing groups
    (related_pin, timing_sense) are the shipped ones."""
    for cell in SAMPLE:
        model = next(m for m in read_models(out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.lib"))
        ship = kit.shipped_cell(cell, LIB, CORNER)
        ins = model.inputs
        for out in model.outputs:
            pin = model.pins[out]
            assert fn.same_function(ins, pin.function, ship.pins[out].function)
            # our default groups (the state groups beside them have no hd counterpart)
            ours = sorted((t.related_pin, t.timing_sense) for t in pin.timing if not t.when)
            theirs = sorted((t.related_pin, t.timing_sense) for t in ship.pins[out].timing)
            assert ours == theirs, cell


# --- the hdll twins and an extra corner (issue 7: one hdll cell and one extra corner in CI) ------

HDLL = "sky130_fd_sc_hdll"
EXTRA_CORNER = "ff_100C_1v95"
# (library, corner, cell): an hdll twin at tt, and an hd sample cell at a second corner
CORNER_SAMPLE = [(HDLL, CORNER, f"{HDLL}__nand4_1"), (LIB, EXTRA_CORNER, f"{LIB}__nand4_1")]


@pytest.fixture(scope="session")
def corners_run(release):
    """The corner sample through make (hdll from its GDS), in the same build folder."""
    runs = [make_libs(lib, corner, [cell], KINDS) for lib, corner, cell in CORNER_SAMPLE]
    return SimpleNamespace(build=release.build, seconds=sum(r.seconds for r in runs))


def test_corner_sample_against_shipped(corners_run, unmet):
    """hdll nand4_1 at tt and hd nand4_1 at ff against their own corner's shipped tables (the ff
    comparison on ff's own grid, run for it): the mission bounds per edge, or a row of GAPS.md."""
    failures = []
    for lib, corner, cell in CORNER_SAMPLE:
        points = accuracy.load_points([cell], lib, corner, list(KINDS), corners_run.build)
        for r in accuracy.edge_summary(points).itertuples():
            try:
                unmet(accuracy.gap_id(r.corner, r.cell, r.netlist, r.edge),
                      f"vs shipped {lib.split('_')[-1]} {corner.split('_')[0]} {cell.split('__')[-1]} {r.netlist} {r.edge}",
                      f"{r.median_abs_err_pct:.1f}%", f"{r.bound_pct:.0f}%", bool(r.within_bound))
            except AssertionError as e:
                failures.append(str(e))
    assert not failures, "\n".join(failures)


def test_corners_share_one_grid_and_read_together(release, corners_run, summary, tmp_path):
    """hd nand4_1 at tt and ff: identical index_1/index_2 in both files; OpenSTA reads both in one
    multi-corner session (define_corners, read_liberty -corner) with no warning, a path per corner,
    and ff faster than tt (the kit's own ff/tt ratio for this cell is below 1)."""
    cell = f"{LIB}__nand4_1"
    files = {c: out_dir(release.build, LIB, c, "rc") / f"{cell}.lib" for c in (CORNER, EXTRA_CORNER)}
    models = {c: read_models(f)[0] for c, f in files.items()}
    for out, pin in models[CORNER].pins.items():
        for t0, t1 in zip(pin.timing, models[EXTRA_CORNER].pins[out].timing):
            for name, tab in t0.tables.items():
                assert tab.index_1 == t1.tables[name].index_1
                assert tab.index_2 == t1.tables[name].index_2
    (tmp_path / "t.v").write_text(f"module t (a, b, c, d, y); input a, b, c, d; output y;\n"
                                  f"  {cell} u1 (.A(a), .B(b), .C(c), .D(d), .Y(y));\nendmodule\n")
    script = (f"define_corners tt ff\nread_liberty -corner tt {files[CORNER]}\nread_liberty -corner ff "
              f"{files[EXTRA_CORNER]}\nread_verilog {tmp_path / 't.v'}\nlink_design t\n"
              "set_input_transition 0.1 [all_inputs]\nset_load 0.01 [get_ports y]\n"
              "foreach c {tt ff} { puts \"corner $c\"; report_checks -corner $c -unconstrained -from [get_ports a] -digits 5 }\n")
    out = tools.run_sta(script, tmp_path)
    arrivals = {}
    for c in ("tt", "ff"):
        block = out.split(f"corner {c}\n")[1].split("corner ")[0]
        assert f"Corner: {c}" in block
        arrivals[c] = float(block.split("data arrival time")[0].split()[-1])
    ship = {c: kit.shipped_cell(cell, LIB, c).pins["Y"].timing[0].tables["cell_rise"].values[3][3]
            for c in (CORNER, EXTRA_CORNER)}
    ok = not tools.problems(out) and arrivals["ff"] < arrivals["tt"]
    summary("OpenSTA multi-corner (tt, ff) on one design", f"tt {arrivals['tt']:.4f} ns, ff {arrivals['ff']:.4f} ns "
            f"(shipped ff/tt {ship[EXTRA_CORNER] / ship[CORNER]:.2f})", "0 warnings, ff < tt", ok)
    assert not tools.problems(out), tools.problems(out)
    assert arrivals["ff"] < arrivals["tt"]


def test_corner_sample_opensta_and_off_grid(corners_run, summary, unmet, tmp_path):
    """Every corner-sample Liberty file: OpenSTA reads it with no warning; its tables, interpolated as
    OpenSTA does, agree with direct ngspice runs at off-grid points within 5% (or a row of GAPS.md)."""
    bad, sta_bad = [], []
    for lib, corner, cell in CORNER_SAMPLE:
        for kind in KINDS:
            f = out_dir(corners_run.build, lib, corner, kind) / f"{cell}.lib"
            models = read_models(f)
            res = tools.sta_check([f], models, tmp_path / f"sta_{lib}_{corner}_{kind}", input_transition=0.1, load=0.01)
            if res.problems or len(res.paths) != len(models):
                sta_bad.append((f.name, res.problems[:3]))
            rows = verify.check_library(f, cell, netlist_path(cell, kind, corners_run.build, lib), lib, corner,
                                        tmp_path / f"v_{lib}_{corner}_{kind}", kind, log=lambda m: None)
            try:
                judge_offgrid(unmet, rows, corner, cell, kind,
                              f"{lib.split('_')[-1]} {corner.split('_')[0]} {cell.split('__')[-1]} {kind}")
            except AssertionError as e:
                bad.append(str(e))
    summary("OpenSTA reads the corner sample", f"{len(sta_bad)} files with problems", "0 warnings", not sta_bad)
    assert not sta_bad and not bad, (sta_bad, bad)
