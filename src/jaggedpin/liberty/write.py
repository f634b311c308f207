"""Write Liberty: the one place a .lib file is made.

Library-level attributes (units, thresholds, slew derate, operating conditions, voltage_map)
come from the corner's shipped header; cell content from our measured cell model.  SI values
are converted to the header's units here, once.
"""
from __future__ import annotations


from pathlib import Path

from ..model import Cell, Header, Table, TEMPLATE_KINDS
from ..model.cell import VALUE_QUANTITY
from .read import unit_of
from ..files import write_atomic

# one template per table kind and shape (rows x columns), named for both, e.g. jaggedpin_delay_9x7; index
# values in a template are placeholders (every table gives its own index_1/index_2).  A template per shape,
# as the kit's own libraries write them: Yosys's abc refuses a table whose index is not as long as its
# template's (tests/test_index_per_table.py; each table's index is refined on its own, characterize.refine)
TEMPLATE_NAME = {"delay": "jaggedpin_delay", "power": "jaggedpin_power", "input_power": "jaggedpin_input_power",
                 "constraint": "jaggedpin_constraint", "constraint_1d": "jaggedpin_constraint_1d",
                 "pulse": "jaggedpin_pulse", "scalar": "scalar"}
POWER_KINDS = ("power", "input_power")


def library_name(header: Header) -> str:
    return f"jaggedpin_{header.library}__{header.corner}"


def _q(s) -> str:
    return f'"{s}"'


def _nums(xs) -> str:
    return ", ".join(f"{x:.7g}" for x in xs)


def template_name(tab: Table) -> str:
    """The template a table names: its kind's and its shape's (Liberty's `scalar` for a scalar)."""
    if not TEMPLATE_KINDS[tab.kind]:
        return TEMPLATE_NAME[tab.kind]
    if len(TEMPLATE_KINDS[tab.kind]) == 1:
        return f"{TEMPLATE_NAME[tab.kind]}_{len(tab.index_1)}"
    return f"{TEMPLATE_NAME[tab.kind]}_{len(tab.index_1)}x{len(tab.index_2)}"


def header_text(header: Header, name: str, shapes: set[tuple[str, int, int]] | None = None,
                notes: tuple[str, ...] = ()) -> str:
    """The library group's opening and its attributes, up to the first cell; one table template per
    (kind, len index_1, len index_2) in `shapes`; each of `notes` a comment line after the first."""
    h = header
    cap_val, cap_unit = h.capacitive_load_unit_text
    lines = [
        f"library ({name}) {{",
        "  /* written by jaggedpin from its own ngspice runs; header attributes from "
        f"the shipped {h.library} {h.corner} Liberty */",
        *(f"  /* {n.replace('*/', '* /')} */" for n in notes),
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f"  time_unit : {_q(h.time_unit_text)};",
        f"  voltage_unit : {_q(h.voltage_unit_text)};",
        f"  current_unit : {_q(h.current_unit_text)};",
        f"  leakage_power_unit : {_q(h.leakage_power_unit_text)};",
        f"  pulling_resistance_unit : {_q(h.pulling_resistance_unit_text)};",
        f"  capacitive_load_unit ({cap_val:g}, {cap_unit});",
    ]
    if h.bus_naming_style is not None:
        lines.append(f"  bus_naming_style : {_q(h.bus_naming_style)};")
    defaults = dict(h.defaults)
    if h.default_max_transition is not None:     # also what the pin limits are read against (model.limits)
        defaults["default_max_transition"] = h.default_max_transition / h.time_unit
    lines += [f"  {k} : {v:g};" for k, v in sorted(defaults.items())]
    for k in ("in_place_swap_mode", "simulation"):
        if getattr(h, k) is not None:
            lines.append(f"  {k} : {_q(getattr(h, k))};")
    if h.library_features:
        lines.append(f"  library_features ({', '.join(_q(f) for f in h.library_features)});")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "nom_voltage", "nom_temperature", "nom_process"):
        lines.append(f"  {k} : {getattr(h, k):g};")
    for net, v in h.voltage_map.items():
        lines.append(f"  voltage_map ({net}, {v:g});")
    lines += [
        f"  operating_conditions ({_q(h.default_operating_conditions)}) {{",
        f"    process : {h.process:g};",
        f"    voltage : {h.voltage:g};",
        f"    temperature : {h.temperature:g};",
        *([f"    tree_type : {_q(h.tree_type)};"] if h.tree_type is not None else []),
        "  }",
        f"  default_operating_conditions : {_q(h.default_operating_conditions)};",
    ]
    for kind, n1, n2 in sorted(shapes or {("delay", 7, 7)}):
        if not TEMPLATE_KINDS[kind]:
            continue   # scalar: predefined by Liberty
        group = "power_lut_template" if kind in POWER_KINDS else "lu_table_template"
        variables = TEMPLATE_KINDS[kind]
        tname = template_name(Table(kind, [0.0] * n1, [0.0] * n2, []))
        lines.append(f"  {group} ({tname}) {{")
        lines += [f"    variable_{k + 1} : {v};" for k, v in enumerate(variables)]
        lines.append(f"    index_1 ({_q(_nums(range(1, n1 + 1)))});")
        if len(variables) > 1:
            lines.append(f"    index_2 ({_q(_nums(range(1, n2 + 1)))});")
        lines.append("  }")
    return "\n".join(lines) + "\n"


