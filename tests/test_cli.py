"""Bad input gets a clear error naming what is wrong (exit code 2), not a traceback."""
from __future__ import annotations

import subprocess
import sys


def _run(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "jaggedpin.cli", "--build", str(tmp_path), *args],
                          capture_output=True, text=True, timeout=600)


def test_unknown_cell_is_named(tmp_path):
    p = _run(tmp_path, "characterize", "nosuch_1")
    assert p.returncode == 2
    assert "sky130_fd_sc_hd__nosuch_1" in p.stderr and "Traceback" not in p.stderr


def test_sequential_cell_is_refused_by_name(tmp_path):
    p = _run(tmp_path, "characterize", "dfxtp_1")
    assert p.returncode == 2
    assert "sky130_fd_sc_hd__dfxtp_1" in p.stderr and "sequential" in p.stderr


def test_merge_of_missing_cells_names_them(tmp_path):
    p = _run(tmp_path, "merge", "inv_1")
    assert p.returncode == 2 and "inv_1" in p.stderr


def test_gaps_printed_and_release_refused_while_rows(tmp_path):
    """`jaggedpin gaps` prints the list; `--release` exits 1 while GAPS.md holds a row (it does today)."""
    from jaggedpin.report import gaps
    p = _run(tmp_path, "gaps")
    assert p.returncode == 0 and "Figures not yet met" in p.stdout
    r = _run(tmp_path, "gaps", "--release")
    assert r.returncode == (1 if gaps.read() else 0)
