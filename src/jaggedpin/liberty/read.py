"""Read Liberty (ours, an edited copy of ours, or the kit's shipped files) into the typed model, SI units.

liberty-parser gives the group tree; here the header becomes a model.Header and each `cell` a
model.Cell, every value converted with the file's own units.  Table kinds come from the file's
templates (lu_table_template / power_lut_template variables).
"""
from __future__ import annotations

import gzip
import re
from pathlib import Path

from ..errors import JaggedpinError
from ..model import (FF, Cell, Header, LeakagePower, PgPin, Pin, PowerGroup, Table, TimingGroup, table_kind)
from ..model.cell import VALUE_QUANTITY


class LibertyError(JaggedpinError):
    """A Liberty file is malformed or lacks what the model needs; the message names the file."""


# tables a timing group may hold, and those of an internal_power group
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power", "power")
SEQUENTIAL_GROUPS = ("ff", "ff_bank", "latch", "latch_bank", "statetable")
# the header's default_* attributes that a library we write carries as the corner's shipped one does, in
# the file's units (default_max_transition apart: Header.default_max_transition, in seconds)
DEFAULTS = ("default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
            "default_leakage_power_density", "default_output_pin_cap")

_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
         "v": 1.0, "mv": 1e-3, "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9,
         "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12}


def unit_to_si(text: str) -> float:
    """'1ns' -> 1e-9, '1mW' -> 1e-3, '1pf' -> 1e-12."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if not m or m.group(2).lower() not in _UNIT:
        raise LibertyError(f"cannot read unit {text!r}")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


def read_text(path: Path) -> str:
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


def parse(path: Path):
    """The liberty-parser group tree of a file (plain or gzipped)."""
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(read_text(path))
    except Exception as e:  # the parser raises its own varied types
        raise LibertyError(f"malformed Liberty {path}: {e}") from e


def _strip(v) -> str:
    return str(v).strip().strip('"')


def _array(group, name: str, flat: bool = True):
    """A Liberty array attribute as a list, or None where the group has none."""
    if group[name] is None:
        return None
    arr = group.get_array(name)
    return [float(x) for x in arr.ravel()] if flat else arr.tolist()


def read_header(lib, library: str, corner: str) -> Header:
    """The library group's attributes; a missing one is an error naming it."""
    def num(k):
        if lib[k] is None:
            raise LibertyError(f"{library} {corner}: header has no {k}")
        return float(lib[k])

    def txt(k):
        if lib[k] is None:
            raise LibertyError(f"{library} {corner}: header has no {k}")
        return _strip(lib[k])

    cap = lib["capacitive_load_unit"]
    if cap is None:
        raise LibertyError(f"{library} {corner}: header has no capacitive_load_unit")
    cap_val, cap_unit = float(cap[0]), _strip(cap[1])
    doc = txt("default_operating_conditions")
    ocs = [g for g in lib.get_groups("operating_conditions") if _strip(g.args[0]) == doc]
    if not ocs:
        raise LibertyError(f"{library} {corner}: default_operating_conditions {doc} has no group")
    oc = ocs[0]
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            vmap[_strip(a.value[0])] = float(a.value[1])
    defaults = {k: float(lib[k]) for k in DEFAULTS if lib[k] is not None}
    features = tuple(_strip(v) for a in lib.attributes if a.name == "library_features"
                     for v in (a.value if isinstance(a.value, list) else [a.value]))
    templates = {}
    for g in lib.get_groups("lu_table_template") + lib.get_groups("power_lut_template"):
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
        default_max_transition=(float(lib["default_max_transition"]) * unit_to_si(txt("time_unit"))
                                if lib["default_max_transition"] is not None else None),
        defaults=defaults, bus_naming_style=_opt(lib, "bus_naming_style"),
        in_place_swap_mode=_opt(lib, "in_place_swap_mode"), simulation=_opt(lib, "simulation"),
        library_features=features, tree_type=_opt(oc, "tree_type"),
    )


def unit_of(quantity: str, header: Header) -> float:
    """SI value of one Liberty unit of a quantity under a header: time, capacitance, energy
    (internal power tables: voltage_unit^2 x capacitive_load_unit, e.g. V^2 pF = pJ), power (leakage)."""
    return {"time": header.time_unit, "capacitance": header.capacitive_load_unit,
            "energy": header.voltage_unit ** 2 * header.capacitive_load_unit,
            "power": header.leakage_power_unit}[quantity]


