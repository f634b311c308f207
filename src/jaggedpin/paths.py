"""Where build/ puts things: one place, so stages and studies find each other's files by name.

Every function takes the build folder; build_dir() gives the default ($JAGGEDPIN_BUILD, else
./build; the CLI's --build sets it)."""
from __future__ import annotations

import os
import shlex
from pathlib import Path

from .errors import MissingInput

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


def offgrid_path(build: Path | str, lib: str, corner: str, kind: str, cell: str) -> Path:
    """A cell's off-grid playback rows (check.playback.verify_cell), beside its model."""
    return out_dir(build, lib, corner, kind) / f"{cell}.offgrid.csv"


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


# --- what makes each input: named in the error when a command runs before its inputs exist -------

def make_command(target: str, lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER, build: Path | str = "build",
                 **variables) -> str:
    """The make command that builds `target` for a (library, corner), with only the variables that
    differ from the Makefile's defaults (CELLS, KINDS ... as keyword arguments)."""
    parts = ["make", target]
    if lib != DEFAULT_LIB:
        parts.append(f"LIB={lib}")
    if corner != DEFAULT_CORNER:
        parts.append(f"CORNER={corner}")
    if str(build) != "build":
        parts.append(f"BUILD={build}")
    parts += [f"{k}={shlex.quote(str(v))}" for k, v in variables.items()]
    return " ".join(parts)


def characterize_command(cells: list[str], lib: str, corner: str, kind: str, build: Path | str = "build") -> str:
    """The make command that characterises cells from one netlist kind (their per-cell results)."""
    short = " ".join(c.split("__")[-1] for c in cells)
    return make_command("libs", lib, corner, build, CELLS=short, KINDS=kind)


def require(path: Path | str, command: str) -> Path:
    """The path if it is a file, else MissingInput naming it and the command that makes it."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"missing {path}: run `{command}` first")
    return path


def require_results(cells: list[str], lib: str, corner: str, kind: str, build: Path | str,
                    suffixes: tuple[str, ...] = (".json",)) -> list[Path]:
    """Per-cell results (<cell>.json, .points.csv, .stats.json) of characterised cells, each checked
    before any is read: one error naming the first missing file and the command for every missing cell."""
    folder = out_dir(build, lib, corner, kind)
    missing = [c for c in cells if not all((folder / f"{c}{s}").is_file() for s in suffixes)]
    if missing:
        first = next(folder / f"{missing[0]}{s}" for s in suffixes if not (folder / f"{missing[0]}{s}").is_file())
        more = f" (and {len(missing) - 1} more cells)" if len(missing) > 1 else ""
        raise MissingInput(f"missing {first}{more}: run `{characterize_command(missing, lib, corner, kind, build)}` first")
    return [folder / f"{c}.json" for c in cells]


def offgrid_command(cells: list[str], lib: str, corner: str, kind: str, build: Path | str = "build") -> str:
    """The make command that plays characterised cells back against ngspice off the grid."""
    short = " ".join(c.split("__")[-1] for c in cells)
    return make_command("offgrid", lib, corner, build, CELLS=short, KINDS=kind)


def require_offgrid(cells: list[str], lib: str, corner: str, kind: str, build: Path | str) -> list[Path]:
    """Every cell's off-grid playback rows, each checked before any is read (MissingInput names the
    first missing file and the make command for every missing cell)."""
    files = [offgrid_path(build, lib, corner, kind, c) for c in cells]
    missing = [c for c, f in zip(cells, files) if not f.is_file()]
    if missing:
        more = f" (and {len(missing) - 1} more cells)" if len(missing) > 1 else ""
        raise MissingInput(f"missing {offgrid_path(build, lib, corner, kind, missing[0])}{more}: run "
                           f"`{offgrid_command(missing, lib, corner, kind, build)}` first")
    return files


def library_command(path: Path | str, lib: str, corner: str, build: Path | str = "build") -> str:
    """What writes a Liberty file: `make merge` for a merged library of a (library, corner, kind),
    `jaggedpin merge ... -o` for any other path."""
    for kind in ("rc", "plain", "c"):
        if Path(path) == merged_path(lib, corner, kind, build):
            return make_command("merge", lib, corner, build, KINDS=kind)
    return f"jaggedpin --lib {lib} --corner {corner} merge <cells> --netlist rc -o {path}"
