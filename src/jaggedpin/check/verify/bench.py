"""One ngspice session of the verification stage: its own deck (verify.sp), the unreduced netlist,
conditions read from the Liberty file under test.

What a point sets: each input's PWL, each output's load capacitor and, on a tri-state output, its hold
network (a resistor to a source).  Supplies come from the file's pg_pins and voltage_map, the temperature
from its nom_temperature, every threshold from its header.  Shared with the characterisation: the
ngspice runner (launch, error lines, the plot marker: sim.runner), the raw reader, and the kit's model
section cut to the transistors the netlist uses (sim.models).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ... import kit, paths
from ...errors import JaggedpinError
from ...model import Cell, Header
from ...netlist import spicefile
from ...sim import models, runner

TEMPLATE = Path(__file__).with_name("verify.sp")
# gear on the stiff R networks of an extracted netlist; with reltol 1e-4 and the step check.verify.timing
# bounds each point by (1/100 of its claimed output edge), inv_4 rc's 120 rows lay within 0.14% (delays)
# and 0.03% (transitions) of the same runs at a third of the step and reltol 1e-6 (2026-12-18)
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 klu"


class VerifyError(JaggedpinError):
    """The verification stage cannot run a cell (no such cell, a group it cannot sensitise, no netlist)."""


@dataclass
class Point:
    """One analysis: label, inputs' PWL, loads (F), holds (output -> (ohms, volts)), op or tran."""
    label: str
    pwl: dict[str, list[tuple[float, float]]]
    loads: dict[str, float] = field(default_factory=dict)
    holds: dict[str, tuple[float, float]] = field(default_factory=dict)
    analysis: str = "tran"
    tstop: float = 0.0
    tmax: float = 0.0
    stop: list[tuple[str, str, float]] = field(default_factory=list)   # (vector, gt|lt, value), ANDed
    refs: dict[str, tuple] = field(default_factory=dict)   # pincap: input -> its driver's twins' capacitors (F)


def num(x: float) -> str:
    return f"{x:.10g}"


def node(pin: str) -> str:
    return f"p_{pin.lower()}"


def ref(pin: str, k: int = 0) -> str:
    """The node of the capacitor the k-th twin of a pin's driver drives (pincap)."""
    return f"c{k}_{pin.lower()}"


@dataclass
class Driver:
    """A library cell (the kit's own plain netlist, written to `netlist`) put between an input's source
    d_<pin> and the pin, with `twins` copies from the same source, the k-th into a capacitor at node
    ref(pin, k).  Its ports: `inp` takes the source, `out` drives, every other port is a supply: the
    file under test's pg_pin of that name, or, where the cell under test has none (VNB of a cell whose
    p-well is not a pin), a source of its own at the voltage the file's voltage_map gives that name
    (own_supplies; the kit names each pg_pin's voltage after the pin)."""
    name: str
    netlist: Path
    ports: list[str]
    inp: str
    out: str
    inverting: bool = True
    devices: set[str] = field(default_factory=set)
    twins: int = 1

    def models(self) -> set[str]:
        return set(self.devices)

    def own_supplies(self, supplies: dict[str, float], voltage_map: dict[str, float]) -> dict[str, float]:
        """The driver's supply ports the cell under test has no pg_pin for -> volts from the file's
        voltage_map (node drv_<port>); an error naming a port the voltage_map does not hold either."""
        out = {}
        for port in self.ports:
            if port in (self.inp, self.out) or port in supplies:
                continue
            if port not in voltage_map:
                raise VerifyError(f"driver {self.name}: port {port} is neither its input, its output, a pg_pin of "
                                  f"the file under test ({', '.join(supplies)}) nor a voltage of its voltage_map")
            out[port] = voltage_map[port]
        return out

    def instances(self, pin: str, at: str, supplies: dict[str, float], c_refs,
                  voltage_map: dict[str, float] | None = None) -> str:
        own = self.own_supplies(supplies, voltage_map or {})

        def conn(to: str) -> str:
            nodes = []
            for port in self.ports:
                if port == self.inp:
                    nodes.append(f"d_{pin.lower()}")
                elif port == self.out:
                    nodes.append(to)
                else:
                    nodes.append(f"drv_{port.lower()}" if port in own else port.lower())
            return " ".join(nodes)
        p = pin.lower()
        lines = [f"xdrv_{p} {conn(at)} {self.name}"]
        for k in range(self.twins):
            c = c_refs[k] if k < len(c_refs) else 0.0
            lines += [f"xref{k}_{p} {conn(ref(pin, k))} {self.name}", f"cref{k}_{p} {ref(pin, k)} 0 {num(c)}"]
        return "\n".join(lines)


