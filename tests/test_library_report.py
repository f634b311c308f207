"""The library report's bookkeeping of cells per netlist kind (report.library), on a synthetic table:
which cells each kind's merged library holds, and which failures GAPS.md must list."""
from __future__ import annotations

import pandas as pd

from jaggedpin import kit
from jaggedpin.report import library


def test_cells_per_kind_and_failures_not_listed():
    """lpflow_lsbuf_lh_isowell_4 fails from the kit's netlist only (a row of GAPS.md): its rc model
    belongs in the rc library and its rc kind is no failure; macro_sparecell fails in both kinds,
    both rows of GAPS.md; nand2_1 was not run (no row: reported); a sequential cell is refused."""
    df = pd.DataFrame([
        {"cell": "inv_1", "status": "ok"},
        {"cell": "lpflow_lsbuf_lh_isowell_4", "status": "rc ok/plain failed"},
        {"cell": "macro_sparecell", "status": "rc failed/plain failed"},
        {"cell": "nand2_1", "status": "rc not run/plain not run"},
        {"cell": "dfrtp_1", "status": "refused: sequential (ff), a later issue"},
    ])
    assert library.characterised(df, "rc") == ["inv_1", "lpflow_lsbuf_lh_isowell_4"]
    assert library.characterised(df, "plain") == ["inv_1"]
    assert library.not_listed(df, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, ["rc", "plain"]) == ["nand2_1 rc", "nand2_1 plain"]


def test_bench_before_after_section(tmp_path):
    """bench.md's before/after section from two synthetic build folders: totals, medians and ratios of
    transients and ngspice seconds over the (cell, netlist) both ran (a cell only one ran is left out),
    the largest after first; the other sections of bench.md stay; an empty folder is refused by name."""
    import json

    import pytest

    from jaggedpin import paths
    from jaggedpin.errors import MissingInput
    from jaggedpin.studies import benchmark
    lib, corner = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
    runs = {"before": {("inv_1", "rc"): (300, 3.0), ("nand2_1", "rc"): (600, 8.0), ("buf_1", "plain"): (100, 1.0)},
            "after": {("inv_1", "rc"): (450, 2.0), ("nand2_1", "rc"): (300, 4.0), ("xor2_1", "rc"): (9, 9.0)}}
    for name, stats in runs.items():
        for (cell, kind), (tr, ng) in stats.items():
            d = paths.out_dir(tmp_path / name, lib, corner, kind)
            d.mkdir(parents=True, exist_ok=True)
            (d / f"{lib}__{cell}.stats.json").write_text(json.dumps(
                {"cell": f"{lib}__{cell}", "transients": tr, "ngspice_seconds": ng}))
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "bench.md").write_text("# Benchmark\n\nhead\n\n## The whole library: x\n\nlibrary part\n")
    out = benchmark.before_after(tmp_path / "before", tmp_path / "after", lib, corner, ["rc", "plain"],
                                 "runs of a test", reports).read_text()
    assert out.startswith("# Benchmark\n\nhead\n") and "## The whole library: x\n\nlibrary part" in out
    assert "| transients | 450.0 | 375.0 | 900 | 750 | 0.83 |" in out
    assert "| ngspice seconds | 5.5 | 3.0 | 11 | 6 | 0.55 |" in out
    largest = out.split("The ten largest after (transients):")[1].split("Every")[0]
    assert largest.index("| inv_1 | rc | 300 | 450 | 1.50 |") < largest.index("| nand2_1 | rc | 600 | 300 | 0.50 |")
    assert "buf_1" not in out and "xor2_1" not in out
    # written again: the section replaced, not added twice
    again = benchmark.before_after(tmp_path / "before", tmp_path / "after", lib, corner, ["rc"], "again",
                                   reports).read_text()
    assert again.count(benchmark.BEFORE_AFTER_HEADING) == 1 and "again" in again
    with pytest.raises(MissingInput, match="no cell characterised in"):
        benchmark.before_after(tmp_path / "none", tmp_path / "after", lib, corner, ["rc"], "", reports)
