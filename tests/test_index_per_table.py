"""Liberty whose timing tables each carry their own index_1/index_2 (one lu_table_template per kind and
shape, its index a placeholder of the table's length), written by our one writer (liberty.write) from
synthetic cell models, through OpenSTA and Yosys: the layout characterize.refine's per-table index needs.

The cells are real hd cells (inv_1, buf_1, nand2_1: the kit's pins, functions, areas and pg_pins, so
abc can map onto them) with synthetic tables on each corner's shipped grid, refined per table: in one
group cell_rise is 9 x 7 while cell_fall is 7 x 8, buf_1's tables are 13 x 11 and around, and every
table's values come from a smooth non-bilinear function, so its four corner values all differ and
the rise and fall tables differ at every point (a swapped axis or edge would show).

References: the cell models built here (what the written file must hold); OpenSTA 3.1.0's own table
lookup, its printed delay and slew (-digits 6 in the header's ns: one printed digit is 0.001 ps)
against check.playback.interpolate on the tables as our reader reads them back from the same file
(the writer rounds to 7 significant digits, and the extrapolated points magnify that rounding);
OpenSTA's and Yosys's own Warning/Error lines (both exit 0 after a warning: the text is read).

Found (2026-12-18, OpenSTA 3.1.0, Yosys 0.69): OpenSTA reads the layout cleanly and its lookup is
interpolate's within 0.001 ps at every point inside the axes, one corner or two; beyond ss's axes
(6.5 ns) it is 0.0014 ps off (its lookup runs in single precision).  Yosys read_liberty -lib reads it;
abc stopped while the writer gave each kind one template sized to the largest table (ABC asserts each
table's index is as long as its template's: sclLiberty.c, Scl_LibertyScanTable), so the writer gives
each shape a template of its own, as the kit's libraries do.
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jaggedpin import guards, kit
from jaggedpin.check import playback, tools
from jaggedpin.liberty.read import LibertyError, read_library
from jaggedpin.liberty.write import library_name, template_name, write_library
from jaggedpin.model import Cell, Pin, Table, TimingGroup
from jaggedpin.model import function as fn

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
CORNERS = ("ss_n40C_1v44", "ff_100C_1v95")
CASES = Path(__file__).parent / "cases"
# The reference's own resolution: OpenSTA prints times with -digits 6 in the header's unit (ns), its
# last digit 0.001 ps, and its lookup (Table2::findValue) runs in single precision, a float step being
# 2^-23 of the value (0.00012 ps at 2 ns, 0.00044 ps at 6 ns, which the extrapolated ss points reach:
# test_opensta_extrapolates_as_we_do).  The margin is the printed digit and four float steps.
MARGIN = 1e-15
FLOAT_STEPS = 4


def margin(value: float) -> float:
    """What OpenSTA's figure may differ from ours at a value (s): its printed digit and FLOAT_STEPS
    single-precision steps of the value."""
    return MARGIN + FLOAT_STEPS * float(np.finfo(np.float32).eps) * abs(value)
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
OTHER = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
         "rise_transition": "fall_transition", "fall_transition": "rise_transition"}

# Per cell and related pin: for each table, the intervals of the corner's shipped 7 x 7 grid (inv_1's
# cell_rise index) that get a geometric midpoint inserted, on index_1 (input transition) and index_2
# (load).  Each table's index is its own: sizes at the shipped 7 x 7 grid in the comments.
ALL = tuple(range(6))
REFINE = {
    "inv_1": {"A": {"cell_rise": ((4, 5), ()),                   # 9 x 7
                    "rise_transition": ((5,), (5,)),             # 8 x 8
                    "cell_fall": ((), (5,)),                     # 7 x 8
                    "fall_transition": ((), ())}},               # 7 x 7
    "buf_1": {"A": {"cell_rise": (ALL, (0, 1, 2, 3)),            # 13 x 11
                    "rise_transition": (ALL, (2, 3, 4)),         # 13 x 10
                    "cell_fall": ((0, 1, 2, 3), ALL),            # 11 x 13
                    "fall_transition": ((1, 2, 3, 4, 5), (0, 1, 2, 3))}},   # 12 x 11
    "nand2_1": {"A": {"cell_rise": ((5,), (4, 5)),               # 8 x 9
                      "rise_transition": ((3, 5), ()),           # 9 x 7
                      "cell_fall": ((4,), (5,)),                 # 8 x 8
                      "fall_transition": ((), (0, 5))},          # 7 x 9
                "B": {"cell_rise": ((0, 5), (5,)),               # 9 x 8
                      "rise_transition": ((), (4,)),             # 7 x 8
                      "cell_fall": ((2, 3, 4, 5), (1, 5)),       # 11 x 9
                      "fall_transition": ((5,), (3, 4, 5))}},    # 8 x 10
}
CELLS = [f"{LIB}__{c}" for c in REFINE]
# value(s, c) in ps, s in ns, c in pF: p0 + p1 s + p2 c + p3 sqrt(s c) + p4 s^2 (sqrt and s^2 make it
# non-bilinear, so a lookup on the wrong index or axis lands elsewhere); rise and fall apart
COEF = {"cell_rise": (21.0, 38.0, 4700.0, 310.0, 9.0), "rise_transition": (13.0, 61.0, 9100.0, 150.0, 4.0),
        "cell_fall": (16.0, 27.0, 2900.0, 220.0, 7.0), "fall_transition": (9.0, 44.0, 5800.0, 120.0, 3.0)}
# each corner's tables scaled apart (ss slow, ff fast), so a corner read from the other's file shows
CORNER_SCALE = {CORNER: 1.0, "ss_n40C_1v44": 1.9, "ff_100C_1v95": 0.7}


def shipped_grid(corner: str) -> tuple[list[float], list[float]]:
    """The corner's shipped 7 x 7 grid (inv_1's cell_rise index_1, index_2; s, F): where our
    characterisation starts each corner's tables."""
    tab = kit.shipped_cell(f"{LIB}__inv_1", LIB, corner).pins["Y"].timing[0].tables["cell_rise"]
    return list(tab.index_1), list(tab.index_2)


