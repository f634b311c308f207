"""Issue 21's tool checks: the registered counter (tests/cases/counter4.v) mapped with dfflibmap onto
our sky130_fd_sc_hd__dfxtp_2 (rc) and abc onto our cells, then timed by OpenSTA from its SDC's clock
(tests/cases/counter4.sdc), on our library and on the shipped one, setup and hold included; each check
shown failing just past its limit.  The written libraries hold no flop at tt (every flop of the make
sample is left out, GAPS.md): the counter cannot run on them, which GAPS.md lists (notrun/counter4/...)
and `jaggedpin check` reports as such; it times each left-out flop on the written combinational models
(libcheck.recheck_left_out_flops), and so does the `counter` fixture with dfxtp_2.

References: the tools' own output (Yosys 0.69 `stat`, OpenSTA 3.1.0's report_checks) and the kit's
shipped Liberty, read where it lies, timing the same mapped netlist with the same SDC.  The library
is the make sample's per-cell results (what `make` built under build/) merged in a folder of the
test's own; a missing one fails naming the make command that builds it.
"""
from __future__ import annotations

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from jaggedpin import kit
from jaggedpin.check import libcheck, tools
from jaggedpin.errors import MissingInput
from jaggedpin.liberty.merge import merge
from jaggedpin.liberty.read import read_models
from jaggedpin.liberty.write import write_library
from jaggedpin.model import load as load_model
from jaggedpin.paths import merged_path, out_dir
from jaggedpin.report import bounds, gaps

from conftest import BUILD, make_cells

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
FLOP = f"{LIB}__dfxtp_2"       # the flop the counter is timed on (put back where GAPS.md leaves it out)
# the Makefile's CELLS, the make sample: the library `make check` reads, written without the models
# GAPS.md leaves out
CELLS = [f"{LIB}__{c}" for c in make_cells()]
KINDS = ("rc",)                # the netlist kinds whose counter is timed on FLOP (plain: it misses its accuracy)
CASES = Path(__file__).parent / "cases"
COUNTER = libcheck.REGISTERED["counter4"]
RISING = "timing_type : rising_edge;"


def merged(kind: str, build: Path) -> Path:
    """CELLS' per-cell results of one netlist kind (what `make` built) merged where `make merge` would
    put them under `build` (so check_libraries knows the kind); a missing one fails the test with the
    command that builds it."""
    try:
        return merge(CELLS, LIB, CORNER, kind, BUILD, merged_path(LIB, CORNER, kind, build))
    except MissingInput as e:
        pytest.fail(f"{e} (the counter's library needs the make sample and dfxtp_1)", pytrace=False)


def with_flop(kind: str, work: Path) -> Path:
    """The written library of a kind, or, where GAPS.md leaves FLOP out of it, the library `jaggedpin
    check` times a left-out flop on (libcheck.put_back: the written combinational models and FLOP)."""
    written = merged(kind, work / "build")
    models = read_models(written)
    if FLOP in {m.name for m in models}:
        return written
    return libcheck.put_back(models, load_model(out_dir(BUILD, LIB, CORNER, kind) / f"{FLOP}.json"), LIB, CORNER, work)


@pytest.fixture(scope="module", params=KINDS)
def counter(request, tmp_path_factory):
    """One kind's library with the flop (with_flop), the counter mapped onto it and timed on it and on
    the shipped library."""
    kind = request.param
    work = tmp_path_factory.mktemp(f"counter_{kind}")
    lib = with_flop(kind, work)
    models = read_models(lib)
    flops = tools.flops(models)
    multi = [m.name for m in models if len(m.outputs) > 1]
    y = tools.yosys_map(lib, COUNTER.verilog, COUNTER.name, work / "yosys", dont_use=multi)
    ours = tools.sta_registers([lib], y.netlist, COUNTER.name, COUNTER.sdc, work / "sta")
    shipped = tools.sta_registers([kit.liberty_path(LIB, CORNER)], y.netlist, COUNTER.name, COUNTER.sdc,
                                  work / "shipped")
    return SimpleNamespace(kind=kind, lib=lib, models=models, flops=flops, mapping=y, ours=ours, shipped=shipped,
                           build=work / "build", work=work, label=f"{lib.stem}/{COUNTER.name}")