def _read_table(g, header: Header, what: str) -> Table | None:
    """A table group as a model.Table in SI; a template kind the model does not know is an error
    naming it (never a table passed over)."""
    name = _strip(g.args[0]) if g.args else ""
    if name == "scalar":
        values = _array(g, "values")
        return Table("scalar", [], [], [[float(values[0]) * header.time_unit]]) if values else None
    tpl = header.lu_table_templates.get(name)
    if tpl is None:
        raise LibertyError(f"{what}: table template {name!r} is not defined in the header")
    kind = table_kind((tpl["variable_1"], tpl["variable_2"]))
    if kind is None:
        raise LibertyError(f"{what}: table template {name!r} has variables "
                           f"{', '.join(v for v in (tpl['variable_1'], tpl['variable_2']) if v)}, "
                           "a kind this reader does not know")
    idx1 = _array(g, "index_1") or tpl["index_1"] or []
    idx2 = _array(g, "index_2") or tpl["index_2"] or []
    try:
        values = _array(g, "values", flat=False)
    except ValueError:      # numpy's, on rows of unequal length: the rows as text, refused just below
        values = [str(r).split(",") for r in g["values"]]
    if values is None:
        raise LibertyError(f"{what}: table has no values")
    variables = [tpl["variable_1"], tpl["variable_2"]]
    # each table may carry its own index: its values must fill exactly that index (rows: index_1,
    # columns: index_2; a one-variable table, one row over index_1), else every lookup is shifted
    rows, cols = (len(idx1), len(idx2)) if variables[1] else (1, len(idx1))
    if len(values) != rows or any(len(r) != cols for r in values):
        got = f"{len(values)} rows of {'/'.join(str(n) for n in sorted({len(r) for r in values})) or 0}"
        want = (f"{rows} rows (index_1) of {cols} (index_2)" if variables[1]
                else f"1 row of {cols} (index_1)")
        raise LibertyError(f"{what}: values have {got}, its index wants {want}")
    scale = {"input_net_transition": header.time_unit, "input_transition_time": header.time_unit,
             "related_pin_transition": header.time_unit, "constrained_pin_transition": header.time_unit,
             "total_output_net_capacitance": header.capacitive_load_unit}
    s1 = scale[variables[0]]
    s2 = scale[variables[1]] if variables[1] else 1.0
    v = unit_of(VALUE_QUANTITY[kind], header)
    return Table(kind, [x * s1 for x in idx1], [x * s2 for x in idx2] if variables[1] else [],
                 [[x * v for x in row] for row in values])


def _tables(group, names, header: Header, what: str) -> dict[str, Table]:
    """The tables of a timing or internal_power group, by name (names holds every table the model reads)."""
    out = {}
    for tab in names:
        gs = group.get_groups(tab)
        if gs:
            out[tab] = _read_table(gs[0], header, f"{what} {tab}")
    return out


def _opt(g, k):
    return _strip(g[k]) if g[k] is not None else None


def read_cell(cell, header: Header) -> Cell:
    """One `cell` group as a model.Cell in SI units."""
    name = _strip(cell.args[0])
    c = header.capacitive_load_unit
    out = Cell(name, float(cell["area"]) if cell["area"] is not None else None)
    for group in SEQUENTIAL_GROUPS:
        if cell.get_groups(group):
            out.sequential = group
            break
    for ff in cell.get_groups("ff")[:1]:
        out.ff = FF(tuple(_strip(a) for a in ff.args), *(_opt(ff, k) for k in (
            "clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")))
    if out.sequential is None and cell["clock_gating_integrated_cell"] is not None:
        out.sequential = "clock_gating_integrated_cell"
    out.antenna_diode_type = _opt(cell, "antenna_diode_type")
    out.cell_footprint = _opt(cell, "cell_footprint")
    for pg in cell.get_groups("pg_pin"):
        out.pg_pins[_strip(pg.args[0])] = PgPin(_opt(pg, "pg_type"), _opt(pg, "voltage_name"),
                                                _opt(pg, "related_bias_pin"), _opt(pg, "physical_connection"))
    for lk in cell.get_groups("leakage_power"):
        if lk["value"] is None:
            continue
        out.leakage_power.append(LeakagePower(float(lk["value"]) * header.leakage_power_unit,
                                              _opt(lk, "when"), _opt(lk, "related_pg_pin")))
    if cell["cell_leakage_power"] is not None:
        out.cell_leakage_power = float(cell["cell_leakage_power"]) * header.leakage_power_unit
    for pin in cell.get_groups("pin"):
        pname = _strip(pin.args[0])
        p = Pin(pname, _opt(pin, "direction"), _opt(pin, "function"), _opt(pin, "three_state"),
                related_power_pin=_opt(pin, "related_power_pin"), related_ground_pin=_opt(pin, "related_ground_pin"),
                power_down_function=_opt(pin, "power_down_function"))
        if pin["clock"] is not None:
            p.clock = _strip(pin["clock"]).lower() == "true"
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if pin[k] is not None:
                setattr(p, k, float(pin[k]) * c)
        if pin["max_transition"] is not None:
            p.max_transition = float(pin["max_transition"]) * header.time_unit
        for t in pin.get_groups("timing"):
            tg = TimingGroup(_strip(t["related_pin"]), _opt(t, "timing_sense"),
                             _opt(t, "timing_type") or "combinational", _opt(t, "when"), _opt(t, "sdf_cond"))
            tg.tables = _tables(t, TIMING_TABLES, header, f"{name} {pname} {tg.related_pin}")
            p.timing.append(tg)
        for ip in pin.get_groups("internal_power"):
            pg = PowerGroup(_opt(ip, "related_pin"), _opt(ip, "when"), _opt(ip, "related_pg_pin"))
            pg.tables = _tables(ip, POWER_TABLES, header, f"{name} {pname} internal_power")
            p.internal_power.append(pg)
        out.pins[pname] = p
    return out


