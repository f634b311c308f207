"""A cell's ports by role, read from its own netlist and the corner's voltage_map, and the supply
pins' pg_type from the transistors they touch."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import JaggedpinError
from ..model import Header
from ..netlist import spicefile


class CharacterizeError(JaggedpinError):
    """Characterisation cannot go on; the message names cell, arc and point."""


@dataclass
class CellPorts:
    """A cell's ports in subckt order, split by role (from its own netlist and the header)."""
    cell: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    pg_pins: list[str]


def cell_ports(cell: str, netlist: Path, header: Header) -> CellPorts:
    """Ports that reach only gates are inputs; ports on diffusion that are not supplies are outputs."""
    sub = spicefile.read(netlist)
    if sub.name != cell:
        raise CharacterizeError(f"{netlist}: subckt is {sub.name}, expected {cell}")
    pg = [p for p in sub.ports if p in header.voltage_map]
    gates, diff = set(), set()
    for d in sub.devices:
        gates.add(d.gate)
        diff.update((d.drain, d.source))
    inputs = [p for p in sub.ports if p not in pg and p in gates and p not in diff]
    outputs = [p for p in sub.ports if p not in pg and p in diff]
    other = [p for p in sub.ports if p not in pg + inputs + outputs]
    if other:
        raise CharacterizeError(f"{cell}: ports {other} are neither supplies, gate inputs nor outputs ({netlist})")
    if not inputs or not outputs:
        raise CharacterizeError(f"{cell}: not a combinational cell with inputs and outputs ({netlist})")
    return CellPorts(cell, sub.ports, inputs, outputs, pg)


def pg_pin_types(devices, pg_pins: list[str]) -> dict[str, str]:
    """pg_type of each supply pin from the transistors: the bulk of pfets is the nwell, of nfets the
    pwell; a supply on a pfet's diffusion is primary_power, on an nfet's primary_ground."""
    types: dict[str, str] = {}
    for d in devices:
        pfet = "pfet" in d.model
        if d.bulk in pg_pins:
            types[d.bulk] = "nwell" if pfet else "pwell"
    for d in devices:
        pfet = "pfet" in d.model
        for net in (d.drain, d.source):
            if net in pg_pins and net not in types:
                types[net] = "primary_power" if pfet else "primary_ground"
    missing = [p for p in pg_pins if p not in types]
    if missing:
        raise CharacterizeError(f"supply pins {missing} touch no transistor: cannot tell their pg_type")
    return {p: types[p] for p in pg_pins}