def plant(lib: Path, old: str, new: str, path: Path) -> Path:
    """A copy of a library with one edit, which must match exactly once."""
    text = lib.read_text()
    if text.count(old) != 1 or old == new:
        raise ValueError(f"fault {old!r} -> {new!r} matches {text.count(old)} times in {lib}, not once")
    path.write_text(text.replace(old, new))
    return path


# --- the positive case: our flop, 4 of them, every output timed from the clock ---------------------

@pytest.mark.parametrize("kind", ["rc", "plain"])
def test_counter_not_run_as_listed(tmp_path, kind):
    """The written libraries hold no flop at tt (every flop of the make sample misses a gate and is left
    out, GAPS.md: rc its setup table, plain its accuracy): `jaggedpin check` cannot run the counter on
    them and says so; it is `not run` because GAPS.md lists notrun/counter4/<library> (a FAIL otherwise:
    test_a_library_without_a_flop_fails_the_counter...).  The rc flop is timed on the counter all the
    same (the `counter` fixture, libcheck.recheck_left_out_flops)."""
    lib = merged(kind, tmp_path / "build")
    assert tools.flops(read_models(lib)) == {}
    lines = []
    assert libcheck.check_libraries([lib], tmp_path / "build", LIB, CORNER, log=lines.append), lines
    line = next(x for x in lines if x.startswith(f"Yosys/OpenSTA {lib.name} counter4:"))
    assert line.startswith(f"Yosys/OpenSTA {lib.name} counter4: not run (GAPS.md): not run, the library has no flop"), line


def _flop_row(kind: str, value: float, bound: float) -> gaps.LeftOut:
    """dfxtp_1 of `kind` listed with a synthetic clock-to-Q miss on the counter's fall (and, plain, on
    its rise at 99%: dfxtp_1 plain misses both edges, 29.7% rise in `make check` of 2026-12-17)."""
    rise = (gaps.Miss("clk-to-q/counter4/rise", 99.0, "%", bound),) if kind == "plain" else ()
    return gaps.LeftOut(gaps.model_id(LIB, CORNER, kind, "dfxtp_1"),
                        (gaps.Miss("clk-to-q/counter4/fall", value, "%", bound),) + rise, "tests/test_counter.py",
                        "a test's row")


@pytest.mark.parametrize("kind, listed, status", [
    ("rc", 10.1, "FAIL"),         # dfxtp_1 rc's clock-to-Q fall is inside 10% (8.0%, make check 2026-12-17): met again
    ("plain", 99.0, "left out"),  # dfxtp_1 plain's misses 25% (38.4%, the same run), far below a 99% row: left out
    ("plain", 25.1, "FAIL"),      # ... and worse than a 25.1% row by more than the margin
], ids=["counter-left-out-flop-met-again-fails", "counter-left-out-flop-still-missing-is-left-out",
        "counter-left-out-flop-worse-than-listed-fails"])
def test_left_out_flop_timed_again(tmp_path, kind, listed, status):
    """A flop left out with a clock-to-Q miss is timed again every run (libcheck.recheck_left_out_flops):
    the counter mapped onto the written library's combinational models and that flop alone, its
    clock-to-Q printed and judged by the flop's row (synthetic here: dfxtp_1, left out of both written
    libraries at tt, listed with a fall miss)."""
    lib = merged(kind, tmp_path / "build")
    lines = []
    ok = libcheck.recheck_left_out_flops(lib, read_models(lib), kind, tmp_path, BUILD, LIB, CORNER, [],
                                         log=lines.append, left=[_flop_row(kind, listed, bounds.ACCURACY[kind].value)])
    assert any("dfxtp_1=4" in x for x in lines), lines
    line = next(x for x in lines if "clock-to-Q (fall) of dfxtp_1" in x)
    assert line.split(f"({kind}) ")[1].startswith(status if status == "FAIL" else "left out (GAPS.md)"), line
    assert ok == (status != "FAIL"), lines


def test_counter_maps_onto_our_flops(counter, gate):
    """dfflibmap puts the counter's 4 registers onto dfxtp_2 and abc the rest onto our cells: stat
    counts only our cells, 4 flops, no warning (tools.yosys_gate)."""
    y = counter.mapping
    assert counter.flops == {FLOP: tools.Flop("CLK", "rise")}, counter.flops
    assert y.cells.get(FLOP) == COUNTER.registers, y.cells
    gate([tools.yosys_gate(counter.label, y, {m.name for m in counter.models}, set(counter.flops),
                           COUNTER.registers)])


