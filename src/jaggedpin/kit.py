"""Where the sky130 kit lies, and what a corner's shipped Liberty header says.

Every threshold, unit and operating condition used by a deck or a measurement
comes from `Header`, read from the corner's shipped Liberty file.  The shipped
tables are read only for comparison (`shipped_cell`), never copied into our output.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
from dataclasses import asdict
from pathlib import Path

from . import paths
from .errors import JaggedpinError
from .liberty import read
from .model import Cell, Header, cell_from_dict, cell_to_dict
from .paths import DEFAULT_CORNER, DEFAULT_LIB
from .files import write_atomic


class KitError(JaggedpinError):
    """The kit, a corner or a cell is not where it should be."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must point at the folder holding sky130A")
    p = Path(root)
    if not (p / "sky130A").is_dir():
        raise KitError(f"no sky130A kit under PDK_ROOT={root} (looked for {p / 'sky130A'})")
    return p


def lib_ref(lib: str = DEFAULT_LIB) -> Path:
    """The folder holding a standard-cell library's files (lib, mag, spice ...)."""
    root = pdk_root()
    for cand in (root / "sky130A" / "libs.ref" / lib, root / lib):
        if cand.is_dir():
            return cand
    raise KitError(f"library {lib} not found under {root}/sky130A/libs.ref or {root}")


def liberty_path(lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> Path:
    """The shipped Liberty file of a corner (plain or gzipped, read where it lies)."""
    ref = lib_ref(lib)
    names = [f"{lib}__{corner}.lib", f"{lib}__{corner}.lib.gz"]
    for sub in ("lib", "nldm"):
        for n in names:
            if (ref / sub / n).is_file():
                return ref / sub / n
    raise KitError(f"no shipped Liberty for {lib} corner {corner} (looked for {names} in {ref}/lib, {ref}/nldm)")


def spice_library(lib: str = DEFAULT_LIB) -> Path:
    p = lib_ref(lib) / "spice" / f"{lib}.spice"
    if not p.is_file():
        raise KitError(f"no spice netlist library {p}")
    return p


def mag_path(cell: str, lib: str = DEFAULT_LIB) -> Path:
    p = lib_ref(lib) / "mag" / f"{cell}.mag"
    if not p.is_file():
        raise KitError(f"cell {cell}: no layout {p}")
    return p


def has_mag(lib: str = DEFAULT_LIB) -> bool:
    """Does the library ship Magic layouts (mag/)?  hd does; hdll ships only GDS, LEF and CDL."""
    return (lib_ref(lib) / "mag").is_dir()


def _one_file(lib: str, sub: str, ext: str) -> Path:
    """<ref>/<sub>/<lib>.<ext>, else the only *.<ext> there."""
    d = lib_ref(lib) / sub
    if (d / f"{lib}.{ext}").is_file():
        return d / f"{lib}.{ext}"
    found = sorted(d.glob(f"*.{ext}")) if d.is_dir() else []
    if len(found) != 1:
        raise KitError(f"library {lib}: expected one {sub}/*.{ext} in {lib_ref(lib)}, found {[str(f) for f in found]}")
    return found[0]


def gds_path(lib: str = DEFAULT_LIB) -> Path:
    """The library's GDS (all cells in one file)."""
    return _one_file(lib, "gds", "gds")


def cdl_path(lib: str = DEFAULT_LIB) -> Path:
    """The library's CDL netlist (all cells in one file)."""
    return _one_file(lib, "cdl", "cdl")


def lef_paths(lib: str = DEFAULT_LIB) -> list[Path]:
    d = lib_ref(lib) / "lef"
    return sorted(d.glob("*.lef")) if d.is_dir() else []


def magicrc() -> Path:
    p = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not p.is_file():
        raise KitError(f"no Magic rc file {p}")
    return p


def model_lib() -> Path:
    """The ngspice model library: libs.tech/ngspice (binned), chosen by measurement (README)."""
    p = pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not p.is_file():
        raise KitError(f"no ngspice model library {p}")
    return p


def process_section(corner: str) -> str:
    """Model section for a corner name such as tt_025C_1v80 -> 'tt'."""
    sec = corner.split("_")[0]
    if sec not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"corner {corner}: unknown process section {sec!r}")
    return sec


# --- shipped Liberty (header, and cells for comparison only) ---------------------------

def file_hash(path: Path) -> str:
    """A short content hash of a kit file (cache keys, layout stamps)."""
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()[:16]


CACHE_FORMAT = "model7"   # bump when the cached form of the model changes