def refine(axis: list[float], intervals) -> list[float]:
    """The axis with the geometric midpoint of each named interval (k: axis[k]..axis[k+1]) inserted."""
    return sorted(list(axis) + [math.sqrt(axis[k] * axis[k + 1]) for k in intervals])


def table(index_1: list[float], index_2: list[float], coef, scale: float) -> Table:
    """A delay-kind table on its own index, values from COEF's function (SI)."""
    p0, p1, p2, p3, p4 = (scale * p for p in coef)
    values = [[(p0 + p1 * s * 1e9 + p2 * c * 1e12 + p3 * math.sqrt(s * 1e9 * c * 1e12) + p4 * (s * 1e9) ** 2) * 1e-12
               for c in index_2] for s in index_1]
    return Table("delay", index_1, index_2, values)


def cell_model(short: str, corner: str, k: int) -> Cell:
    """One real hd cell (the kit's pins, functions, area, pg_pins at tt) with a timing group per
    related pin of REFINE, its timing_sense the kit's, its tables synthetic on the corner's own grid;
    k sets each cell's values apart."""
    shipped = kit.shipped_cell(f"{LIB}__{short}")
    s_axis, c_axis = shipped_grid(corner)
    pins = {n: Pin(n, p.direction, p.function, capacitance=p.capacitance, max_transition=p.max_transition,
                   max_capacitance=p.max_capacitance) for n, p in shipped.pins.items()}
    out = shipped.outputs[0]
    for a, (related, tables) in enumerate(REFINE[short].items()):
        sense = next(tg.timing_sense for tg in shipped.pins[out].timing if tg.related_pin == related)
        scale = CORNER_SCALE[corner] * (1 + 0.13 * k + 0.05 * a)
        pins[out].timing.append(TimingGroup(related, sense, "combinational", tables={
            name: table(refine(s_axis, r1), refine(c_axis, r2), COEF[name], scale)
            for name, (r1, r2) in tables.items()}))
    return Cell(shipped.name, shipped.area, dict(shipped.pg_pins), pins)