def sense(pin: str) -> str:
    """The 0 V source in series with an output: i() is the current into the cell's pin from its node."""
    return f"vs_{pin.lower()}"


@dataclass
class Conditions:
    """What the file under test says a run is: pin voltages, temperature, thresholds (volts)."""
    header: Header
    supplies: dict[str, float]        # pg_pin -> volts
    vdd: dict[str, float]             # signal pin -> its related_power_pin's volts

    def level(self, pin: str, pct: float) -> float:
        return self.vdd[pin] * pct / 100.0

    def ramp(self, pin: str, slew: float, rising: bool) -> float:
        """0-100% time of a linear input ramp whose Liberty transition is `slew` under this header."""
        h = self.header
        lo, hi = ((h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) if rising else
                  (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall))
        return slew * h.slew_derate_from_library * 100.0 / (hi - lo)

    def slew_levels(self, pin: str, rising: bool) -> tuple[float, float]:
        h = self.header
        lo, hi = ((h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) if rising else
                  (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall))
        return self.level(pin, lo), self.level(pin, hi)

    def in_level(self, pin: str, rising: bool) -> float:
        h = self.header
        return self.level(pin, h.input_threshold_pct_rise if rising else h.input_threshold_pct_fall)

    def out_level(self, pin: str, rising: bool) -> float:
        h = self.header
        return self.level(pin, h.output_threshold_pct_rise if rising else h.output_threshold_pct_fall)


def conditions(header: Header, model: Cell) -> Conditions:
    """Supplies and pin voltages from the file's own pg_pins and voltage_map; an error naming what is missing."""
    supplies = {}
    for name, pg in model.pg_pins.items():
        if pg.voltage_name not in header.voltage_map:
            raise VerifyError(f"{model.name}: pg_pin {name}'s voltage_name {pg.voltage_name} has no voltage_map in the file")
        supplies[name] = header.voltage_map[pg.voltage_name]
    if not supplies:
        raise VerifyError(f"{model.name}: the file gives the cell no pg_pin: its supplies are unknown")
    vdd = {}
    for name, pin in model.pins.items():
        power = pin.related_power_pin or next(iter(model.pg_of_type("primary_power")), None)
        if power not in supplies:
            raise VerifyError(f"{model.name} {name}: related_power_pin {power} is no pg_pin of the file")
        vdd[name] = supplies[power]
    return Conditions(header, supplies, vdd)


