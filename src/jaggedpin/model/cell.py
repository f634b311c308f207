"""Cell, pin, timing group, power group and table: the Liberty content of one cell as typed data.

Everything is SI (seconds, farads, joules, watts); the Liberty writer converts with the header's
units, once, and the reader converts back.  The same classes come out of the reader for our
files and for the kit's shipped ones, so compare, playback and edits of a copy work on any table kind.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path
from ..files import write_atomic

# Template kinds: what a table's index variables are (Liberty's variable_1, variable_2 names).
TEMPLATE_KINDS: dict[str, tuple[str, ...]] = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "power": ("input_transition_time", "total_output_net_capacitance"),
    "input_power": ("input_transition_time",),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "constraint_1d": ("related_pin_transition",),
    "pulse": ("related_pin_transition",),
    "scalar": (),   # Liberty's predefined `scalar` template: one value, no index
}

# Which SI quantity a table's values hold, per kind (for unit conversion at the Liberty boundary).
VALUE_QUANTITY = {"delay": "time", "power": "energy", "input_power": "energy", "constraint": "time",
                  "constraint_1d": "time", "pulse": "time", "scalar": "time"}


def table_kind(variables: tuple[str | None, ...]) -> str | None:
    """The kind of a template from its variables, None for one this model does not know."""
    v = tuple(x for x in variables if x)
    for kind, names in TEMPLATE_KINDS.items():
        if names == v:
            return kind
    return None


@dataclass
class Table:
    """One Liberty table: its template kind, index values and values (values[i][j]: index_1[i],
    index_2[j]; a one-variable table has index_2 empty and one row)."""
    kind: str
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def __post_init__(self):
        if self.kind not in TEMPLATE_KINDS:
            raise ValueError(f"unknown table kind {self.kind!r} (one of {sorted(TEMPLATE_KINDS)})")


@dataclass
class TimingGroup:
    """A Liberty `timing` group.  side_states are ours only: the side-input states the tables' worst
    case was taken over (never written to Liberty)."""
    related_pin: str
    timing_sense: str | None = None
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)
    side_states: list[dict] = field(default_factory=list)


@dataclass
class PowerGroup:
    """A Liberty `internal_power` group: rise_power / fall_power (or power) tables, energies in J."""
    related_pin: str | None = None
    when: str | None = None
    related_pg_pin: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class LeakagePower:
    """A Liberty `leakage_power` group: watts under a `when` state (None: the cell's default)."""
    value: float
    when: str | None = None
    related_pg_pin: str | None = None


@dataclass
class FF:
    """A Liberty `ff` group: its two state variables (IQ, IQ_N), clocked_on and next_state (functions
    of the input pins), and clear / preset where a cell has them (the kit's; ours has neither yet)."""
    variables: tuple[str, str]
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class PgPin:
    """A Liberty `pg_pin` group.  related_bias_pin: the well pin under a primary supply's transistors;
    physical_connection: device_layer for a well pin (characterize.ports.bias_pins)."""
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class Pin:
    """A Liberty `pin` group (capacitances in F, max_transition in s).  related_power_pin and
    related_ground_pin: the pg_pins the pin's transistors reach (characterize.ports.related_supplies)."""
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timing: list[TimingGroup] = field(default_factory=list)
    internal_power: list[PowerGroup] = field(default_factory=list)
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    clock: bool | None = None    # Liberty `clock : true` on a flip-flop's clock pin, false on other inputs
    power_down_function: str | None = None   # an output's: the supplies whose loss leaves it undriven

    def edge_capacitances(self) -> tuple[float, float] | None:
        """(rise, fall) F as a timer reads them: rise_ / fall_capacitance, else capacitance; None without any."""
        if self.capacitance is None and self.rise_capacitance is None and self.fall_capacitance is None:
            return None
        return (self.rise_capacitance if self.rise_capacitance is not None else self.capacitance,
                self.fall_capacitance if self.fall_capacitance is not None else self.capacitance)


@dataclass
class Cell:
    """A Liberty `cell` group; netlist is ours only (which netlist kind it was measured on)."""
    name: str
    area: float | None = None
    pg_pins: dict[str, PgPin] = field(default_factory=dict)
    pins: dict[str, Pin] = field(default_factory=dict)
    leakage_power: list[LeakagePower] = field(default_factory=list)
    cell_leakage_power: float | None = None
    netlist: str | None = None
    sequential: str | None = None   # the kit's: the group that makes it sequential (ff, latch, statetable ...)
    antenna_diode_type: str | None = None   # power, ground or power_and_ground: the supplies its diodes reach
    ff: FF | None = None    # the `ff` group (sequential == "ff")
    cell_footprint: str | None = None   # the kit's footprint class of the cell (in_place_swap_mode)

    @property
    def inputs(self) -> list[str]:
        return [n for n, p in self.pins.items() if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [n for n, p in self.pins.items() if p.direction in ("output", "inout")]

    def timing_groups(self, pin: str | None = None):
        """(output pin name, timing group) over the cell, or over one pin."""
        for name, p in self.pins.items():
            if pin is None or name == pin:
                for tg in p.timing:
                    yield name, tg

    def pg_of_type(self, pg_type: str) -> list[str]:
        return [n for n, p in self.pg_pins.items() if p.pg_type == pg_type]


# --- plain data <-> model (the per-cell JSON files under build/, and the kit cache) -------------

def cell_to_dict(cell: Cell) -> dict:
    return asdict(cell)


def _table(d: dict) -> Table:
    return Table(d["kind"], list(d["index_1"]), list(d["index_2"]), [list(r) for r in d["values"]])


def _timing(d: dict) -> TimingGroup:
    return TimingGroup(d["related_pin"], d.get("timing_sense"), d.get("timing_type", "combinational"),
                       d.get("when"), d.get("sdf_cond"), {k: _table(t) for k, t in d.get("tables", {}).items()},
                       list(d.get("side_states", [])))


def _power(d: dict) -> PowerGroup:
    return PowerGroup(d.get("related_pin"), d.get("when"), d.get("related_pg_pin"),
                      {k: _table(t) for k, t in d.get("tables", {}).items()})


def _pin(d: dict) -> Pin:
    return Pin(d["name"], d["direction"], d.get("function"), d.get("three_state"), d.get("capacitance"),
               d.get("rise_capacitance"), d.get("fall_capacitance"), d.get("max_transition"),
               d.get("max_capacitance"), [_timing(t) for t in d.get("timing", [])],
               [_power(p) for p in d.get("internal_power", [])], d.get("related_power_pin"),
               d.get("related_ground_pin"), d.get("clock"), d.get("power_down_function"))


def cell_from_dict(d: dict) -> Cell:
    return Cell(d["name"], d.get("area"), {k: PgPin(**v) for k, v in d.get("pg_pins", {}).items()},
                {k: _pin(p) for k, p in d.get("pins", {}).items()},
                [LeakagePower(**x) for x in d.get("leakage_power", [])], d.get("cell_leakage_power"),
                d.get("netlist"), d.get("sequential"), d.get("antenna_diode_type"),
                _ff(d["ff"]) if d.get("ff") else None, d.get("cell_footprint"))


def _ff(d: dict) -> FF:
    return FF(**{**d, "variables": tuple(d["variables"])})


def save(cell: Cell, path: Path) -> None:
    """Write a cell model as JSON, atomically (concurrent make jobs)."""
    write_atomic(Path(path), json.dumps(cell_to_dict(cell), indent=1))


def load(path: Path) -> Cell:
    return cell_from_dict(json.loads(Path(path).read_text()))
