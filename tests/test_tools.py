"""The OpenSTA and Yosys gates (check.tools.sta_gate, yosys_gate) shown failing on a Liberty that
makes the tool warn, and passing on the same file without the fault, each through the code that
`jaggedpin check` runs; then the gates' just-past table.

Reference: the tools' own output.  Each positive control quotes the warning its fault makes the tool
print (OpenSTA 3.1.0, Yosys 0.69); tests/cases/tables.lib is a three-cell library written for the tests.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from jaggedpin.check import libcheck, tools
from jaggedpin.liberty.read import read_library, read_models

CASES = Path(__file__).parent / "cases"
CLEAN = CASES / "tables.lib"
OURS = {"jp_buf", "jp_inv", "jp_nand2"}

# jp_inv's cell_rise index_1, the one table index spelt out in tables.lib, out of order
INDEX = ('          index_1 ("0.01, 0.1, 1");\n', '          index_1 ("0.01, 1, 0.1");\n')
# a half adder before jp_nand2: two outputs, which abc cannot map onto
HALF_ADDER = ("  cell (jp_nand2) {\n", """  cell (jp_ha) {
    area : 10;
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (COUT) { direction : output; function : "A&B"; }
    pin (SUM) { direction : output; function : "A^B"; }
  }
  cell (jp_nand2) {
""")


def plant(fault: tuple[str, str], path: Path) -> Path:
    """A copy of tables.lib at `path` with one edit (old, new), which must match exactly once."""
    old, new = fault
    text = CLEAN.read_text()
    if text.count(old) != 1 or old == new:
        raise ValueError(f"fault {old!r} -> {new!r} matches {text.count(old)} times in {CLEAN}, not once")
    path.write_text(text.replace(old, new))
    return path


def sta_verdict(lib: Path, work: Path):
    """OpenSTA on one library as `jaggedpin check` runs it, judged by the gate."""
    models = read_models(lib)
    result = tools.sta_check([lib], models, work, input_transition=0.1, load=0.01)
    return tools.sta_gate(lib.stem, result, sum(tools.has_timing(m) for m in models))


def yosys_verdict(lib: Path, work: Path):
    """abc maps adder4 onto the library as test_release maps a sample library (no cell left out),
    judged by the gate."""
    result = tools.yosys_map(lib, CASES / "adder4.v", "adder4", work)
    return tools.yosys_gate(f"{lib.stem}/adder4", result, {m.name for m in read_models(lib)})


def test_opensta_gate_fails_on_a_non_increasing_index(tmp_path):
    """jp_inv's cell_rise index_1 reordered to 0.01, 1, 0.1: OpenSTA prints
    `Warning 1173: <file> line 58, non-increasing table index values.`, exits 0 and still times
    every cell; the gate FAILs on that one line.  The clean file passes."""
    clean = sta_verdict(CLEAN, tmp_path / "clean")
    assert clean.status == "pass" and clean.figure == 0, clean
    bad = sta_verdict(plant(INDEX, tmp_path / "index.lib"), tmp_path / "index")
    assert bad.status == "FAIL" and bad.figure == 1, bad
    assert "Warning 1173" in bad.detail and "non-increasing table index values" in bad.detail, bad.detail
    assert bad.gap_id == "tools/opensta/index" and "not a row of GAPS.md" in bad.message


def test_yosys_gate_fails_on_a_multi_output_cell(tmp_path):
    """A two-output cell (jp_ha) added: abc prints
    `ABC: Warning: Detected 1 multi-output cells (for example, "jp_ha").`, Yosys exits 0 and maps
    onto jp_inv and jp_nand2 all the same; the gate FAILs on that line.  The clean file passes.
    (Of some thirty faults tried, this is the one abc or Yosys warns of and still exits 0: abc is
    silent on a missing area, a missing template, an unordered index or a three-output cell, and
    stops with an error on a bad function, an inout pin or no buffer cell.)"""
    clean = yosys_verdict(CLEAN, tmp_path / "clean")
    assert clean.status == "pass" and clean.figure == 0, clean
    bad = yosys_verdict(plant(HALF_ADDER, tmp_path / "multi.lib"), tmp_path / "multi")
    assert bad.status == "FAIL" and bad.figure == 1, bad
    assert 'ABC: Warning: Detected 1 multi-output cells (for example, "jp_ha").' in bad.detail, bad.detail
    assert bad.gap_id == "tools/yosys/multi/adder4"


def test_jaggedpin_check_fails_on_a_warning(tmp_path):
    """libcheck.check_libraries, the command itself: tables.lib reads in OpenSTA and maps in Yosys
    clean, and FAILs only for the two checks it cannot run: the read-back (its library `jp` is no kit
    library to read it back against) and the counter (no flop, and no GAPS.md row for it); the copy
    with the reordered index FAILs OpenSTA, printing its warning under the FAIL line."""
    lines = []
    assert not libcheck.check_libraries([CLEAN], tmp_path / "clean", "jp", "tt", log=lines.append), lines
    fails = [x for x in lines if "FAIL" in x]
    assert len(fails) == 2, lines
    back = lines[lines.index(fails[0]) + 1]
    assert fails[0].startswith("Read back tables.lib") and "cannot be read back" in back and "jp" in back, lines
    assert fails[1].startswith("Yosys/OpenSTA tables.lib counter4: FAIL: not run, the library has "
                               "no flop") and "not a row of GAPS.md" in fails[1], lines
    assert sum(x.startswith(("OpenSTA tables.lib", "Yosys tables.lib")) and x.endswith(" ok") for x in lines) == 3, lines
    bad = plant(INDEX, tmp_path / "index.lib")
    lines = []
    assert not libcheck.check_libraries([bad], tmp_path / "index", "jp", "tt", log=lines.append)
    sta = [k for k, line in enumerate(lines) if line.startswith("OpenSTA index.lib")]
    assert len(sta) == 1 and lines[sta[0]].endswith("FAIL"), lines
    assert "non-increasing table index values" in lines[sta[0] + 1], lines


# --- the gates' table: just inside passes, one problem of each kind fails -------------------------

def _paths(*arrivals: float) -> list[tools.StaPath]:
    return [tools.StaPath(f"u{k}", c, a) for k, (c, a) in enumerate(zip(sorted(OURS), arrivals))]


ALL = _paths(0.1, 0.06, 0.07)
STA_CASES = {
    "opensta-0-problems-passes": (tools.StaResult(ALL), 0),
    "opensta-1-warning-fails": (tools.StaResult(ALL, tools.problems(
        "read\nWarning 1173: x.lib line 58, non-increasing table index values.\n")), 1),
    "opensta-1-error-fails": (tools.StaResult(ALL, tools.problems("Error: x.lib line 3, syntax error\n")), 1),
    "opensta-missing-path-fails": (tools.StaResult(_paths(0.1, 0.06)), 1),
    "opensta-named-missing-path-fails": (tools.StaResult(_paths(0.1, 0.06), [f"{tools.NO_PATH} u2 (jp_nand2)"]), 1),
    "opensta-arrival-0-fails": (tools.StaResult(_paths(0.1, 0.0, 0.07)), 1),
    "opensta-extra-path-fails": (tools.StaResult(ALL + _paths(0.1)), 1),
}


@pytest.mark.parametrize("result, problems", STA_CASES.values(), ids=STA_CASES.keys())
def test_opensta_gate_table(result, problems):
    """Three cells with timing: no problem passes; one warning or error line, a missing path (counted
    once whether sta_check named it or not), an arrival at 0 or an extra path FAILs."""
    v = tools.sta_gate("table", result, 3)
    assert v.figure == problems and v.status == ("pass" if problems == 0 else "FAIL"), v
    if problems:
        assert v.detail == "; ".join(tools.sta_problems(result, 3)) and "GAPS.md" in v.message, v


MAPPED = {"jp_inv": 20, "jp_nand2": 28}
YOSYS_CASES = {
    "yosys-0-problems-passes": (MAPPED, "", 0),
    "yosys-combinational-note-passes": (MAPPED, 'ABC: Warning: The network is combinational (run "fraig").\n', 0),
    "yosys-1-warning-fails": (MAPPED, 'ABC: Warning: Detected 1 multi-output cells (for example, "jp_ha").\n', 1),
    "yosys-1-error-fails": (MAPPED, "ERROR: x.lib: unknown cell\n", 1),
    "yosys-foreign-cell-fails": ({**MAPPED, "$_XOR_": 8}, "", 1),
    "yosys-no-cells-mapped-fails": ({}, "", 1),
}


@pytest.mark.parametrize("cells, out, problems", YOSYS_CASES.values(), ids=YOSYS_CASES.keys())
def test_yosys_gate_table(cells, out, problems, tmp_path):
    """A mapping onto our cells with no warning passes (abc's note on a combinational network is not
    one); one warning or error line, a cell not ours, or no cell mapped FAILs."""
    result = tools.YosysResult(dict(cells), tools.problems(out), out, tmp_path / "adder4.mapped.v")
    v = tools.yosys_gate("table/adder4", result, OURS)
    assert v.figure == problems and v.status == ("pass" if problems == 0 else "FAIL"), v
    assert v.gap_id == "tools/yosys/table/adder4"
    if problems:
        assert v.detail == "; ".join(tools.yosys_problems(result, OURS)) and "GAPS.md" in v.message, v


ABC_CASES = {
    "abc-needs-met-passes": (set(), []),
    "abc-no-inverter-fails": ({"jp_inv"}, ["inverter"]),
    "abc-no-buffer-fails": ({"jp_buf"}, ["buffer"]),
    "abc-no-two-input-gate-fails": ({"jp_nand2"}, ["two-input AND, OR, NAND or NOR"]),
}


@pytest.mark.parametrize("drop, missing", ABC_CASES.values(), ids=ABC_CASES.keys())
def test_abc_needs_named(tmp_path, drop, missing):
    """tables.lib (jp_buf, jp_inv, jp_nand2) with a cell removed: tools.abc_missing names what abc needs
    that is gone (measured: without an inverter or a buffer Yosys stops with "ABC failed with status B",
    without a two-input gate with "status 6"), and `jaggedpin check` FAILs naming it without running
    Yosys, under notrun/abc/<library> (no GAPS.md row: a FAIL)."""
    from jaggedpin.liberty.write import write_library
    models = [m for m in read_models(CLEAN) if m.name not in drop]
    assert tools.abc_missing(models) == missing
    if not missing:
        return
    lib = write_library(models, read_library(CLEAN)[0], tmp_path / "cut.lib", "cut")
    lines = []
    assert not libcheck.check_libraries([lib], tmp_path / "b", "jp", "tt", log=lines.append)
    line = next(x for x in lines if x.startswith("Yosys cut.lib:"))
    assert f"the library has no {missing[0]}" in line and "notrun/abc/cut" in line, line
    assert not any(x.startswith(("Yosys cut.lib adder4", "Yosys cut.lib compare4")) for x in lines), lines
