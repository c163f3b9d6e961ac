"""The active resistor's sizing script, against its own arithmetic and a second simulation."""

import os
import pathlib
import re
import subprocess

import pytest

from conftest import PDK_ROOT, ROOT

SCRIPT = ROOT / "cells" / "dvcc" / "size.tcl"
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def library(body, folder):
    """Run Tcl with the script's procedures loaded and its main left out."""
    script = folder / "body.tcl"
    script.write_text(f"source {SCRIPT}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def size(tmp_path, target, env=None):
    completed = subprocess.run(
        ["tclsh", str(SCRIPT), "-req", str(target), "-out", str(tmp_path / "resistor.tcl"),
         "-work", str(tmp_path / "work")],
        capture_output=True, text=True, timeout=120, env=env or dict(os.environ, PDK_ROOT=str(PDK_ROOT)))
    print(completed.stdout + completed.stderr)
    return completed


def reach(output):
    low, high = re.search(r"reaches Req (\S+) ohm to (\S+) ohm", output).groups()
    return float(low), float(high)


def sizes(path):
    text = path.read_text()
    return dict(re.findall(r"^    (\w+)\s+(\S+)$", text, re.MULTILINE))


# Choice of the length from a table of Req
TABLE = "{1.00 {req 15e3} 8.00 {req 120e3} 16.00 {req 240e3}}"
REVERSED = "{16.00 {req 240e3} 8.00 {req 120e3} 1.00 {req 15e3}}"


@pytest.mark.parametrize("table", [TABLE, REVERSED], ids=["rising", "falling"])
@pytest.mark.parametrize("target, length", [(239.9e3, "16.00"), (15.01e3, "1.00"), (100e3, "8.00")])
def test_target_inside_the_grid_picks_the_nearest_length(table, target, length, tmp_path):
    completed = library(f"puts [size::choose {table} {target}]", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip() == length


@pytest.mark.parametrize("table", [TABLE, REVERSED], ids=["rising", "falling"])
@pytest.mark.parametrize("target", [240.1e3, 14.99e3])
def test_target_outside_the_grid_fails(table, target, tmp_path):
    completed = library(f"puts [size::choose {table} {target}]", tmp_path)
    assert completed.returncode != 0
    assert "outside the" in completed.stderr


def test_garbled_target_fails(tmp_path):
    completed = library(f"puts [size::choose {TABLE} 120k]", tmp_path)
    assert completed.returncode != 0
    assert 'not "120k"' in completed.stderr


# Reading ngspice's output
@pytest.mark.parametrize("case, message", [
    ("size_garbled.txt", 'printed "1.3x1E-07" for plus_l1p25, which is not a number'),
    ("size_missing.txt", "printed no minus_l1p25"),
])
def test_bad_ngspice_output_fails(case, message, tmp_path):
    text = (CASES / case).read_text()
    completed = library(f"set text {{{text}}}\nputs [size::read_currents $text {{1.00 1.25}}]", tmp_path)
    assert completed.returncode != 0
    assert message in completed.stderr


def test_current_falling_with_vsg_fails(tmp_path):
    completed = library("puts [size::extract 1 8 2 1.2 2.0e-8 2.1e-8]", tmp_path)
    assert completed.returncode != 0
    assert "does not rise with VSG" in completed.stderr


def test_missing_kit_fails(tmp_path):
    completed = size(tmp_path, 120e3, env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert completed.returncode != 0
    assert "ngspice failed" in completed.stderr
    assert not (tmp_path / "resistor.tcl").exists()


# Whole runs at tt
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    completed = size(folder, 120e3)
    assert completed.returncode == 0
    return folder, completed.stdout


def test_committed_sizes_are_what_the_script_writes(typical):
    folder, output = typical
    assert (folder / "resistor.tcl").read_text() == (ROOT / "cells" / "dvcc" / "resistor.tcl").read_text()


def test_req_matches_a_hand_calculation_from_the_probe_currents(typical):
    folder, output = typical
    written = sizes(folder / "resistor.tcl")
    assert written["l"] == "8" and written["primitive"] == "actres_w1_l8_f1"
    log = (folder / "work" / "probe.log").read_text()
    plus = float(re.search(r"^plus_l8p00 = (\S+)$", log, re.MULTILINE).group(1))
    minus = float(re.search(r"^minus_l8p00 = (\S+)$", log, re.MULTILINE).group(1))

    # Id = k (W/L) (VSG - Vth - VDS/2) VDS at W=1 L=8, VDS = 10 mV, steps of 5 mV
    slope = (plus - minus) / 0.005
    upcox = slope * 8 / 0.01
    overdrive = (plus + minus) / 2 / slope + 0.005
    req = 1 / (2 * upcox * (2 / 8) * overdrive)
    print(f"hand: upCox {upcox:.4g} A/V2, VSG - Vth {overdrive:.4f} V, Req {req:.4g} ohm")
    assert float(written["upcox"]) == pytest.approx(upcox, rel=1e-3)
    assert float(written["vth"]) == pytest.approx(1.2 - overdrive, abs=1e-3)
    assert float(written["req_formula"]) == pytest.approx(req, rel=1e-3)


def test_req_matches_a_simulated_antiphase_pair(typical, tmp_path):
    folder, output = typical
    written = sizes(folder / "resistor.tcl")
    deck = tmp_path / "pair.sp"
    deck.write_text("\n".join([
        "two pfet_01v8 W=1 L=8 between XREF + 10 mV and XREF - 10 mV",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "x1 a 0 b x sky130_fd_pr__pfet_01v8 w=1 l=8",
        "x2 a 0 b x sky130_fd_pr__pfet_01v8 w=1 l=8",
        "va a 0 1.21", "vb b 0 1.19", "vx x 0 1.2",
        ".control", "op", "let req = 0.01 / abs(i(va))", 'echo "req = $&req"', ".endc", ".end", ""]))
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                               timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"^req = (\S+)$", completed.stdout, re.MULTILINE)
    assert completed.returncode == 0 and match, completed.stdout + completed.stderr
    simulated = float(match.group(1))
    print(f"simulated Req {simulated:.4g} ohm, script {written['req_formula']} ohm")
    assert float(written["req_formula"]) == pytest.approx(simulated, rel=0.03)


def test_targets_at_the_edge_of_the_reach(typical, tmp_path):
    folder, output = typical
    low, high = reach(output)
    inside = size(tmp_path / "inside", high * 0.998)
    assert inside.returncode == 0
    assert sizes(tmp_path / "inside" / "resistor.tcl")["l"] == "16"
    outside = size(tmp_path / "outside", high * 1.002)
    assert outside.returncode != 0
    assert "outside the" in outside.stderr
    below = size(tmp_path / "below", low * 0.998)
    assert below.returncode != 0
