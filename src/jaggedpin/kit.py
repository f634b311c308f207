"""Where the sky130 kit lies, and what a corner's shipped Liberty header says.

Every threshold, unit and operating condition used by a deck or a measurement
comes from `Header`, read from the corner's shipped Liberty file.  The shipped
tables are read only for comparison (`shipped_cell`), never copied into our output.
"""
from __future__ import annotations

import gzip
import hashlib
import json
import os
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

DEFAULT_LIB = "sky130_fd_sc_hd"
DEFAULT_CORNER = "tt_025C_1v80"


class KitError(Exception):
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


# --- shipped Liberty header --------------------------------------------------

_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
         "v": 1.0, "mv": 1e-3, "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9,
         "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12}


def unit_to_si(text: str) -> float:
    """'1ns' -> 1e-9, '1mW' -> 1e-3, ('1', 'pf') -> 1e-12."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if not m or m.group(2).lower() not in _UNIT:
        raise KitError(f"cannot read unit {text!r}")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


@dataclass(frozen=True)
class Header:
    """A corner's library-level attributes, in the Liberty names, units SI."""
    library: str
    corner: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: float            # seconds per Liberty time unit
    capacitive_load_unit: float  # farads per Liberty capacitance unit
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    time_unit_text: str
    capacitive_load_unit_text: tuple
    voltage_unit_text: str
    current_unit_text: str
    leakage_power_unit_text: str
    pulling_resistance_unit_text: str
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    voltage: float              # of the default operating_conditions
    temperature: float
    process: float
    voltage_map: dict = field(default_factory=dict)
    lu_table_templates: dict = field(default_factory=dict)

    @property
    def vdd(self) -> float:
        return self.voltage


