"""The CI gate: make's sample (the Makefile's CELLS) characterised and played back off the grid
through make (CI's `make` writes them afresh in a clean clone; the tests reuse them), written into
libraries without the models GAPS.md leaves out, read by OpenSTA and Yosys, checked against the
shipped tables and against direct ngspice runs, with planted faults caught.

References: the kit's shipped Liberty (accuracy; its tables are another characterisation, not a gold
standard); direct transistor-level runs at off-grid points (check.playback.check_library, which shares
the characterisation's stimulus and measurement code: not an independent simulation); whole-path
ngspice on the committed chains; and OpenSTA's own interpolation (one point).  Every accuracy figure
goes through its gate (report.bounds.judge_model, via the check's own verdict function): a model that
misses its bound FAILs unless GAPS.md leaves it out of the written libraries, and a written library
holds only models that pass.
"""
from __future__ import annotations

import dataclasses
import math
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit
from jaggedpin.characterize.grids import on_axis
from jaggedpin.check import chains, tools
from jaggedpin.check import playback as verify
from jaggedpin.liberty.merge import merge, written_problems
from jaggedpin.liberty.read import read_models
from jaggedpin.model import function as fn
from jaggedpin.model import load as load_model
from jaggedpin.netlist import netlist_path
from jaggedpin.paths import out_dir
from jaggedpin.report import accuracy, bounds, gaps

import plant as faults
from conftest import make_cells, make_libs, up_to_date

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
SAMPLE = [f"{LIB}__{c}" for c in make_cells()]
KINDS = ("rc", "plain")
CASES = Path(__file__).parent / "cases"
# the committed chains the gate runs, each list drawn once from the written rc library of its day and never
# drawn again (`jaggedpin chains --seed S --chains N --save ...`; the seed is in each file's note): list name
# -> (file, the prefix of its GAPS.md notrun ids)
CHAIN_LISTS = {"seed7": (CASES / f"chains_{LIB}__{CORNER}.json", "chains"),
               "seed54": (CASES / f"chains_seed54_{LIB}__{CORNER}.json", "chains-seed54"),
               "seed55": (CASES / f"chains_seed55_{LIB}__{CORNER}.json", "chains-seed55")}
CHAINS = CHAIN_LISTS["seed7"][0]


@pytest.fixture(scope="session")
def release(tmp_path_factory):
    """The sample's per-cell results and off-grid playback through make (what `make` built is reused),
    merged per netlist kind into a folder of the test's own: the written libraries, without the models
    GAPS.md leaves out."""
    made = make_libs(LIB, CORNER, SAMPLE, KINDS)
    kit.header(LIB, CORNER)
    out = tmp_path_factory.mktemp("merged")
    merged = {k: merge(SAMPLE, LIB, CORNER, k, made.build, out / f"sample_{LIB}__{CORNER}.{k}.lib") for k in KINDS}
    return SimpleNamespace(build=made.build, merged=merged, seconds=made.seconds, made=made)


def test_sample_characterised(release, summary):
    """Every per-cell Liberty file of the sample exists and is up to date with the characterisation
    sources (make -q: what make would rebuild, nothing)."""
    ok = all(f.is_file() for f in release.made.files) and up_to_date(release.made.command)
    summary(f"characterise and play back sample ({len(SAMPLE)} cells x rc, plain)",
            f"{release.made.made} of {len(release.made.files)} made now, {release.seconds:.0f} s", "up to date", ok)
    assert ok


def test_written_libraries_hold_only_models_that_pass(release, gate, summary):
    """Each written library (the sample merged per netlist kind) holds exactly the sample's models that
    GAPS.md does not leave out, and every gate of every model it holds passes (accuracy per edge, pin
    capacitance, off-grid), while every left-out model misses a gate it is listed with."""
    from jaggedpin.report import written
    verdicts = written.judge_cells(SAMPLE, LIB, CORNER, list(KINDS), release.build)
    for kind, lib in release.merged.items():
        problems = written_problems(lib, SAMPLE, LIB, CORNER, kind)
        held = {m.name for m in read_models(lib)}
        bad = [v for v in verdicts if v.model and v.model.split("/")[2] == kind and f"{LIB}__{v.model.split('/')[3]}" in held
               and v.status != "pass"]
        ok = not problems and not bad
        summary(f"written {kind} library holds only passing models", f"{len(held)} of {len(SAMPLE)} models written, "
                f"{len(problems) + len(bad)} problems", "0", ok)
        assert ok, problems + [f"{v.model} {v.gate}: {v.status}" for v in bad]
    gate(verdicts)


def _all_libs(release):
    per_cell = [out_dir(release.build, LIB, CORNER, k) / f"{c}.lib" for c in SAMPLE for k in KINDS]
    return per_cell + list(release.merged.values())


