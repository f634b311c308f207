"""Cells without timing: tie (conb_1), antenna diode (diode_2), decap (decap_3), bleeder
(lpflow_bleeder_1, whose sky130_fd_pr__special_nfet_01v8 the binned library defines in nfet_01v8's
model file), characterised from their extracted netlists.

References: the shipped Liberty (functions "1"/"0", the DIODE pin's capacitance within 25%),
the kit's LEF (pg_type of well pins that touch no transistor), OpenSTA reading the files silently,
and the error a user gets for a transistor model the binned ngspice library does not define.
"""
from __future__ import annotations


import pytest

from jaggedpin import kit
from jaggedpin.characterize.cell import characterize_cell
from jaggedpin.characterize.ports import CharacterizeError
from jaggedpin.check import tools
from jaggedpin.errors import JaggedpinError
from jaggedpin.liberty.read import read_models
from jaggedpin.netlist import netlist_path, plain_netlist
from jaggedpin.netlist.spicefile import diode_units
from jaggedpin.paths import out_dir
from jaggedpin.report import accuracy, bounds, gaps, library

HD = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("static")
    with pytest.MonkeyPatch.context() as mp:      # the module's build folder, restored after the module
        mp.setenv("JAGGEDPIN_BUILD", str(b))
        for c in ("conb_1", "diode_2", "decap_3", "lpflow_bleeder_1"):
            characterize_cell(HD + c, build=b, log=lambda m: None)
        yield b


def _model(build, cell):
    return read_models(out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{HD}{cell}.lib")[0]


def test_tie_cell_functions_from_dc(build):
    """conb_1 (two poly resistors): HI = "1" and LO = "0" from its own DC operating point; its well
    pins touch no transistor, so their pg_type comes from the LEF (nwell, pwell)."""
    m = _model(build, "conb_1")
    assert m.pins["HI"].function == "1" and m.pins["LO"].function == "0"
    assert m.inputs == [] and not any(p.timing for p in m.pins.values())
    assert {k: v.pg_type for k, v in m.pg_pins.items()} == {"VGND": "primary_ground", "VNB": "pwell",
                                                            "VPB": "nwell", "VPWR": "primary_power"}


def test_diode_pin_capacitance_against_shipped(build, gate):
    """diode_2: DIODE is an input (it touches only the diode); its capacitance from its own ramps is
    within 25% of the shipped value, and rise and fall agree (a junction, no Miller charge)."""
    pin = _capacitance_within_25pct(build, "diode_2", "DIODE", gate)
    assert pin.rise_capacitance == pytest.approx(pin.fall_capacitance, rel=0.05)


def capacitance_verdict(cell: str, name: str, ours: float, shipped: float) -> bounds.Verdict:
    """A pin's capacitance (F) against the shipped value: |error| within 25% (bounds.PINCAP_STATIC), an
    accuracy figure (pincap/..., never a GAPS.md row); the real check and its just-past cases call it."""
    err = (ours - shipped) / shipped * 100
    return bounds.judge(accuracy.pincap_id(kit.DEFAULT_CORNER, kit.DEFAULT_LIB, "rc", f"{cell}/{name}"),
                        f"{cell} {name} capacitance vs shipped", abs(err), bounds.PINCAP_STATIC,
                        detail=f"{ours * 1e15:.3f} fF vs shipped {shipped * 1e15:.3f} fF, {err:+.1f}%", rows=[])


def _capacitance_within_25pct(build, cell, name, gate):
    """A pin's capacitance against the shipped value: within 25%, judged into the CI summary; the pin."""
    pin, ship = _model(build, cell).pins[name], kit.shipped_cell(HD + cell).pins[name]
    gate([capacitance_verdict(cell, name, pin.capacitance, ship.capacitance)])
    return pin


@pytest.mark.parametrize("err, status", [(s * (b + d), "FAIL" if d > 0 else "pass")
                                         for b in [bounds.PINCAP_STATIC.value] for s in (+1, -1) for d in (0.1, -0.1)],
                         ids=["static-pincap-+25.1%-fails", "static-pincap-+24.9%-passes",
                              "static-pincap--25.1%-fails", "static-pincap--24.9%-passes"])
def test_static_pincap_gate(err, status):
    """The pin-capacitance gate of a cell without timing on hand-made values (no build): just past 25%
    either side FAILs, just inside passes; a shipped value of zero (no reference) and a missing figure
    FAIL."""
    shipped = 1.0e-15
    v = capacitance_verdict("diode_2", "DIODE", shipped * (1 + err / 100), shipped)
    assert v.status == status and v.gap_id == f"pincap/{kit.DEFAULT_CORNER}/{kit.DEFAULT_LIB}/rc/diode_2/DIODE", v
    assert capacitance_verdict("diode_2", "DIODE", float("nan"), shipped).status == "FAIL"


def test_diode_antenna_attribute_in_liberty(build):
    """diode_2's Liberty says what kind of antenna diode it is: its diode runs from DIODE to the pwell
    pin VNB, so antenna_diode_type is ground (read back from the written file; the shipped Liberty has
    no such attribute, and OpenSTA reads ours silently: test_decap_has_no_pins_and_opensta_reads_all)."""
    m = _model(build, "diode_2")
    assert m.antenna_diode_type == "ground"
    assert (m.pins["DIODE"].related_power_pin, m.pins["DIODE"].related_ground_pin) == ("VPWR", "VGND")
    assert _model(build, "conb_1").antenna_diode_type is None


def test_diode_units_in_um():
    """The kit's diode area/perim (no unit suffix) become um^2 and um; other lines are untouched."""
    text = plain_netlist(HD + "diode_2")
    assert "perim=2.64 area=0.4347" in text
    line = "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    assert diode_units(line) == line


def test_decap_has_no_pins_and_opensta_reads_all(build, tmp_path):
    """decap_3 is a cell with area and pg_pins only; OpenSTA reads the three files with no warning."""
    m = _model(build, "decap_3")
    assert m.pins == {} and m.area == pytest.approx(kit.shipped_cell(HD + "decap_3").area)
    libs = [out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{HD}{c}.lib"
            for c in ("conb_1", "diode_2", "decap_3")]
    for k, p in enumerate(libs):
        out = tools.run_sta(f"read_liberty {p}\nputs [get_full_name [get_lib_cells */{p.stem}]]\n", tmp_path / str(k))
        assert p.stem in out and tools.problems(out) == []


def test_model_the_library_lacks_is_named(tmp_path):
    """A transistor model the binned section does not define is named before any simulation."""
    from jaggedpin.sim import models
    with pytest.raises(kit.KitError, match="section tt defines no sky130_fd_pr__nfet_nokit"):
        models.subset_library("tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_nokit"}, tmp_path)


