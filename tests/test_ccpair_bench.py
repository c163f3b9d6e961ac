"""The offset bench against a known gate imbalance."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL = "ccpair_n_w3_l1_f4_r2"


def reference_netlist(tcl):
    result = tcl(f"""
        set layout [reuprim::ccpair_layout {{type n w 3 l 1 nf 4 rows 2 ring 0.5}}]
        puts [reuprim::netlist_text {CELL} [dict get $layout ports] [dict get $layout devices]]
    """)
    assert result.code == 0, result.err
    return result.out


def run_bench(tmp_path, netlist, skew_pin=None, skew=0.0):
    body = (ROOT / "benches" / "primitives" / "ccpair.sp").read_text().splitlines()[1:]
    if skew_pin:
        body = [re.sub(rf"\b{skew_pin}\b", f"{skew_pin}_dut", line, count=1)
                if line.startswith("xdut") else line for line in body]
        body.insert(0, f"vskew {skew_pin}_dut {skew_pin} {skew}")
    deck = "\n".join([
        "ccpair bench with a known gate imbalance",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8",
        netlist,
        *body,
    ])
    (tmp_path / "bench.sp").write_text(deck + "\n")
    completed = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                               text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^(offset_mv|offset_abs_mv) = (\S+)$", completed.stdout, re.MULTILINE))
    assert completed.returncode == 0 and len(figures) == 2, completed.stdout + completed.stderr
    return {name: float(value) for name, value in figures.items()}


def test_balanced_pair_reads_no_offset(tcl, tmp_path):
    figures = run_bench(tmp_path, reference_netlist(tcl))
    print(figures)
    assert abs(figures["offset_mv"]) < 1e-3
    assert figures["offset_abs_mv"] == pytest.approx(abs(figures["offset_mv"]))


@pytest.mark.parametrize("pin, expected", [("g1", -1.0), ("g2", 1.0)])
def test_one_millivolt_on_a_gate_reads_back_with_its_sign(tcl, tmp_path, pin, expected):
    figures = run_bench(tmp_path, reference_netlist(tcl), pin, 1e-3)
    print(pin, figures)
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.005)
    assert figures["offset_abs_mv"] == pytest.approx(1.0, abs=0.005)
