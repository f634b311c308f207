"""Our Liberty read back against the kit's (check.attributes, issue 23): the header we write equals the
shipped header of every library and corner we write, field by field; a field off by a threshold
point, a derate off by 0.01, a default or a voltage changed, a field dropped or one too many each
FAIL; cells', pins' and pg_pins' attributes the same way; a missing or garbled file cannot be read
back and fails.

References: the kit's shipped Liberty headers and cells (every library and corner `make everything`
writes), read here by liberty-parser; the rules of the structural attributes written out below.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from jaggedpin import kit
from jaggedpin.characterize.ports import bias_pins, power_down_function
from jaggedpin.check import attributes as at
from jaggedpin.liberty.write import write_library
from jaggedpin.netlist.spicefile import Device

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
# every (library, corner) a library is written for (make, make everything)
WRITTEN = [(lib, c) for lib in (HD, HDLL) for c in ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")]


def _header_file(tmp_path: Path, lib: str, corner: str) -> Path:
    """A library of ours with no cell: the header as the writer writes it."""
    return write_library([], kit.header(lib, corner), tmp_path / f"{lib}__{corner}.lib")


@pytest.mark.parametrize("lib,corner", WRITTEN, ids=[f"{lib[-4:]}-{c[:2]}" for lib, c in WRITTEN])
def test_written_header_reads_back_as_shipped(tmp_path, lib, corner):
    """Every field of the shipped header is in ours with the same value, except those left out on
    purpose (each with its reason, check.attributes.HEADER_LEFT_OUT), and ours has no field the
    shipped header lacks (templates apart: each library its own)."""
    ours = at.fields_of(_header_file(tmp_path, lib, corner))["header"]
    shipped = kit.shipped_fields(lib, corner)["header"]
    assert at.header_drift(ours, shipped) == []
    # the fields issue 23 names are written, not left out
    for k in ("default_max_transition", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
              "default_output_pin_cap", "default_leakage_power_density", "in_place_swap_mode",
              "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"):
        assert k in ours and at.same(ours[k], shipped[k]), k
    assert any(k.startswith("operating_conditions(") for k in ours)
    assert {k for k in ours if k.startswith("voltage_map(")} == {k for k in shipped if k.startswith("voltage_map(")}


def test_left_out_fields_each_have_a_reason():
    """Each field left out on purpose names why; the left-out set holds none the issue asks to write."""
    for table in (at.HEADER_LEFT_OUT, at.CELL_LEFT_OUT, at.PIN_LEFT_OUT):
        assert all(isinstance(r, str) and len(r) > 20 for r in table.values())
    asked = {"default_max_transition", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
             "default_output_pin_cap", "default_leakage_power_density", "in_place_swap_mode", "voltage_map",
             "operating_conditions", "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"}
    assert not asked & set(at.HEADER_LEFT_OUT)


def _edit(path: Path, pattern: str, repl: str, count: int = 1) -> Path:
    """A copy of a written file with one edit (re.sub); the edit must take."""
    text = path.read_text()
    new, n = re.subn(pattern, repl, text, count=count, flags=re.MULTILINE)
    assert n == count, pattern
    out = path.with_name("edited_" + path.name)
    out.write_text(new)
    return out


def _drift(path: Path, lib: str, corner: str) -> list[str]:
    return at.header_drift(at.fields_of(path)["header"], kit.shipped_fields(lib, corner)["header"])


# (library, corner, edit pattern, replacement, the field named): just past each kind of field, on each side
JUST_PAST = [
    (HD, "tt_025C_1v80", r"input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 51;", "input_threshold_pct_rise"),
    (HD, "tt_025C_1v80", r"output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 49;", "output_threshold_pct_fall"),
    (HD, "tt_025C_1v80", r"slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 21;",
     "slew_lower_threshold_pct_rise"),
    (HD, "tt_025C_1v80", r"slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 79;",
     "slew_upper_threshold_pct_fall"),
    (HD, "tt_025C_1v80", r"slew_derate_from_library : 1;", "slew_derate_from_library : 1.01;", "slew_derate_from_library"),
    (HD, "tt_025C_1v80", r"slew_derate_from_library : 1;", "slew_derate_from_library : 0.99;", "slew_derate_from_library"),
    (HDLL, "tt_025C_1v80", r"slew_derate_from_library : 0.75;", "slew_derate_from_library : 0.76;",
     "slew_derate_from_library"),
    (HDLL, "tt_025C_1v80", r"slew_derate_from_library : 0.75;", "slew_derate_from_library : 0.74;",
     "slew_derate_from_library"),
    (HD, "tt_025C_1v80", r"default_max_transition : 1.5;", "default_max_transition : 1.575;", "default_max_transition"),
    (HD, "ss_n40C_1v44", r"default_max_transition : 5;", "default_max_transition : 4.75;", "default_max_transition"),
    (HD, "tt_025C_1v80", r"default_fanout_load : 1;", "default_fanout_load : 1.01;", "default_fanout_load"),
    (HD, "tt_025C_1v80", r"default_input_pin_cap : 0;", "default_input_pin_cap : 0.001;", "default_input_pin_cap"),
    (HD, "tt_025C_1v80", r"voltage_map \(VPWR, 1.8\);", "voltage_map (VPWR, 1.81);", "voltage_map(VPWR)"),
    (HD, "ff_100C_1v95", r"^    temperature : 100;", "    temperature : 101;", "operating_conditions(ff_100C_1v95).temperature"),
    (HD, "tt_025C_1v80", r"nom_voltage : 1.8;", "nom_voltage : 1.79;", "nom_voltage"),
    (HD, "tt_025C_1v80", r'time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    (HD, "tt_025C_1v80", r"capacitive_load_unit \(1, pf\);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    (HD, "tt_025C_1v80", r'in_place_swap_mode : "match_footprint";', 'in_place_swap_mode : "no_swapping";',
     "in_place_swap_mode"),
    # a field dropped, and one written that the shipped header lacks or that is left out on purpose
    (HD, "tt_025C_1v80", r"^  default_max_transition : 1.5;\n", "", "default_max_transition"),
    (HD, "tt_025C_1v80", r"^  default_fanout_load : 1;\n", "  default_fanout_load : 1;\n  revision : 1;\n", "revision"),
    (HD, "tt_025C_1v80", r"^  default_fanout_load : 1;\n", "  default_fanout_load : 1;\n  max_fanout : 10;\n", "max_fanout"),
]


@pytest.mark.parametrize("lib,corner,pattern,repl,field", JUST_PAST,
                         ids=[f"{c[2][:1]}-{x[4]}-{x[3][-8:]}" for c, x in zip(JUST_PAST, JUST_PAST)])
def test_a_header_field_just_off_fails(tmp_path, lib, corner, pattern, repl, field):
    """One header field edited just past its source on a copy: exactly that field drifts (the others
    pass), and the unedited file has no drift."""
    path = _header_file(tmp_path, lib, corner)
    assert _drift(path, lib, corner) == []
    drift = _drift(_edit(path, pattern, repl), lib, corner)
    assert len(drift) == 1 and drift[0].startswith(f"header {field}:"), drift


def test_a_missing_or_garbled_file_cannot_be_read_back(tmp_path):
    """No file, a cut file and a file naming no kit library each raise, naming the file."""
    with pytest.raises(at.ReadBackError, match="no Liberty file"):
        at.drift(tmp_path / "none.lib")
    path = _header_file(tmp_path, HD, "tt_025C_1v80")
    cut = tmp_path / "cut.lib"
    cut.write_text(path.read_text()[: len(path.read_text()) // 2])
    with pytest.raises(at.ReadBackError, match="cut.lib"):
        at.drift(cut)
    named = tmp_path / "named.lib"
    named.write_text(path.read_text().replace(f"jaggedpin_{HD}__tt_025C_1v80", "jaggedpin_nokit__tt"))
    with pytest.raises(at.ReadBackError, match="names no kit library"):
        at.drift(named)


def test_a_file_without_cells_drifts(tmp_path):
    """A written library holds cells: one without any is not a library we write."""
    assert at.drift(_header_file(tmp_path, HD, "tt_025C_1v80")) == ["no cell in the file"]


# --- cells, pins and pg_pins (fields as check.attributes reads them) ---------------------------------

def _cell(**over):
    """A shipped-like inverter's fields; `over` replaces parts (pin A's fields: pin_A=...)."""
    c = {"fields": {"area": 3.75, "cell_footprint": "inv", "cell_leakage_power": 0.001},
         "groups": ["leakage_power", "pg_pin", "pin"],
         "pins": {"A": {"fields": {"capacitance": 0.0023, "clock": "false", "direction": "input",
                                   "related_power_pin": "VPWR", "related_ground_pin": "VGND"},
                        "groups": ["internal_power"]},
                  "Y": {"fields": {"direction": "output", "function": "(!A)", "max_capacitance": 0.07,
                                   "max_transition": 1.49, "power_down_function": "(!VPWR + VGND)",
                                   "related_power_pin": "VPWR", "related_ground_pin": "VGND"},
                        "groups": ["internal_power", "timing(combinational)"]}},
         "pg_pins": {"VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB"},
                     "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB"},
                     "VPB": {"pg_type": "nwell", "voltage_name": "VPB", "physical_connection": "device_layer"},
                     "VNB": {"pg_type": "pwell", "voltage_name": "VNB", "physical_connection": "device_layer"}}}
    for k, v in over.items():
        part, _, name = k.partition("_")
        if part == "pin":
            c["pins"][name]["fields"] = v
        elif part == "pg":
            c["pg_pins"][name] = v
        else:
            c[k] = v
    return c


def _ours(**over):
    """Ours as we write it: no leakage (issue 34) nor internal power (issue 35), our own numbers."""
    c = _cell(**over)
    c["fields"].pop("cell_leakage_power", None)
    c["groups"] = [g for g in c["groups"] if g != "leakage_power"]
    for p in c["pins"].values():
        p["groups"] = [g for g in p["groups"] if g != "internal_power"]
    for pin, k, v in (("A", "capacitance", 0.0024), ("Y", "max_capacitance", 0.08)):
        if k in c["pins"][pin]["fields"]:
            c["pins"][pin]["fields"][k] = v
    return c


def test_a_cell_as_we_write_it_does_not_drift():
    """Leakage and internal power left out with their reasons, our own numbers in place of the kit's,
    a function and a power_down_function written otherwise but equal: no drift."""
    ours = _ours()
    ours["pins"]["Y"]["fields"]["function"] = "!A"
    ours["pins"]["Y"]["fields"]["power_down_function"] = "(!VPWR+VGND)"
    assert at.cell_drift("inv", ours, _cell()) == []


def _pin(name, **fields):
    base = _ours()["pins"][name]["fields"]
    out = {**base, **{k: v for k, v in fields.items() if v is not None}}
    return {k: v for k, v in out.items() if fields.get(k, "") is not None}


CELL_CASES = [   # (ours, what the one drift line says)
    (dict(pin_Y=_pin("Y", max_transition=None)), "pin Y: max_transition missing"),
    (dict(pin_A=_pin("A", capacitance=None)), "pin A: capacitance missing"),
    (dict(pin_A=_pin("A", clock=None)), "pin A: clock missing"),
    (dict(pin_A=_pin("A", clock="true")), "pin A: clock 'true'"),
    (dict(pin_Y=_pin("Y", function="A")), "pin Y: function 'A'"),
    (dict(pin_Y=_pin("Y", related_power_pin="VPB")), "pin Y: related_power_pin 'VPB'"),
    (dict(pin_Y=_pin("Y", power_down_function="!VPWR")), "pin Y: power_down_function '!VPWR'"),
    (dict(pg_VPWR={"pg_type": "primary_power", "voltage_name": "VPWR"}), "pg_pin VPWR: related_bias_pin None"),
    (dict(pg_VNB={"pg_type": "pwell", "voltage_name": "VNB"}), "pg_pin VNB: physical_connection None"),
    (dict(pg_VNB={"pg_type": "nwell", "voltage_name": "VNB", "physical_connection": "device_layer"}),
     "pg_pin VNB: pg_type 'nwell'"),
]


@pytest.mark.parametrize("over,said", CELL_CASES, ids=[s.split(":")[0][-14:] + s.split(":")[1][:12] for _, s in CELL_CASES])
def test_one_cell_attribute_off_fails_alone(over, said):
    """One attribute missing or different, the rest as written: exactly one drift, naming it."""
    drift = at.cell_drift("inv", _ours(**over), _cell())
    assert len(drift) == 1 and said in drift[0], drift


def test_cell_attributes_and_groups_off_fail():
    """A footprint, an area, a pin, a timing group or an attribute the kit writes that nothing here
    compares or measures: each its own drift."""
    ours = _ours()
    ours["fields"]["cell_footprint"] = "buf"
    assert at.cell_drift("inv", ours, _cell()) == ["inv: cell_footprint 'buf', shipped 'inv'"]
    ours = _ours()
    ours["fields"]["area"] = 3.75 * (1 + 1e-5)
    assert len(at.cell_drift("inv", ours, _cell())) == 1
    ours = _ours()
    del ours["pins"]["A"]
    assert at.cell_drift("inv", ours, _cell()) == ["inv: pin A missing"]
    ours = _ours()
    ours["pins"]["Y"]["groups"] = []
    assert at.cell_drift("inv", ours, _cell()) == ["inv pin Y: no timing(combinational) group (the shipped pin has one)"]
    # a flop's clock pin: its min_pulse_width group is left out with its reason (issue 30), a setup
    # group on D is not
    shipped = _cell()
    shipped["pins"]["A"]["groups"] = ["internal_power", "timing(min_pulse_width)", "timing(setup_rising)"]
    ours = _ours()
    assert at.cell_drift("inv", ours, shipped) == ["inv pin A: no timing(setup_rising) group (the shipped pin has one)"]
    ours["pins"]["A"]["groups"] = ["timing(setup_rising)"]
    assert at.cell_drift("inv", ours, shipped) == []
    shipped = _cell()
    shipped["pins"]["Y"]["fields"]["fanout_load"] = 1.0
    assert at.cell_drift("inv", _ours(), shipped) == [
        "inv pin Y: fanout_load missing (shipped 1.0)"]
    ours = _ours()
    ours["pins"]["Y"]["fields"]["fanout_load"] = 1.0
    assert at.cell_drift("inv", ours, shipped) == [
        "inv pin Y: fanout_load is neither compared nor measured here (shipped 1.0)"]


def test_structural_rules_as_the_kit_writes_them():
    """power_down_function: both supplies for a gate's output, only the driving one for a tie cell's
    (the kit's conb_1: HI '!VPWR', LO 'VGND'); a primary supply's bias pin is the well under its
    transistors, a well pin connects through the device layer."""
    assert power_down_function("(!A)", "VPWR", "VGND") == "(!VPWR + VGND)"
    assert power_down_function("1", "VPWR", "VGND") == "!VPWR"
    assert power_down_function("0", "VPWR", "VGND") == "VGND"
    shipped = kit.shipped_fields(HD, "tt_025C_1v80")["cells"][f"{HD}__conb_1"]["pins"]
    assert (shipped["HI"]["fields"]["power_down_function"], shipped["LO"]["fields"]["power_down_function"]) == (
        power_down_function(shipped["HI"]["fields"]["function"], "VPWR", "VGND"),
        power_down_function(shipped["LO"]["fields"]["function"], "VPWR", "VGND"))
    devs = [Device("m1", ["Y", "A", "VPWR", "VPB"], "sky130_fd_pr__pfet_01v8_hvt", {}),
            Device("m2", ["Y", "A", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8", {})]
    types = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert bias_pins(devs, types) == {"VPWR": ("VPB", None), "VGND": ("VNB", None), "VPB": (None, "device_layer"),
                                      "VNB": (None, "device_layer")}
    # a tie cell's supplies reach no transistor: the cell's one well of each kind; two nwells and none
    # under the supply: none
    assert bias_pins([], types)["VPWR"] == ("VPB", None)
    assert bias_pins([], {**types, "VPB2": "nwell"})["VPWR"] == (None, None)
