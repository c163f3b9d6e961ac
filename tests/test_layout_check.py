"""The layout check on cells written for each rule."""

import os
import pathlib
import subprocess

import pytest

from conftest import MAGICRC, ROOT

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def layout_case(tmp_path):
    """Draw the cells of a case script, then run the layout check on the named cells."""
    def run(case, cells):
        folder = tmp_path / "mag"
        folder.mkdir(exist_ok=True)
        script = tmp_path / "draw.tcl"
        script.write_text(
            f"lappend auto_path {ROOT / 'lib'}\npackage require reuprim\n"
            f"source {CASES / case}\nexit 0\n")
        env = dict(os.environ, CASE_DIR=str(folder))
        drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                               cwd=tmp_path, capture_output=True, text=True, timeout=120, env=env,
                               stdin=subprocess.DEVNULL)
        assert drawn.returncode == 0, drawn.stdout + drawn.stderr
        env = dict(os.environ, REUPRIM_BUILD=str(tmp_path), LAYOUT_CELLS=" ".join(cells))
        checked = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                                  str(ROOT / "checks" / "layout.tcl")],
                                 cwd=tmp_path, capture_output=True, text=True, timeout=300, env=env,
                                 stdin=subprocess.DEVNULL)
        lines = [line for line in checked.stdout.splitlines() if line.startswith("layout:")]
        print("\n".join(lines))
        return checked.returncode, lines
    return run


def test_closed_ring_and_dummies_pass(layout_case):
    code, lines = layout_case("layout_closed.tcl", ["ccpair_n_closed", "ring_n_closed"])
    assert code == 0
    assert "layout: ccpair_n_closed: pass" in lines
    assert "layout: ring_n_closed: pass" in lines


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_gap_of_one_tap_width_fails(layout_case, side):
    cell = f"ring_p_gap_{side}"
    code, lines = layout_case(f"layout_gap_{side}.tcl", [cell])
    assert code == 1
    assert f"layout: {cell}: FAIL: ring is not closed (p-tap)" in lines


def test_device_outside_the_ring_fails(layout_case):
    code, lines = layout_case("layout_outside.tcl", ["ccpair_n_outside"])
    assert code == 1
    assert "layout: ccpair_n_outside: FAIL: ring does not enclose every device (p-tap)" in lines


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(layout_case, end):
    cell = f"ccpair_n_no_dummy_{end}"
    code, lines = layout_case(f"layout_no_dummy_{end}.tcl", [cell])
    assert code == 1
    faults = [line for line in lines if line.startswith(f"layout: {cell}: FAIL: missing dummy at the {end} end")]
    assert len(faults) == 1, lines
    other = "right" if end == "left" else "left"
    assert not any(f"at the {other} end" in line for line in lines)


def test_floating_dummy_gate_fails(layout_case):
    code, lines = layout_case("layout_floating_dummy.tcl", ["ccpair_n_floating_dummy"])
    assert code == 1
    assert any(line.startswith("layout: ccpair_n_floating_dummy: FAIL: dummy gate floats at the left end")
               for line in lines), lines


def test_garbled_cell_fails(layout_case):
    code, lines = layout_case("layout_garbled.tcl", ["ccpair_n_garbled"])
    assert code == 1
    assert any("ccpair_n_garbled: FAIL:" in line and "is not a Magic layout" in line for line in lines)


def test_missing_cell_fails(layout_case):
    code, lines = layout_case("layout_closed.tcl", ["ccpair_n_absent"])
    assert code == 1
    assert any("ccpair_n_absent: FAIL: cannot read" in line for line in lines)


def test_primitive_without_a_table_entry_fails(layout_case):
    code, lines = layout_case("layout_unlisted.tcl", ["widget_1"])
    assert code == 1
    assert "layout: widget_1: FAIL: no requirement entry for this primitive" in lines