def test_opensta_reads_every_liberty_file(release, gate, tmp_path):
    """OpenSTA reads every file with no Warning/Error line and reports a path through each cell with
    timing (check.tools.sta_gate, the gate `jaggedpin check` uses)."""
    verdicts = []
    for k, lib in enumerate(_all_libs(release)):
        models = read_models(lib)
        res = tools.sta_check([lib], models, tmp_path / f"sta{k}", input_transition=0.1, load=0.01)
        verdicts.append(tools.sta_gate(lib.stem, res, sum(1 for m in models if tools.has_timing(m))))
    gate(verdicts)


@pytest.mark.parametrize("design", ["adder4", "compare4"])
@pytest.mark.parametrize("kind", KINDS)
def test_yosys_maps_onto_our_cells(release, gate, tmp_path, design, kind):
    """abc maps a small design onto the written library; stat counts only our cells, no warning
    (check.tools.yosys_gate, the gate `jaggedpin check` uses).  What abc needs (tools.ABC_NEEDS: an
    inverter, a buffer, a two-input AND/OR/NAND/NOR) is in it: clkinvlp_4, buf_2, and2_1."""
    lib = release.merged[kind]
    assert tools.abc_missing(read_models(lib)) == []
    y = tools.yosys_map(lib, CASES / f"{design}.v", design, tmp_path)
    gate([tools.yosys_gate(f"{lib.stem}/{design}", y, {m.name for m in read_models(lib)})])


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

def test_committed_sample_holds_only_models_that_pass(release, summary):
    """samples/ (make sample: a merged rc library committed as an example) holds only models of make's
    cells that GAPS.md does not leave out and that pass every gate in this run; the models left out of it
    are named in its header."""
    from jaggedpin.liberty.merge import written
    from jaggedpin.report import written as w
    sample = next((Path(__file__).parents[1] / "samples").glob(f"jaggedpin_{LIB}__{CORNER}.lib"))
    held = [m.name for m in read_models(sample)]
    assert held and set(held) <= set(SAMPLE), sorted(set(held) - set(SAMPLE))
    kept, dropped = written(held, LIB, CORNER, "rc")
    vs = w.judge_cells(held, LIB, CORNER, ["rc"], release.build)
    bad = [f"{v.model} {v.gate}: {v.status}" for v in vs if v.model and v.status != "pass"]
    ok = not dropped and not bad and "left out (Left out of the written libraries, GAPS.md)" in sample.read_text()[:4000]
    summary("samples/ holds only passing models", f"{len(held)} models", "0 left out, 0 misses", ok)
    assert not dropped and not bad, (dropped, bad)
    assert "left out (Left out of the written libraries, GAPS.md)" in sample.read_text()[:4000]


def test_written_libraries_read_back_as_the_spec_writes_them(release, summary):
    """Every Liberty file make's sample wrote (each cell's, per netlist kind), the libraries merged from
    them and the committed sample, read back against the shipped library of the corner
    (check.attributes): the header field by field, every cell's, pin's and pg_pin's attributes; a
    drift anywhere fails (tests/test_attributes.py: the just-past edits each check catches)."""
    from jaggedpin.check import attributes
    files = [out_dir(release.build, LIB, CORNER, k) / f"{c}.lib" for k in KINDS for c in SAMPLE]
    files += list(release.merged.values())
    files += sorted((Path(__file__).parents[1] / "samples").glob(f"jaggedpin_{LIB}__{CORNER}*.lib"))
    drift = {f.name: attributes.drift(f, LIB, CORNER) for f in files}
    bad = {k: v for k, v in drift.items() if v}
    summary("written Liberty read back against the shipped", f"{len(files)} files, {sum(map(len, bad.values()))} drifts",
            "0 drifts", not bad)
    assert not bad, {k: v[:5] for k, v in bad.items()}


@pytest.fixture(scope="session")
def offgrid(release):
    """The off-grid playback of every sample cell and both netlist kinds (each per-cell Liberty file
    against its own netlist), as `make offgrid` wrote it (check.playback.verify_cell)."""
    return {(cell, kind): verify.read_offgrid([cell], LIB, CORNER, kind, release.build)
            for kind in KINDS for cell in SAMPLE}


def test_liberty_matches_spice_off_grid(offgrid, gate):
    """Worst error of the Liberty, interpolated as OpenSTA does, against ngspice at off-grid points,
    per arc and table: within 5%, or its model is left out of the written libraries (GAPS.md)."""
    gate([v for (cell, kind), rows in offgrid.items() for v in verify.offgrid_verdicts(rows, CORNER, kind)])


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


# --- planted faults: each caught on the arc and table it names, by a change the good file lacks ---
#
# tests/plant.py's fault_verdict: the faulted file (or netlist) is played back at the same off-grid
# points as the good one (the offgrid fixture's rows); an arc counts as caught only where the faulted
# error is over the tolerance and the good file's error at that point is not the same (what the good
# library already misses is subtracted).  Every fault is also planted as a no-op through the same
# code, and the no-op must FAIL the same verdict (a fault test that cannot fail proves nothing).