def test_counter_timed_from_its_clock(counter, gate, summary):
    """OpenSTA on our library and on the shipped one: for each of q[3:0] and each edge a path from a
    dfxtp_2 clock pin, launched on clk's rising edge, constrained by clk (set_output_delay), its first
    stage CLK -> Q of a dfxtp_2; no warning (tools.register_gate)."""
    for label, timing in ((counter.label, counter.ours), (f"shipped/{COUNTER.name}", counter.shipped)):
        ports = sorted((p.port, p.edge) for p in timing.paths)
        assert ports == [(f"q[{b}]", e) for b in range(4) for e in ("fall", "rise")], ports
        assert all(p.clock == "clk" and p.launch == "rise" and p.required is not None for p in timing.paths)
    rows = tools.clock_to_q_rows(counter.ours, counter.shipped, counter.flops)
    for r in rows:      # q drives its port directly: the path is the clock-to-Q stage alone
        assert r.q_edge == r.edge and r.ours == pytest.approx(r.ours_arrival, abs=1e-15), r
        summary(f"counter4 {counter.kind} {r.port} {r.edge}: clock-to-Q ours vs shipped",
                f"{tools.fmt_ps(r.ours)} vs {tools.fmt_ps(r.shipped)} ({r.error_pct:+.1f}%)", "reported", True)
    gate([tools.register_gate(counter.label, counter.ours, counter.flops, tools.edge_group_problems(counter.models)),
          tools.register_gate(f"shipped/{COUNTER.name}", counter.shipped, counter.flops)])


def test_counter_clock_to_q_against_shipped(counter, gate):
    """Our clock-to-Q stage against the shipped library's on the same netlist, per flop cell and Q edge,
    worst of the 4 flops: within the netlist kind's accuracy bound (report.bounds.ACCURACY), a gate of
    the flop's model (never a gap: a miss leaves the flop out of the written library)."""
    rows = tools.clock_to_q_rows(counter.ours, counter.shipped, counter.flops)
    gate(tools.clock_to_q_verdicts(counter.label, rows, counter.kind, LIB, CORNER, COUNTER.name))


def test_counter_setup_and_hold_from_our_tables(counter, summary):
    """OpenSTA's setup (max) and hold (min) checks at the counter's flops: on our library the library
    setup and hold time it reports is our dfxtp_2 table interpolated (check.playback.interpolate, as
    OpenSTA does) at the clock transition the SDC sets and the data pin's slew in the same report,
    within 0.01 ps; both slacks and times printed against the shipped library's on the same netlist."""
    from jaggedpin.check import playback
    from jaggedpin.liberty.read import read_models as models_of
    ours, problems = tools.sta_register_checks([counter.lib], counter.mapping.netlist, COUNTER.name, COUNTER.sdc,
                                               counter.work / "checks")
    theirs, _ = tools.sta_register_checks([kit.liberty_path(LIB, CORNER)], counter.mapping.netlist, COUNTER.name,
                                          COUNTER.sdc, counter.work / "checks_shipped")
    assert problems == [] and set(ours) == {"max", "min"}, (problems, ours)
    flop = next(m for m in models_of(counter.lib) if m.name in counter.flops)
    clock_slew = 0.1e-9     # counter4.sdc: set_clock_transition 0.1
    for kind, group in (("max", "setup_rising"), ("min", "hold_rising")):
        c = ours[kind]
        assert c.library_time is not None and c.slack is not None and c.data_slew is not None, c.text
        assert c.data_rising is not None, c.text
        tab = next(tg for tg in flop.pins["D"].timing if tg.timing_type == group).tables[
            "rise_constraint" if c.data_rising else "fall_constraint"]
        expect = playback.interpolate(tab.index_1, tab.index_2, tab.values, clock_slew, c.data_slew)
        assert c.constraint == pytest.approx(expect, abs=1e-14), (kind, c.library_time, expect)
        s = theirs.get(kind)
        summary(f"counter4 {counter.kind} {'setup' if kind == 'max' else 'hold'} at {c.endpoint}: time, slack "
                "ours vs shipped", f"{tools.fmt_ps(c.constraint)}, {tools.fmt_ps(c.slack)} vs "
                f"{tools.fmt_ps(s.constraint if s else None)}, {tools.fmt_ps(s.slack if s else None)}", "reported", True)