_INDEX_QUANTITY = {"input_net_transition": "time", "input_transition_time": "time",
                   "related_pin_transition": "time", "constrained_pin_transition": "time",
                   "total_output_net_capacitance": "capacitance"}


def _table(name: str, tab: Table, header: Header, indent: str) -> list[str]:
    variables = TEMPLATE_KINDS[tab.kind]
    if not variables:   # Liberty's predefined scalar template
        v = tab.values[0][0] / unit_of(VALUE_QUANTITY[tab.kind], header)
        return [f"{indent}{name} (scalar) {{", f"{indent}  values ({_q(_nums([v]))});", f"{indent}}}"]
    u1 = unit_of(_INDEX_QUANTITY[variables[0]], header)
    uv = unit_of(VALUE_QUANTITY[tab.kind], header)
    rows = [_q(_nums(v / uv for v in row)) for row in tab.values]
    out = [f"{indent}{name} ({template_name(tab)}) {{",
           f"{indent}  index_1 ({_q(_nums(x / u1 for x in tab.index_1))});"]
    if len(variables) > 1:
        u2 = unit_of(_INDEX_QUANTITY[variables[1]], header)
        out.append(f"{indent}  index_2 ({_q(_nums(x / u2 for x in tab.index_2))});")
    out.append(f"{indent}  values ( \\")
    out += [f"{indent}    {r}{', ' if i < len(rows) - 1 else ''}\\" for i, r in enumerate(rows)]
    out += [f"{indent}  );", f"{indent}}}"]
    return out


TIMING_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_constraint", "fall_constraint")
POWER_ORDER = ("rise_power", "fall_power", "power")


def _group(kind: str, attrs: list[tuple[str, str | None]], tables: dict[str, Table], order, header: Header,
           indent: str = "      ") -> list[str]:
    """A timing or internal_power group: its attributes that are set, then its tables in Liberty's order."""
    lines = [f"{indent}{kind} () {{"]
    lines += [f"{indent}  {k} : {v};" for k, v in attrs if v]
    for name in order:
        if name in tables:
            lines += _table(name, tables[name], header, indent + "  ")
    return lines + [f"{indent}}}"]


