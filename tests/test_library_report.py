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


def test_model_states_written_or_left_out_with_figures():
    """A model whose gates all pass is written; one that misses two is left out naming both with their
    figures, in either order of its verdicts; a gate without a model id counts for none."""
    from jaggedpin.report.bounds import Bound, Verdict
    b5, b10 = Bound(5.0), Bound(10.0)
    vs = [Verdict("g", "c", 3.0, b5, "pass", model="m/a", gate="offgrid/A->Y/negative_unate/cell_rise"),
          Verdict("g", "c", 12.5, b10, "left out", model="m/b", gate="accuracy/rise"),
          Verdict("g", "c", 4.0, b5, "pass", model="m/b", gate="offgrid/A->Y/negative_unate/cell_fall"),
          Verdict("g", "c", 7.25, b5, "left out", model="m/b", gate="entries/max_transition_ngspice/Y"),
          Verdict("g", "c", 99.0, b5, "FAIL")]
    for order in (vs, vs[::-1]):
        st = library.model_states(order)
        assert st["m/a"] == "written"
        assert st["m/b"].startswith("left out: ") and "accuracy/rise 12.50" in st["m/b"] \
            and "entries/max_transition_ngspice/Y 7.25" in st["m/b"] and "cell_fall" not in st["m/b"]
        assert set(st) == {"m/a", "m/b"}


def test_gate_kinds_and_written_counts():
    assert library.gate_kind("offgrid/A->Y/negative_unate/cell_fall") == "offgrid"
    assert library.gate_kind("entries/function/Y") == "entries/function"
    assert library.gate_kind("accuracy/rise") == "accuracy/rise"
    assert library.gate_kind("pincap/A") == "pincap"
    df = pd.DataFrame([
        {"cell": "inv_1", "class": "single_output", "status": "ok", "rc_state": "written",
         "plain_state": "left out: accuracy/fall 30.00; offgrid/A->Y/negative_unate/cell_rise 6.00"},
        {"cell": "nand2_1", "class": "single_output", "status": "ok", "rc_state": "left out: accuracy/rise 11.00",
         "plain_state": "left out: accuracy/fall 26.00"},
        {"cell": "conb_1", "class": "tie", "status": "rc failed/plain failed"},
        {"cell": "dfrtp_1", "class": "sequential", "status": "refused: sequential (ff), a later issue"},
    ])
    text = "\n".join(library.written_lines(df, ["rc", "plain"]))
    assert "| rc | 4 | 1 | 1 | 1 | 1 |" in text and "| plain | 4 | 0 | 2 | 1 | 1 |" in text
    assert "| accuracy/fall | 0 | 2 |" in text and "| accuracy/rise | 1 | 0 |" in text and "| offgrid | 0 | 1 |" in text


def test_output_stage_devices_of_the_kit_netlist():
    """inv_1's output is driven by an nfet_01v8 of 0.65 um and a pfet_01v8_hvt (the kit's netlist), inv_4's
    by four such nfets (2.6 um), inv_16's by more than 5.2 um; a cell with no output (a decap) has none."""
    lib = kit.DEFAULT_LIB
    assert library.output_stage(f"{lib}__inv_1", lib) == "nfet_01v8 + pfet_01v8_hvt, n <= 0.65 um"
    assert library.output_stage(f"{lib}__inv_4", lib) == "nfet_01v8 + pfet_01v8_hvt, n <= 2.6 um"
    assert library.output_stage(f"{lib}__inv_16", lib) == "nfet_01v8 + pfet_01v8_hvt, n > 5.2 um"
    assert library.output_stage(f"{lib}__decap_4", lib) == "-"


def test_library_wall_time_runs_to_the_last_verification(tmp_path):
    """The run's wall time: from the first characterisation's start (its stats file's time less its wall
    time) to the last file written, a verification's rows included; the slow ones listed with their
    points per transient."""
    import json
    import os

    from jaggedpin import paths
    from jaggedpin.studies import benchmark
    lib, corner = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
    d = paths.out_dir(tmp_path, lib, corner, "rc")
    d.mkdir(parents=True)
    for cell, wall, end, verified in (("inv_1", 100.0, 1000.0, 1500.0), ("fa_4", 400.0, 2000.0, 2600.0)):
        f = d / f"{lib}__{cell}.stats.json"
        f.write_text(json.dumps({"cell": f"{lib}__{cell}", "netlist": "rc", "wall_seconds": wall, "ngspice_seconds": wall / 2,
                                 "transients": 10, "time_points": 1000, "arcs": 3, "refinement": [{}, {}],
                                 "peak_rss_mb_python": 200.0, "peak_rss_mb_ngspice": 30.0 if cell == "fa_4" else 20.0}))
        os.utime(f, (end, end))
        v = d / f"{lib}__{cell}.offgrid.csv"
        v.write_text("x\n")
        os.utime(v, (verified, verified))
    reports = tmp_path / "reports"
    text = benchmark.library_run(lib, corner, ["rc"], 6, tmp_path, reports).read_text()
    assert f"| wall time of the run | {(2600 - 900) / 3600:.2f} h (6 jobs) |" in text
    slow = text.split("over 5 minutes")[1]
    assert "| fa_4 | rc | 400.0 | 200.0 | 3 | 2 | 10 | 100.0 |" in slow and "inv_1" not in slow
    assert "median 25 MB, largest 30 MB" in text


def test_a_failed_verification_is_recorded_and_its_model_is_a_failure_not_a_judged_one(tmp_path, monkeypatch):
    """`jaggedpin verify` that cannot run (here: no Liberty to verify) leaves <cell>.verify.error.json; the
    library table then reports the characterised model as failed with that error (so it is neither
    judged nor written, and GAPS.md must list it), and as characterised again once its rows exist."""
    import json

    from jaggedpin import cli, paths
    lib, corner = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
    monkeypatch.setenv("JAGGEDPIN_BUILD", str(tmp_path))
    assert cli.main(["--build", str(tmp_path), "verify", "inv_1", "--netlist", "rc"]) == 2
    d = paths.out_dir(tmp_path, lib, corner, "rc")
    rec = json.loads((d / f"{lib}__inv_1.verify.error.json").read_text())
    assert rec["cell"] == f"{lib}__inv_1" and rec["netlist"] == "rc" and ".lib" in rec["error"]
    (d / f"{lib}__inv_1.json").write_text("{}")
    (d / f"{lib}__inv_1.stats.json").write_text(json.dumps({"arcs": 1, "transients": 2, "wall_seconds": 3.0,
                                                            "ngspice_seconds": 2.0}))
    df = library.table(lib, corner, ["rc"], tmp_path)
    row = df[df.cell == "inv_1"].iloc[0]
    assert row.status == "rc failed" and row.rc_error.startswith("verification: ")
    assert "inv_1" not in library.characterised(df, "rc")
    assert any("characterise/tt_025C_1v80/sky130_fd_sc_hd__inv_1/rc" in r
               for r in library.gap_rows(df, lib, corner, ["rc"]))