def test_one_failing_cell_fails_the_run(layout_case):
    code, lines = layout_case("layout_closed.tcl", ["ccpair_n_closed", "ccpair_n_absent"])
    assert code == 1
    assert "layout: ccpair_n_closed: pass" in lines
    assert "layout: 1 of 2 cells pass" in lines


@pytest.mark.parametrize("case, cell, message", [
    ("layout_mirror_no_dummy.tcl", "mirror_n_no_dummy", "missing dummy at the left end"),
    ("layout_mirror_gap.tcl", "mirror_n_gap", "ring is not closed (p-tap)"),
    ("layout_actres_no_dummy.tcl", "actres_no_dummy", "missing dummy at the right end"),
    ("layout_actres_gap.tcl", "actres_gap", "ring is not closed (n-tap)"),
])
def test_mirror_and_resistor_faults_fail(layout_case, case, cell, message):
    code, lines = layout_case(case, [cell])
    assert code == 1
    assert any(line.startswith(f"layout: {cell}: FAIL: {message}") for line in lines), lines


def test_dummy_on_two_nets_fails(layout_case):
    code, lines = layout_case("layout_dummy_joins.tcl", ["ccpair_n_dummy_joins"])
    assert code == 1
    assert any(line.startswith("layout: ccpair_n_dummy_joins: FAIL: dummy at the left end") and "joins" in line
               for line in lines), lines


@pytest.mark.parametrize("case, cell, message", [
    ("layout_tgate_no_ring.tcl", "tgate_no_ring", "ring is not closed (p-tap)"),
    ("layout_mim_no_dummy.tcl", "mimarray_no_dummy", "missing dummy unit"),
    ("layout_mim_dummy_open.tcl", "mimarray_dummy_open", "unit at x"),
])
def test_transmission_gate_and_mim_faults_fail(layout_case, case, cell, message):
    code, lines = layout_case(case, [cell])
    assert code == 1
    assert any(line.startswith(f"layout: {cell}: FAIL: {message}") for line in lines), lines


def test_rings_around_their_transistor_pass(layout_case):
    cells = ["ring_p_case_fet_inside", "ring_n_case_fet_inside"]
    code, lines = layout_case("layout_ring_fet.tcl", cells)
    assert code == 0
    for cell in cells:
        assert f"layout: {cell}: pass" in lines


@pytest.mark.parametrize("tap", ["p", "n"])
def test_transistor_beyond_its_ring_fails(layout_case, tap):
    cell = f"ring_{tap}_case_fet_outside"
    code, lines = layout_case("layout_ring_fet_outside.tcl", [cell])
    assert code == 1
    assert f"layout: {cell}: FAIL: ring does not enclose every device ({tap}-tap)" in lines


@pytest.mark.parametrize("case, cell, message", [
    ("layout_ring_fet_missing.tcl", "ring_p_case_fet_missing", "no nmos device inside the ring"),
    ("layout_ring_fet_wrong_type.tcl", "ring_p_case_fet_wrong_type", "no nmos device inside the ring"),
    ("layout_ring_fet_gap.tcl", "ring_n_case_fet_gap", "ring is not closed (n-tap)"),
])
def test_ring_without_its_transistor_or_closure_fails(layout_case, case, cell, message):
    code, lines = layout_case(case, [cell])
    assert code == 1
    assert f"layout: {cell}: FAIL: {message}" in lines


def test_folded_rows_pass(layout_case):
    code, lines = layout_case("layout_folded.tcl", ["mirror_n_folded", "actres_folded"])
    assert code == 0, lines
    assert "layout: mirror_n_folded: pass" in lines
    assert "layout: actres_folded: pass" in lines


def test_folded_row_without_its_end_dummy_fails(layout_case):
    cell = "mirror_n_folded_no_dummy"
    code, lines = layout_case("layout_mirror_folded_no_dummy.tcl", [cell])
    assert code == 1
    faults = [line for line in lines if line.startswith(f"layout: {cell}: FAIL:")]
    assert len(faults) == 1, lines
    assert "missing dummy at the right end of the row at y" in faults[0]