def test_jaggedpin_check_maps_and_times_the_counter(counter):
    """libcheck.check_libraries on the written library as `make check` runs it (cells: the make
    sample): adder4 and compare4, then the counter mapped with dfflibmap onto FLOP and timed, on the
    written library when it holds FLOP, else on the library it times a left-out flop on (its
    recheck_left_out_flops: the counter on the written library is then `not run`, as GAPS.md lists);
    each output's clock-to-Q printed against the shipped value and judged (its verdict lines,
    whichever way the figure falls, are the clock_to_q_verdicts test's), setup and hold printed."""
    lines = []
    written = merged(counter.kind, counter.build)
    # the per-cell results `make` built, where check_libraries looks for a left-out flop's model
    folder = out_dir(counter.build, LIB, CORNER, counter.kind)
    if not folder.exists():
        folder.parent.mkdir(parents=True, exist_ok=True)
        folder.symlink_to(out_dir(BUILD, LIB, CORNER, counter.kind).resolve(), target_is_directory=True)
    libcheck.check_libraries([written], counter.build, LIB, CORNER, log=lines.append, cells=CELLS)
    for design in ("adder4", "compare4"):
        assert any(x.startswith(f"Yosys {written.name} {design}:") and x.endswith(" ok") for x in lines), lines
    name = counter.lib.name
    if counter.lib != written:
        assert any(x.startswith(f"Yosys/OpenSTA {written.name} counter4: not run (GAPS.md)") for x in lines), lines
        assert any(x.startswith(f"{gaps.model_id(LIB, CORNER, counter.kind, FLOP.split('__')[-1])} (left out, GAPS.md): "
                                "counter4 timed again") for x in lines), lines
    assert any(x.startswith(f"Yosys {name} counter4 (dfflibmap):") and "dfxtp_2=4" in x and x.endswith(" ok")
               for x in lines), lines
    assert any(x.startswith(f"OpenSTA {name} counter4 (counter4.sdc): 8/8") and x.endswith(" ok") for x in lines), lines
    mine = [x for x in lines if "clock-to-Q" in x and "shipped" in x and "arrival" in x]
    assert len(mine) >= 8 and len(mine) % 8 == 0, lines     # 8 per flop timed (a left-out dfxtp_1 too)
    assert sum(x.lstrip().startswith(("setup at ", "hold at ")) for x in lines) == 2 * len(mine) // 8, lines
    judged = [x for x in lines if f"bound {bounds.ACCURACY[counter.kind].text()} ({counter.kind})" in x]
    assert len(judged) == 2 * len(mine) // 8, lines


def test_a_library_without_a_flop_fails_the_counter_and_says_so(tmp_path):
    """counter-not-run-fails: tables.lib has no ff group: check_libraries maps adder4 and compare4 and
    FAILs the counter it cannot run, saying why (no GAPS.md row lists it: a check that cannot run is
    never a pass or a skip)."""
    lines = []
    assert not libcheck.check_libraries([CASES / "tables.lib"], tmp_path, "jp", "tt", log=lines.append), lines
    line = next(x for x in lines if x.startswith("Yosys/OpenSTA tables.lib counter4:"))
    assert line.startswith("Yosys/OpenSTA tables.lib counter4: FAIL: not run, the library has no flop (no cell with "
                           "an ff group)") and "notrun/counter4/tables" in line, line


def test_counter_run_judged_by_its_notrun_row():
    """counter-not-run-listed-passes, counter-ran-with-a-row-fails: bounds.judge_run on the counter's id
    with a synthetic notrun/ row: not run is `not run` while listed and FAIL when not; a run with the
    row still there FAILs (the row must go); a run with no row passes."""
    gid = libcheck.counter_run_id(Path("x.plain.lib"), "counter4")
    row = gaps.Gap(gid, "the counter", "runs", "not run", "no flop", "o")
    assert bounds.judge_run(gid, "c", "no flop", rows=[row]).status == bounds.NOT_RUN
    assert bounds.judge_run(gid, "c", "no flop", rows=[]).status == "FAIL"
    assert bounds.judge_run(gid, "c", "", rows=[row]).status == "FAIL"
    assert bounds.judge_run(gid, "c", "", rows=[]).status == "pass"
    with pytest.raises(bounds.GateError):
        bounds.judge_run("tools/x", "c", "", rows=[])


# --- just past: each fault the checks must catch ----------------------------------------------------

