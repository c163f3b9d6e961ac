"""The transmission gate and MiM array benches against hand calculations."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def netlist(tcl, generator, cell, parameters):
    result = tcl(f"""
        set layout [reuprim::{generator}_layout {{{parameters}}}]
        set capacitors [expr {{[dict exists $layout capacitors] ? [dict get $layout capacitors] : {{}}}}]
        puts [reuprim::netlist_text {cell} [dict get $layout ports] [dict get $layout devices] $capacitors]
    """)
    assert result.code == 0, result.err
    return result.out


def run_deck(tmp_path, lines, timeout=120):
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE))
    assert completed.returncode == 0 and figures, completed.stdout + completed.stderr
    return {name: float(value) for name, value in figures.items()}


def bench(name, tmp_path, cell_netlist):
    body = (ROOT / "benches" / "primitives" / f"{name}.sp").read_text().splitlines()[1:]
    return run_deck(tmp_path, [
        f"{name} bench against a hand calculation",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8",
        cell_netlist,
        *body,
    ])


def test_mim_capacitance_and_ratio_match_the_area(tcl, tmp_path):
    cell = netlist(tcl, "mimarray", "mimarray_u30_r2x1", "unit 30 ratio {2 1}")
    figures = bench("mimarray", tmp_path, cell)
    expected = 2 * 2.0e-15 * (30 + 0.15) ** 2
    print(figures, expected)
    assert figures["c1_f"] == pytest.approx(expected, rel=0.01)
    assert figures["ratio_error_pct"] < 0.01


def test_gate_resistance_matches_the_channel_conductances(tcl, tmp_path):
    cell = netlist(tcl, "tgate", "tgate_n2_p4_l0p15_f22x22", "wn 2 wp 4 l 0.15 nfn 22 nfp 22 ring 0.5")
    (tmp_path / "bench").mkdir()
    figures = bench("tgate", tmp_path / "bench", cell)
    conductance = run_deck(tmp_path, [
        "channel conductances of the gate's devices from 0.7 V to 1.1 V",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "vpass a 0 0.9",
        "vgate en 0 1.8",
        "xn a en a 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "xp a 0 a en sky130_fd_pr__pfet_01v8 w=4 l=0.15",
        ".control",
        "set worst = 0",
        "foreach level 0.7 0.8 0.9 1.0 1.1",
        "  alter vpass dc = $level",
        "  op",
        "  let ron = 1 / (22 * (@m.xn.msky130_fd_pr__nfet_01v8[gds] + @m.xp.msky130_fd_pr__pfet_01v8[gds])) / 1e3",
        "  if ron > $worst",
        '    set worst = "$&ron"',
        "  end",
        "end",
        'echo "hand_kohm = $worst"',
        ".endc",
        ".end",
    ])
    print(figures, conductance)
    assert figures["ron_kohm"] == pytest.approx(conductance["hand_kohm"], rel=0.2)