@dataclass
class Bench:
    """A cell's netlist under the file's conditions; points run in one ngspice session each."""
    model: Cell
    cond: Conditions
    netlist: Path
    netlist_kind: str
    corner: str
    liberty: Path
    workdir: Path
    build: Path | None = None
    driver: "Driver | None" = None                # pincap: a library cell between each input's source and its pin

    def __post_init__(self):
        sub = spicefile.read(self.netlist)
        self.ports = list(sub.ports)
        pins = set(self.model.pins) | set(self.model.pg_pins)
        extra = [p for p in self.ports if p not in pins]
        if extra:
            raise VerifyError(f"{self.model.name}: netlist {self.netlist} ports {extra} are no pin of {self.liberty}")
        self.inputs = [p for p in self.ports if p in self.model.pins and self.model.pins[p].direction == "input"]
        self.outputs = [p for p in self.ports if p in self.model.pins and self.model.pins[p].direction != "input"]
        self.tristate = [p for p in self.outputs if self.model.pins[p].three_state]
        section = kit.process_section(self.corner)
        self.section = section
        used = {d.model for d in sub.devices} | (self.driver.models() if self.driver else set())
        self.model_lib = models.subset_library(section, used, self.build or paths.build_dir())

    def render(self, points: list[Point]) -> str:
        first = points[0]
        vmap = self.cond.header.voltage_map
        supplies = "\n".join([f"vsup_{p.lower()} {p.lower()} 0 {num(v)}" for p, v in self.cond.supplies.items()]
                             + [f"vdrv_{p.lower()} drv_{p.lower()} 0 {num(v)}" for p, v in
                                (self.driver.own_supplies(self.cond.supplies, vmap) if self.driver else {}).items()])
        inputs = "\n".join(f"vp_{p.lower()} d_{p.lower()} 0 PWL({_pwl(first.pwl[p])})\n"
                           + self.driver.instances(p, node(p), self.cond.supplies, first.refs.get(p, ()), vmap)
                           if self.driver else f"vp_{p.lower()} {node(p)} 0 PWL({_pwl(first.pwl[p])})"
                           for p in self.inputs)
        outs = []
        for p in self.outputs:
            outs.append(f"{sense(p)} x_{p.lower()} {node(p)} 0")
            outs.append(f"cl_{p.lower()} {node(p)} 0 {num(first.loads.get(p, 0.0))}")
            if p in self.tristate:
                r, v = first.holds.get(p, (1e12, 0.0))
                outs.append(f"rh_{p.lower()} {node(p)} h_{p.lower()} {num(r)}")
                outs.append(f"vh_{p.lower()} h_{p.lower()} 0 {num(v)}")
        dut = " ".join(f"x_{p.lower()}" if p in self.outputs else node(p) if p in self.model.pins else p.lower()
                       for p in self.ports)
        save = [f"v({runner.MARKER_NODE})"] + [f"v({node(p)})" for p in self.inputs + self.outputs] + \
               ([v for p in self.inputs for v in [f"v(d_{p.lower()})"] + [f"v({ref(p, k)})" for k in range(self.driver.twins)]]
                if self.driver else []) + \
               [f"i({sense(p)})" for p in self.outputs]
        cmds = []
        for k, pt in enumerate(points):
            cmds += [f"* {pt.label}", f"alter {runner.MARKER} = {k}"]
            cmds += [f"alter @vp_{p.lower()}[pwl] = [ {_pwl(pt.pwl[p])} ]" for p in self.inputs]
            cmds += [f"alter cl_{p.lower()} = {num(pt.loads.get(p, 0.0))}" for p in self.outputs]
            if self.driver:
                refs = {p: pt.refs.get(p, ()) for p in self.inputs}
                cmds += [f"alter cref{k}_{p.lower()} = {num(refs[p][k] if k < len(refs[p]) else 0.0)}"
                         for p in self.inputs for k in range(self.driver.twins)]
            for p in self.tristate:
                r, v = pt.holds.get(p, (1e12, 0.0))
                cmds += [f"alter rh_{p.lower()} = {num(r)}", f"alter vh_{p.lower()} = {num(v)}"]
            if pt.analysis == "op":
                cmds.append("op")
            else:
                if pt.stop:
                    cmds.append("stop " + " ".join(f"when {vec} {op} {num(x)}" for vec, op, x in pt.stop))
                cmds.append(f"tran {num(pt.tmax)} {num(pt.tstop)} 0 {num(pt.tmax)}")
            cmds.append(f"write {{raw}} {' '.join(save)}")
            if pt.stop:
                cmds.append("delete all")
            cmds.append("destroy all")
        return Template(TEMPLATE.read_text()).substitute(
            cell=self.model.name, netlist_kind=self.netlist_kind, liberty=self.liberty,
            model_lib=self.model_lib, netlist_file=Path(self.netlist).resolve(),
            driver=(f'.include "{self.driver.netlist.resolve()}"' if self.driver else "* none"),
            temperature=num(self.cond.header.nom_temperature), options=OPTIONS, supplies=supplies,
            marker=runner.MARKER, marker_node=runner.MARKER_NODE, inputs=inputs, outputs="\n".join(outs),
            ports=dut, save=" ".join(save), points="\n".join(cmds))

    def run(self, points: list[Point], name: str):
        """The plots of `points` (plot k of point k); sim.runner.SimulationError where ngspice stops."""
        res = runner.run(self.render(points), self.workdir, name, [p.label for p in points],
                         f"verify {self.model.name} ({self.netlist_kind}, {self.corner})")
        return res


def _pwl(points) -> str:
    return " ".join(f"{num(t)} {num(v)}" for t, v in points)


def held(v: float) -> list[tuple[float, float]]:
    return [(0.0, v), (1.0, v)]


def ramp_pwl(v0: float, v1: float, t0: float, full: float) -> list[tuple[float, float]]:
    """v0 until t0, linear to v1 over `full`, then held (a second past the edge)."""
    return [(0.0, v0), (t0, v0), (t0 + full, v1), (t0 + full + 1.0, v1)]


def simulate(bench: Bench, points: list[Point], name: str, stats: dict) -> list:
    """Plots of the points, one session; where ngspice stops it, each point alone (one that fails alone
    gets its error in place of a plot).  stats: sessions, seconds and transients added up."""
    def once(batch, label):
        res = bench.run(batch, label)
        for key, n in (("sessions", 1), ("seconds", res.seconds), ("transients", len(batch))):
            stats[key] = stats.get(key, 0) + n
        return res.plots
    if not points:
        return []
    try:
        return once(points, name)
    except runner.SimulationError as e:
        if len(points) == 1:
            return [e]
    out = []
    for k, p in enumerate(points):
        try:
            out += once([p], f"{name}_alone{k}")
        except runner.SimulationError as e:
            out.append(e)
    return out