def test_dfflibmap_cannot_map_onto_a_library_without_a_flop(counter, tmp_path):
    """The same cells without dfxtp_1: dfflibmap stops (Yosys exits 1) with `... cannot be
    legalized: D flip-flops are not supported`, and check_registered FAILs on it."""
    models = [m for m in counter.models if m.name != FLOP]
    lib = write_library(models, kit.header(LIB, CORNER), tmp_path / "noflop.lib", "noflop")
    with pytest.raises(tools.ToolError, match=r"cannot be legalized: D flip-flops are not supported"):
        tools.yosys_map(lib, COUNTER.verilog, COUNTER.name, tmp_path / "yosys")
    lines = []
    assert not libcheck.check_registered(lib, models, COUNTER, tmp_path / "check", tmp_path, LIB, CORNER, [],
                                         log=lines.append)
    assert lines[0].startswith("Yosys noflop.lib counter4: FAIL") and "cannot be legalized" in lines[0], lines


EDGE_FAULTS = {
    # no clock-to-output arc at all: OpenSTA sees no register ("no valid objects specified for -from"
    # if asked for its clock pins), so no path from the clock
    "setup_rising-no-clock-to-q-fails": ("timing_type : setup_rising;", "OpenSTA finds no register clock pin"),
    # the arc launched on clk's falling edge: OpenSTA times it from 5 ns, the fall of the 10 ns clock
    "falling_edge-launched-on-the-fall-fails": ("timing_type : falling_edge;", "launched on the clk fall edge"),
    # OpenSTA times a combinational CLK -> Q group of an ff cell exactly as rising_edge and says
    # nothing: the Liberty's own group is read (tools.edge_group_problems)
    "combinational-edge-group-missing-fails": ("timing_type : combinational;", "no rising_edge group from CLK"),
}


@pytest.mark.parametrize("new, names", EDGE_FAULTS.values(), ids=EDGE_FAULTS.keys())
def test_register_gate_fails_on_the_flop_s_edge_group(counter, tmp_path, new, names):
    """dfxtp_2's one rising_edge group given another timing_type in a copy of the library: the
    counter's OpenSTA check (tools.register_gate, with the Liberty's edge groups) FAILs naming why.
    The unchanged library passes (test_counter_timed_from_its_clock)."""
    lib = plant(counter.lib, RISING, new, tmp_path / "fault.lib")
    models = read_models(lib)
    timing = tools.sta_registers([lib], counter.mapping.netlist, COUNTER.name, COUNTER.sdc, tmp_path / "sta")
    v = tools.register_gate("fault/counter4", timing, counter.flops, tools.edge_group_problems(models))
    assert v.status == "FAIL" and v.figure >= 1 and names in v.detail, v
    if "combinational" in new:      # OpenSTA's own run is clean: only the Liberty check sees it
        assert tools.register_problems(timing, counter.flops) == [], timing.stdout


SDC_FAULTS = {
    # no set_output_delay: the paths to q end at an unconstrained port (OpenSTA: "No paths found.")
    "no-output-delay-unconstrained-fails": ("set_output_delay 0 -clock clk [all_outputs]\n", "",
                                            "no path from a register's clock pin constrained by a clock"),
    # the SDC's units not the library's: OpenSTA prints Warning 345 and goes on
    "units-ps-warning-fails": ("set_units -time ns -capacitance pF", "set_units -time ps -capacitance pF",
                               "Warning 345"),
}


@pytest.mark.parametrize("old, new, names", SDC_FAULTS.values(), ids=SDC_FAULTS.keys())
def test_register_gate_fails_on_an_unconstrained_or_warned_path(counter, tmp_path, old, new, names):
    """counter4.sdc with one edit, on our unchanged library: tools.register_gate FAILs naming it."""
    text = COUNTER.sdc.read_text()
    assert text.count(old) == 1, old
    sdc = tmp_path / "fault.sdc"
    sdc.write_text(text.replace(old, new))
    timing = tools.sta_registers([counter.lib], counter.mapping.netlist, COUNTER.name, sdc, tmp_path / "sta")
    v = tools.register_gate("fault/counter4", timing, counter.flops)
    assert v.status == "FAIL" and v.figure >= 1 and names in v.detail, v


# --- the gates' tables: just inside passes, one of each fault fails ----------------------------------

