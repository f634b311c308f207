"""Netlists: plain vs Magic C-only vs corrected R+C, for a few hd cells."""
from __future__ import annotations

import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from jaggedpin.sim.runner import SPICEINIT

from jaggedpin import guards, kit
from jaggedpin.netlist import (NetlistError, devices, extract, net_capacitance, net_of,
                               netlist_path, plain_netlist, summary)
from jaggedpin.netlist.extract import ext_caps, join_floating, metal_resistors, place_caps, shorts_tcl
from jaggedpin.netlist.spicefile import parse, read

# probec_p_8: metal-resistor markers (shorts) on its met5 pads, painted as metal (extract.metal_resistors)
CELLS = ["sky130_fd_sc_hd__" + c for c in ("inv_1", "nand4_1", "a2111oi_0", "xnor2_1", "mux2i_1", "probec_p_8")]
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"     # inputs taken from the kit (fixtures/README.md)
AF = 1e-18



@pytest.fixture(scope="module")
def outdir(tmp_path_factory):
    return tmp_path_factory.mktemp("netlists")


@pytest.fixture(scope="module")
def extracted(outdir):
    cache = {}

    def get(cell):
        if cell not in cache:
            cache[cell] = extract(cell, outdir)
        return cache[cell]
    return get


def _mos_key(d, connections=False):
    key = (d.model, round(d.w * 1e9), round(d.l * 1e9), d.gate)
    return key + (tuple(sorted((d.drain, d.source))), d.bulk) if connections else key


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_like(cell, extracted):
    p = extracted(cell)
    plain = devices(p["plain"])
    for kind in ("c", "rc"):
        ex = devices(p[kind])
        assert len(ex) == len(plain)
        assert Counter(map(_mos_key, ex)) == Counter(map(_mos_key, plain))
        assert Counter(_mos_key(d, True) for d in ex) == Counter(_mos_key(d, True) for d in plain)
        assert all({"ad", "as", "pd", "ps"} <= d.params.keys() for d in ex)
        from jaggedpin.netlist.spicefile import circuit_signature   # the name-free measure agrees too
        assert circuit_signature(read(p[kind]))["devices"] == circuit_signature(read(p["plain"]))["devices"]


@pytest.mark.parametrize("cell", CELLS)
def test_rc_caps_equal_c(cell, extracted):
    p = extracted(cell)
    c, rc = net_capacitance(p["c"]), net_capacitance(p["rc"])
    assert set(rc) == set(c)
    for net in c:
        assert rc[net] == pytest.approx(c[net], abs=1 * AF), net
    assert len(read(p["rc"]).resistors) > 0


@pytest.mark.parametrize("cell", CELLS)
def test_no_cap_lost(cell, extracted, outdir):
    """Sum and negatives of the raw .ext caps survive into c and rc."""
    p = extracted(cell)
    c = read(p["c"])
    _, raw = ext_caps(outdir / "work" / cell / "last" / "c" / f"{cell}.ext", c.nodes())
    total = sum(v for *_, v in raw)
    for kind in ("c", "rc"):
        caps = [e.value for e in read(p[kind]).caps]
        assert sum(caps) == pytest.approx(total, abs=1 * AF)
    assert sorted(v for *_, v in raw if v < 0) == sorted(e.value for e in c.caps if e.value < 0)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_names(cell, extracted):
    p = extracted(cell)
    ports = read(p["plain"]).ports
    for kind in ("c", "rc"):
        assert read(p[kind]).ports == ports
        assert read(p[kind]).name == cell


def test_metal_resistor_markers():
    """tests/fixtures/metal_short.mag (lines of the kit's probe_p_8 and probec_p_8 layouts, its README;
    magscale 1 2: one file unit is half a lambda, one Magic internal unit): the rmetal1 and rm5 rects,
    in internal units, painted as metal1 and metal5; other layers are not markers."""
    rects = metal_resistors(FIXTURES / "metal_short.mag")
    assert rects == [(1, (100, 0, 101, 48)), (5, (250, 389, 854, 390)), (5, (872, -51, 912, -31))]
    tcl = shorts_tcl(rects).splitlines()
    assert tcl[0] == "snap internal" and tcl[-1] == "snap lambda"
    assert tcl[1:5] == ["box values 100 0 101 48", "paint metal1", "box values 250 389 854 390", "paint metal5"]
    assert shorts_tcl([]) == ""