def cell_text(cell: Cell, header: Header) -> str:
    """One cell group from a cell model."""
    t, c = header.time_unit, header.capacitive_load_unit
    power = cell.pg_of_type("primary_power")
    ground = cell.pg_of_type("primary_ground")
    lines = [f"  cell ({_q(cell.name)}) {{", f"    area : {cell.area:.6g};"]
    if cell.cell_footprint:
        lines.append(f"    cell_footprint : {_q(cell.cell_footprint)};")
    if cell.antenna_diode_type:
        lines.append(f"    antenna_diode_type : {cell.antenna_diode_type};")
    if cell.ff is not None:
        ff = cell.ff
        lines.append(f"    ff ({', '.join(_q(v) for v in ff.variables)}) {{")
        for k in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
            if getattr(ff, k) is not None:
                lines.append(f"      {k} : {_q(getattr(ff, k))};")
        lines.append("    }")
    for p, pg in cell.pg_pins.items():
        lines += [f"    pg_pin ({_q(p)}) {{", f"      pg_type : {pg.pg_type};", f"      voltage_name : {_q(pg.voltage_name)};"]
        lines += [f"      {k} : {_q(getattr(pg, k))};" for k in ("related_bias_pin", "physical_connection")
                  if getattr(pg, k)]
        lines.append("    }")
    if cell.cell_leakage_power is not None:
        lines.append(f"    cell_leakage_power : {cell.cell_leakage_power / header.leakage_power_unit:.6g};")
    for lk in cell.leakage_power:
        lines.append("    leakage_power () {")
        if lk.when:
            lines.append(f"      when : {_q(lk.when)};")
        if lk.related_pg_pin:
            lines.append(f"      related_pg_pin : {_q(lk.related_pg_pin)};")
        lines += [f"      value : {lk.value / header.leakage_power_unit:.6g};", "    }"]
    for name, pin in cell.pins.items():
        lines.append(f"    pin ({_q(name)}) {{")
        lines.append(f"      direction : {pin.direction};")
        if pin.clock is not None:
            lines.append(f"      clock : {'true' if pin.clock else 'false'};")
        rp = pin.related_power_pin or (power[0] if power else None)
        rg = pin.related_ground_pin or (ground[0] if ground else None)
        if rp:
            lines.append(f"      related_power_pin : {_q(rp)};")
        if rg:
            lines.append(f"      related_ground_pin : {_q(rg)};")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(pin, k) is not None:
                lines.append(f"      {k} : {getattr(pin, k) / c:.6g};")
        if pin.max_transition is not None:
            lines.append(f"      max_transition : {pin.max_transition / t:.6g};")
        if pin.function is not None:
            lines.append(f"      function : {_q(pin.function)};")
        if pin.three_state is not None:
            lines.append(f"      three_state : {_q(pin.three_state)};")
        if pin.power_down_function is not None:
            lines.append(f"      power_down_function : {_q(pin.power_down_function)};")
        if pin.max_capacitance is not None:
            lines.append(f"      max_capacitance : {pin.max_capacitance / c:.6g};")
        for tg in pin.timing:
            attrs = [("related_pin", _q(tg.related_pin)), ("timing_sense", tg.timing_sense),
                     ("timing_type", tg.timing_type), ("when", tg.when and _q(tg.when)),
                     ("sdf_cond", tg.sdf_cond and _q(tg.sdf_cond))]
            lines += _group("timing", attrs, tg.tables, TIMING_ORDER, header)
        for pg in pin.internal_power:
            attrs = [("related_pin", pg.related_pin and _q(pg.related_pin)), ("when", pg.when and _q(pg.when)),
                     ("related_pg_pin", pg.related_pg_pin and _q(pg.related_pg_pin))]
            lines += _group("internal_power", attrs, pg.tables, POWER_ORDER, header)
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def _tables(cells: list[Cell]):
    for cell in cells:
        for pin in cell.pins.values():
            for tg in pin.timing:
                yield from tg.tables.values()
            for pg in pin.internal_power:
                yield from pg.tables.values()


def write_library(cells: list[Cell], header: Header, path: Path, name: str | None = None,
                  notes: tuple[str, ...] = ()) -> Path:
    """A complete library file holding the given cells; notes: comment lines in its header."""
    shapes = {(tab.kind, len(tab.index_1), len(tab.index_2)) for tab in _tables(cells)}
    text = header_text(header, name or library_name(header), shapes, tuple(notes))
    text += "".join(cell_text(m, header) for m in cells) + "}\n"
    return write_atomic(path, text)
