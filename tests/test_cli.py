"""Bad input gets a clear error naming what is wrong (exit code 2), not a traceback; a command run
before its inputs exist names the missing file and the command that makes it (issue 19).

Reference for the latter: the Makefile's own targets (the command named must be one `make -n`
accepts) and the paths build/ puts things at (paths.py).
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from jaggedpin import cli, kit, paths

HD, HDLL, TT = kit.DEFAULT_LIB, "sky130_fd_sc_hdll", kit.DEFAULT_CORNER
ROOT = Path(__file__).resolve().parents[1]


def _run(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "jaggedpin.cli", "--build", str(tmp_path), *args],
                          capture_output=True, text=True)


def test_unknown_cell_is_named(tmp_path):
    p = _run(tmp_path, "characterize", "nosuch_1")
    assert p.returncode == 2
    assert "sky130_fd_sc_hd__nosuch_1" in p.stderr and "Traceback" not in p.stderr


def test_sequential_cell_is_refused_by_name(tmp_path):
    """A flop of a family not built yet (dfrtp: an asynchronous reset) is refused by name."""
    p = _run(tmp_path, "characterize", "dfrtp_1")
    assert p.returncode == 2
    assert "sky130_fd_sc_hd__dfrtp_1" in p.stderr and "sequential" in p.stderr and "dfrtp" in p.stderr


@pytest.mark.parametrize("args", [["characterize", "inv_1"], ["compare", "inv_1"], ["merge", "inv_1"],
                                  ["verify", "inv_1"], ["check", "x.lib"], ["cells"]],
                         ids=lambda a: a[0])
def test_unknown_lib_is_one_line_naming_it(tmp_path, args):
    """`--lib nokit` (a library the kit does not ship): exit 2 and one line on stderr naming the library
    and where it was looked for, whatever the command, before anything is read from or written to build/
    (compare, merge, verify and check would otherwise name a missing build file and a make command)."""
    p = _run(tmp_path, "--lib", "nokit", *args)
    lines = p.stderr.splitlines()
    assert p.returncode == 2 and p.stdout == ""
    assert len(lines) == 1 and lines[0].startswith("jaggedpin: error: library nokit not found under "), p.stderr
    assert str(kit.pdk_root()) in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_merge_of_missing_cells_names_them(tmp_path):
    p = _run(tmp_path, "merge", "inv_1")
    assert p.returncode == 2 and "inv_1" in p.stderr


def test_gaps_printed_and_release_refused_while_rows(tmp_path):
    """`jaggedpin gaps` prints both tables; `--release` exits 1 while GAPS.md holds a row in either
    (it does today)."""
    from jaggedpin.report import gaps
    p = _run(tmp_path, "gaps")
    assert p.returncode == 0 and "Figures not yet met" in p.stdout and gaps.LEFT_OUT in p.stdout
    r = _run(tmp_path, "gaps", "--release")
    assert r.returncode == (1 if gaps.read() or gaps.left_out() else 0)


# --- run before the inputs exist ---------------------------------------------------------------

# (command, the file the message must name, relative to the empty build folder)
EMPTY_BUILD = [
    (["compare", "inv_1", "nand4_1"], f"lib/{HD}__{TT}/{HD}__inv_1.json"),
    (["--corner", "ss_n40C_1v44", "compare", "inv_1", "--netlist", "plain"],
     f"lib/{HD}__ss_n40C_1v44.plain/{HD}__inv_1.json"),
    (["merge", "inv_1"], f"lib/{HD}__{TT}/{HD}__inv_1.json"),
    (["merge", "--netlist", "plain"], f"lib/{HD}__{TT}.plain/<cell>.json"),
    (["check", "{build}/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib"], f"jaggedpin_{HD}__{TT}.lib"),
    (["--lib", HDLL, "check", "{build}/jaggedpin_sky130_fd_sc_hdll__tt_025C_1v80.plain.lib"],
     f"jaggedpin_{HDLL}__{TT}.plain.lib"),
    (["library"], f"lib/{HD}__{TT}/<cell>.json"),
    (["twins"], f"lib/{HDLL}__{TT}/{HDLL}__inv_1.json"),
    (["corners"], f"accuracy/{HD}__{TT}.edges.csv"),
    (["drive"], f"lib/{HD}__{TT}/<cell>.json"),
    (["bench", "--library", "rc"], f"lib/{HD}__{TT}/<cell>.stats.json"),
    (["limits", "inv_1", "--note", "x"], f"lib/{HD}__{TT}/{HD}__inv_1.lib"),
    (["limits", "--netlist", "plain", "--note", "x"], f"lib/{HD}__{TT}.plain/<cell>.lib"),
]


def _main(argv: list[str], build: Path, capsys) -> tuple[int, str, str]:
    """cli.main in this process (an uncaught exception fails the test with its traceback)."""
    code = cli.main(["--build", str(build), *[a.replace("{build}", str(build)) for a in argv]])
    out = capsys.readouterr()
    return code, out.out, out.err


@pytest.mark.parametrize("argv,missing", EMPTY_BUILD, ids=[" ".join(a) for a, _ in EMPTY_BUILD])
def test_empty_build_names_the_file_and_command(argv, missing, tmp_path, monkeypatch, capsys):
    """Exit 2, one line on stderr: the missing file, and a make command that make -n accepts."""
    monkeypatch.chdir(tmp_path)                              # reports/ would land here: none may
    monkeypatch.setenv("JAGGEDPIN_BUILD", str(tmp_path / "build"))   # main() sets it; restored after
    build = tmp_path / "build"
    code, out, err = _main(argv, build, capsys)
    lines = err.strip().splitlines()
    assert code == 2 and len(lines) == 1, (code, err)
    assert f"missing {build / missing}" in lines[0], lines[0]
    command = lines[0].split("run `", 1)[1].split("`", 1)[0]
    assert command.startswith("make ")
    # the command is a real target of the Makefile: make -n knows it (a dry run, nothing built)
    dry = subprocess.run(["make", "-n", "-C", str(ROOT), *command.split()[1:3]], capture_output=True, text=True)
    assert "No rule to make target" not in dry.stderr, (command, dry.stderr[-300:])
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("argv", [["effort"], ["path"], ["elmore"], ["path-corners"], ["characterize", "inv_1"]])
def test_studies_without_a_kit(argv, tmp_path, monkeypatch, capsys):
    """effort, path and elmore make their own inputs (netlists, fits, models) from the kit: without
    it, one line naming where it was looked for, exit 2."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("JAGGEDPIN_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    kit_cache_clear()
    try:
        code, out, err = _main(argv, tmp_path / "build", capsys)
    finally:
        kit_cache_clear()
    lines = err.strip().splitlines()
    assert code == 2 and len(lines) == 1 and "nokit" in lines[0], (code, err)


def kit_cache_clear() -> None:
    """kit caches what it read of the kit; a test that moves PDK_ROOT clears it on both sides."""
    for name in dir(kit):
        f = getattr(kit, name)
        if callable(getattr(f, "cache_clear", None)):
            f.cache_clear()


def test_require_names_file_and_command(tmp_path):
    """paths.require and require_results: the first missing file and one command for every missing cell."""
    with pytest.raises(paths.MissingInput, match=r"missing .*x\.lib: run `make merge` first"):
        paths.require(tmp_path / "x.lib", "make merge")
    folder = paths.out_dir(tmp_path, HD, TT, "rc")
    folder.mkdir(parents=True)
    (folder / f"{HD}__inv_1.json").write_text("{}")
    with pytest.raises(paths.MissingInput) as e:
        paths.require_results([f"{HD}__inv_1", f"{HD}__buf_1", f"{HD}__nand4_1"], HD, TT, "rc", tmp_path,
                              (".json", ".stats.json"))
    msg = str(e.value)
    assert f"missing {folder / (HD + '__inv_1.stats.json')} (and 2 more cells)" in msg
    assert f"make libs BUILD={tmp_path} CELLS='inv_1 buf_1 nand4_1' KINDS=rc" in msg