def _file_hash(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()[:16]


def _read_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


def _parse(path: Path):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(_read_text(path))
    except Exception as e:  # the parser raises its own varied types
        raise KitError(f"malformed Liberty {path}: {e}") from e


def _strip(v) -> str:
    return str(v).strip().strip('"')


def _header_from_library(lib, library: str, corner: str) -> Header:
    def num(k):
        if lib[k] is None:
            raise KitError(f"{library} {corner}: header has no {k}")
        return float(lib[k])

    def txt(k):
        if lib[k] is None:
            raise KitError(f"{library} {corner}: header has no {k}")
        return _strip(lib[k])

    cap = lib["capacitive_load_unit"]
    cap_val, cap_unit = float(cap[0]), _strip(cap[1])
    doc = txt("default_operating_conditions")
    ocs = [g for g in lib.get_groups("operating_conditions") if _strip(g.args[0]) == doc]
    if not ocs:
        raise KitError(f"{library} {corner}: default_operating_conditions {doc} has no group")
    oc = ocs[0]
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            vmap[_strip(a.value[0])] = float(a.value[1])
    templates = {}
    for g in lib.get_groups("lu_table_template"):
        t = {"variable_1": _strip(g["variable_1"]) if g["variable_1"] else None,
             "variable_2": _strip(g["variable_2"]) if g["variable_2"] else None}
        for k in ("index_1", "index_2"):
            t[k] = _array(g, k)
        templates[_strip(g.args[0])] = t
    return Header(
        library=library, corner=corner,
        input_threshold_pct_rise=num("input_threshold_pct_rise"),
        input_threshold_pct_fall=num("input_threshold_pct_fall"),
        output_threshold_pct_rise=num("output_threshold_pct_rise"),
        output_threshold_pct_fall=num("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=num("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=num("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=num("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=num("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=num("slew_derate_from_library"),
        time_unit=unit_to_si(txt("time_unit")),
        capacitive_load_unit=cap_val * unit_to_si("1" + cap_unit),
        voltage_unit=unit_to_si(txt("voltage_unit")),
        current_unit=unit_to_si(txt("current_unit")),
        leakage_power_unit=unit_to_si(txt("leakage_power_unit")),
        time_unit_text=txt("time_unit"),
        capacitive_load_unit_text=(cap_val, cap_unit),
        voltage_unit_text=txt("voltage_unit"),
        current_unit_text=txt("current_unit"),
        leakage_power_unit_text=txt("leakage_power_unit"),
        pulling_resistance_unit_text=txt("pulling_resistance_unit"),
        nom_voltage=num("nom_voltage"), nom_temperature=num("nom_temperature"),
        nom_process=num("nom_process"),
        default_operating_conditions=doc,
        voltage=float(oc["voltage"]), temperature=float(oc["temperature"]),
        process=float(oc["process"]),
        voltage_map=vmap, lu_table_templates=templates,
    )


# --- shipped tables (comparison only) ----------------------------------------

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _array(group, name: str, flat: bool = True):
    """A Liberty array attribute as a list, or None where the group has none."""
    if group[name] is None:
        return None
    arr = group.get_array(name)
    return [float(x) for x in arr.ravel()] if flat else arr.tolist()


def _cell_to_dict(cell) -> dict:
    """A shipped cell as plain data: area, pins, functions, capacitances, timing tables."""
    out = {"name": _strip(cell.args[0]), "area": float(cell["area"]) if cell["area"] is not None else None,
           "pg_pins": {}, "pins": {}}
    for pg in cell.get_groups("pg_pin"):
        out["pg_pins"][_strip(pg.args[0])] = {k: _strip(pg[k]) for k in ("pg_type", "voltage_name") if pg[k] is not None}
    for pin in cell.get_groups("pin"):
        name = _strip(pin.args[0])
        p = {"direction": _strip(pin["direction"]) if pin["direction"] else None,
             "function": _strip(pin["function"]) if pin["function"] is not None else None,
             "timing": []}
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            p[k] = float(pin[k]) if pin[k] is not None else None
        for t in pin.get_groups("timing"):
            arc = {"related_pin": _strip(t["related_pin"]),
                   "timing_sense": _strip(t["timing_sense"]) if t["timing_sense"] else None,
                   "timing_type": _strip(t["timing_type"]) if t["timing_type"] else "combinational",
                   "when": _strip(t["when"]) if t["when"] is not None else None,
                   "tables": {}}
            for tab in TABLES:
                gs = t.get_groups(tab)
                if not gs:
                    continue
                g = gs[0]
                arc["tables"][tab] = {
                    "template": _strip(g.args[0]) if g.args else None,
                    "index_1": _array(g, "index_1"),
                    "index_2": _array(g, "index_2"),
                    "values": _array(g, "values", flat=False),
                }
            p["timing"].append(arc)
        out["pins"][name] = p
    return out


def build_dir() -> Path:
    """Where build outputs go: $JAGGEDPIN_BUILD, else ./build (the CLI's --build sets it)."""
    return Path(os.environ.get("JAGGEDPIN_BUILD", "build"))


def _cache_dir() -> Path:
    return build_dir() / "cache"


def _load_shipped(lib: str, corner: str) -> dict:
    """Header and all cells of a shipped Liberty file, cached under build/ by the file's hash."""
    path = liberty_path(lib, corner)
    cache = _cache_dir() / f"{lib}__{corner}.{_file_hash(path)}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    parsed = _parse(path)
    header = asdict(_header_from_library(parsed, lib, corner))
    cells = {}
    for c in parsed.get_groups("cell"):
        d = _cell_to_dict(c)
        cells[d["name"]] = d
    data = {"source": str(path), "header": header, "cells": cells}
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(data))
    tmp.replace(cache)
    return data


_MEMO: dict = {}


def shipped(lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> dict:
    key = (lib, corner)
    if key not in _MEMO:
        _MEMO[key] = _load_shipped(lib, corner)
    return _MEMO[key]


def header(lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> Header:
    h = dict(shipped(lib, corner)["header"])
    h["capacitive_load_unit_text"] = tuple(h["capacitive_load_unit_text"])
    return Header(**h)


def shipped_cell(cell: str, lib: str = DEFAULT_LIB, corner: str = DEFAULT_CORNER) -> dict:
    """A cell of the shipped library, for comparison only."""
    cells = shipped(lib, corner)["cells"]
    if cell not in cells:
        raise KitError(f"cell {cell} is not in the shipped Liberty of {lib} {corner}")
    return cells[cell]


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


def lef_size(cell: str, lib: str = DEFAULT_LIB) -> tuple[float, float]:
    """(width, height) in um of MACRO <cell> in the library's LEF files (SIZE w BY h)."""
    pat = re.compile(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", re.MULTILINE | re.DOTALL)
    lefs = lef_paths(lib)
    for p in lefs:
        m = pat.search(p.read_text())
        if m:
            size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.MULTILINE)
            if not size:
                raise KitError(f"cell {cell}: MACRO without SIZE in {p}")
            return float(size.group(1)), float(size.group(2))
    raise KitError(f"cell {cell}: no layout (no .mag, and no MACRO in {[str(p) for p in lefs]})")
