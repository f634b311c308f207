"""A Liberty file we wrote, read back against the corner's shipped one (issue 23): the header field by
field, and every cell's, pin's and pg_pin's attributes.

The header's fields are the kit's (thresholds, derate, units, defaults, operating conditions, voltage
map: kit.header), so ours must equal the shipped ones, every one, except those left out on purpose
(HEADER_LEFT_OUT, each with its reason); a field we write that the shipped header lacks is drift too.
A cell's and a pin's attributes fall in three sets: those whose source is the kit's own naming or
the cell's structure (SAME: the direction, the function by truth table, the related pins, the pg_pin
types ...) must equal the shipped ones; the numbers we measure (MEASURED: the capacitances and limits)
must be written where the shipped pin writes them, their values judged by compare and the limits
check; and those left out on purpose (CELL_LEFT_OUT, PIN_LEFT_OUT) are named with their reason.  Any
other attribute the shipped file writes and ours does not is drift.  Nothing here reads a value of
the shipped tables into ours.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..errors import JaggedpinError
from ..liberty import read
from ..model import function as fn


class ReadBackError(JaggedpinError):
    """A file cannot be read back (missing, malformed, not a library we wrote)."""


WIRE_LOAD = "wire-load tables are numbers not from our runs (no table is copied from a shipped library); our checks give OpenSTA every net's load"
KIT_TOOL = ("a user-defined (define) setting of the kit's characterisation tool; no reader here acts on it, and "
            "ours are in our own decks")
# the shipped header's fields a library we write leaves out, each with its reason; a key is a field's
# name or its family (the name before "(")
HEADER_LEFT_OUT = {
    "revision": "the kit's release number of its own files; it does not describe ours",
    "default_wire_load": WIRE_LOAD, "default_wire_load_mode": WIRE_LOAD, "wire_load": WIRE_LOAD,
    "define": KIT_TOOL, "default_arc_mode": KIT_TOOL, "default_constraint_arc_mode": KIT_TOOL,
    "driver_model": KIT_TOOL, "min_pulse_width_mode": KIT_TOOL, "switching_power_split_model": KIT_TOOL,
    "clk_width": KIT_TOOL, "snps_predriver_ratio": KIT_TOOL,
    "normalized_driver_waveform": ("the kit's input waveform for its own characterisation: our decks drive their "
                                   "own ramps (wave.stimulus), and a table delay calculation does not read it"),
    "type": "the kit's bus types; no cell we write has a bus pin",
}
# table templates: each library has its own (ours one per table kind and shape, liberty.write); neither
# side's is compared
OWN_TEMPLATES = ("lu_table_template", "power_lut_template")
# a cell's attributes and groups the shipped file writes and ours leaves out on purpose
LEAKAGE = "leakage per state is not characterised yet (issue 34)"
CELL_LEFT_OUT = {
    "cell_leakage_power": LEAKAGE, "leakage_power": LEAKAGE,
    "driver_waveform_rise": "names the kit's normalized_driver_waveform, left out of the header",
    "driver_waveform_fall": "names the kit's normalized_driver_waveform, left out of the header",
}
PIN_LEFT_OUT = {"internal_power": "internal power is not characterised yet (issue 35)",
                "timing(min_pulse_width)": "minimum pulse widths are not characterised yet (issue 30)",
                "timing(recovery_rising)": "recovery and removal are not characterised yet (issue 30)",
                "timing(removal_rising)": "recovery and removal are not characterised yet (issue 30)"}
# attributes whose value comes from the kit's naming or the cell's structure: ours must equal the shipped
CELL_SAME = ("cell_footprint", "antenna_diode_type", "dont_touch", "dont_use", "is_level_shifter",
             "is_isolation_cell", "clock_gating_integrated_cell")
PIN_SAME = ("direction", "clock", "related_power_pin", "related_ground_pin", "power_down_function", "function",
            "three_state", "nextstate_type", "signal_type", "test_output_only", "is_pad")
PG_SAME = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
# our own numbers: written where the shipped pin writes them, their values judged elsewhere (area: equal
# to the layout's, AREA_TOLERANCE)
MEASURED = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance")
AREA_TOLERANCE = 1e-6    # relative: the layout's FIXED_BBOX and the kit's area agree to its last digit


def family(key: str) -> str:
    """A field's family: its name before "(" (`voltage_map(VPWR)` -> voltage_map)."""
    return key.split("(", 1)[0]


def same(a, b) -> bool:
    """Two field values equal: numbers to a relative 1e-9, text exactly, lists item by item (None equals
    nothing but None)."""
    if a is None or b is None:
        return a is None and b is None
    if isinstance(a, list) or isinstance(b, list):
        a, b = (a if isinstance(a, list) else [a]), (b if isinstance(b, list) else [b])
        return len(a) == len(b) and all(same(x, y) for x, y in zip(a, b))
    if isinstance(a, float) and isinstance(b, float):
        return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-300) or a == b
    return isinstance(a, str) and isinstance(b, str) and a == b


def fields_of(path: Path) -> dict:
    """Every attribute of one of our files (read.library_fields); a missing or malformed file is a
    ReadBackError naming it."""
    path = Path(path)
    if not path.is_file():
        raise ReadBackError(f"no Liberty file {path} to read back")
    try:
        return read.library_fields(read.parse(path))
    except read.LibertyError as e:
        raise ReadBackError(str(e)) from None