RISE = ("cell_rise", "rise_transition")


def _rc_lib(release, cell):
    return out_dir(release.build, LIB, CORNER, "rc") / f"{LIB}__{cell}.lib"


def _play(release, lib, cell, work, netlist=None):
    cell = f"{LIB}__{cell}"
    return verify.check_library(lib, cell, netlist or netlist_path(cell, "rc", release.build, LIB), LIB, CORNER,
                                work, "rc", log=lambda m: None)


# --- a value on the grid itself (issue 55): the on-grid playback at each table's corners and middle --------

CORNERS = {"first-first": (0, 0), "first-last": (0, -1), "last-first": (-1, 0), "last-last": (-1, -1)}
ON_GRID_TABLES = ("cell_rise", "fall_transition")      # a delay table and a transition table of inv_4


def _set_point(values, i, j):
    """A model edit: one value of each named table (its own index's point i, j) set to values[name]."""
    def edit(cell):
        for pin in cell.pins.values():
            for tg in pin.timing:
                for name, x in values.items():
                    if name in tg.tables:
                        v = [list(r) for r in tg.tables[name].values]
                        v[i][j] = x
                        tg.tables[name].values = v
        return cell
    return edit


@pytest.fixture(scope="module")
def inv4_ongrid(release, tmp_path_factory):
    """The on-grid rows of inv_4's own rc file (the verification stage at each table's corners and middle)."""
    cell = f"{LIB}__inv_4"
    return verify.check_library(_rc_lib(release, "inv_4"), cell, netlist_path(cell, "rc", release.build, LIB), LIB, CORNER,
                                tmp_path_factory.mktemp("inv4_ongrid"), "rc", log=lambda m: None, on_grid=True)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("factor, expected", [(1.2, "FAIL"), (1.051, "FAIL"), (1.049, "pass")],
                         ids=["x1.2-fails", "x1.051-just-past-fails", "x1.049-just-inside-passes"])
