"""Stack Elmore checks: the stack walk and the estimate against closed-form sums, then nand4_1 and
a2111oi_0 against ngspice: the stack and node names the extraction gives, and the figures the
report states."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from jaggedpin import paths
from jaggedpin.studies import elmore


def fet(name, d, g, s, model="sky130_fd_pr__nfet_01v8", w=0.65):
    return SimpleNamespace(name=name, drain=d, gate=g, source=s, model=model, params={"w": w, "l": 0.15})


def test_chain_walks_a_nand3_stack_and_refuses_a_branch():
    devs = [fet("X0", "n1", "C", "VGND"), fet("X1", "n2", "B", "n1"), fet("X2", "Y", "A", "n2"),
            fet("X3", "Y", "A", "VPWR", "sky130_fd_pr__pfet_01v8_hvt")]
    ch = elmore.chain(devs, False, "VGND", "Y")
    assert [p.above for p in ch] == ["n1", "n2", "Y"]
    assert [p.devices[0].gate for p in ch] == ["C", "B", "A"]
    branch = devs + [fet("X4", "n1", "D", "n9")]
    assert elmore.chain(branch, False, "VGND", "Y") is None


def test_estimate_is_the_textbook_sum():
    """Equal R, input at the rail end: 0.69 R (C1 + 2 C2 + 3 C3 + 4 CL); 1k, (1, 2, 3, 10) fF ->
    0.69 * 1e3 * (1 + 4 + 9 + 40) fF = 37.26 ps."""
    st = SimpleNamespace()
    t = elmore.estimate(st, None, [1e3] * 4, [1e-15, 2e-15, 3e-15, 10e-15])
    assert t == pytest.approx(0.69 * 1e3 * 54e-15, rel=1e-6, abs=0)


def test_channel_caps_split_half_to_each_node():
    """Four positions, one transistor on at each: nodes 1..3 get two halves, the output one."""
    pos = [elmore.Position(i + 1, [fet(f"X{i}", "a", g, "b")], "b", "a") for i, g in enumerate("DCBA")]
    st = elmore.Stack("c", False, "VGND", "Y", pos)
    case = elmore.Case("D", 1, {"A": 1, "B": 1, "C": 1}, True)
    assert elmore.channel_caps(st, case, 1.0) == pytest.approx([1.0, 1.0, 1.0, 0.5])


@pytest.fixture(scope="module")
def studies(tmp_path_factory):
    return elmore.run(build=paths.build_dir(), reports=tmp_path_factory.mktemp("reports"), log=lambda m: None)


def test_stacks_from_the_extraction(studies):
    nand4, a2111 = studies["studies"]
    assert not nand4["stack"].pfet and nand4["stack"].rail == "VGND"
    assert [sorted({d.gate for d in p.devices}) for p in nand4["stack"].positions] == [["D"], ["C"], ["B"], ["A"]]
    assert nand4["stack"].nodes == ["a_109_47", "a_193_47", "a_277_47", "Y"]
    assert a2111["stack"].pfet and a2111["stack"].rail == "VPWR"
    assert [sorted({d.gate for d in p.devices}) for p in a2111["stack"].positions] == [["A1", "A2"], ["B1"], ["C1"], ["D1"]]


def test_measured_r_and_c_are_physical(studies):
    """R_eq of a minimum-ish nfet in the kΩ range, the hvt pfet slower; device C of an internal
    node well above its wiring-only extraction (junctions are in the models)."""
    nand4, a2111 = studies["studies"]
    r_n = list(nand4["r_eq"].values())
    r_p = list(a2111["r_eq"].values())
    assert all(1e3 < r < 2e4 for r in r_n) and all(r > max(r_n) for r in r_p)
    for s in (nand4, a2111):
        for n, c in zip(s["stack"].nodes[:-1], s["c_full"][:-1]):
            assert c > 1.2 * s["wire_c"][n], (s["cell"], n)


def test_position_order_and_errors(studies, summary):
    """SPICE: the input next to the output is the fastest (the nodes below it are already at the rail);
    the device-C estimate is closer to SPICE than the wiring-C one, on average."""
    for s in studies["studies"]:
        rows = s["rows"]
        for (_, _), g in rows.groupby(["slew_name", "load_fF"]):
            top = g[g.position == g.position.max()].spice_ps.min()
            assert top <= g[g.position < g.position.max()].spice_ps.min()
        wire, dev = rows.err_wire_pct.abs().mean(), rows.err_device_pct.abs().mean()
        summary(f"elmore {s['cell'].split('__')[-1]}: mean |err| wire C / device C", f"{wire:.0f}% / {dev:.0f}%",
                "reported", True)
        assert dev < wire
        assert np.isfinite(rows[["spice_ps", "elmore_wire_ps", "elmore_device_ps", "elmore_channel_ps"]].values).all()
    assert studies["report"].is_file()
