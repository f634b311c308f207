"""A corner's library-level attributes (units, thresholds, operating conditions), as Liberty names them.

Read from the shipped Liberty header (liberty.read.read_header); the writer copies it into our files.
Units are SI; the *_text fields keep the header's own spelling for the writer."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Header:
    """A corner's library-level attributes, in the Liberty names, units SI."""
    library: str
    corner: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: float            # seconds per Liberty time unit
    capacitive_load_unit: float  # farads per Liberty capacitance unit
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    time_unit_text: str
    capacitive_load_unit_text: tuple
    voltage_unit_text: str
    current_unit_text: str
    leakage_power_unit_text: str
    pulling_resistance_unit_text: str
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    voltage: float              # of the default operating_conditions
    temperature: float
    process: float
    voltage_map: dict = field(default_factory=dict)
    lu_table_templates: dict = field(default_factory=dict)
    # the header's defaults and library attributes the writer copies (issue 23): default_max_transition in
    # s (the limit OpenSTA applies to a pin without its own, and the transition the pin limits are read
    # against, model.limits; None where a file has none), the other default_* in the header's own units,
    # as Liberty gives them (liberty.read.DEFAULTS)
    default_max_transition: float | None = None
    defaults: dict = field(default_factory=dict)
    bus_naming_style: str | None = None
    in_place_swap_mode: str | None = None
    simulation: str | None = None
    library_features: tuple = ()
    tree_type: str | None = None    # of the default operating_conditions

    @property
    def vdd(self) -> float:
        return self.voltage
