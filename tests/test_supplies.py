"""Supply pins of cells with a second supply (lpflow kapwr cells, level shifters, isolation cells):
pg_type from the transistors, each signal pin's related_power_pin / related_ground_pin from the
transistors it drives or is driven by, and antenna_diode_type; all from the netlists, no simulation.

References: a two-supply buffer written for the test (tests/cases/two_supply_buf.spice, answers in its header) and
the shipped Liberty of every lpflow cell, diode_2 and the bleeder.  Where the shipped attribute is
design intent the netlist cannot show, the difference is named here (INTENT) and must stay exactly
that: any other difference fails, and so does an INTENT entry that no longer differs.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from jaggedpin import kit
from jaggedpin.characterize.ports import (CellPorts, CharacterizeError, antenna_diode_type, cell_ports,
                                          pg_pin_types, related_supplies)
from jaggedpin.liberty import read
from jaggedpin.netlist import plain_netlist, spicefile

CASES = Path(__file__).parent / "cases"
HD = "sky130_fd_sc_hd__"

# shipped attributes that are intent, not circuit: KAPWR is `backup_power` (the always-on supply)
# though it powers the kapwr cells' transistors as VPWR powers others'; the SLEEP input of
# isobufsrckapwr_16 is `always_on` with related_power_pin KAPWR, while the only pfets it gates
# (X1, X34, X36) are on VPWR.  Ours: primary_power and VPWR.
INTENT = {f"{c} pg KAPWR": ("primary_power", "backup_power") for c in
          [f"lpflow_clkbufkapwr_{d}" for d in (1, 2, 4, 8, 16)] + [f"lpflow_clkinvkapwr_{d}" for d in (1, 2, 4, 8, 16)]
          + [f"lpflow_decapkapwr_{d}" for d in (3, 4, 6, 8, 12)] + ["lpflow_isobufsrckapwr_16"]}
INTENT["lpflow_isobufsrckapwr_16 pin SLEEP"] = (("VPWR", "VGND"), ("KAPWR", "VGND"))


def _netlist(cell: str, tmp: Path) -> Path:
    p = tmp / f"{cell}.plain.spice"
    p.write_text(plain_netlist(cell))
    return p


def test_two_supply_buffer_answers():
    net = CASES / "two_supply_buf.spice"
    cp = cell_ports("jp_two_supply_buf", net, kit.header())
    devs = spicefile.devices(net)
    types = pg_pin_types(devs, cp.pg_pins)
    assert types == {"VGND": "primary_ground", "VPB": "nwell", "VPWRIN": "primary_power", "VPWR": "primary_power"}
    assert related_supplies(cp.cell, devs, cp, types) == {"A": ("VPWRIN", "VGND"), "X": ("VPWR", "VGND")}
    assert antenna_diode_type(devs, cp, types) is None


def test_a_pin_reaching_two_supplies_is_refused():
    """The output's pull-up made to reach both VPWR and VPWRIN: refused by name, not guessed."""
    text = (CASES / "two_supply_buf.spice").read_text().replace(".ends", "X4 X n1 VPWRIN VPB sky130_fd_pr__pfet_01v8_hvt "
                                                                        "w=1e+06u l=150000u\n.ends")
    sub = spicefile.parse(text)
    cp = CellPorts("jp_two_supply_buf", sub.ports, ["A"], ["X"], ["VGND", "VPB", "VPWRIN", "VPWR"])
    types = pg_pin_types(sub.devices, cp.pg_pins)
    with pytest.raises(CharacterizeError, match="jp_two_supply_buf: pin X relates to power pins .'VPWR', 'VPWRIN'."):
        related_supplies(cp.cell, sub.devices, cp, types)


@pytest.fixture(scope="module")
def shipped():
    parsed = read.parse(kit.liberty_path())
    s = lambda x: read._strip(x) if x is not None else None
    out = {}
    for g in parsed.get_groups("cell"):
        name = s(g.args[0])
        if "lpflow" in name or name in (HD + "diode_2", HD + "inv_1", HD + "conb_1"):
            out[name] = ({s(p.args[0]): s(p["pg_type"]) for p in g.get_groups("pg_pin")},
                         {s(p.args[0]): (s(p["related_power_pin"]), s(p["related_ground_pin"])) for p in g.get_groups("pin")},
                         s(g["antenna_diode_type"]))
    return out