def test_fault_playback_grid_corner_value_x1_2(release, inv4_ongrid, corner, factor, expected, tmp_path):
    """One value of inv_4's cell_rise and of its fall_transition, at the same corner of each table's own
    index, set in a copy of its written Liberty: x1.2 the written value, x1.051 and x1.049 the value the
    verification stage gives there on the unchanged file (just past and just inside 5% of it, whatever
    the written value's own small error).  The on-grid playback (a fresh ngspice run set at each table's
    corners and middle) judges both tables past 5% at x1.2 and x1.051 and within it at x1.049; the other
    tables pass.  The off-grid gate alone sees such a value only through its bilinear weight (issue 55:
    x1.2 at the last corner passed every gate)."""
    cell = f"{LIB}__inv_4"
    i, j = CORNERS[corner]
    t = load_model(out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.json").pins["Y"].timing[0].tables
    values = {}
    for name in ON_GRID_TABLES:
        slew, load = t[name].index_1[i], t[name].index_2[j]
        here = inv4_ongrid[(inv4_ongrid.table == name) & np.isclose(inv4_ongrid.slew, slew, rtol=1e-9, atol=0)
                           & np.isclose(inv4_ongrid.load, load, rtol=1e-9, atol=0)]
        assert len(here) == 1, (name, slew, load)
        base = t[name].values[i][j] if factor == 1.2 else float(here.spice.iloc[0])
        values[name] = base * factor
    lib = faults.edit_library(_rc_lib(release, "inv_4"), tmp_path / "fault.lib", cell, _set_point(values, i, j))
    rows = verify.check_library(lib, cell, netlist_path(cell, "rc", release.build, LIB), LIB, CORNER, tmp_path / "play",
                                "rc", log=lambda m: None, on_grid=True).assign(where="ongrid")
    vs = {v.gate.split("/")[-1]: v for v in verify.offgrid_verdicts(rows, CORNER, "rc", left=[], margin=0.0)
          if v.gate.startswith("ongrid/")}
    assert set(vs) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for name, v in vs.items():
        assert v.status == (expected if name in ON_GRID_TABLES else "pass"), (name, v.figure, v.detail)
    planted = rows[rows.table.isin(ON_GRID_TABLES)].assign(e=lambda d: d.err_pct.abs())
    worst = planted.loc[planted.e.idxmax()]
    assert np.isclose(worst.slew, t[worst.table].index_1[i], rtol=1e-9, atol=0) and np.isclose(
        worst.load, t[worst.table].index_2[j], rtol=1e-9, atol=0)


def _edit(edit):
    """A model fault: the cell's Liberty edited on the typed model and written by the one writer."""
    def plant(release, cell, work):
        return _play(release, faults.edit_library(_rc_lib(release, cell), work / "fault.lib", f"{LIB}__{cell}", edit),
                     cell, work / "play")
    return plant


def _unit(attribute):
    """A header fault: one unit's text changed (every value it scales read 1000x too small)."""
    def plant(release, cell, work):
        text = _rc_lib(release, cell).read_text()
        return _play(release, faults.write(work / "fault.lib", faults.unit_off_by_1000(text, attribute)), cell, work / "play")
    return plant


def _pmos_length(release, cell, work):
    """nand4_1's pull-up PMOS whose gate is D, with L doubled (found from the netlist; D sits at the
    bottom of the NMOS stack, so it is no twin of A, B or C): the good Liberty against the faulty netlist."""
    from jaggedpin.netlist import devices
    good = netlist_path(f"{LIB}__{cell}", "rc", release.build, LIB)
    pmos = [d for d in devices(good) if "pfet" in d.model and d.gate == "D"]
    assert len(pmos) == 1
    bad = faults.write(work / f"{LIB}__{cell}.rc.spice", faults.double_length(good.read_text(), pmos[0].name))
    return _play(release, _rc_lib(release, cell), cell, work / "play", bad)


def _netlist_noop(release, cell, work):
    """The netlist no-op: the same netlist copied, the good Liberty played against it."""
    good = netlist_path(f"{LIB}__{cell}", "rc", release.build, LIB)
    return _play(release, _rc_lib(release, cell), cell, work / "play", faults.write(work / good.name, good.read_text()))


def _slope_factor(release, cell, rows, work):
    """time_unit: the file's delay and transition slopes over load against ngspice's, median over the
    arcs, tables and slews played (tests/plant.py: load_slopes)."""
    return float(np.median(faults.load_slopes(rows).ratio))


def _pincap_factor(release, cell, rows, work):
    """capacitive_load_unit: every input pin's capacitance as the faulted file reads it, over the
    shipped value (an independent reference), median over the pins (1.0 and a few % for the good file)."""
    model = read_models(work / "fault.lib")[0]
    ship = kit.shipped_cell(model.name, LIB, CORNER)
    return float(np.median([model.pins[p].capacitance / ship.pins[p].capacitance for p in model.inputs]))


_NOOP = _edit(lambda m: m)      # the model no-op: the file read and written back, nothing changed

# name: (cell, plant, no-op of the same kind, expect(related_pin, table), a unit fault's planted factor and
# how it is measured)
FAULTS = {
    "rise_fall_swapped": ("nand4_1", _edit(lambda m: faults.swap_rise_fall(m, "A")), _NOOP,
                          lambda rp, t: rp == "A", None),
    "timing_sense_flipped": ("nand4_1", _edit(lambda m: faults.flip_timing_sense(m, "C")), _NOOP,
                             lambda rp, t: rp == "C", None),
    "table_x2": ("nand4_1", _edit(lambda m: faults.scale_table(m, "B", "cell_fall", 2.0)), _NOOP,
                 lambda rp, t: (rp, t) == ("B", "cell_fall"), None),
    "timing_type_rising_edge": ("nand4_1", _edit(lambda m: faults.set_timing_type(m, "D", "rising_edge")),
                                _NOOP, lambda rp, t: rp == "D" and t in RISE, None),
    # D's PMOS slows D->Y's rise and, turning off weaker, speeds its fall (5.3% at its worst point, measured): D's arc only
    "pmos_length_doubled": ("nand4_1", _pmos_length, _netlist_noop, lambda rp, t: rp == "D", None),
    "capacitive_load_unit_x1000": ("inv_1", _unit("capacitive_load_unit"), _NOOP,
                                   lambda rp, t: rp == "A", (1e-3, _pincap_factor)),
    "time_unit_x1000": ("inv_1", _unit("time_unit"), _NOOP, lambda rp, t: rp == "A",
                        (1e-3, _slope_factor)),
}


@pytest.fixture(scope="session")
def noop_rows(release, tmp_path_factory):
    """The no-op faults' playback, once per (cell, no-op kind): planted through the same code."""
    cache = {}

    def get(cell, noop):
        key = (cell, noop)
        if key not in cache:
            cache[key] = noop(release, cell, tmp_path_factory.mktemp(f"noop_{cell}"))
        return cache[key]
    return get


def test_fault_swap_has_something_to_swap(release):
    """nand4_1 A->Y: cell_rise and cell_fall differ by more than 2x the tolerance at most of the points
    both hold (each on its own index: the shipped grid's), so swapping them is a fault the playback can see."""
    model = next(m for m in read_models(_rc_lib(release, "nand4_1")))
    tg = next(t for t in model.pins["Y"].timing if t.related_pin == "A")
    r, f = accuracy.common_points(tg.tables["cell_rise"], tg.tables["cell_fall"])
    assert r.shape == f.shape and r.size >= 49
    assert np.median(np.abs(r / f - 1)) > 2 * verify.TOLERANCE_PCT / 100


@pytest.mark.parametrize("name", list(FAULTS))
def test_fault(name, release, offgrid, noop_rows, gate, tmp_path):
    """The planted fault is caught on the arcs and tables it names and nowhere else; a unit fault's
    load slope (file over ngspice) shows the factor it planted; the same code with a no-op FAILs."""
    cell, plant, noop, expect, factor = FAULTS[name]
    good = offgrid[(f"{LIB}__{cell}", "rc")]
    rows = plant(release, cell, tmp_path)
    verdict = faults.fault_verdict(f"{name} ({cell})", good, rows, expect)
    blank = faults.fault_verdict(f"{name} ({cell}), no-op", good, noop_rows(cell, noop), expect)
    assert blank.status == "FAIL", f"{name}: a no-op fault passes the check: {blank.detail}"
    if factor is not None:        # a unit fault shows the factor it planted (within 2x), measured
        planted, measure = factor
        ratio = measure(release, cell, rows, tmp_path)
        assert planted / 2 < ratio < planted * 2, f"{name}: measured x{ratio:.4g}, planted x{planted:g}"
        verdict = dataclasses.replace(verdict, detail=f"{verdict.detail}; measured x{ratio:.4g}, planted x{planted:g}")
    gate([verdict])


def test_fault_pin_capacitance_x2(release, gate):
    """nand4_1 C's capacitance x2: the per-pin gate FAILs on C alone beyond what it already says of the
    good model; the same code with a no-op (x1) changes no verdict."""
    from jaggedpin.check import compare
    good = load_model(out_dir(release.build, LIB, CORNER, "rc") / f"{LIB}__nand4_1.json")
    ship = kit.shipped_cell(good.name, LIB, CORNER)

    def failing(model):
        pts = compare.point_errors(model, ship).assign(corner=CORNER, cell=model.name, netlist="rc")
        return {v.gap_id: v for v in accuracy.pincap_verdicts(pts) if not v.ok and not v.gap_id.endswith("/median")}
    before = failing(good)
    after = failing(faults.scale_capacitance(good, "C", 2.0))
    moved = set(after) - set(before)
    assert set(failing(faults.scale_capacitance(good, "C", 1.0))) - set(before) == set(), "a no-op moves the pin gate"
    assert moved == {accuracy.pincap_id(CORNER, LIB, "rc", "nand4_1/C")}, moved
    caught = after[moved.pop()]
    gate([dataclasses.replace(caught, gap_id="fault/pin_capacitance_x2", check="planted fault: pin capacitance x2 "
                              "(nand4_1 C), caught by the per-pin gate", status="pass", message="",
                              bound=dataclasses.replace(caught.bound, below=False))])


# --- pin limits (issue 23): each written limit against the kit's rule on the same file's tables --------

def _libs_by_kind(release) -> list[tuple[Path, str]]:
    return ([(out_dir(release.build, LIB, CORNER, k) / f"{c}.lib", k) for c in SAMPLE for k in KINDS]
            + [(path, k) for k, path in release.merged.items()])


def test_written_limits_follow_the_rule(release, gate):
    """Every per-cell Liberty of the sample and both written libraries: each input's max_transition and
    each output's max_capacitance and max_transition within 0.1% of the kit's rule (model.limits) applied
    to the same file's tables, none missing (check.limits.file_verdicts, the gate `jaggedpin compare` runs
    on the per-cell files)."""
    from jaggedpin.check import limits
    gate([v for path, kind in _libs_by_kind(release) for v in limits.file_verdicts(path, LIB, CORNER, kind)])


LIMIT_FAULTS = {   # (pin, attribute, factor): a limit off by 5% either way in a copy of nand4_1's rc file
    "max_capacitance_x1_05": ("Y", "max_capacitance", 1.05), "max_capacitance_x0_95": ("Y", "max_capacitance", 0.95),
    "max_transition_x1_05": ("Y", "max_transition", 1.05), "input_max_transition_x0_95": ("A", "max_transition", 0.95),
}


@pytest.mark.parametrize("name", list(LIMIT_FAULTS))
def test_fault_limit(name, release, gate, tmp_path):
    """One limit of nand4_1's written rc file moved 5% in a copy: the limits gate FAILs on that pin and
    limit alone; the same edit with factor 1 (the no-op) moves no verdict."""
    from jaggedpin.check import limits
    pin, attribute, factor = LIMIT_FAULTS[name]
    good = _rc_lib(release, "nand4_1")

    def failing(f):
        copy = faults.write(tmp_path / f"x{f:g}.lib", faults.scale_limit(good.read_text(), pin, attribute, f))
        return {v.gate: v for v in limits.file_verdicts(copy, LIB, CORNER, "rc") if not v.ok}
    assert failing(1.0) == {}, "a no-op moves the limits gate"
    after = failing(factor)
    assert set(after) == {f"limits/{pin}/{attribute}"}, set(after)
    caught = after.popitem()[1]
    gate([dataclasses.replace(caught, gap_id=f"fault/limit_{name}", check=f"planted fault: nand4_1 {pin} {attribute} "
                              f"x{factor:g}, caught by the limits gate", status="pass", message="",
                              bound=dataclasses.replace(caught.bound, below=False))])


# --- pin capacitance: against the shipped values, and through STA on random chains -------------

def test_pin_capacitance_against_shipped(release, gate):
    """Every input pin's `capacitance` (rc) against the shipped value within 10% (or its model left
    out, GAPS.md), and the median over the written models' pins within 10% (report.bounds.PINCAP)."""
    gate(accuracy.pincap_verdicts(accuracy.load_points(SAMPLE, LIB, CORNER, ["rc"], release.build)))

# --- the committed chains: OpenSTA on the written library against whole-path ngspice ----------------

@pytest.fixture(scope="session")
def chain_run(release, tmp_path_factory):
    """Every committed list (CHAIN_LISTS): the chains whose every cell the written rc library holds timed by
    OpenSTA on it and by whole-path ngspice on the sample's rc netlists (check.chains.time_chains_staged);
    the others, each through a model GAPS.md leaves out, cannot run (`blocked`: (list, chain) -> the cells
    it lacks); the chains a left-out model's row names (chains/<list>/chain<i>/<edge>) timed again on the
    written models with that model put back (check.chains.put_back), so its row's figure is measured."""
    work = tmp_path_factory.mktemp("chains")
    left = gaps.left_out()
    rows, stages, listed, blocked, again = [], [], {}, {}, {}
    for name, (path, _) in CHAIN_LISTS.items():
        listed[name] = chains.load(path)
        ok, b = chains.runnable(listed[name], release.merged["rc"])
        blocked.update({(name, i): cells for i, cells in b.items()})
        r, st = chains.time_chains_staged(ok, release.merged["rc"], LIB, CORNER, release.build, work / name, jobs=2,
                                          log=lambda m: None)
        rows.append(r.assign(list=name))
        stages.append(st.assign(list=name))
        named = chains.listed_chains(name, left)
        if named:
            redo = [c for c in listed[name] if c.index in named]
            trial = chains.put_back(release.merged["rc"], [x for c in redo for x in chains.cells_of([c])], LIB, CORNER,
                                    release.build, work / f"{name}_left_out")
            again[name] = chains.time_chains_staged(redo, trial, LIB, CORNER, release.build, work / f"{name}_again",
                                                    jobs=2, log=lambda m: None)
    return SimpleNamespace(rows=pd.concat(rows, ignore_index=True), stages=pd.concat(stages, ignore_index=True),
                           listed=listed, blocked=blocked, again=again, left=left)


def test_committed_chains_through_a_left_out_model_not_run_as_listed(chain_run, gate):
    """Each committed chain through a model GAPS.md leaves out (a side load's cell included) cannot run
    on the written library: `not run` where GAPS.md lists notrun/<prefix>/<lib>/<corner>/chain<i>, FAIL
    otherwise; a chain that runs while its row is still listed FAILs (the row must go)."""
    gate([bounds.judge_run(chains.notrun_id(c.index, CORNER, LIB, CHAIN_LISTS[name][1]),
                           f"committed chain {c.index} ({CHAIN_LISTS[name][0].name})",
                           f"it uses {', '.join(x.split('__')[-1] for x in chain_run.blocked[(name, c.index)])}, left out "
                           "of the written rc library" if (name, c.index) in chain_run.blocked else "")
          for name, cl in chain_run.listed.items() for c in cl])


def test_chains_against_spice(chain_run, gate, summary):
    """The specification's gate on whole timed paths: OpenSTA's arrival at each committed chain's output on
    the written rc library against whole-path ngspice, worst |error| over every list's chains that can run
    and both edges at most 10% (an accuracy figure of the written library: never a gap).  The project's
    own figures beside it (the median |error|, the mean, the sign of every chain) are scores, printed."""
    r = chain_run.rows
    n = r.groupby("list").chain.nunique()
    label = (f"committed chains ({', '.join(f'{k}: {n.get(k, 0)} of {len(v)}' for k, v in chain_run.listed.items())} "
             "x rise/fall)")
    for what, figure in chains.scores(r):
        summary(f"{label}: {what} (a score, not a gate)", figure, "reported", True)
    try:
        gate(chains.verdicts(r, CORNER, LIB, label))
    except AssertionError as e:
        raise AssertionError(f"{e}\n{r.to_string()}") from None


def test_committed_chains_name_the_stage_that_errs(chain_run, gate):
    """Every (chain, edge) judged as a figure of its worst stage's driver model: within 10% it passes or
    gives no verdict; past it, the driver's model must be left out (GAPS.md, chains/<list>/chain<i>/<edge>),
    and the chains such a row names are timed again with that model put back, so a listed miss met again
    FAILs.  At least twelve chains are timed on the written library."""
    vs = []
    for name in chain_run.listed:
        mine = chain_run.rows[chain_run.rows.list == name]
        vs += chains.stage_model_verdicts(mine, chain_run.stages[chain_run.stages.list == name], name, CORNER, LIB,
                                    left=chain_run.left)
        if name in chain_run.again:
            vs += chains.stage_model_verdicts(*chain_run.again[name], name, CORNER, LIB, left=chain_run.left)
    named = {(name, i) for name in chain_run.listed for i in chains.listed_chains(name, chain_run.left)}
    timed_again = {(name, int(i)) for name, (r, _) in chain_run.again.items() for i in r.chain.unique()}
    assert named == timed_again, f"chains GAPS.md names but not timed again: {sorted(named - timed_again)}"
    timed = chain_run.rows.groupby("list").chain.nunique().sum()
    vs.append(bounds.judge("chains/timed", "committed chains timed on the written rc library (at least twelve)",
                           timed, bounds.CHAINS_TIMED, rows=[]))
    gate(vs)


def test_chains_refuse_a_left_out_model(release, tmp_path):
    """chains-on-a-left-out-model-fails: the committed list with one stage's cell swapped for a model
    GAPS.md leaves out (inv_1 rc) is refused, naming it: chains run on written models only."""
    listed = chains.load(CHAINS)
    stage = next(s for c in listed for s in c.stages if s.cell.endswith("clkinvlp_4"))
    stage.cell = f"{LIB}__inv_1"
    with pytest.raises(chains.ChainError, match="inv_1, which"):
        chains.time_chains(listed, release.merged["rc"], LIB, CORNER, release.build, tmp_path)


@pytest.mark.parametrize("text,match", [("", "not a list"), ('{"chains": []}', "no chain"),
                                        ('{"chains": [{"index": 0}]}', "not a list")],
                         ids=["chains-file-empty-fails", "chains-list-empty-fails", "chains-list-garbled-fails"])
def test_chains_list_garbled_fails(tmp_path, text, match):
    """The committed list removed, emptied or garbled: an error naming the file, never zero chains."""
    with pytest.raises(chains.ChainError, match="no list of chains"):
        chains.load(tmp_path / "missing.json")
    (tmp_path / "c.json").write_text(text)
    with pytest.raises(chains.ChainError, match=match):
        chains.load(tmp_path / "c.json")


# --- against the kit's shipped tables ---------------------------------------------------------

def test_accuracy_against_shipped_tables(release, gate):
    """Median |error| per cell and output edge against the shipped tables: at most 10% for rc, 25% for
    plain (the specification's bounds), or its model is left out of the written libraries (GAPS.md)."""
    gate(accuracy.edge_verdicts(accuracy.load_points(SAMPLE, LIB, CORNER, list(KINDS), release.build)))


def test_function_and_arcs_match_shipped(release):
    """Our function (from the DC truth table) is logically the shipped one; a flop's outputs after an
    acting clock edge (its ff group's clock, next_state and the output's function of IQ, IQ_N) are the
    shipped ones at every input state; our timing groups (related_pin, timing_sense) are the shipped ones."""
    for cell in SAMPLE:
        model = next(m for m in read_models(out_dir(release.build, LIB, CORNER, "rc") / f"{cell}.lib"))
        ship = kit.shipped_cell(cell, LIB, CORNER)
        ins = model.inputs
        if model.ff:
            assert ship.ff and fn.ff_clock(model.ff.clocked_on, model.pins) == fn.ff_clock(ship.ff.clocked_on, ship.pins)
        for out in model.outputs:
            pin = model.pins[out]
            if model.ff:
                assert all(fn.after_edge(model.ff, pin.function, s) == fn.after_edge(ship.ff, ship.pins[out].function, s)
                           for s in fn.states(ins)), (cell, out)
            else:
                assert fn.same_function(ins, pin.function, ship.pins[out].function), (cell, out)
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


def test_corner_sample_against_shipped(corners_run, gate):
    """hdll nand4_1 at tt and hd nand4_1 at ff against their own corner's shipped tables (the ff
    comparison on ff's own grid, run for it): the specification's bounds per edge, or the model left
    out (GAPS.md)."""
    gate([v for lib, corner, cell in CORNER_SAMPLE
          for v in accuracy.edge_verdicts(accuracy.load_points([cell], lib, corner, list(KINDS), corners_run.build))])


def test_corners_read_together_each_on_its_own_grid(release, corners_run, gate, tmp_path):
    """hd nand4_1 at tt and ff: every table's index holds its own corner's shipped index (each corner's
    grid starts from it, characterize.grids); OpenSTA reads both in one multi-corner session
    (define_corners, read_liberty -corner) with no warning, a path per corner, and ff faster than tt
    (the kit's own ff/tt ratio for this cell is below 1)."""
    cell = f"{LIB}__nand4_1"
    files = {c: out_dir(release.build, LIB, c, "rc") / f"{cell}.lib" for c in (CORNER, EXTRA_CORNER)}
    models = {c: read_models(f)[0] for c, f in files.items()}
    for c, m in models.items():
        ship = kit.shipped_cell(cell, LIB, c)
        for out, pin in m.pins.items():
            for tg in pin.timing:
                ref = next(t for t in ship.pins[out].timing if t.related_pin == tg.related_pin)
                for name, tab in tg.tables.items():
                    st = ref.tables[name]
                    assert on_axis(st.index_1, tab.index_1) and on_axis(st.index_2, tab.index_2), \
                        f"{files[c]}: {tg.related_pin}->{out} {name} does not hold the shipped {c} index"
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
    gate(corner_order_verdicts(cell, {c: a * 1e-9 for c, a in arrivals.items()}, tools.problems(out),
                               f"shipped ff/tt {ship[EXTRA_CORNER] / ship[CORNER]:.2f}"))


def corner_order_verdicts(cell: str, arrivals: dict[str, float], problems: list[str], note: str = "") -> list[bounds.Verdict]:
    """OpenSTA's multi-corner session on one design: no Warning or Error line (check.tools.CLEAN), and
    the ff arrival ahead of tt's (tt's minus ff's over 0 ps: bounds.CORNER_ORDER).  arrivals: s, by
    corner (tt, ff); a corner without one FAILs.  The real check and its just-past cases call it."""
    short = cell.split("__")[-1]
    tt, ff = (arrivals.get(c, math.nan) for c in ("tt", "ff"))
    lead = (tt - ff) * 1e12
    return [bounds.judge(f"tools/opensta/corners/{short}", f"OpenSTA multi-corner (tt, ff) {short}: problems",
                         len(problems), tools.CLEAN, detail="; ".join(problems[:3]) or "no Warning or Error", rows=[]),
            bounds.judge(f"tools/opensta/corners/{short}/ff-ahead", f"OpenSTA multi-corner (tt, ff) {short}: tt - ff arrival",
                         lead, bounds.CORNER_ORDER, detail=f"tt {tt * 1e12:.2f} ps, ff {ff * 1e12:.2f} ps"
                         + (f"; {note}" if note else ""), rows=[])]


CORNER_ORDER_CASES = {   # (tt, ff) arrivals in ps, problems: expected status of (problems, order)
    "corner-order-ff-0.01ps-ahead-passes": ((100.0, 99.99), [], ("pass", "pass")),
    "corner-order-ff-level-fails": ((100.0, 100.0), [], ("pass", "FAIL")),
    "corner-order-ff-0.01ps-behind-fails": ((100.0, 100.01), [], ("pass", "FAIL")),
    "corner-order-ff-missing-fails": ((100.0, None), [], ("pass", "FAIL")),
    "corner-order-one-warning-fails": ((100.0, 80.0), ["Warning 1: x.lib line 3, a warning."], ("FAIL", "pass")),
}


@pytest.mark.parametrize("arrivals, problems, status", CORNER_ORDER_CASES.values(), ids=CORNER_ORDER_CASES.keys())
def test_corner_order_gate(arrivals, problems, status):
    """The multi-corner session's gate on hand-made arrivals (no build): ff just ahead of tt passes, level
    or just behind (or without an arrival) FAILs; one Warning line FAILs the problems term alone."""
    a = {c: x * 1e-12 for c, x in zip(("tt", "ff"), arrivals) if x is not None}
    vs = corner_order_verdicts(f"{LIB}__nand4_1", a, problems)
    assert tuple(v.status for v in vs) == status, vs


def test_corner_sample_opensta_and_off_grid(corners_run, gate, tmp_path):
    """Every corner-sample Liberty file: OpenSTA reads it with no warning (check.tools.sta_gate); its
    tables, interpolated as OpenSTA does, agree with direct ngspice runs at off-grid points within 5%
    (`make offgrid` for that library and corner), or its model is left out (GAPS.md)."""
    verdicts = []
    for lib, corner, cell in CORNER_SAMPLE:
        for kind in KINDS:
            f = out_dir(corners_run.build, lib, corner, kind) / f"{cell}.lib"
            models = read_models(f)
            res = tools.sta_check([f], models, tmp_path / f"sta_{lib}_{corner}_{kind}", input_transition=0.1, load=0.01)
            verdicts.append(tools.sta_gate(f"{corner}/{f.stem}", res, sum(1 for m in models if tools.has_timing(m))))
            rows = verify.read_offgrid([cell], lib, corner, kind, corners_run.build)
            verdicts += verify.offgrid_verdicts(rows, corner, kind,
                                                f"{lib.split('_')[-1]} {corner.split('_')[0]} {cell.split('__')[-1]} {kind}")
    gate(verdicts)