OURS = {"jp_inv", "jp_nand2", "jp_dff"}
REGS = {"jp_inv": 5, "jp_nand2": 6, "jp_dff": 4}
YOSYS_CASES = {
    "dfflibmap-4-flops-passes": (REGS, 0),
    "dfflibmap-unmapped-dff-fails": ({**REGS, "jp_dff": 3, "$_DFF_P_": 1}, 2),       # left, and 3 of 4
    "dfflibmap-unmapped-sdffe-fails": ({**REGS, "jp_dff": 0, "$_SDFFE_PP0P_": 4}, 2),
    "dfflibmap-5-flops-fails": ({**REGS, "jp_dff": 5}, 1),
    "dfflibmap-foreign-gate-fails": ({**REGS, "$_XOR_": 1}, 1),
}


@pytest.mark.parametrize("cells, problems", YOSYS_CASES.values(), ids=YOSYS_CASES.keys())
def test_yosys_flop_table(cells, problems, tmp_path):
    """A 4-register design on a library whose flop is jp_dff: exactly 4 jp_dff and only our cells
    pass; a Yosys register type left in the netlist (named as one), a count other than 4, or a
    foreign gate FAILs."""
    result = tools.YosysResult(dict(cells), [], "", tmp_path / "counter4.mapped.v")
    v = tools.yosys_gate("table/counter4", result, OURS, {"jp_dff"}, 4)
    assert v.figure == problems and v.status == ("pass" if problems == 0 else "FAIL"), v
    if any(c.startswith("$_") and "DFF" in c for c in cells):
        assert "register left unmapped by dfflibmap" in v.detail, v


def _register_paths(fault: str | None = None, at: int = 2, edge: str = "rise") -> tools.RegisterTiming:
    """OpenSTA's timing of the counter as tools.register_paths reads it, hand-made: per port q[0..3] and
    edge, a path launched on clk's rise at flop u<b>'s CLK, through its Q to the port, constrained by
    clk; the path of q[at] on `edge` with one fault: "fall-launched", "unconstrained", "no-arrival",
    "no-clock-to-q", "at-zero"."""
    paths = []
    for b in range(4):
        for e in ("rise", "fall"):
            f = fault if (b, e) == (at, edge) else None
            pts = [tools.Point(f"u{b}/CLK", FLOP, "rise", 0.0, 0.0),
                   tools.Point(f"u{b}/Q", FLOP, e, 300e-12, 300e-12), tools.Point(f"q[{b}]", "out", e, 0.0, 300e-12)]
            if f == "no-clock-to-q":
                pts = pts[1:]
            paths.append(tools.RegisterPath(
                f"q[{b}]", e, "clk", "fall" if f == "fall-launched" else "rise", f"u{b} (rising edge-triggered flip-flop "
                "clocked by clk)", f"q[{b}] (output port clocked by clk)" if f != "unconstrained" else f"q[{b}] (output port)",
                None if f == "no-arrival" else 0.0 if f == "at-zero" else 300e-12,
                None if f == "unconstrained" else 10e-9, pts))
    return tools.RegisterTiming(paths, True, [], "")


REGISTER_FAULTS = {
    "register-gate-one-path-of-eight-fall-launched-fails": ("fall-launched", "launched on the clk fall edge"),
    "register-gate-one-path-of-eight-unconstrained-fails": ("unconstrained", "not constrained by a clock"),
    "register-gate-one-path-of-eight-no-arrival-fails": ("no-arrival", "no path from a register's clock pin"),
    "register-gate-one-path-of-eight-no-clock-to-q-fails": ("no-clock-to-q", "no clock-to-Q stage"),
    "register-gate-one-path-of-eight-at-zero-fails": ("at-zero", "not after 0"),
}


@pytest.mark.parametrize("at", [0, 3])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("fault, names", REGISTER_FAULTS.values(), ids=REGISTER_FAULTS.keys())
def test_register_gate_one_path_of_eight(fault, names, edge, at):
    """The counter's OpenSTA check on hand-made paths (no tool run): seven of its eight (port, edge)
    paths clean and one with a fault: register_gate FAILs with one problem, naming that port and edge
    and what is wrong; the eight clean paths pass."""
    flops = {FLOP: tools.Flop("CLK", "rise")}
    v = tools.register_gate("table/counter4", _register_paths(fault, at, edge), flops)
    assert v.status == "FAIL" and v.figure == 1, v
    assert v.detail.startswith(f"q[{at}] {edge}: ") and names in v.detail, v.detail
    clean = tools.register_gate("table/counter4", _register_paths(), flops)
    assert clean.status == "pass" and clean.detail.startswith("8/8 constrained paths with a clock-to-Q stage"), clean