def test_supplies_against_shipped(shipped, tmp_path, summary):
    """Every lpflow cell (kapwr, isolation, level shifters, bleeder), diode_2, inv_1, conb_1: pg_type
    of every supply pin and related pins of every signal pin as the shipped Liberty, except INTENT."""
    header, diffs = kit.header(), {}
    for cell, (pg, pins, _) in shipped.items():
        net = _netlist(cell, tmp_path)
        cp = cell_ports(cell, net, header)
        devs = spicefile.devices(net)
        types = pg_pin_types(devs, cp.pg_pins, kit.lef_pins(cell))
        short = cell.removeprefix(HD)
        diffs.update({f"{short} pg {p}": (t, pg.get(p)) for p, t in types.items() if pg.get(p) != t})
        rel = related_supplies(cell, devs, cp, types)
        diffs.update({f"{short} pin {p}": (r, pins.get(p)) for p, r in rel.items() if pins.get(p) != r})
        assert set(types) == set(pg) and set(rel) == set(pins), cell
    summary("supply pins vs shipped (lpflow, diode, tie)", f"{len(shipped)} cells, {len(diffs)} intent differences",
            "INTENT only", diffs == INTENT)
    assert diffs == INTENT


def test_antenna_diode_type(tmp_path):
    """diode_2: its diode (pwell to n-diffusion) runs from DIODE to VNB, a pwell pin: ground."""
    cell = HD + "diode_2"
    net = _netlist(cell, tmp_path)
    cp = cell_ports(cell, net, kit.header())
    devs = spicefile.devices(net)
    assert antenna_diode_type(devs, cp, pg_pin_types(devs, cp.pg_pins, kit.lef_pins(cell))) == "ground"


def test_kit_netlist_with_an_open_node_is_refused(tmp_path):
    """lpflow_lsbuf_lh_isowell_4: the kit's SPICE netlist gives nine nfets the source a_424_82#, which
    reaches no supply, where the layout has VGND (Magic's netlist of it has no such net).  From the
    plain netlist its output cannot be pulled low: refused in DC, naming the state and the voltages,
    and a row of GAPS.md; the extracted netlist has no open node."""
    from jaggedpin.characterize.cell import characterize_cell
    from jaggedpin.netlist import extract
    from jaggedpin.report import gaps, library
    cell = HD + "lpflow_lsbuf_lh_isowell_4"
    paths = extract(cell, tmp_path / "netlists" / kit.DEFAULT_LIB)
    plain = spicefile.read(paths["plain"])
    assert sum("a_424_82#" in d.nodes for d in plain.devices) == 9
    assert not any("a_424_82" in n for n in spicefile.read(paths["c"]).nodes())
    # its layout has an untapped well, w_n38_261#, that only capacitors touch: joined to VNB
    # (netlist.extract.join_floating), every signal net keeps the capacitance Magic gave it
    from jaggedpin.netlist.extract import ext_caps
    from jaggedpin.netlist.spicefile import net_capacitance, net_of
    c = spicefile.read(paths["c"])
    _, raw = ext_caps(tmp_path / "netlists" / kit.DEFAULT_LIB / "work" / cell / "last" / "c" / f"{cell}.ext", c.nodes())
    assert any("w_n38_261" in n for a, b, _ in raw for n in (a, b))
    for kind in ("c", "rc"):
        assert not any("w_n38_261" in n for n in spicefile.read(paths[kind]).nodes())
        total = net_capacitance(paths[kind])
        for net in ("A", "X", "a_505_297", "a_620_911", "a_714_47", "a_1032_911"):
            assert total[net] == pytest.approx(sum(v for a, b, v in raw if net in (net_of(a), net_of(b))), abs=1e-21)
    with pytest.raises(CharacterizeError, match=r"lsbuf_lh_isowell_4 logic A=1 outputs pulled up: output X at "
                                                r"1\.800 V pulled up and 1\.0\d\d V pulled down"):
        characterize_cell(cell, kind="plain", build=tmp_path, log=lambda m: None)
    assert gaps.find(library.gap_id(kit.DEFAULT_CORNER, cell, "plain")) is not None


def test_a_swing_between_other_supplies_is_refused_by_name():
    """A pin related to a supply at another voltage than the corner's vdd (a level shifter's low side) is
    refused in one line naming the cell, the pin and each supply with its voltage (no other error on the way)."""
    from types import SimpleNamespace

    import pytest

    from jaggedpin.characterize.cell import _check_swing
    from jaggedpin.characterize.ports import CharacterizeError
    h = SimpleNamespace(voltage_map={"VPWR": 1.8, "LOWLVPWR": 1.2, "VGND": 0.0}, vdd=1.8, corner="tt_025C_1v80")
    with pytest.raises(CharacterizeError, match=r"lsbuf \(rc\): pins \['A'\] relate to supplies "
                                                r"\{'LOWLVPWR': 1.2, 'VGND': 0.0\} other than 0 and 1.8 V"):
        _check_swing("lsbuf", "rc", h, {"A": ("LOWLVPWR", "VGND"), "X": ("VPWR", "VGND")})
    _check_swing("lsbuf", "rc", h, {"X": ("VPWR", "VGND")})
