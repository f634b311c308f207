"""GAPS.md lists what the open issues ask for that is not built yet (issue 20, item 6): its notbuilt/
rows equal those report.unbuilt derives from the kit's files and our code, none missing, none stale.

References: the kit's Liberty text read here with a regex (not our reader) for the sequential cells;
the kit's lib/ folder listing for the corners; the open issues' own counts (21: 5 cells, 30: 14,
31: its list names 26 (its title line says 28), 32: 24; hd: 69 sequential cells; 16 hd corners).
"""
from __future__ import annotations

import dataclasses
import gzip
import re

import pytest

from jaggedpin import cli, kit, paths
from jaggedpin.arcs import KINDS, three_state
from jaggedpin.liberty.read import read_library
from jaggedpin.report import gaps, unbuilt

HD, HDLL = unbuilt.LIBS
CORNER = unbuilt.CORNER


@pytest.fixture(scope="module")
def derived():
    return unbuilt.rows()


def test_gaps_lists_every_unbuilt_row(derived):
    """GAPS.md's notbuilt/ rows are exactly the derived ones, in the derived order."""
    wrong = unbuilt.problems(derived, gaps.read())
    assert not wrong, ("GAPS.md against report.unbuilt.rows() (`jaggedpin gaps --derive` prints the rows):\n"
                       + "\n".join(wrong))


def _write(path, rows):
    head = "| " + " | ".join(gaps.COLUMNS) + " |\n|" + "---|" * len(gaps.COLUMNS) + "\n"
    path.write_text("# Figures not yet met\n\nMargin: 0.05 points\n\n" + head
                    + "".join(unbuilt.line(g) + "\n" for g in rows))
    return path


def test_rows_read_back(derived, tmp_path):
    """Every derived row is well formed for gaps.read (six cells, measured `not built`), ids unique."""
    assert gaps.read(_write(tmp_path / "GAPS.md", derived)) == derived
    assert all(g.measured == gaps.STATUS["notbuilt"] and g.bound == "built" for g in derived)
    assert derived == unbuilt.rows(), "the order is not stable"


def test_missing_and_stale_rows_fail(derived, tmp_path):
    """A row GAPS.md lacks, one it holds that nothing derives, and one whose text moved are each named."""
    fake = gaps.Gap("notbuilt/cell/sky130_fd_sc_hd/nosuch", "nosuch_1 characterised", "built", "not built", "r", "o")
    moved = dataclasses.replace(derived[1], owner="issue 99")
    listed = gaps.read(_write(tmp_path / "GAPS.md", [fake, moved] + derived[2:]))
    wrong = unbuilt.problems(derived, listed)
    assert wrong == [f"missing from GAPS.md: {derived[0].id}",
                     f"stale in GAPS.md (owner not as derived): {derived[1].id}",
                     f"stale in GAPS.md (nothing derives it): {fake.id}"], wrong
    assert unbuilt.problems(derived, gaps.read(_write(tmp_path / "G2.md", derived[::-1])))[0].startswith(
        "GAPS.md's notbuilt/ rows are not in the derived order")
    assert unbuilt.problems(derived, derived) == []


def test_makefile_corners_equal_cli():
    """What `make` runs (the Makefile's CORNERS) is what the studies set side by side (cli.CORNERS)."""
    assert unbuilt.make_corners() == cli.CORNERS


def _sequential_in_text(lib):
    """Cells of the shipped tt Liberty with an ff, latch or statetable group, read with a regex."""
    path = kit.liberty_path(lib, CORNER)
    text = (gzip.open(path, "rt") if path.suffix == ".gz" else open(path)).read()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.MULTILINE)]
    spans = zip(starts, starts[1:] + [(len(text), None)])
    return {name for (a, name), (b, _) in spans
            if re.search(r"^\s*(ff|ff_bank|latch|latch_bank|statetable)\s*\(|clock_gating_integrated_cell", text[a:b], re.MULTILINE)}


def test_sequential_cells_against_the_kit():
    """69 hd (33 families) and 37 hdll (15 families) sequential cells, as the Liberty text says; every
    hd family has its issue and the issues' cell counts hold."""
    counts = {}
    for lib in unbuilt.LIBS:
        fams = unbuilt.sequential_families(lib)
        cells = {f"{lib}__{c}" for cs in fams.values() for c in cs}
        assert cells == _sequential_in_text(lib)
        counts[lib] = (len(cells), len(fams))
    assert counts == {HD: (69, 33), HDLL: (37, 15)}
    fams = unbuilt.sequential_families(HD)
    assert set(unbuilt.ISSUE_OF_FAMILY) == set(fams), "ISSUE_OF_FAMILY names families the kit lacks, or misses some"
    assert set(unbuilt.sequential_families(HDLL)) <= set(fams)
    per_issue = {}
    for f, cs in fams.items():
        per_issue[unbuilt.ISSUE_OF_FAMILY[f]] = per_issue.get(unbuilt.ISSUE_OF_FAMILY[f], 0) + len(cs)
    assert per_issue == {21: 5, 30: 14, 31: 26, 32: 24}


