"""The protocol every measurement kind follows.  A kind is one module with one object of this shape;
arcs/__init__.py lists them in KINDS and characterize.cell loops over that tuple.

plan -> (prepare) -> stimulus per point -> ngspice -> measure per point (retry if asked) -> build.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any, Callable, Protocol

import pandas as pd

from ..model import Cell
from ..sim.deck import Point


@dataclass
class Plan:
    """What a kind will run for one cell: its points (specs, the kind's own type) and what its build
    needs besides the measured rows (arcs, grids ...)."""
    specs: list
    info: dict = field(default_factory=dict)


class Kind(Protocol):
    """One kind of measurement (input capacitance, combinational delay, three_state, leakage ...)."""
    name: str
    on: tuple[str, ...]   # the kinds on whose transients this one measures (empty: it plans its own points)
    timing_types: tuple[str, ...]   # the timing_type values of the timing groups it writes (report.unbuilt)
    groups: tuple[str, ...]   # the Liberty groups it writes: timing, internal_power, leakage_power (+ cell_leakage_power)

    def applies(self, ctx) -> bool:
        """Does this kind measure anything on this cell?"""

    def plan(self, ctx) -> Plan:
        """The points to run (empty for a kind that measures `on` another's)."""

    def fixtures(self, ctx) -> dict:
        """Optional: deck fixtures of its sessions (sim.deck.Session pulls, sense); {} if absent."""

    def prepare(self, ctx, specs: list, simulate: Callable[[list, str], Any], tolerate: bool) -> None:
        """Before the sweep: e.g. probe a few points to set every point's window and step.
        simulate(specs, name) runs one session and returns its result (plots)."""

    def stimulus(self, ctx, spec) -> Point:
        """The deck point of one spec (sources, loads, analysis, saved vectors)."""

    def measure(self, ctx, spec, plot) -> dict:
        """Figures of one point from its plot; raises wave.measure.MeasureError if it shows no edge."""

    def retry(self, ctx, spec, measured: dict | None, error: Exception | None) -> str | None:
        """None if the measurement stands; else why it must run again (spec's setting already changed)."""

    def describe(self, spec) -> dict:
        """The columns that identify a point in the rows (pin, related_pin, slew, load ...)."""

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """Put this kind's Liberty groups and attributes into the cell model, from its rows."""