def _load_shipped(lib: str, corner: str) -> dict:
    """Header and all cells of a shipped Liberty file (model dicts, SI), cached under build/ by the
    file's hash."""
    path = liberty_path(lib, corner)
    cache = paths.cache_dir() / f"{lib}__{corner}.{file_hash(path)}.{CACHE_FORMAT}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    try:
        parsed = read.parse(path)
        header = read.read_header(parsed, lib, corner)
        cells = {}
        for g in parsed.get_groups("cell"):
            c = read.read_cell(g, header)
            cells[c.name] = cell_to_dict(c)
        fields = read.library_fields(parsed)
    except read.LibertyError as e:
        raise KitError(f"{path}: {e}") from None
    data = {"source": str(path), "header": asdict(header), "cells": cells, "fields": fields}
    write_atomic(cache, json.dumps(data))
    return data


_MEMO: dict = {}


def _shipped(lib: str, corner: str) -> dict:
    key = (lib, corner)
    if key not in _MEMO:
        _MEMO[key] = _load_shipped(lib, corner)
    return _MEMO[key]


def forget() -> None:
    """Drop the in-process copies of the shipped libraries (the build cache stays)."""
    _MEMO.clear()


def header(lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> Header:
    """A corner's library-level attributes from its shipped Liberty header."""
    h = dict(_shipped(lib, corner)["header"])
    h["capacitive_load_unit_text"] = tuple(h["capacitive_load_unit_text"])
    h["library_features"] = tuple(h["library_features"])
    return Header(**h)


def shipped_cell(cell: str, lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> Cell:
    """A cell of the shipped library (SI units), for comparison only."""
    cells = _shipped(lib, corner)["cells"]
    if cell not in cells:
        raise KitError(f"cell {cell} is not in the shipped Liberty of {lib} {corner}")
    return cell_from_dict(cells[cell])


def shipped_fields(lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> dict:
    """Every attribute of the shipped file as written, header, cells, pins and pg_pins
    (liberty.read.library_fields), for reading ours back against it (check.attributes)."""
    return _shipped(lib, corner)["fields"]


def shipped_cell_names(lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> list[str]:
    return list(_shipped(lib, corner)["cells"])


# hdll has no a2111oi (nor o2111ai): a211oi_1, the same AOI stack with one series PMOS fewer,
# stands in for it where a study sets hd beside hdll
HDLL = "sky130_fd_sc_hdll"
STAND_IN = ("a2111oi_0", "a211oi_1")


def twin_of(cell: str, lib: str) -> str:
    """The short name in `lib` of an hd cell: the same name, or the stand-in where hdll has none."""
    short = cell.split("__")[-1]
    if lib == HDLL and short == STAND_IN[0]:
        return STAND_IN[1]
    return short


# --- layout -----------------------------------------------------------------------

LAMBDA_UM = 0.01   # sky130A.tech: one Magic lambda is 10 nm


def layout_area(cell: str, lib: str = DEFAULT_LIB) -> float:
    """Cell area in um^2: from the layout's FIXED_BBOX (the placement boundary) in the kit's .mag
    file where the library ships .mag files, else from the macro's SIZE in the library's LEF."""
    if not has_mag(lib):
        w, h = lef_size(cell, lib)
        return w * h
    path = mag_path(cell, lib)
    text = path.read_text()
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.MULTILINE)
    bbox = re.search(r"string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text)
    if not bbox:
        raise KitError(f"cell {cell}: no FIXED_BBOX in {path}")
    unit = LAMBDA_UM * (int(scale.group(1)) / int(scale.group(2)) if scale else 1.0)
    x0, y0, x1, y1 = (int(v) for v in bbox.groups())
    return (x1 - x0) * unit * (y1 - y0) * unit


def _lef_macro(cell: str, lib: str) -> tuple[str, Path]:
    """The text of MACRO <cell> in the library's LEF files, and the file."""
    pat = re.compile(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", re.MULTILINE | re.DOTALL)
    lefs = lef_paths(lib)
    for p in lefs:
        m = pat.search(p.read_text())
        if m:
            return m.group(1), p
    raise KitError(f"cell {cell}: no layout (no .mag, and no MACRO in {[str(p) for p in lefs]})")


def lef_size(cell: str, lib: str = DEFAULT_LIB) -> tuple[float, float]:
    """(width, height) in um of MACRO <cell> in the library's LEF files (SIZE w BY h)."""
    text, p = _lef_macro(cell, lib)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not size:
        raise KitError(f"cell {cell}: MACRO without SIZE in {p}")
    return float(size.group(1)), float(size.group(2))


def lef_pins(cell: str, lib: str = DEFAULT_LIB) -> dict[str, dict]:
    """Per PIN of MACRO <cell> in the library's LEF: its DIRECTION, USE and the layer of its first
    PORT shape (met1, nwell, pwell ...)."""
    text, _ = _lef_macro(cell, lib)
    out = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        body = m.group(2)
        get = lambda key: (re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.MULTILINE) or [None, None])[1]
        out[m.group(1)] = {"direction": get("DIRECTION"), "use": get("USE"), "layer": get("LAYER")}
    return out
