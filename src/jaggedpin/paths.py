"""Where build/ puts things: one place, so stages and studies find each other's files by name.

Every function takes the build folder; build_dir() gives the default ($JAGGEDPIN_BUILD, else
./build; the CLI's --build sets it)."""
from __future__ import annotations

import os
from pathlib import Path

DEFAULT_LIB = "sky130_fd_sc_hd"
DEFAULT_CORNER = "tt_025C_1v80"


def build_dir() -> Path:
    """$JAGGEDPIN_BUILD, else ./build."""
    return Path(os.environ.get("JAGGEDPIN_BUILD", "build"))


def cache_dir(build: Path | str | None = None) -> Path:
    return Path(build if build is not None else build_dir()) / "cache"


def models_dir(build: Path | str | None = None) -> Path:
    """Model-subset files (sim.models)."""
    return Path(build if build is not None else build_dir()) / "models"


def out_dir(build: Path | str, lib: str, corner: str, kind: str) -> Path:
    """Per-cell results: build/lib/<lib>__<corner>/ for the extracted (rc) netlists,
    .../<lib>__<corner>.<kind>/ otherwise."""
    suffix = "" if kind == "rc" else f".{kind}"
    return Path(build) / "lib" / f"{lib}__{corner}{suffix}"


def work_dir(build: Path | str, lib: str, corner: str, kind: str, cell: str) -> Path:
    """Decks, raw files and logs of one cell's ngspice sessions."""
    return Path(build) / "work" / f"{lib}__{corner}" / kind / cell


def merged_path(lib: str, corner: str, kind: str, build: Path | str = "build") -> Path:
    """The merged library of a (library, corner, netlist kind)."""
    suffix = "" if kind == "rc" else f".{kind}"
    return Path(build) / f"jaggedpin_{lib}__{corner}{suffix}.lib"


def report_dir(reports: Path | str, lib: str, corner: str) -> Path:
    """reports/ for hd at tt_025C_1v80 (Release 1's files); reports/<lib>__<corner>/ otherwise."""
    reports = Path(reports)
    return reports if (lib, corner) == (DEFAULT_LIB, DEFAULT_CORNER) else reports / f"{lib}__{corner}"


def accuracy_dir(build: Path | str) -> Path:
    """Per-(library, corner) accuracy summaries, gathered into reports/accuracy.csv."""
    return Path(build) / "accuracy"
