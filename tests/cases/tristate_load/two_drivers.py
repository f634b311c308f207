"""The run behind README's two-driver figures (issue 23): a tri-state driver on its rc netlist into a
capacitor, alone and with a second, disabled driver of the same cell on the net (its data input at 0 and
at 1), in ngspice; OpenSTA on the written Liberty with the same set_load and the second instance on the
net.  Usage: JAGGEDPIN_BUILD=<build> python two_drivers.py <cell short name> ...  (cells characterised, rc).
A measurement, not a test: tests/test_three_state.py holds the gate (one driver)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from jaggedpin import guards, kit, paths
from jaggedpin.check import tools
from jaggedpin.liberty.read import read_library
from jaggedpin.model import function as fn
from jaggedpin.netlist import netlist_path, spicefile
from jaggedpin.sim import models
from jaggedpin.sim.raw import read_raw

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
T0 = 50e-12


def cross(t, v, level, rising, after):
    s = (v - level) if rising else (level - v)
    k = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    return float(t[k] + (t[k + 1] - t[k]) * -s[k] / (s[k + 1] - s[k]))


def spice(cell, net, header, enable, disable, c_ext, slew, rising, second, work: Path):
    """Delay and 20-80% transition (s) of Z; second: the disabled driver's data input level, or None."""
    vdd = header.vdd
    full = slew / 0.6
    ports = spicefile.read(net).ports
    lib = models.subset_library(kit.process_section(header.corner), {d.model for d in spicefile.devices(net)},
                                work / "models")
    pg = {p: p.lower() for p in header.voltage_map}
    lvl = lambda v: "hi" if v else "lo"   # noqa: E731
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [f'.include "{lib}"', f'.include "{net.resolve()}"', f".temp {header.temperature}",
             ".option method=gear reltol=1e-4", *[f"v{p.lower()} {p.lower()} 0 {v}" for p, v in header.voltage_map.items()],
             f"vhi hi 0 {vdd}", "vlo lo 0 0", f"vin in 0 PWL(0 {v0} {T0} {v0} {T0 + full} {v1})"]
    c1 = {**pg, "A": "in", "Z": "z", **{p: lvl(v) for p, v in enable.items()}}
    lines.append("X1 " + " ".join(c1[p] for p in ports) + f" {cell}")
    if second is not None:
        c2 = {**pg, "A": lvl(second), "Z": "z", **{p: lvl(v) for p, v in disable.items()}}
        lines.append("X2 " + " ".join(c2[p] for p in ports) + f" {cell}")
    step = min(full / 50, 1e-12)
    lines += [f"cext z 0 {c_ext}", ".control", "set strict_errorhandling", "set filetype=binary",
              f"tran {step} {T0 + full + 4e-9} 0 {step}", "write out.raw v(in) v(z)", "quit", ".endc", ".end"]
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "net.sp").write_text("\n".join(lines) + "\n")
    guards.run("ngspice", ["ngspice", "-b", "net.sp"], work, guards.NGSPICE_S, capture_output=True, text=True)
    p = read_raw(work / "out.raw")[0]
    t, vi, vz = p["time"], p["v(in)"], p["v(z)"]
    out_rising = bool(vz[-1] > vdd / 2)
    d = cross(t, vz, vdd / 2, out_rising, T0) - cross(t, vi, vdd / 2, rising, T0)
    a = cross(t, vz, vdd * (0.2 if out_rising else 0.8), out_rising, T0)
    b = cross(t, vz, vdd * (0.8 if out_rising else 0.2), out_rising, a)
    return d, b - a


def sta(lib, header, cell, en_pin, enable, disable, c_ext, slew, second: bool, work: Path):
    """OpenSTA's delay and transition (s) of u1/Z per input edge; second: a disabled u2 on the net."""
    work.mkdir(parents=True, exist_ok=True)
    u2 = f"  {cell} u2 (.A(a2), .{en_pin}(t2), .Z(z));\n" if second else ""
    (work / "n.v").write_text(f"module n (a, t, a2, t2, z); input a, t, a2, t2; output z;\n"
                              f"  {cell} u1 (.A(a), .{en_pin}(t), .Z(z));\n{u2}endmodule\n")
    tu, cu = header.time_unit, header.capacitive_load_unit
    s = [f"read_liberty {lib}", f"read_verilog {work / 'n.v'}", "link_design n",
         f"set_input_transition {slew / tu:.9g} [get_ports a]", f"set_load {c_ext / cu:.9g} [get_ports z]",
         f"set_case_analysis {enable[en_pin]} [get_ports t]", f"set_disable_timing -from {en_pin} -to Z [get_cells u1]"]
    if second:
        s += [f"set_case_analysis {disable[en_pin]} [get_ports t2]", "set_disable_timing [get_cells u2]"]
    for e in ("rise", "fall"):
        s += [f'puts "jaggedpin-path {e}"', f"report_checks -{e}_from [get_ports a] -to [get_ports z] -unconstrained "
              "-fields {slew capacitance input_pin} -digits 6"]
    out = tools.run_sta("\n".join(s) + "\n", work)
    got = {}
    for e, path in tools.port_paths(out).items():
        _, incr, _, sl = next(p for p in path.points if p[0] == "u1/Z")
        got[e] = (incr * tu, sl * tu)
    return got, tools.problems(out)


def main(cells):
    build = paths.build_dir()
    header = kit.header()
    for short in cells:
        cell = f"{kit.DEFAULT_LIB}__{short}"
        lib = paths.out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{cell}.lib"
        net = netlist_path(cell, "rc", build)
        lh, ms = read_library(lib)
        m = next(x for x in ms if x.name == cell)
        z = m.pins["Z"]
        en_pin = next(p for p in m.inputs if p != "A")
        enable = next(s for s in fn.states([en_pin]) if not fn.eval_function(z.three_state, {**s, "A": 0}))
        disable = {en_pin: 1 - enable[en_pin]}
        print(f"{short}: Z rise {z.rise_capacitance * 1e15:.3f} fF, fall {z.fall_capacitance * 1e15:.3f} fF")
        work = Path(build) / "two_drivers" / short
        for slew in (0.05e-9, 0.5e-9):
            for c_ext in (1e-15, 10e-15):
                for second in (None, 0, 1):
                    timed, problems = sta(lib, lh, cell, en_pin, enable, disable, c_ext, slew, second is not None,
                                          work / f"sta_{slew}_{c_ext}_{second}")
                    for rising in (True, False):
                        d, tr = spice(cell, net, header, enable, disable, c_ext, slew, rising, second,
                                      work / f"sp_{slew}_{c_ext}_{second}_{rising}")
                        td, tt = timed["rise" if rising else "fall"]
                        print(f"  slew {slew * 1e12:4.0f} ps C {c_ext * 1e15:4.1f} fF second "
                              f"{'none' if second is None else 'A=' + str(second)} A {'rise' if rising else 'fall'}: "
                              f"delay ngspice {d * 1e12:7.2f} OpenSTA {td * 1e12:7.2f} ps ({(td - d) / d * 100:+6.2f}%), "
                              f"transition {tr * 1e12:7.2f} {tt * 1e12:7.2f} ps ({(tt - tr) / tr * 100:+6.2f}%)"
                              f"{' ' + str(problems) if problems else ''}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