def build(corner: str, folder: Path) -> SimpleNamespace:
    """The library of the three cells at a corner (its shipped header), written by the one writer, and
    its cells read back by our reader."""
    models = [cell_model(short, corner, k) for k, short in enumerate(REFINE)]
    header = kit.header(LIB, corner)
    path = write_library(models, header, folder / f"{library_name(header)}.lib")
    read_header, read = read_library(path)
    return SimpleNamespace(corner=corner, name=corner.split("_")[0], path=path, models=models,
                           read={m.name: m for m in read}, time=read_header.time_unit, cap=read_header.capacitive_load_unit)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return build(CORNER, tmp_path_factory.mktemp("tt"))


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    """The ss and ff libraries, each on its own corner's grid and header."""
    folder = tmp_path_factory.mktemp("corners")
    return {c: build(c, folder) for c in CORNERS}


# --- the points: off every table's grid, the last interval of each axis among them -----------------

def arcs(lib: SimpleNamespace):
    """(instance k, read-back cell, output pin, timing group) over the library, in one_of_each's order."""
    for k, name in enumerate(CELLS):
        m = lib.read[name]
        for out, tg in m.timing_groups():
            yield k, m, out, tg


def union(lib: SimpleNamespace, tg: TimingGroup, axis: str) -> list[float]:
    """The union of the group's four tables' index_1 (or index_2), in the library's units."""
    unit = lib.time if axis == "index_1" else lib.cap
    return sorted({round(x / unit, 9) for t in tg.tables.values() for x in getattr(t, axis)})


def inside(lib: SimpleNamespace, tg: TimingGroup, k: int = 5) -> list[tuple[float, float]]:
    """(input transition, load) in the library's units: the geometric midpoints of consecutive values
    of the union of the group's four tables' index_1 (index_2), k spread evenly with the first and
    last (playback.midpoints): inside an interval of every table's own axis, on no grid point, and in
    the last interval of each; every transition with every load.  Rounded to 6 digits, as given to
    OpenSTA."""
    axes = [[float(f"{x:.6g}") for x in playback.midpoints(u, playback.spread(len(u) - 1, k))]
            for u in (union(lib, tg, "index_1"), union(lib, tg, "index_2"))]
    return [(s, c) for s in axes[0] for c in axes[1]]


def outside(lib: SimpleNamespace, tg: TimingGroup) -> list[tuple[float, float]]:
    """One point below both axes (half their first values) and one beyond both (1.3 x their last)."""
    s, c = union(lib, tg, "index_1"), union(lib, tg, "index_2")
    return [(float(f"{s[0] / 2:.6g}"), float(f"{c[0] / 2:.6g}")), (float(f"{s[-1] * 1.3:.6g}"), float(f"{c[-1] * 1.3:.6g}"))]


def check_inside(lib: SimpleNamespace, runs) -> None:
    """The points are what `inside` says, for every table: off its grid on both axes, in its last
    interval of each axis at some point."""
    for k, m, out, tg, pts in runs:
        for name, tab in tg.tables.items():
            s_axis, c_axis = [x / lib.time for x in tab.index_1], [x / lib.cap for x in tab.index_2]
            where = f"{lib.path.name}: {m.name} {tg.related_pin} {name}"
            assert all(abs(s - a) > 1e-6 * a for s, _ in pts for a in s_axis), f"{where}: a point on index_1"
            assert all(abs(c - a) > 1e-6 * a for _, c in pts for a in c_axis), f"{where}: a point on index_2"
            assert any(s_axis[-2] < s < s_axis[-1] for s, _ in pts), f"{where}: no point in index_1's last interval"
            assert any(c_axis[-2] < c < c_axis[-1] for _, c in pts), f"{where}: no point in index_2's last interval"


def port(k: int, pin: str) -> str:
    """The port tools.one_of_each gives instance k's pin."""
    return f"u{k}_{pin.lower()}"


def tag(lib: SimpleNamespace, k: int, tg: TimingGroup, n: int) -> str:
    """The marker of point n of instance k's arc from tg.related_pin (report_port_path's -tag)."""
    return f"{lib.name}.u{k}.{tg.related_pin}.{n}"