def test_bleeder_found_in_a_host_file(build, gate):
    """lpflow_bleeder_1's five transistors are sky130_fd_pr__special_nfet_01v8, which the binned section
    defines in sky130_fd_pr__nfet_01v8's model file (sim.models): it is characterised; its SHORT pin's
    capacitance is within 25% of the shipped value."""
    _capacitance_within_25pct(build, "lpflow_bleeder_1", "SHORT", gate)


def _listed(cell):
    """A cell that cannot be characterised yet is a row of GAPS.md for each netlist kind."""
    for kind in ("rc", "plain"):
        gid = library.gap_id(kit.DEFAULT_CORNER, cell, kind)
        assert gaps.find(gid) is not None, f"{gid}: not a row of GAPS.md"


def test_sequential_refused_by_its_family():
    """A flop of a family not built yet (characterize.sequential.BUILT_FAMILIES) is refused by name."""
    with pytest.raises(CharacterizeError, match="dfrtp_1: a sequential cell of family dfrtp .*ff group"):
        characterize_cell(HD + "dfrtp_1", log=lambda m: None)


def test_spare_cell_refused_by_name(tmp_path):
    """macro_sparecell instantiates seven standard cells: its plain netlist is refused as hierarchical
    without a Magic run, and its R+C extraction fails with Magic's segfault named; each run leaves
    <cell>.error.json for the library report (GAPS.md holds both rows)."""
    cell = HD + "macro_sparecell"
    with pytest.raises(CharacterizeError, match=r"macro_sparecell: Xsky130_fd_sc_hd__\w+ is a cell .*hierarchical"):
        characterize_cell(cell, kind="plain", build=tmp_path, log=lambda m: None)
    assert not (tmp_path / "netlists" / kit.DEFAULT_LIB / f"{cell}.rc.spice").exists()
    with pytest.raises(JaggedpinError, match="macro_sparecell: Magic R.C extraction failed .killed by SIGSEGV"):
        characterize_cell(cell, kind="rc", build=tmp_path, log=lambda m: None)
    for kind in ("plain", "rc"):
        assert (out_dir(tmp_path, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, kind) / f"{cell}.error.json").is_file()
    _listed(cell)


def test_merge_of_all_cells_reads_models_only(build, tmp_path):
    """`jaggedpin merge` without cell names merges every model in the folder, not the .stats.json and
    .error.json files beside them (a failed cell leaves one); OpenSTA reads the result silently."""
    from jaggedpin.liberty.merge import merge
    with pytest.raises(CharacterizeError):
        characterize_cell(HD + "dfrtp_1", build=build, log=lambda m: None)
    folder = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc")
    assert (folder / f"{HD}dfrtp_1.error.json").is_file()
    path = merge(None, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc", build, tmp_path / "all.lib")
    assert sorted(m.name for m in read_models(path)) == [HD + c for c in ("conb_1", "decap_3", "diode_2",
                                                                           "lpflow_bleeder_1")]
    out = tools.run_sta(f"read_liberty {path}\n", tmp_path)
    assert tools.problems(out) == []
