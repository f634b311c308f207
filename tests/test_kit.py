"""kit: where the sky130 kit lies and what a corner's shipped Liberty header says.

References: the raw shipped .lib text (read with regular expressions here, independent of
liberty-parser), the kit's LEF (SIZE w BY h), and unit conversions worked out from each prefix.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from jaggedpin import kit
from jaggedpin.liberty.read import LibertyError, unit_to_si

LIBDIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LEF = LIBDIR / "lef" / "sky130_fd_sc_hd.lef"
HD = "sky130_fd_sc_hd__"


def raw_header(corner: str) -> dict:
    """Header attributes straight from the shipped .lib text (first 400 lines), by regex."""
    text = "\n".join((LIBDIR / "lib" / f"sky130_fd_sc_hd__{corner}.lib").read_text().splitlines()[:400])
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.MULTILINE):
        out.setdefault(m.group(1), m.group(2).strip())
    cap = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    out["capacitive_load_unit"] = (float(cap.group(1)), cap.group(2))
    doc = out["default_operating_conditions"]
    oc = re.search(r"operating_conditions\s*\(\s*\"?" + re.escape(doc) + r"\"?\s*\)\s*\{(.*?)\}", text, re.DOTALL)
    out["oc"] = {k: float(v) for k, v in re.findall(r"(\w+)\s*:\s*([-0-9.eE+]+)\s*;", oc.group(1))}
    out["voltage_map"] = {k: float(v) for k, v in
                          re.findall(r"voltage_map\s*\(\s*\"?(\w+)\"?\s*,\s*([-0-9.eE+]+)\s*\)", text)}
    return out


PCT = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
       "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
       "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
       "nom_voltage", "nom_temperature", "nom_process"]


def test_header_tt_known_values():
    """Values read from the tt_025C_1v80 header's text (50/50/50/50, 20/80, derate 1, 1ns, 1pf, 1.8 V, 25 C)."""
    h = kit.header(kit.DEFAULT_LIB, "tt_025C_1v80")
    assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall,
            h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (50, 50, 50, 50)
    assert (h.slew_lower_threshold_pct_rise, h.slew_lower_threshold_pct_fall) == (20, 20)
    assert (h.slew_upper_threshold_pct_rise, h.slew_upper_threshold_pct_fall) == (80, 80)
    assert h.slew_derate_from_library == 1.0
    assert h.time_unit == pytest.approx(1e-9, rel=1e-15, abs=0)
    assert h.capacitive_load_unit == pytest.approx(1e-12, rel=1e-15, abs=0)
    assert h.voltage == 1.8 and h.vdd == 1.8
    assert h.temperature == 25.0
    assert h.default_operating_conditions == "tt_025C_1v80"
    assert h.voltage_map["VPWR"] == 1.8 and h.voltage_map["VGND"] == 0.0


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v44"])
def test_header_matches_raw_lib_text(corner):
    """Every header field equals the regex-read shipped .lib text (not liberty-parser)."""
    raw = raw_header(corner)
    h = kit.header(kit.DEFAULT_LIB, corner)
    for k in PCT:
        assert getattr(h, k) == float(raw[k]), k
    assert h.time_unit == pytest.approx(unit_to_si(raw["time_unit"]), rel=1e-15, abs=0)
    val, unit = raw["capacitive_load_unit"]
    assert h.capacitive_load_unit_text == (val, unit)
    assert h.capacitive_load_unit == pytest.approx(val * {"pf": 1e-12, "ff": 1e-15}[unit.lower()], rel=1e-15, abs=0)
    assert h.default_operating_conditions == raw["default_operating_conditions"] == corner
    assert h.voltage == raw["oc"]["voltage"]
    assert h.temperature == raw["oc"]["temperature"]
    assert h.process == raw["oc"]["process"]
    assert h.voltage_map == raw["voltage_map"]


def test_header_ss_corner():
    """ss_n40C_1v44: 1.44 V, -40 C (read from its operating_conditions group)."""
    h = kit.header(kit.DEFAULT_LIB, "ss_n40C_1v44")
    assert h.voltage == 1.44 and h.vdd == 1.44
    assert h.temperature == -40.0
    assert h.voltage_map["VPWR"] == 1.44 and h.voltage_map["VPB"] == 1.44
    assert h.corner == "ss_n40C_1v44"