# the lines of tests/fixtures/metal_short.mag its README says are in no kit file (changed or written for the test)
NOT_FROM_THE_KIT = {"timestamp 0", "rect 250 391 854 432", "rect 0 0 100 48", "<< rmetal1 >>",
                    "rect 100 0 101 48"}


def test_metal_short_fixture_is_what_its_readme_says():
    """tests/fixtures/README.md names the kit files metal_short.mag was taken from (under $PDK_ROOT):
    every line of the fixture but the ones it lists as changed or written for the test is a line of one
    of them, and each of those is in neither."""
    readme = (FIXTURES / "README.md").read_text()
    section = readme.split("## metal_short.mag", 1)[1].split("\n## ", 1)[0]
    named = re.findall(r"`(sky130A/libs\.ref/[^`]+\.mag)`", section)
    assert [Path(n).name for n in named] == ["sky130_fd_sc_hd__probe_p_8.mag", "sky130_fd_sc_hd__probec_p_8.mag"]
    kit_lines = set()
    for n in named:
        kit_lines |= set((kit.pdk_root() / n).read_text().splitlines())
    lines = (FIXTURES / "metal_short.mag").read_text().splitlines()
    assert NOT_FROM_THE_KIT <= set(lines)
    assert [ln for ln in lines if ln not in NOT_FROM_THE_KIT and ln not in kit_lines] == []
    assert not NOT_FROM_THE_KIT & kit_lines


def test_floating_net_joined_to_its_largest_coupling():
    """w# touches only capacitors: joined to VNB, the connected net it couples to most (285 aF); its
    cap to VNB goes, its caps to A and VPWR become caps to VNB, so A keeps its 6 aF; other caps stay."""
    caps = [("A", "w#", 1 * AF), ("w#", "VNB", 285 * AF), ("VPWR", "w#", 49 * AF), ("A", "VNB", 5 * AF),
            ("A", "VPWR", 2 * AF)]
    out, to = join_floating(caps, {"A", "VNB", "VPWR"})
    assert to == {"w#": "VNB"}
    assert out == [("A", "VNB", 1 * AF), ("VPWR", "VNB", 49 * AF), ("A", "VNB", 5 * AF), ("A", "VPWR", 2 * AF)]
    assert join_floating(caps[3:], {"A", "VNB", "VPWR"}) == (caps[3:], {})


def test_probe_cells_extract_without_their_shorts(extracted, outdir):
    """probe_p_8 and probec_p_8: Magic's extresist segfaulted on their metal-resistor markers; painted
    as metal, both extract, the .ext of either run holds no metal resistor, and the netlists keep the
    kit's devices (the kit's netlist has no resistor there either)."""
    for cell in ("sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__probec_p_8"):
        p = extracted(cell)
        assert metal_resistors(kit.mag_path(cell))
        for kind in ("c", "rc"):
            ext = (outdir / "work" / cell / "last" / kind / f"{cell}.ext").read_text()
            assert "res_generic_m" not in ext
            assert not [d for d in devices(p[kind]) if "res_generic_m" in d.model]
            assert len(devices(p[kind])) == len(devices(p["plain"])) == 22


def test_stack_nodes_named(extracted):
    p = extracted("sky130_fd_sc_hd__nand4_1")
    nodes = read(p["rc"]).nodes()
    for net in ("a_109_47", "a_193_47", "a_277_47"):
        assert any(net_of(n) == net for n in nodes), net
    assert not any("#" in n for n in nodes)


def test_place_caps_keeps_negative_and_totals():
    """Synthetic: a net with no bare node, a negative coupling cap, zero weights."""
    rc = parse(".subckt t A B VNB\nR0 A A.n0 10\nR1 n1.t0 n1.t1 5\nR2 B n1.t0 1\n.ends\n")
    caps = [("A", "VNB", 10 * AF), ("n1#", "VNB", 4 * AF), ("A", "n1#", -2 * AF), ("B", "n1#", 3 * AF)]
    placed = place_caps(rc, caps, "VNB", {"A": 1 * AF, "A.n0": 3 * AF, "n1.t0": -1 * AF})
    assert (("A", "VNB", 2.5 * AF) in placed) and (("A.n0", "VNB", 7.5 * AF) in placed)
    assert [v for a, b, v in placed if a.startswith("n1") and b == "VNB"] == [2 * AF, 2 * AF]
    assert ("A", "n1.t1", -2 * AF) in placed  # negative kept, net to net, at the anchors
    tot = {}
    for a, b, v in placed:
        for n in {net_of(a), net_of(b)}:
            tot[n] = tot.get(n, 0) + v
    assert tot == pytest.approx({"A": 8 * AF, "n1": 5 * AF, "VNB": 14 * AF, "B": 3 * AF})


