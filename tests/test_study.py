"""Checks of the bias-scheme study driver, and its smoke run."""

import os
import pathlib
import re
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRIVER = ROOT / "study" / "run.tcl"


def tcl(body):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(f"source {DRIVER}\n{body}\n")
    try:
        return subprocess.run(["tclsh", script.name], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(script.name)


def value(body):
    completed = tcl(f"puts [{body}]")
    assert completed.returncode == 0, completed.stderr
    return completed.stdout.strip().splitlines()[-1]


@pytest.mark.parametrize("first, second", [(1.0, 1.0102), (1.0102, 1.0)])
def test_difference_just_past_one_percent(first, second):
    assert float(value(f"difference gmax_gmin {first} {second}")) > 0.01


@pytest.mark.parametrize("first, second", [(1.0, 1.01), (1.01, 1.0)])
def test_difference_within_one_percent(first, second):
    assert float(value(f"difference gmax_gmin {first} {second}")) <= 0.01


def test_small_pinch_is_compared_in_percentage_points():
    assert float(value("difference pinch_pct 0.02 0.029")) <= 0.01
    assert float(value("difference pinch_pct 0.02 0.0302")) > 0.01


def test_difference_refuses_a_garbled_figure():
    completed = tcl("difference gmax_gmin 1.2 abc")
    assert completed.returncode != 0
    assert 'gmax_gmin: "abc" is not a number' in completed.stderr


def lobes(inc_pos, inc_neg, dec_pos, dec_neg):
    def areas(values):
        return "{" + " ".join(str(item) for item in values) + "}"
    return (f"lobe_steps {{inc {{lobe_pos {areas(inc_pos)} lobe_neg {areas(inc_neg)}}} "
            f"dec {{lobe_pos {areas(dec_pos)} lobe_neg {areas(dec_neg)}}}}}")


def test_lobe_steps_picks_the_largest_step_in_either_place():
    falling = [-4.0, -2.0, -0.8, -0.4]
    assert float(value(lobes([-4, -2, -1.8, -0.4], [4, 2, 0.8, 0.4], falling, [4, 2, 0.8, 0.4]))) == pytest.approx(0.9)
    assert float(value(lobes(falling, [4, 2, 0.8, 0.4], falling, [4, 2, 0.8, 0.72]))) == pytest.approx(0.9)


def test_lobe_steps_gives_ten_for_a_reversed_or_zero_lobe():
    falling = [-4.0, -2.0, -0.8, -0.4]
    assert float(value(lobes(falling, [4, 2, -0.1, 0.4], falling, [4, 2, 0.8, 0.4]))) == 10.0
    assert float(value(lobes(falling, [4, 2, 0.8, 0.4], [-4, -2, 0, -0.4], [4, 2, 0.8, 0.4]))) == 10.0


def test_lobe_steps_needs_two_frequencies():
    completed = tcl("lobe_steps {inc {lobe_pos {-4}}}")
    assert completed.returncode != 0
    assert "needs areas at two frequencies or more" in completed.stderr


def test_unknown_set_fails():
    completed = subprocess.run(["tclsh", str(DRIVER), "-set", "nothing", "-workers", "1"],
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert 'unknown set "nothing"' in completed.stderr


def test_smoke_run_meas_and_python_agree(tmp_path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    completed = subprocess.run(["tclsh", str(DRIVER), "-set", "smoke", "-workers", "1", "-out", str(tmp_path)],
                               cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    text = (tmp_path / "figures.txt").read_text()
    meas = dict(re.findall(r"meas (\w+) = (\S+)", text))
    python = dict(re.findall(r"python (\w+) = (\S+)", text))
    for figure in ("gmax_gmin", "pinch_pct", "lobe_pos", "lobe_neg"):
        print(figure, meas[figure], python[figure])
    assert float(python["gmax_gmin"]) == pytest.approx(float(meas["gmax_gmin"]), rel=0.01)
    assert float(python["lobe_pos"]) == pytest.approx(float(meas["lobe_pos"]), rel=0.01)
    assert float(python["lobe_neg"]) == pytest.approx(float(meas["lobe_neg"]), rel=0.01)
    assert float(python["gmax_gmin"]) > 1.2