FLOP_A, FLOP_B = f"{LIB}__dfxtp_2", f"{LIB}__dfxtp_4"     # two flop cells, for the one-of-several cases


def _rows(ratio: float, edge: str = "rise", missing: bool = False, other: float | None = None) -> list[tools.ClockToQRow]:
    """Four flops at 300 ps shipped, ours `ratio` times it on one Q edge (the other edge exact); with
    `other`, flops 2 and 3 are another cell (FLOP_B) at `other` times the shipped on that edge."""
    rows = []
    for b in range(4):
        cell, r = (FLOP_B, other) if other is not None and b >= 2 else (FLOP_A, ratio)
        for e in ("rise", "fall"):
            ours = 300e-12 * (r if e == edge else 1.0)
            stage = None if (missing and e == edge and b == 2) else ours
            rows.append(tools.ClockToQRow(f"q[{b}]", e, f"u{b}", cell if stage else None, e, stage, 300e-12, ours, 300e-12))
    return rows


def _clk_to_q_case(kind: str, edge: str, sign: str, past: bool) -> tuple[str, tuple]:
    """accuracy-<kind>-<edge>-<sign><x>%-<fails|passes>: every flop's `edge` at the kind's bound plus
    (past) or minus 0.1 point, of either sign; the other edge exact."""
    x = bounds.ACCURACY[kind].value + (0.1 if past else -0.1)
    other = "fall" if edge == "rise" else "rise"
    return (f"accuracy-{kind}-{edge}-{sign}{x:g}%-{'fails' if past else 'passes'}",
            (kind, _rows(1 + float(f"{sign}{x}") / 100, edge), {edge: "FAIL" if past else "pass", other: "pass"}))


CLK_TO_Q_CASES = dict(_clk_to_q_case(k, e, s, p) for k in ("rc", "plain") for e in ("rise", "fall") for s in "+-"
                      for p in (False, True))
CLK_TO_Q_CASES["accuracy-rc-rise-stage-missing-fails"] = ("rc", _rows(1.0, missing=True), {"rise": "FAIL", "fall": "pass"})


@pytest.mark.parametrize("kind, rows, status", CLK_TO_Q_CASES.values(), ids=CLK_TO_Q_CASES.keys())
def test_clock_to_q_table(kind, rows, status):
    """The clock-to-Q gate per Q edge: the worst |ours/shipped - 1| of its paths against the kind's
    accuracy bound (10% rc, 25% plain): just inside passes, just past fails (either sign), a missing
    stage fails."""
    verdicts = tools.clock_to_q_verdicts("table/counter4", rows, kind, LIB, CORNER, "counter4", left=[])
    got = {}
    for v in verdicts:
        e = v.gap_id.rsplit("-", 1)[1]
        got[e] = "FAIL" if not v.ok or got.get(e) == "FAIL" else v.status
        assert v.gap_id == f"tools/opensta/table/counter4/clk-to-q-{e}"
        if v.status == "FAIL":
            assert "misses the bound" in v.message and (math.isnan(v.figure) or v.figure > v.bound.value), v
    assert got == status, verdicts