def test_plain_and_unknown_cell():
    text = plain_netlist("sky130_fd_sc_hd__inv_1")
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ") and text.rstrip().endswith(".ends")
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__nosuch_9"):
        plain_netlist("sky130_fd_sc_hd__nosuch_9")
    with pytest.raises((NetlistError, kit.KitError), match="sky130_fd_sc_hd__nosuch_9"):
        extract("sky130_fd_sc_hd__nosuch_9", Path("build/unused"))


def test_cell_without_layout(tmp_path, monkeypatch):
    ref = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    (ref / "spice").mkdir(parents=True)
    (ref / "spice" / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__ghost_1 A Y\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"sky130_fd_sc_hd__ghost_1: no layout"):
        extract("sky130_fd_sc_hd__ghost_1", tmp_path / "out")


def test_netlist_path():
    assert netlist_path("x", "rc") == Path("build/netlists/sky130_fd_sc_hd/x.rc.spice")
    with pytest.raises(NetlistError):
        netlist_path("x", "lumped")


def test_summary(tmp_path, extracted, outdir):
    cell = "sky130_fd_sc_hd__nand4_1"
    extracted(cell)
    # summary reads <build>/netlists/<lib>/; point it at a build folder holding our outputs
    build = tmp_path / "b"
    dst = netlist_path(cell, "rc", build).parent
    dst.mkdir(parents=True)
    for k in ("plain", "c", "rc"):
        shutil.copy(outdir / f"{cell}.{k}.spice", dst)
    s = summary(cell, build=build)
    assert s["plain"]["devices"] == s["c"]["devices"] == s["rc"]["devices"] == 8
    assert s["plain"]["C"] == 0 and s["c"]["R"] == 0 and s["rc"]["R"] > 0
    for pin, c in s["c"]["pin_cap"].items():
        assert s["rc"]["pin_cap"][pin] == pytest.approx(c, abs=AF)
    assert s["c"]["pin_cap"]["A"] > 0