def arc_commands(lib: SimpleNamespace, k: int, m: Cell, out: str, tg: TimingGroup, pts, corner: bool) -> list[str]:
    """OpenSTA commands timing one arc at each point (jaggedpin::report_port_path).  OpenSTA keeps one
    slew per pin, the worst over the arcs into it, and a side input held constant (set_case_analysis)
    still counts: nand2_1's Y fall slew with B at 1 is B's fall_transition at B's port transition of 0
    (report_slews u2/Y v 1.06:1.09, A's and B's).  So the other inputs' arcs to the output are disabled
    (set_disable_timing) while this arc runs, and enabled again after."""
    others = [f"-from {p} -to {out} [get_cells u{k}]" for p in m.inputs if p != tg.related_pin]
    where = f" -corner {lib.name}" if corner else ""
    return ([f"set_disable_timing {o}" for o in others] +
            [f"jaggedpin::report_port_path -from {port(k, tg.related_pin)} -to {port(k, out)} -slew_rise {s:.6g} "
             f"-slew_fall {s:.6g} -load {c:.6g}{where} -tag {tag(lib, k, tg, n)}" for n, (s, c) in enumerate(pts)] +
            [f"unset_disable_timing {o}" for o in others])


def time_arcs(libs: list[SimpleNamespace], pick, work: Path) -> tuple[str, dict[str, tools.PortPath], dict]:
    """One OpenSTA session timing every arc of each library at pick(lib, group)'s points: one library
    read alone, or several as the corners of define_corners (jaggedpin::read_corner_liberty, as
    studies/path/corners.py reads them; report_checks -corner).  Returns the output, its paths by
    marker and, per library name, the runs (k, cell, output, group, points)."""
    work.mkdir(parents=True, exist_ok=True)
    verilog = work / "top.v"
    verilog.write_text(tools.one_of_each([libs[0].read[c] for c in CELLS]))
    multi = len(libs) > 1
    if multi:
        cmds = [f"define_corners {' '.join(lib.name for lib in libs)}"]
        cmds += [f"jaggedpin::read_corner_liberty -corner {lib.name} -liberty {tools.tcl_list([lib.path.resolve()])}"
                 for lib in libs]
        cmds += [f"read_verilog {verilog.resolve()}", "link_design top"]
    else:
        cmds = [f"jaggedpin::read_design -liberty {tools.tcl_list([libs[0].path.resolve()])} "
                f"-verilog {verilog.resolve()} -top top"]
    runs = {}
    for lib in libs:
        runs[lib.name] = [(k, m, out, tg, pick(lib, tg)) for k, m, out, tg in arcs(lib)]
        for k, m, out, tg, pts in runs[lib.name]:
            cmds += arc_commands(lib, k, m, out, tg, pts, multi)
    stdout = tools.run_sta(tools.sta_script(*cmds), work / "sta")
    reported = tools.port_paths(stdout)
    if multi:       # each report is its own corner's
        for mark in reported:
            block = stdout.split(f"jaggedpin-path {mark}\n")[1].split("jaggedpin-path ")[0]
            assert re.search(rf"^Corner: {mark.split('.')[0]}\s*$", block, re.MULTILINE), f"{mark}: not its corner's report"
    return stdout, reported, runs


def expected(tab: Table, lib: SimpleNamespace, s: float, c: float) -> float:
    """check.playback.interpolate on a read-back table at (s, c) in the library's units, seconds."""
    return playback.interpolate(tab.index_1, tab.index_2, tab.values, s * lib.time, c * lib.cap)


def output_point(path: tools.PortPath, k: int, out: str) -> tuple[float, float]:
    """(delay, slew) in the library's time unit at instance k's output pin on a reported path."""
    found = [p for p in path.points if p[0] == f"u{k}/{out}"]
    if not found:
        raise AssertionError(f"no point on u{k}/{out} in the reported path: {path.points}")
    return found[0][1], found[0][3]