def lib_corner_of(path: Path) -> tuple[str, str]:
    """(library, corner) a file we wrote names in its library group (jaggedpin_<lib>__<corner>)."""
    parsed = read.parse(Path(path))
    name = str(read.field_value(parsed.args[0])) if parsed.args else ""
    m = re.fullmatch(r"\w*?(sky130_fd_sc_\w+?)__(\w+)", name)
    if not m:
        raise ReadBackError(f"{path}: library {name!r} names no kit library and corner (jaggedpin_<lib>__<corner>)")
    return m.group(1), m.group(2)


def header_drift(ours: dict, shipped: dict) -> list[str]:
    """Each header field of ours that differs from the shipped one, is missing, or is written though the
    shipped header has none; fields left out on purpose (HEADER_LEFT_OUT) must not be written."""
    out = []
    for k, v in shipped.items():
        f = family(k)
        if f in OWN_TEMPLATES:
            continue
        if f in HEADER_LEFT_OUT or k in HEADER_LEFT_OUT:
            if k in ours:
                out.append(f"header {k}: written, though left out on purpose ({HEADER_LEFT_OUT.get(k) or HEADER_LEFT_OUT[f]})")
            continue
        if k not in ours:
            out.append(f"header {k}: missing (shipped {v!r})")
        elif not same(ours[k], v):
            out.append(f"header {k}: {ours[k]!r}, shipped {v!r}")
    for k, v in ours.items():
        if k not in shipped and family(k) not in OWN_TEMPLATES:
            out.append(f"header {k}: {v!r} written, the shipped header has none")
    return out


def _same_function(a, b, inputs: list[str]) -> bool:
    norm = lambda s: re.sub(r"[\s()]", "", str(s))
    if norm(a) == norm(b):
        return True
    try:
        return fn.same_function(inputs, str(a), str(b))
    except Exception:   # a function of internal variables (a flop's IQ) that the truth table cannot read
        return False


def _pin_value_same(k: str, a, b, inputs: list[str]) -> bool:
    if k in ("function", "three_state"):
        return _same_function(a, b, inputs)
    if k == "power_down_function":
        return re.sub(r"\s", "", str(a)) == re.sub(r"\s", "", str(b))
    return same(a, b)


def cell_drift(name: str, ours: dict, shipped: dict) -> list[str]:
    """One cell's drift: its attributes, group kinds, pins and pg_pins against the shipped cell's."""
    out = []
    of, sf = ours["fields"], shipped["fields"]
    for k, v in sf.items():
        if k in CELL_LEFT_OUT:
            continue
        if k not in of:
            out.append(f"{name}: {k} missing (shipped {v!r})")
        elif k == "area":
            if abs(of[k] - v) > AREA_TOLERANCE * abs(v):
                out.append(f"{name}: area {of[k]!r}, shipped {v!r}")
        elif k in CELL_SAME and not same(of[k], v):
            out.append(f"{name}: {k} {of[k]!r}, shipped {v!r}")
    for g in shipped["groups"]:
        if g not in ours["groups"] and g not in CELL_LEFT_OUT:
            out.append(f"{name}: no {g} group (the shipped cell has one)")
    for kind in ("pins", "pg_pins"):
        for p in sorted(set(shipped[kind]) - set(ours[kind])):
            out.append(f"{name}: {kind[:-1]} {p} missing")
        for p in sorted(set(ours[kind]) - set(shipped[kind])):
            out.append(f"{name}: {kind[:-1]} {p} written, the shipped cell has none")
    inputs = [p for p, d in ours["pins"].items() if d["fields"].get("direction") == "input"]
    for p in sorted(set(ours["pins"]) & set(shipped["pins"])):
        o, s = ours["pins"][p], shipped["pins"][p]
        for k, v in s["fields"].items():
            if k in PIN_LEFT_OUT:
                continue
            if k not in o["fields"]:
                out.append(f"{name} pin {p}: {k} missing (shipped {v!r})")
            elif k in PIN_SAME and not _pin_value_same(k, o["fields"][k], v, inputs):
                out.append(f"{name} pin {p}: {k} {o['fields'][k]!r}, shipped {v!r}")
            elif k not in PIN_SAME + MEASURED:
                out.append(f"{name} pin {p}: {k} is neither compared nor measured here (shipped {v!r})")
        for k in PIN_SAME:
            if k in o["fields"] and k not in s["fields"]:
                out.append(f"{name} pin {p}: {k} {o['fields'][k]!r} written, the shipped pin has none")
        for g in s["groups"]:
            if g not in o["groups"] and g not in PIN_LEFT_OUT:
                out.append(f"{name} pin {p}: no {g} group (the shipped pin has one)")
    for p in sorted(set(ours["pg_pins"]) & set(shipped["pg_pins"])):
        o, s = ours["pg_pins"][p], shipped["pg_pins"][p]
        for k in sorted(set(o) | set(s)):
            if k not in PG_SAME:
                out.append(f"{name} pg_pin {p}: {k} is not compared here")
            elif not same(o.get(k), s.get(k)):
                out.append(f"{name} pg_pin {p}: {k} {o.get(k)!r}, shipped {s.get(k)!r}")
    return out


def drift(path: Path, lib: str | None = None, corner: str | None = None) -> list[str]:
    """Every difference between one of our files and the shipped library of its corner (named by its
    library group unless given): its header, then each cell.  A cell the shipped library lacks is drift."""
    ours = fields_of(path)
    if lib is None or corner is None:
        lib, corner = lib_corner_of(path)
    shipped = kit.shipped_fields(lib, corner)
    out = header_drift(ours["header"], shipped["header"])
    if not ours["cells"]:
        out.append("no cell in the file")
    for name, c in ours["cells"].items():
        if name not in shipped["cells"]:
            out.append(f"{name}: not in the shipped {lib} {corner} library")
            continue
        out += cell_drift(name, c, shipped["cells"][name])
    return out