def read_library(path: Path, library: str | None = None, corner: str | None = None) -> tuple[Header, list[Cell]]:
    """Header (the file's own units and thresholds) and its cells in SI units.  library and corner
    name the header (default: the library group's name, and no corner)."""
    parsed = parse(Path(path))
    name = library if library is not None else (_strip(parsed.args[0]) if parsed.args else "")
    try:
        header = read_header(parsed, name, corner or "")
        cells = [read_cell(g, header) for g in parsed.get_groups("cell")]
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}") from None
    return header, cells


def read_models(path: Path) -> list[Cell]:
    return read_library(path)[1]


# --- every attribute as written (reading a file back against the kit's, check.attributes) ----------

def field_value(v):
    """An attribute's value as plain data: a number as float, a string without its quotes, a complex
    attribute's values as a list of those."""
    if isinstance(v, (list, tuple)):
        return [field_value(x) for x in v]
    if isinstance(v, (int, float)):
        return float(v)
    text = _strip(v)
    try:
        return float(text)
    except ValueError:
        return text


def group_fields(group) -> dict:
    """A group's attributes by name; an attribute written more than once (voltage_map) keyed by its
    first value too: `voltage_map(VPWR)`.  Subgroups are not included."""
    out, seen = {}, {}
    for a in group.attributes:
        seen[a.name] = seen.get(a.name, 0) + 1
    for a in group.attributes:
        v = field_value(a.value)
        if seen[a.name] > 1 and isinstance(v, list) and v:
            out[f"{a.name}({v[0]})"] = v[1:] if len(v) > 2 else v[1]
        else:
            out[a.name] = v
    return out


def _args(g) -> str:
    return ",".join(str(_strip(a)) for a in g.args)


def _group_kind(g) -> str:
    """A pin's subgroup by kind: a timing group with its timing_type (`timing(setup_rising)`; none
    written is combinational), any other by its name."""
    if g.group_name == "timing":
        return f"timing({_strip(g['timing_type']) if g['timing_type'] is not None else 'combinational'})"
    return g.group_name


def library_fields(lib) -> dict:
    """The library group as written: `header` (its attributes; `define(name,group)` for each define;
    `<group>(<args>)` for each library-level group other than a cell, with the attributes of
    operating_conditions as `operating_conditions(<name>).<attribute>`), and per cell its attributes,
    the kinds of its groups, and each pin's and pg_pin's attributes and group kinds (_group_kind)."""
    header = group_fields(lib)
    for d in getattr(lib, "defines", []):
        header[f"define({_strip(d.attribute_name)},{_strip(d.group_name)})"] = _strip(d.attribute_type)
    for g in lib.groups:
        if g.group_name == "cell":
            continue
        key = f"{g.group_name}({_args(g)})"
        if g.group_name == "operating_conditions":
            header.update({f"{key}.{k}": v for k, v in group_fields(g).items()})
        else:
            header[key] = "group"
    cells = {}
    for c in lib.get_groups("cell"):
        pins = {_strip(p.args[0]): {"fields": group_fields(p), "groups": sorted({_group_kind(g) for g in p.groups})}
                for p in c.get_groups("pin")}
        pg = {_strip(p.args[0]): group_fields(p) for p in c.get_groups("pg_pin")}
        cells[_strip(c.args[0])] = {"fields": group_fields(c), "groups": sorted({g.group_name for g in c.groups}),
                                    "pins": pins, "pg_pins": pg}
    return {"header": header, "cells": cells}