def compare(lib: SimpleNamespace, reported: dict[str, tools.PortPath], runs, others=()) -> tuple[list[str], float, int]:
    """OpenSTA's delay and slew at each run's output against interpolate on the tables of the edge it
    switches (model.function.output_rises), within margin(); the group's other-edge table, and the same
    group of each library in `others`, must each be off by more (a swapped edge, or a corner read from
    the other's file, would show).  Returns every miss (file, cell, arc, table, point, both figures),
    the worst |difference| and the count of figures compared."""
    misses, worst, n = [], 0.0, 0
    for k, m, out, tg, pts in runs:
        for p, (s, c) in enumerate(pts):
            for in_edge in ("rise", "fall"):
                mark = f"{tag(lib, k, tg, p)} {in_edge}"
                arc = f"{lib.path.name}: {m.name} {tg.related_pin}->{out}"
                if mark not in reported or reported[mark].arrival is None:
                    misses.append(f"{arc} input {in_edge} at ({s:g} ns, {c:g} pF): OpenSTA reported no path ({mark})")
                    continue
                out_edge = "rise" if fn.output_rises(tg.timing_sense, in_edge == "rise") else "fall"
                for name, got in zip(EDGE_TABLES[out_edge], output_point(reported[mark], k, out)):
                    ours = expected(tg.tables[name], lib, s, c)
                    diff = abs(got * lib.time - ours)
                    worst, n = max(worst, diff), n + 1
                    where = f"{arc} {name} at ({s:g} ns, {c:g} pF)"
                    if diff > margin(ours):
                        misses.append(f"{where}: OpenSTA {got:.6f} ns, interpolate {ours / lib.time:.7f} ns, "
                                      f"|difference| {diff * 1e12:.4f} ps > {margin(ours) * 1e12:.4f} ps")
                    alike = [(f"its {OTHER[name]}", expected(tg.tables[OTHER[name]], lib, s, c))]
                    for o in others:
                        tg_o = next(t for _, t in o.read[m.name].timing_groups() if t.related_pin == tg.related_pin)
                        alike.append((f"{o.path.name}'s", expected(tg_o.tables[name], o, s, c)))
                    for what, v in alike:
                        if abs(got * lib.time - v) <= margin(v):
                            misses.append(f"{where}: {what} gives the same figure ({v / lib.time:.7f} ns): a mix-up "
                                          "would not show here")
    return misses, worst, n


def report(misses: list[str]) -> str:
    return "\n".join(misses[:20]) + (f"\n... {len(misses)} in all" if len(misses) > 20 else "")


# --- the premise: the written file holds each table's own index -----------------------------------

