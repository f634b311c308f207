"""Merge per-cell results into one library file (the `make` merge target).

Merging goes through the per-cell models (<cell>.json beside each <cell>.lib) and the one
writer, so the merged library and the per-cell files cannot drift apart.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit
from ..errors import JaggedpinError, MissingInput
from ..model import load
from ..paths import characterize_command, merged_path, out_dir, require_results
from .write import library_name, write_library


class MergeError(JaggedpinError):
    """A per-cell result belongs to another netlist kind (a missing one is errors.MissingInput)."""


def merge(cells: list[str] | None, lib: str, corner: str, kind: str = "rc",
          build: Path | str = "build", output: Path | str | None = None) -> Path:
    """Write the merged library of `cells` (all characterised cells when None)."""
    folder = out_dir(Path(build), lib, corner, kind)
    # all: the models only, not <cell>.stats.json or <cell>.error.json beside them
    paths = require_results(cells, lib, corner, kind, build) if cells else sorted(
        p for p in folder.glob("*.json") if not p.name.endswith((".stats.json", ".error.json")))
    if not paths:
        raise MissingInput(f"missing {folder}/<cell>.json: no cell characterised; run "
                           f"`{characterize_command(['<cells>'], lib, corner, kind, build)}` first")
    models = [load(p) for p in paths]
    for m in models:
        if (m.netlist or "rc") != kind:
            raise MergeError(f"{m.name}: a {m.netlist} model in the {kind} folder {folder}")
    header = kit.header(lib, corner)
    name = library_name(header) + ("" if kind == "rc" else f"_{kind}")
    return write_library(models, header, Path(output) if output else merged_path(lib, corner, kind, build), name)