@pytest.mark.parametrize("vin,high", [(0.0, True), (1.8, False)])
def test_ngspice_parses_rc(vin, high, extracted, tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    rc = extracted(cell)["rc"]
    assert read(rc).ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]  # order used by the deck
    models = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = (CASES / "inv_op.sp").read_text()
    for k, v in {"@MODELS@": str(models), "@NETLIST@": str(rc.resolve()),
                 "@CELL@": cell, "@VIN@": str(vin)}.items():
        deck = deck.replace(k, v)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    r = guards.run("ngspice", ["ngspice", "-b", "deck.sp"], tmp_path, guards.NGSPICE_S, capture_output=True,
                   text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    m = re.search(r"VOUT\s+([-+0-9.eE]+)", r.stdout)
    assert m, r.stdout[-2000:]
    vout = float(m.group(1))
    assert (vout > 1.7) if high else (vout < 0.1), vout


# --- hdll: no .mag and no per-cell spice: GDS extraction and CDL plain netlists ------------------

HDLL = "sky130_fd_sc_hdll"
HDLL_CELLS = [f"{HDLL}__{c}" for c in ("inv_1", "inv_4", "nand2_8", "nand4_1", "nor3_2", "a21oi_1",
                                       "o21ai_2", "mux2i_1", "xnor2_1", "a211oi_1")]


def _cdl_block(cell):
    """Ports and (model, w, l, count) of a cell straight from the kit's CDL text (regex, not netlist.cdl)."""
    text = kit.cdl_path(HDLL).read_text()
    block = re.search(rf"^\.SUBCKT {cell} (.*?)$(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    ports = block.group(1).split()
    mos = Counter()
    for m in re.finditer(r"^M\S+ \S+ \S+ \S+ \S+ (\S+) m=(\d+) w=([0-9.]+) l=([0-9.]+)", block.group(2), re.MULTILINE):
        mos["sky130_fd_pr__" + m.group(1), round(float(m.group(3)) * 1000), round(float(m.group(4)) * 1000)] += int(m.group(2))
    return ports, mos


@pytest.fixture(scope="module")
def hdll_extracted(outdir):
    cache = {}

    def get(cell):
        if cell not in cache:
            cache[cell] = extract(cell, outdir / HDLL, HDLL)
        return cache[cell]
    return get


@pytest.mark.parametrize("cell", HDLL_CELLS)
def test_hdll_devices_and_ports_agree(cell, hdll_extracted):
    """GDS-extracted (c, rc) and CDL-converted (plain) netlists: same ports in the CDL's order,
    same devices (model, w, l) with the same connections, internal net names aside; the plain
    device counts and sizes equal the CDL text's m= sums read by regex."""
    from jaggedpin.netlist.spicefile import circuit_signature
    p = hdll_extracted(cell)
    ports, mos = _cdl_block(cell)
    plain = read(p["plain"])
    assert plain.ports == ports
    assert Counter((d.model, round(d.w * 1e9), round(d.l * 1e9)) for d in plain.devices) == mos
    ref = circuit_signature(plain)
    for kind in ("c", "rc"):
        s = read(p[kind])
        assert s.ports == ports and s.name == cell
        sig = circuit_signature(s)
        assert sig["count"] == ref["count"] and sig["nets"] == ref["nets"], kind
        assert sig["devices"] == ref["devices"], kind
        assert all({"ad", "as", "pd", "ps"} <= d.params.keys() for d in s.devices)


def test_signature_catches_a_moved_device(hdll_extracted):
    """The name-free comparison is not blind: one gate moved, one width changed, differ."""
    from jaggedpin.netlist.spicefile import circuit_signature
    p = hdll_extracted(f"{HDLL}__nand4_1")
    plain = read(p["plain"])
    ref = circuit_signature(plain)["devices"]
    text = p["plain"].read_text()
    line = next(l for l in text.splitlines() if " C " in l and "nfet" in l)
    moved = parse(text.replace(line, line.replace(" C ", " D ")))
    assert circuit_signature(moved)["devices"] != ref
    wider = parse(text.replace(line, line.replace("w=0.65", "w=0.7")))
    assert circuit_signature(wider)["devices"] != ref


def test_cdl_conversion(tmp_path):
    """CDL specifics: `$` comments, '+' lines, `/` in X calls, m= fingers, unit suffixes, model prefix."""
    from jaggedpin.netlist.cdl import to_spice
    cdl = CASES / "cdl_case.cdl"
    text = to_spice("demo_nand2", cdl)
    s = parse(text, "demo_nand2")
    assert s.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [d.name for d in s.devices] == ["XP0_1", "XP0_2", "XP1", "XN0", "XN1", "XI0"]
    mos = [d for d in s.devices if d.model.startswith("sky130_fd_pr__")]
    assert [(d.model[14:], round(d.w * 1e9), round(d.l * 1e9)) for d in mos] == [
        ("pfet_01v8_hvt", 1000, 180), ("pfet_01v8_hvt", 1000, 180), ("pfet_01v8_hvt", 1000, 180),
        ("nfet_01v8", 650, 150), ("nfet_01v8", 650, 150)]
    assert s.devices[-1].nodes == ["Y", "VGND"] and s.devices[-1].model == "demo_load"
    assert "$" not in text and "sa=" not in text and " / " not in text
    with pytest.raises(NetlistError, match=r"demo_bad: element DI0"):
        to_spice("demo_bad", cdl)
    with pytest.raises(NetlistError, match=r"demo_tiny: MN0 w=0.65e-6"):
        to_spice("demo_tiny", cdl)   # a bare number in metres is caught, not scaled by 1u again
    with pytest.raises(NetlistError, match="demo_none"):
        to_spice("demo_none", cdl)


def test_hdll_has_no_a2111oi():
    """hdll ships no a2111oi (its stand-in, a211oi_1, is chosen in reports/hdll.md)."""
    with pytest.raises(NetlistError, match=f"{HDLL}__a2111oi_0"):
        plain_netlist(f"{HDLL}__a2111oi_0", HDLL)
    assert "a2111oi" not in kit.cdl_path(HDLL).read_text()