def test_writer_gives_each_table_its_own_index(tt):
    """Reference: the cell models built here.  Read back by our reader, every table holds its own
    index_1/index_2 and values (7 significant digits, the writer's), not the template's placeholder;
    each table names the template of its shape; in every group the tables' indices differ (cell_rise 9 x 7 beside cell_fall 7 x 8 in inv_1), and every table's four corner values
    differ pairwise."""
    shapes = set()
    for model in tt.models:
        back = tt.read[model.name]
        for (out, tg), (_, tg_back) in zip(model.timing_groups(), back.timing_groups()):
            assert tg_back.related_pin == tg.related_pin
            for name, tab in tg.tables.items():
                got = tg_back.tables[name]
                where = f"{tt.path}: {model.name} {tg.related_pin}->{out} {name}"
                for axis in ("index_1", "index_2", "values"):
                    want, have = np.array(getattr(tab, axis)), np.array(getattr(got, axis))
                    assert have.shape == want.shape, f"{where} {axis}: {have.shape}, built {want.shape}"
                    assert np.allclose(have, want, rtol=5e-7, atol=0), f"{where} {axis} differs from the model's"
                corner_values = [got.values[0][0], got.values[0][-1], got.values[-1][0], got.values[-1][-1]]
                assert len(set(corner_values)) == 4, f"{where}: corner values {corner_values} not all different"
                shapes.add((model.name.split("__")[-1], tg.related_pin, name, len(got.index_1), len(got.index_2)))
            indices = {(tuple(t.index_1), tuple(t.index_2)) for t in tg_back.tables.values()}
            assert len(indices) == len(tg_back.tables), f"{model.name} {tg.related_pin}: tables share an index"
    assert {("inv_1", "A", "cell_rise", 9, 7), ("inv_1", "A", "cell_fall", 7, 8),
            ("buf_1", "A", "cell_rise", 13, 11)} <= shapes
    # each table names the template of its own kind and shape, whose placeholder index is as long as the
    # table's (Yosys's abc refuses anything else: test_yosys_abc_maps_onto_it)
    text = tt.path.read_text()
    named = re.findall(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{\s*index_1 \(\"([^\"]*)\"\);"
                       r"\s*index_2 \(\"([^\"]*)\"\);", text)
    assert len(named) == sum(len(tg.tables) for m in tt.models for _, tg in m.timing_groups())
    templates = dict(re.findall(r"lu_table_template \((\w+)\) \{(.*?)\}", text, re.DOTALL))
    for table, tname, i1, i2 in named:
        n1, n2 = len(i1.split(",")), len(i2.split(","))
        assert tname == template_name(Table("delay", [0.0] * n1, [0.0] * n2, [])) == f"jaggedpin_delay_{n1}x{n2}"
        body = templates[tname]
        assert f'index_1 ("{", ".join(str(k) for k in range(1, n1 + 1))}");' in body, (tname, body)
        assert f'index_2 ("{", ".join(str(k) for k in range(1, n2 + 1))}");' in body, (tname, body)
    assert set(templates) == {t for _, t, _, _ in named}, "a template no table names, or a table naming none"


# --- 1. the tools read it cleanly -----------------------------------------------------------------

def test_opensta_reads_it_with_no_warning(tt, gate, tmp_path):
    """Reference: OpenSTA's own output.  jaggedpin check's run (tools.sta_check: read_liberty,
    read_verilog, link, a path through each cell) prints no Warning or Error line and times every cell
    (tools.sta_gate, the gate `jaggedpin check` uses)."""
    result = tools.sta_check([tt.path], list(tt.read.values()), tmp_path, input_transition=0.1, load=0.01)
    gate([tools.sta_gate(tt.path.stem, result, len(CELLS))])


def yosys_read_lib(lib: Path, work: Path) -> str:
    """Yosys `read_liberty -lib` on one file (TMPDIR=/tmp, as the Makefile sets it): its log and output.
    Yosys exits 0 after a warning, so the caller reads the text; a non-zero exit is an error naming the
    file."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "read_liberty.log"
    proc = guards.run("Yosys", ["yosys", "-q", "-l", str(log), "-p", f"read_liberty -lib {lib}"], work, guards.YOSYS_S,
                      capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    out = proc.stdout + proc.stderr + (log.read_text() if log.exists() else "")
    if proc.returncode != 0:
        raise tools.ToolError(f"yosys exited {proc.returncode} on read_liberty -lib {lib}: {out[-2000:]}")
    return out


def test_yosys_reads_it_with_no_warning(tt, tmp_path):
    """Reference: Yosys's own output.  `read_liberty -lib` imports the three cells with no Warning or
    Error line."""
    out = yosys_read_lib(tt.path, tmp_path)
    assert tools.problems(out) == [], tools.problems(out)
    assert f"Imported {len(CELLS)} cell types from liberty file." in out, out


def abc_map(lib: Path, design: str, work: Path) -> tools.YosysResult:
    """tools.yosys_map of tests/cases/<design>.v onto the library; Yosys stopping is a test failure
    naming the file, the design and Yosys's own Error, Warning and assertion lines."""
    try:
        return tools.yosys_map(lib, CASES / f"{design}.v", design, work)
    except tools.ToolError as e:
        stopped = str(e)
    lines = [ln.strip() for ln in stopped.splitlines() if re.search(r"warning|error|assert|abort", ln, re.I)]
    pytest.fail(f"{lib}: Yosys stopped mapping {design}.v (log {work / f'{design}.log'}):\n" + "\n".join(lines))


@pytest.mark.parametrize("design", ["adder4", "compare4"])
def test_yosys_abc_maps_onto_it(tt, gate, tmp_path, design):
    """Reference: Yosys's own output.  abc maps tests/cases/<design>.v onto the three cells (an
    inverter, a buffer and a two-input NAND: what abc needs, tools.ABC_NEEDS) with only our cells and
    no warning (tools.yosys_gate, the gate `jaggedpin check` uses).  ABC's Liberty reader (sclLiberty.c,
    Scl_LibertyScanTable) asserts that a table's own index_1 and index_2 are as long as its template's:
    the writer's template per shape is what lets it map (with one template sized to the largest table,
    Yosys 0.69's abc stopped on this file)."""
    assert tools.abc_missing(list(tt.read.values())) == []
    y = abc_map(tt.path, design, tmp_path)
    gate([tools.yosys_gate(f"{tt.path.stem}/{design}", y, set(CELLS))])


# --- 2. OpenSTA's lookup is ours ------------------------------------------------------------------

def test_opensta_interpolates_each_table_on_its_own_index(tt, summary, tmp_path):
    """Reference: OpenSTA's printed delay and slew at the output pin (jaggedpin::report_port_path,
    -digits 6) against check.playback.interpolate on the same read-back table, within margin() (0.001 ps and 4 float steps):
    cell_rise, cell_fall, rise_transition and fall_transition of every arc, at 5 x 5 points off every
    table's grid (the last interval of each axis among them, where the group's rise and fall tables
    have different intervals); at each, the group's other-edge table gives another figure (a swapped
    edge would show).  One OpenSTA session, no Warning or Error line."""
    stdout, reported, runs = time_arcs([tt], inside, tmp_path)
    assert tools.problems(stdout) == [], tools.problems(stdout)
    check_inside(tt, runs[tt.name])
    misses, worst, n = compare(tt, reported, runs[tt.name])
    summary("OpenSTA lookup = interpolate, each table on its own index (tt, 4 arcs, 5 x 5 points)",
            f"worst {worst * 1e12:.5f} ps over {n} figures", f"<= {MARGIN * 1e12:g} ps + {FLOAT_STEPS} float steps", not misses)
    assert n == 4 * sum(len(r[4]) for r in runs[tt.name]) and n == 4 * 4 * 25
    assert not misses, report(misses)


# --- 3. two corners, each with its own index ------------------------------------------------------

def test_two_corners_each_interpolate_their_own_library(corners, summary, tmp_path):
    """Reference: each corner's own library through check.playback.interpolate.  The same cells at
    ss_n40C_1v44 and ff_100C_1v95, each library on its own corner's shipped grid refined per table (so
    every table's index differs between the two), read in one OpenSTA session (define_corners,
    jaggedpin::read_corner_liberty, report_checks -corner: as studies/path/corners.py does) with no
    Warning or Error line; each report names its corner.  At 3 x 3 points off the corner's grids (its
    last intervals among them), each corner's delay and slew equal its own library's interpolation
    within margin() and differ from the other library's by more (a corner read from the other's file
    would show)."""
    ss, ff = (corners[c] for c in CORNERS)
    for name in CELLS:
        for (_, a), (_, b) in zip(ss.read[name].timing_groups(), ff.read[name].timing_groups()):
            for t in a.tables:
                assert a.tables[t].index_1 != b.tables[t].index_1 and a.tables[t].index_2 != b.tables[t].index_2, \
                    f"{name} {a.related_pin} {t}: ss and ff share an index axis"
    stdout, reported, runs = time_arcs([ss, ff], lambda lib, tg: inside(lib, tg, 3), tmp_path)
    assert tools.problems(stdout) == [], tools.problems(stdout)
    misses, worst, n = [], 0.0, 0
    for lib, other in ((ss, ff), (ff, ss)):
        check_inside(lib, runs[lib.name])
        m_, w_, n_ = compare(lib, reported, runs[lib.name], others=[other])
        misses, worst, n = misses + m_, max(worst, w_), n + n_
    summary("OpenSTA multi-corner lookup = each library's interpolate (ss, ff; own indices, 3 x 3 points)",
            f"worst {worst * 1e12:.5f} ps over {n} figures", f"<= {MARGIN * 1e12:g} ps + {FLOAT_STEPS} float steps", not misses)
    assert n == 2 * 4 * 4 * 9
    assert not misses, report(misses)


# --- linear extrapolation beyond the axes ---------------------------------------------------------

def test_opensta_extrapolates_as_we_do(tt, corners, summary, tmp_path):
    """Reference: as above, check.playback.interpolate (linear extrapolation from the end segments) on
    each corner's own read-back tables.  tt, ss and ff as three corners of one session, every arc at one
    point below both axes and one beyond both (1.3 x the last values: 1.95 ns at tt, 6.5 ns at ss),
    delay and slew within margin()."""
    libs = [tt, *(corners[c] for c in CORNERS)]
    stdout, reported, runs = time_arcs(libs, outside, tmp_path)
    assert tools.problems(stdout) == [], tools.problems(stdout)
    misses, worst, n = [], 0.0, 0
    for lib in libs:
        m_, w_, n_ = compare(lib, reported, runs[lib.name])
        misses, worst, n = misses + m_, max(worst, w_), n + n_
    summary("OpenSTA extrapolation = interpolate's (tt, ss, ff; below and beyond both axes)",
            f"worst {worst * 1e12:.5f} ps over {n} figures", f"<= {MARGIN * 1e12:g} ps + {FLOAT_STEPS} float steps", not misses)
    assert n == 3 * 4 * 4 * 2
    assert not misses, report(misses)


# --- 4. a garbled table is refused ----------------------------------------------------------------

def garble(text: str, cell: str, table_name: str, rows: int, values: int) -> str:
    """A copy of a written library's text with the first `rows` value rows of a cell's first
    `table_name` table removed, then the first `values` numbers of its (new) first row (0 and 0: the
    same text through the same code, the no-op)."""
    start = text.index(f'cell ("{cell}")')
    at = text.index(f"{table_name} (", start)
    body = text.index("values ( \\\n", at) + len("values ( \\\n")
    cut = body
    for _ in range(rows):
        cut = text.index("\n", cut) + 1
    text = text[:body] + text[cut:]
    first = text.index('"', body) + 1
    cut = first
    for _ in range(values):
        cut = text.index(", ", cut) + 2
    return text[:first] + text[cut:]


GARBLED = {   # rows, values dropped; our reader's words; OpenSTA's warning (after "<file> line N, ")
    "one-row-short-fails": (1, 0, "values have 8 rows of 7", "cell_rise has 8 rows but axis has 9."),
    "one-value-short-fails": (0, 1, "values have 9 rows of 6/7", "cell_rise row has 6 columns but axis has 7."),
    "no-op-passes": (0, 0, None, None),
}


@pytest.mark.parametrize("case", GARBLED)
def test_values_short_of_their_index_are_refused(tt, tmp_path, case):
    """inv_1's cell_rise (its own index: 9 x 7) garbled in a copy, its first value row removed, or the
    first value of its first row: our reader (liberty.read) refuses it with an error naming the file,
    cell, pin, related pin and table and both shapes; OpenSTA prints `Warning 1261: <file> line N,
    cell_rise has 8 rows but axis has 9.` (`Warning 1259: ... cell_rise row has 6 columns but axis has
    7.`) and exits 0, timing the cell all the same, which `jaggedpin check`'s gate (tools.sta_gate)
    FAILs on.  The same edit dropping nothing (the no-op) reads back to the same table and passes the
    gate.  Reference: the tools' text."""
    rows, values, ours, theirs = GARBLED[case]
    cell = f"{LIB}__inv_1"
    path = tmp_path / f"{case}.lib"
    path.write_text(garble(tt.path.read_text(), cell, "cell_rise", rows, values))
    if ours:
        with pytest.raises(LibertyError) as e:
            read_library(path)
        assert str(e.value) == (f"{path}: {cell} Y A cell_rise: {ours}, its index wants 9 rows (index_1) of 7 "
                                "(index_2)"), str(e.value)
    else:
        assert read_library(path)[1][0].pins["Y"].timing[0].tables["cell_rise"] == \
            tt.read[cell].pins["Y"].timing[0].tables["cell_rise"]
    result = tools.sta_check([path], list(tt.read.values()), tmp_path / "sta", input_transition=0.1, load=0.01)
    verdict = tools.sta_gate(path.stem, result, len(CELLS))
    if theirs:
        assert verdict.status == "FAIL" and verdict.figure == 1, verdict
        assert re.fullmatch(rf"Warning 12\d\d: {re.escape(str(path.resolve()))} line \d+, {re.escape(theirs)}",
                            verdict.detail), verdict.detail
    else:
        assert verdict.status == "pass" and verdict.figure == 0, verdict
