"""Write Liberty: the one place a .lib file is made.

Library-level attributes (units, thresholds, slew derate, operating conditions, voltage_map)
come from the corner's shipped header; cell content from our measured cell model.  SI values
are converted to the header's units here, once.
"""
from __future__ import annotations

import os

from pathlib import Path

from .. import kit

TEMPLATE = "jaggedpin_table"


def library_name(header: kit.Header) -> str:
    return f"jaggedpin_{header.library}__{header.corner}"


def _q(s) -> str:
    return f'"{s}"'


def _nums(xs) -> str:
    return ", ".join(f"{x:.7g}" for x in xs)


def header_text(header: kit.Header, name: str, n1: int = 7, n2: int = 7) -> str:
    """The library group's opening and its attributes, up to the first cell."""
    h = header
    cap_val, cap_unit = h.capacitive_load_unit_text
    lines = [
        f"library ({name}) {{",
        "  /* written by jaggedpin from its own ngspice runs; header attributes from "
        f"the shipped {h.library} {h.corner} Liberty */",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f"  time_unit : {_q(h.time_unit_text)};",
        f"  voltage_unit : {_q(h.voltage_unit_text)};",
        f"  current_unit : {_q(h.current_unit_text)};",
        f"  leakage_power_unit : {_q(h.leakage_power_unit_text)};",
        f"  pulling_resistance_unit : {_q(h.pulling_resistance_unit_text)};",
        f"  capacitive_load_unit ({cap_val:g}, {cap_unit});",
    ]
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
        "  }",
        f"  default_operating_conditions : {_q(h.default_operating_conditions)};",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_q(_nums(range(1, n1 + 1)))});",
        f"    index_2 ({_q(_nums(range(1, n2 + 1)))});",
        "  }",
    ]
    return "\n".join(lines) + "\n"


def _table(name: str, tab: dict, header: kit.Header, indent: str) -> list[str]:
    t, c = header.time_unit, header.capacitive_load_unit
    rows = [_q(_nums(v / t for v in row)) for row in tab["values"]]
    out = [f"{indent}{name} ({TEMPLATE}) {{",
           f"{indent}  index_1 ({_q(_nums(x / t for x in tab['index_1']))});",
           f"{indent}  index_2 ({_q(_nums(x / c for x in tab['index_2']))});",
           f"{indent}  values ( \\"]
    out += [f"{indent}    {r}{', ' if i < len(rows) - 1 else ''}\\" for i, r in enumerate(rows)]
    out += [f"{indent}  );", f"{indent}}}"]
    return out


def cell_text(model: dict, header: kit.Header) -> str:
    """One cell group from a cell model (see tables.cell_model)."""
    t, c = header.time_unit, header.capacitive_load_unit
    power = [p for p, k in model["pg_pins"].items() if k == "primary_power"]
    ground = [p for p, k in model["pg_pins"].items() if k == "primary_ground"]
    lines = [f"  cell ({_q(model['name'])}) {{", f"    area : {model['area']:.6g};"]
    for p, kind in model["pg_pins"].items():
        lines += [f"    pg_pin ({_q(p)}) {{", f"      pg_type : {kind};", f"      voltage_name : {_q(p)};", "    }"]
    for name, pin in model["pins"].items():
        lines.append(f"    pin ({_q(name)}) {{")
        lines.append(f"      direction : {pin['direction']};")
        if power:
            lines.append(f"      related_power_pin : {_q(power[0])};")
        if ground:
            lines.append(f"      related_ground_pin : {_q(ground[0])};")
        if pin["direction"] == "input":
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                lines.append(f"      {k} : {pin[k] / c:.6g};")
            lines.append(f"      max_transition : {pin['max_transition'] / t:.6g};")
        else:
            lines.append(f"      function : {_q(pin['function'])};")
            lines.append(f"      max_capacitance : {pin['max_capacitance'] / c:.6g};")
            for tg in pin["timing"]:
                lines += ["      timing () {", f"        related_pin : {_q(tg['related_pin'])};",
                          f"        timing_sense : {tg['timing_sense']};",
                          f"        timing_type : {tg['timing_type']};"]
                if tg.get("when"):
                    lines.append(f"        when : {_q(tg['when'])};")
                for tname in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if tname in tg["tables"]:
                        lines += _table(tname, tg["tables"][tname], header, "        ")
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def write_library(models: list[dict], header: kit.Header, path: Path, name: str | None = None) -> Path:
    """A complete library file holding the given cells."""
    n1 = max((len(tab["index_1"]) for m in models for p in m["pins"].values() for tg in p.get("timing", [])
              for tab in tg["tables"].values()), default=7)
    n2 = max((len(tab["index_2"]) for m in models for p in m["pins"].values() for tg in p.get("timing", [])
              for tab in tg["tables"].values()), default=7)
    text = header_text(header, name or library_name(header), n1, n2)
    text += "".join(cell_text(m, header) for m in models) + "}\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
