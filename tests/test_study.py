"""Checks of the bias-scheme study driver, and its smoke run."""

import math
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


def single_figure(text, figure):
    matches = re.findall(rf"^{figure} = (.*)$", text, re.MULTILINE)
    assert len(matches) == 1, f"{figure}: {len(matches)} lines"
    number = float(matches[0])
    assert math.isfinite(number), f"{figure}: {matches[0]}"
    return number


@pytest.mark.parametrize("text", [
    "", "gmax_gmin = \n", "gmax_gmin = abc\n", "gmax_gmin = nan\n", "gmax_gmin = 1.37 1.38\n",
    "gmax_gmin = 1.37\ngmax_gmin = 1.38\n", "gmax_gmin_late = 1.37\n"])
def test_single_figure_refuses_missing_or_garbled_output(text):
    with pytest.raises((AssertionError, ValueError)):
        single_figure(text, "gmax_gmin")


def test_single_figure_reads_one_line():
    assert single_figure("measure_start = 3e-06\ngmax_gmin = 1.3695\n", "gmax_gmin") == 1.3695


def seeded_run(folder, seed):
    folder.mkdir()
    completed = tcl(f"lassign [run antiphase {{tt 27 1.8}} seed {seed}] name settings\n"
                    f"write_deck {{{folder}}} $settings\n"
                    f"puts [exec {{*}}[run_command {{{folder}}} $settings]]")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip().splitlines()[-1] == "0", completed.stdout
    deck = (folder / "run.sp").read_text().splitlines()
    assert deck[1] == f".option seed={seed}"
    assert sum(line.startswith(".option seed") for line in deck) == 1
    assert ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1" in deck
    assert "rndseed" not in (folder / ".spiceinit").read_text()
    meas = single_figure((folder / "ngspice.log").read_text(), "gmax_gmin")
    python = single_figure((folder / "python.txt").read_text(), "gmax_gmin")
    print(f"seed {seed}: gmax_gmin .meas {meas}, Python {python}")
    return meas, python


def test_mismatch_seed_repeats_and_differs(tmp_path):
    first = seeded_run(tmp_path / "first", 1)
    again = seeded_run(tmp_path / "again", 1)
    other = seeded_run(tmp_path / "other", 2)
    assert again == first
    for seed_one, seed_two in zip(first, other):
        assert abs(seed_one - seed_two) > 1e-3


def test_deck_without_seed_has_no_mismatch(tmp_path):
    completed = tcl(f"lassign [run antiphase {{tt 27 1.8}}] name settings\n"
                    f"write_deck {{{tmp_path}}} $settings")
    assert completed.returncode == 0, completed.stderr
    deck = (tmp_path / "run.sp").read_text()
    assert ".option seed" not in deck
    assert ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1" in deck
    assert "rndseed" not in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("seed", ["abc", "-1", "1.5"])
def test_write_deck_refuses_a_garbled_seed(tmp_path, seed):
    completed = tcl(f"lassign [run antiphase {{tt 27 1.8}} seed {seed}] name settings\n"
                    f"write_deck {{{tmp_path}}} $settings")
    assert completed.returncode != 0
    assert f'seed "{seed}" is not a whole number' in completed.stderr
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("arguments, message", [
    (["-set"], "option -set needs a value"),
    (["-bogus", "1"], "unknown option -bogus"),
    (["-workers", "0"], 'workers "0" is not a whole number above zero'),
])
def test_bad_argument_prints_the_usage(arguments, message):
    completed = subprocess.run(["tclsh", str(DRIVER), *arguments], capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert "usage: tclsh study/run.tcl" in completed.stderr
