"""A cell's ports by role, read from its own netlist and the corner's voltage_map; the supply pins'
pg_type from the transistors they touch; each signal pin's related power and ground pins from the
transistors it drives or is driven by (cells with a second supply: lpflow kapwr, level shifters)."""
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


POWER_TYPES = ("primary_power", "backup_power")


def pg_pin_types(devices, pg_pins: list[str], lef_pins: dict | None = None) -> dict[str, str]:
    """pg_type of each supply pin from the transistors: a supply on a transistor's diffusion is
    primary_power or primary_ground, one that is only a bulk is the nwell (of pfets) or pwell (of
    nfets).  Diffusion comes first: the level shifters' second supply (LOWLVPWR, VPWRIN) is both the
    source and the bulk of their input pfet, and their VGND both the source and the bulk of every
    nfet.  Power or ground of a supply on diffusion: the LEF pin's USE where it gives one, else the
    transistors' kind (pfet: power); lpflow_bleeder_1's VPWR sits on an nfet's drain only (an nfet
    stack from VPWR to VGND), and its USE is POWER.  A supply that touches no transistor (a tie
    cell's wells, the VPWR rail of lpflow_clkbufkapwr) takes it from the LEF pin: its port layer
    (nwell, pwell) or its USE (POWER, GROUND) on metal."""
    lef_pins = lef_pins or {}
    use = {p: lef_pins[p]["use"] for p in pg_pins if p in lef_pins}
    mos = [d for d in devices if d.kind == "mos"]
    types: dict[str, str] = {}
    for d in mos:
        for net in (d.drain, d.source):
            if net in pg_pins and net not in types:
                power = use[net] == "POWER" if use.get(net) in ("POWER", "GROUND") else "pfet" in d.model
                types[net] = "primary_power" if power else "primary_ground"
    for d in mos:
        if d.bulk in pg_pins and d.bulk not in types:
            types[d.bulk] = "nwell" if "pfet" in d.model else "pwell"
    for p in pg_pins:
        if p not in types and p in lef_pins:
            layer = lef_pins[p]["layer"]
            if layer in ("nwell", "pwell"):
                types[p] = layer
            elif use.get(p) in ("POWER", "GROUND"):
                types[p] = "primary_power" if use[p] == "POWER" else "primary_ground"
    missing = [p for p in pg_pins if p not in types]
    if missing:
        raise CharacterizeError(f"supply pins {missing} touch no transistor and the LEF gives no use: "
                                f"cannot tell their pg_type")
    return {p: types[p] for p in pg_pins}


def bias_pins(devices, pg_types: dict[str, str]) -> dict[str, tuple[str | None, str | None]]:
    """Per supply pin, Liberty's (related_bias_pin, physical_connection): a primary power pin's bias
    pin is the nwell pin that is the bulk of the pfets on it (a primary ground's, the pwell pin under
    its nfets), where exactly one is; on a supply no transistor touches (conb_1's, through resistors)
    the cell's only well pin of that kind; a well pin connects through the device layer (device_layer).
    The kit's hd and hdll libraries write both so: VPWR's VPB, VGND's VNB (check.attributes compares)."""
    mos = [d for d in devices if d.kind == "mos"]
    out = {}
    for p, t in pg_types.items():
        if t in ("nwell", "pwell"):
            out[p] = (None, "device_layer")
            continue
        want = {"primary_power": ("pfet", "nwell"), "primary_ground": ("nfet", "pwell")}.get(t)
        bulks = sorted({d.bulk for d in mos if want and want[0] in d.model and p in (d.drain, d.source)
                        and pg_types.get(d.bulk) == want[1]})
        if not bulks and want:     # no transistor on it (a tie cell's resistors): the cell's one such well
            bulks = [w for w, tw in pg_types.items() if tw == want[1]]
        out[p] = (bulks[0] if len(bulks) == 1 else None, None)
    return out


def power_down_function(function: str | None, power: str, ground: str) -> str:
    """An output's power_down_function: undriven when its power pin is off or its ground pin on; a
    constant output only by the supply that drives it (a tie cell's HI by its power, LO by its ground),
    as the kit writes them."""
    f = ("" if function is None else str(function)).strip().strip("()")
    if f in ("1", "1.0"):
        return f"!{power}"
    if f in ("0", "0.0"):
        return ground
    return f"(!{power} + {ground})"


def _reach(mos, start: set[str], pfet: bool, stop: set[str]) -> set[str]:
    """Nets reached from `start` through the channels of pfets (or nfets), not passing through `stop`."""
    seen, todo = set(start), list(start)
    while todo:
        net = todo.pop()
        if net in stop:
            continue
        for d in mos:
            if ("pfet" in d.model) == pfet and net in (d.drain, d.source):
                other = d.source if net == d.drain else d.drain
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
    return seen


def related_supplies(cell: str, devices, cp: CellPorts, pg_types: dict[str, str]) -> dict[str, tuple[str, str]]:
    """Per signal pin, (related_power_pin, related_ground_pin) from the transistors: for an output the
    supplies its pull-up (pfet channels) and pull-down (nfet channels) reach; for an input those
    reached from the transistors it gates (the stage that reads it).  A pin no transistor relates to
    a supply (an antenna diode's pin, a pull-down through an isolated node) takes the cell's only
    primary one; a pin that reaches two supplies of a kind is refused by name."""
    mos = [d for d in devices if d.kind == "mos"]
    powers = {p for p, t in pg_types.items() if t in POWER_TYPES}
    grounds = {p for p, t in pg_types.items() if t == "primary_ground"}
    out = {}
    for pin in cp.inputs + cp.outputs:
        found = []
        for pfet, supplies, kind in ((True, powers, "primary_power"), (False, grounds, "primary_ground")):
            if pin in cp.outputs:
                start = {pin}
            else:
                start = {n for d in mos if d.gate == pin and ("pfet" in d.model) == pfet for n in (d.drain, d.source)}
            hit = sorted(_reach(mos, start, pfet, supplies) & supplies)
            if not hit:
                hit = [p for p, t in pg_types.items() if t == kind]
            if len(hit) != 1:
                raise CharacterizeError(f"{cell}: pin {pin} relates to {'power' if pfet else 'ground'} pins {hit}: "
                                        f"cannot tell its related_{'power' if pfet else 'ground'}_pin")
            found.append(hit[0])
        out[pin] = (found[0], found[1])
    return out


def antenna_diode_type(devices, cp: CellPorts, pg_types: dict[str, str]) -> str | None:
    """Liberty's antenna_diode_type of a cell whose signal pins reach supplies through diodes (the
    antenna cell diode_2: a pwell-to-n-diffusion diode from DIODE to VNB): ground where the other
    ends are ground or pwell pins, power where power or nwell pins, power_and_ground for both;
    None for a cell without such diodes."""
    kinds = set()
    signal = set(cp.inputs + cp.outputs)
    for d in devices:
        if d.kind != "diode" or not signal & set(d.nets):
            continue
        for net in d.nets:
            t = pg_types.get(net)
            if t in POWER_TYPES + ("nwell",):
                kinds.add("power")
            elif t in ("primary_ground", "pwell"):
                kinds.add("ground")
    if not kinds:
        return None
    return "power_and_ground" if len(kinds) == 2 else kinds.pop()