def test_corners_against_the_kit():
    """16 hd corners (the two *_ccsnoise files are two of them again) and hdll's 3, from the folder listing."""
    hd = unbuilt.shipped_corners(HD)
    listed = sorted(p.name for p in (kit.lib_ref(HD) / "lib").glob(f"{HD}__*.lib"))
    assert len(hd) == 16 and len(listed) == 18
    assert unbuilt.noise_files(HD) == ["ff_n40C_1v95", "ss_n40C_1v60"]
    assert sorted(unbuilt.shipped_corners(HDLL)) == sorted(cli.CORNERS)
    rows = unbuilt.corner_rows()
    assert sorted(g.id.split("/")[-1] for g in rows) == sorted(set(hd) - set(cli.CORNERS))


def test_written_timing_types_are_what_we_write():
    """Each kind declares what it writes; three_state's are its StateArc's; our committed sample Liberty
    holds no other timing_type; the rows are the shipped types less these."""
    assert all(isinstance(k.timing_types, tuple) and isinstance(k.groups, tuple) for k in KINDS)
    modes = {three_state.StateArc("Z", "TE", m, "positive_unate", [], []).timing_type for m in ("enable", "disable")}
    assert modes == set(three_state.KIND.timing_types)
    _, cells = read_library(next((gaps.ROOT / "samples").glob("*.lib")))
    assert {tg.timing_type for c in cells for p in c.pins.values() for tg in p.timing} <= unbuilt.written_timing_types()
    shipped = set(unbuilt.timing_type_use(HD)) | set(unbuilt.timing_type_use(HDLL))
    assert len(unbuilt.timing_type_use(HD)) == 18
    assert {g.id.split("/")[-1] for g in unbuilt.timing_type_rows()} == shipped - unbuilt.written_timing_types()


def test_fault_counts_as_built_when_a_test_plants_it(tmp_path):
    """The convention: a test function named test_fault_<check>_<fault> in tests/ (read with ast)."""
    (tmp_path / "test_x.py").write_text("def test_fault_verify_table_x2():\n    pass\n")
    ids = {g.id for g in unbuilt.fault_rows(tmp_path)}
    assert "notbuilt/fault/verify/table_x2" not in ids and len(ids) == len(unbuilt.FAULTS) - 1
    assert len(unbuilt.fault_rows(tmp_path / "empty")) == len(unbuilt.FAULTS)


def test_fault_caught_by_the_playback_builds_no_verify_row(tmp_path):
    """A fault counts for the check its test names: one planted by a test_fault_playback_* test leaves
    the fault's `verify` row standing, and that row names what `verify` must be (its own deck,
    stimulus and crossing code: check.verify)."""
    assert {f.check for f in unbuilt.FAULTS} <= set(unbuilt.CHECKS)
    (tmp_path / "test_x.py").write_text("def test_fault_playback_rising_edge_to_falling_edge():\n    pass\n")
    rows = {g.id: g for g in unbuilt.fault_rows(tmp_path)}
    row = rows["notbuilt/fault/verify/rising_edge_to_falling_edge"]
    assert len(rows) == len(unbuilt.FAULTS)
    assert "its own deck file" in row.reason and "check.verify" in row.reason


def test_cli_derive(derived, capsys, monkeypatch):
    """`jaggedpin gaps --derive` prints the derived rows and exits 0 while GAPS.md holds exactly them;
    with a row GAPS.md holds that nothing derives, it names the row on stderr and exits 1."""
    monkeypatch.setenv("JAGGEDPIN_BUILD", str(paths.build_dir()))     # cli.main sets it; restored after
    assert cli.main(["gaps", "--derive"]) == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == [unbuilt.line(g) for g in derived] and out.err == ""
    monkeypatch.setattr(unbuilt, "rows", lambda: derived[1:])
    with pytest.raises(SystemExit) as e:
        cli.main(["gaps", "--derive"])
    assert e.value.code == 1 and f"stale in GAPS.md (nothing derives it): {derived[0].id}" in capsys.readouterr().err
