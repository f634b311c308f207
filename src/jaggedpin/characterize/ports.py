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
    """Roles from the devices each port touches.  Outputs: ports on a transistor's diffusion or a
    resistor (a tie cell drives through one); inputs: ports reaching only gates, or a diode (an
    antenna pin).  Supplies are the ports the header's voltage_map names.  A cell may have no
    inputs (tie cells) or no signal ports at all (decap); a standard cell instantiated inside is a
    hierarchical netlist, not characterised yet."""
    sub = spicefile.read(netlist)
    if sub.name != cell:
        raise CharacterizeError(f"{netlist}: subckt is {sub.name}, expected {cell}")
    pg = [p for p in sub.ports if p in header.voltage_map]
    gates, drives, passive = set(), set(), set()
    for d in sub.devices:
        if d.kind == "mos":
            gates.add(d.gate)
            drives.update((d.drain, d.source))
        elif d.kind == "res":
            drives.update(d.nets)
        elif d.kind == "diode":
            passive.update(d.nets)
        else:
            raise CharacterizeError(f"{cell}: {d.name} is a {d.kind} ({d.model}): a hierarchical or unknown device, "
                                    f"which jaggedpin does not characterise yet ({netlist})")
    signal = [p for p in sub.ports if p not in pg]
    outputs = [p for p in signal if p in drives]
    inputs = [p for p in signal if p not in drives and (p in gates or p in passive)]
    other = [p for p in signal if p not in inputs + outputs]
    if other:
        raise CharacterizeError(f"{cell}: ports {other} touch no gate, diffusion, resistor or diode ({netlist})")
    return CellPorts(cell, sub.ports, inputs, outputs, pg)


def pg_pin_types(devices, pg_pins: list[str], lef_pins: dict | None = None) -> dict[str, str]:
    """pg_type of each supply pin from the transistors: the bulk of pfets is the nwell, of nfets the
    pwell; a supply on a pfet's diffusion is primary_power, on an nfet's primary_ground.  A supply
    that touches no transistor (a tie cell's wells) takes it from the layout's LEF pin: its port
    layer (nwell, pwell) or its USE (POWER, GROUND) on metal."""
    mos = [d for d in devices if d.kind == "mos"]
    types: dict[str, str] = {}
    for d in mos:
        pfet = "pfet" in d.model
        if d.bulk in pg_pins:
            types[d.bulk] = "nwell" if pfet else "pwell"
    for d in mos:
        pfet = "pfet" in d.model
        for net in (d.drain, d.source):
            if net in pg_pins and net not in types:
                types[net] = "primary_power" if pfet else "primary_ground"
    for p in pg_pins:
        if p not in types and lef_pins and p in lef_pins:
            use, layer = lef_pins[p]["use"], lef_pins[p]["layer"]
            if layer in ("nwell", "pwell"):
                types[p] = layer
            elif use in ("POWER", "GROUND"):
                types[p] = "primary_power" if use == "POWER" else "primary_ground"
    missing = [p for p in pg_pins if p not in types]
    if missing:
        raise CharacterizeError(f"supply pins {missing} touch no transistor and the LEF gives no use: "
                                f"cannot tell their pg_type")
    return {p: types[p] for p in pg_pins}