@pytest.mark.parametrize("kind", ["rc", "plain"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_clock_to_q_one_flop_of_two_fails(kind, edge, sign):
    """clock-to-q-<kind>-<edge>-one-flop-fails: flops 0-1 are dfxtp_2 just inside the bound, flops 2-3
    dfxtp_4 just past it: dfxtp_4's verdict FAILs, dfxtp_2's passes; with dfxtp_4 listed (GAPS.md's
    left-out section), it is left out and dfxtp_2 passes; listed while inside, it FAILs (the row must go)."""
    b = bounds.ACCURACY[kind].value
    rows = _rows(1 + sign * (b - 0.1) / 100, edge, other=1 + sign * (b + 0.1) / 100)
    gate = f"clk-to-q/counter4/{edge}"

    def by_cell(left):
        vs = tools.clock_to_q_verdicts("t/counter4", rows, kind, LIB, CORNER, "counter4", left=left, margin=0.05)
        return {(v.model.split("/")[-1], v.gate): v.status for v in vs}
    a, b4 = FLOP_A.split("__")[1], FLOP_B.split("__")[1]
    got = by_cell([])
    assert got[(a, gate)] == "pass" and got[(b4, gate)] == "FAIL", got
    row = gaps.LeftOut(gaps.model_id(LIB, CORNER, kind, FLOP_B), (gaps.Miss(gate, b + 0.1, "%", b),), "t", "c")
    got = by_cell([row])
    assert got[(a, gate)] == "pass" and got[(b4, gate)] == bounds.LEFT, got
    inside = _rows(1 + sign * (b - 0.1) / 100, edge, other=1 + sign * (b - 0.1) / 100)
    vs = tools.clock_to_q_verdicts("t/counter4", inside, kind, LIB, CORNER, "counter4", left=[row], margin=0.05)
    assert {v.model.split("/")[-1]: v.status for v in vs if v.gate == gate}[b4] == "FAIL"


def _one_of_four(bad: int, ratio: float, edge: str, others: float) -> list[tools.ClockToQRow]:
    """The counter's four flops, all dfxtp_2, at 300 ps shipped: flop `bad` (q[bad], instance u<bad>)
    at `ratio` times it on `edge`, the other three at `others` times it; the other edge exact."""
    rows = []
    for b in range(4):
        for e in ("rise", "fall"):
            ours = 300e-12 * ((ratio if b == bad else others) if e == edge else 1.0)
            rows.append(tools.ClockToQRow(f"q[{b}]", e, f"u{b}", FLOP_A, e, ours, 300e-12, ours, 300e-12))
    return rows


@pytest.mark.parametrize("bad", range(4))
@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["rc", "plain"])
def test_clock_to_q_one_flop_of_four_fails(kind, edge, sign, bad):
    """clock-to-q-<kind>-<edge>-one-flop-of-four-fails: one of the counter's four dfxtp_2 just past the
    kind's bound on one Q edge (either sign), the other three just inside it on the other sign (a worst
    taken by sign, not by |error|, would pick one of them on one of the two signs): the flop cell's
    verdict on that edge FAILs, its detail naming that flop's port and figure, whatever its place among
    the four; the other edge passes.  The same flop moved just inside: both pass."""
    b = bounds.ACCURACY[kind].value
    other = "fall" if edge == "rise" else "rise"
    gate_of = lambda e: f"clk-to-q/counter4/{e}"

    def verdicts(past):
        rows = _one_of_four(bad, 1 + sign * (b + (0.1 if past else -0.1)) / 100, edge, 1 - sign * (b - 0.1) / 100)
        return {v.gate: v for v in tools.clock_to_q_verdicts("t/counter4", rows, kind, LIB, CORNER, "counter4", left=[])}
    vs = verdicts(True)
    assert set(vs) == {gate_of("rise"), gate_of("fall")}, vs
    v = vs[gate_of(edge)]
    assert v.status == "FAIL" and v.model == gaps.model_id(LIB, CORNER, kind, FLOP), v
    assert v.figure == pytest.approx(b + 0.1, abs=1e-9), v
    assert v.detail.startswith(f"worst q[{bad}] {edge}: ") and f"({sign * (b + 0.1):+.1f}%), 4 paths" in v.detail, v.detail
    assert vs[gate_of(other)].status == "pass", vs[gate_of(other)]
    inside = verdicts(False)
    assert inside[gate_of(edge)].status == "pass" and inside[gate_of(edge)].figure == pytest.approx(b - 0.1, abs=1e-9)


def test_clock_to_q_one_flop_of_four_missing_fails():
    """clock-to-q-one-flop-of-four-stage-missing-fails: the other three exact, one flop's rise stage
    missing (OpenSTA timed no CLK -> Q on it): the rise verdict FAILs naming that flop's port; fall passes."""
    rows = _one_of_four(2, 1.0, "rise", 1.0)
    rows[4] = tools.ClockToQRow("q[2]", "rise", "u2", FLOP_A, "rise", None, 300e-12, None, 300e-12)
    vs = {v.gate: v for v in tools.clock_to_q_verdicts("t/counter4", rows, "rc", LIB, CORNER, "counter4", left=[])}
    assert vs["clk-to-q/counter4/rise"].status == "FAIL" and "worst q[2] rise: none" in vs["clk-to-q/counter4/rise"].detail
    assert vs["clk-to-q/counter4/fall"].status == "pass"


def test_clock_to_q_no_path_is_an_error():
    """clock-to-q-no-paths-fails: nothing to judge is an error, never a pass."""
    with pytest.raises(bounds.GateError, match="no clock-to-Q path"):
        tools.clock_to_q_verdicts("t/counter4", [], "rc", LIB, CORNER, "counter4", left=[])