@pytest.mark.parametrize("text,si", [
    ("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("1nW", 1e-9), ("1mW", 1e-3), ("1mA", 1e-3),
    ("1uA", 1e-6), ("1V", 1.0), ("1mV", 1e-3), ("1pf", 1e-12), ("1fF", 1e-15), (" 2.5 us ", 2.5e-6),
    ("1e3fs", 1e-12),
])
def test_unit_to_si(text, si):
    """SI values worked out from each prefix."""
    assert unit_to_si(text) == pytest.approx(si, rel=1e-12)


@pytest.mark.parametrize("text", ["ns", "1", "1 furlong", ""])
def test_unit_to_si_rejects(text):
    with pytest.raises(LibertyError):
        unit_to_si(text)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.liberty_path()


def test_wrong_pdk_root(monkeypatch, tmp_path):
    bad = tmp_path / "nokit"
    bad.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(bad))
    with pytest.raises(kit.KitError) as e:
        kit.model_lib()
    assert "PDK_ROOT" in str(e.value) and str(bad) in str(e.value)


def test_unknown_cell():
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nosuch_1"):
        kit.shipped_cell(HD + "nosuch_1")
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nosuch_1"):
        kit.layout_area(HD + "nosuch_1")


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="tt_999C_9v99"):
        kit.liberty_path(kit.DEFAULT_LIB, "tt_999C_9v99")


def lef_sizes() -> dict:
    text = LEF.read_text()
    return {m.group(1): float(m.group(2)) * float(m.group(3))
            for m in re.finditer(r"^MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                                 text, re.MULTILINE | re.DOTALL)}


@pytest.mark.parametrize("cell,area", [("inv_1", 3.7536), ("nand4_1", 6.256)])
def test_layout_area_shipped_values(cell, area):
    """Areas read from the shipped Liberty's text."""
    assert kit.layout_area(HD + cell) == pytest.approx(area, rel=1e-9)


@pytest.mark.parametrize("cell", ["inv_1", "nand4_1", "a2111oi_0", "xnor2_1", "fa_1", "dfxtp_1", "inv_4",
                                  "mux2i_1", "nand2_8"])
def test_layout_area_equals_lef_and_liberty(cell):
    """layout_area (from the .mag FIXED_BBOX) equals the LEF SIZE product and the shipped area."""
    sizes = lef_sizes()
    a = kit.layout_area(HD + cell)
    assert a == pytest.approx(sizes[HD + cell], rel=1e-9)
    assert a == pytest.approx(kit.shipped_cell(HD + cell).area, rel=1e-9)


def test_malformed_liberty(monkeypatch, tmp_path):
    """A broken .lib gives KitError naming the file (cold cache in tmp so it is really parsed)."""
    bad = tmp_path / "broken__tt_025C_1v80.lib"
    bad.write_text('library ("broken") {\n  time_unit : "1ns" ;\n  cell ("x") {\n    area : ;\n')
    monkeypatch.setenv("JAGGEDPIN_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(kit, "liberty_path", lambda lib=None, corner=None: bad)
    kit.forget()
    try:
        with pytest.raises(kit.KitError) as e:
            kit.header(kit.DEFAULT_LIB, "tt_025C_1v80")
    finally:
        kit.forget()
    assert str(bad) in str(e.value)


HDLL = "sky130_fd_sc_hdll"


@pytest.mark.parametrize("cell", ["inv_1", "inv_4", "nand2_8", "nand4_1", "nor3_2", "a21oi_1", "o21ai_2",
                                  "mux2i_1", "xnor2_1", "a211oi_1"])
def test_hdll_area_from_lef_equals_liberty_and_gds(cell):
    """hdll ships no .mag: layout_area comes from the LEF SIZE; it equals the shipped Liberty area and
    the FIXED_BBOX Magic read from the GDS boundary (build/layout, made by netlist.layout)."""
    a = kit.layout_area(f"{HDLL}__{cell}", HDLL)
    assert a == pytest.approx(kit.shipped_cell(f"{HDLL}__{cell}", HDLL).area, rel=1e-9)
    from jaggedpin.netlist.layout import mag_path
    text = mag_path(f"{HDLL}__{cell}", HDLL).read_text()
    x0, y0, x1, y1 = map(int, re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text).groups())
    assert "magscale 1 2" in text
    assert (x1 - x0) * (y1 - y0) * 0.005 ** 2 == pytest.approx(a, rel=1e-9)


def test_hdll_unknown_cell():
    with pytest.raises(kit.KitError, match=f"{HDLL}__a2111oi_0"):
        kit.layout_area(f"{HDLL}__a2111oi_0", HDLL)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"])
def test_hdll_header(corner):
    """hdll headers are read from nldm/*.lib.gz where they lie; values checked against the raw text."""
    import gzip
    text = "\n".join(gzip.open(kit.liberty_path(HDLL, corner), "rt").read().splitlines()[:400])
    h = kit.header(HDLL, corner)
    raw = dict((m.group(1), m.group(2)) for m in re.finditer(r"^\s*(\w+)\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.MULTILINE))
    assert h.slew_derate_from_library == float(raw["slew_derate_from_library"])
    assert h.default_operating_conditions == corner
    assert h.voltage == float(corner.split("_")[2].replace("v", "."))
