"""The DVCC benches against an ideal cell."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CASES = ROOT / "tests" / "cases"

RUNS = [
    ("dvcc_ideal", "dc"),
    ("dvcc_ideal_reversed", "dc"),
    ("dvcc_ideal_unequal", "dc"),
    ("dvcc_ideal_swapped", "dc"),
    ("dvcc_open_x", "dc"),
    ("dvcc_garbled", "dc"),
    ("dvcc_sampler", "az"), ("dvcc_sampler_reversed", "az"),
    ("dvcc_ideal", "az"), ("dvcc_garbled", "az"),
    ("dvcc_ideal", "dc_mismatch"),
]

# Ideal cell values, as in tests/cases/dvcc_ideal*.spice
SQUARE = 0.25
OFFSET_MV = -2.0
Z_OFFSET_NA = -3.0
SUPPLY_UA = 25.0
BIAS_UA = 1.0
COPY = {"inc": (1.0, 0.04, 20.0), "dec": (0.9, 0.1, 50.0)}
RESET = {"x": (-2.0, 0.1), "xb": (-0.62, -0.1)}
DRIFT_US = 11.5
TIE_OHM = 10e3
Y1_LOAD_OHM = 1e6

# DC bench timing. RX crosses half the supply 0.5 ns into its 1 ns fall, and
# the samples of Y1 - Y2 run from -SWING to SWING in steps of SAMPLE_STEP.
SWING = 0.2
SAMPLE_STEP = 0.01
RAMP_MV_PER_US = 50.0
RELEASE_US = 0.5005
RELEASED_US = 1.35
LEVEL_US = 2.45
AFTER_US = 21.25

# Compare within 1 %. A factor of 2, a swapped sign or the other end of a sweep
# is at least 8 % away from every hand value below.
# ngspice averages over the time points inside a window, which can move the
# window's centre by half a time step (25 ns in dc.sp, 10 ns in az.sp). On the
# drifting readings that costs at most 0.3 %.
REL = 0.01


def reset_mv(port, time_us):
    step, drift = RESET[port]
    return step + drift * min(time_us - RELEASE_US, DRIFT_US)


def tracking(gain, square, drift):
    """Slope range of gain * y + square * y^2 + drift * t between samples."""
    span = abs(square) * (2 * SWING - SAMPLE_STEP)
    centre = gain + drift / RAMP_MV_PER_US
    return centre - span, centre + span


def tie_error_mv():
    return -1000 * 0.9 * TIE_OHM / (TIE_OHM + Y1_LOAD_OHM)


def copy_range(direction):
    ratio, rectified, _ = COPY[direction]
    return ratio * (1 - rectified), ratio * (1 + rectified)


def parse_figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", text, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return figures


# A deck name with _mismatch runs that deck as a mismatch sample
def run_bench(folder, case, deck):
    name, _, mismatch = deck.partition("_")
    body = (ROOT / "benches" / "dvcc" / f"{name}.sp").read_text().splitlines()[1:]
    text = "\n".join([
        f"DVCC {deck} bench on {case}",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param vdd=1.8",
        f".include {CASES / (case + '.spice')}",
        *body,
    ])
    (folder / "bench.sp").write_text(text + "\n")
    completed = subprocess.run(
        ["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
        timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    return completed.returncode, completed.stdout + completed.stderr


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Run every deck on every case, three ngspice runs at a time."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {}
        for case, deck in RUNS:
            folder = tmp_path_factory.mktemp(f"{case}_{deck}")
            print(f"running benches/dvcc/{deck}.sp on tests/cases/{case}.spice in {folder}")
            futures[case, deck] = pool.submit(run_bench, folder, case, deck)
        for key, future in futures.items():
            code, output = future.result()
            results[key] = (code, output, parse_figures(output))
            print(f"{key[0]} {key[1]}: exit {code}, {len(results[key][2])} figures")
    return results


def figures_of(benches, case, deck):
    code, output, figures = benches[case, deck]
    assert code == 0, output
    return figures


EVEN_REL = 0.02


def check(benches, case, deck, name, hand, **tolerance):
    if name == "z_even_pct" and not tolerance:
        tolerance = {"rel": EVEN_REL}
    figures = figures_of(benches, case, deck)
    value = figures.get(name)
    print(f"{case} {deck} {name}: hand {hand:.6g}, deck {value}")
    assert value is not None, f"{name} missing from the {deck} output"
    assert value == pytest.approx(hand, **(tolerance or {"rel": REL}))


# Hand values of the ideal cell. Its X node draws about 10 nA for its own
# capacitance and the resistor's gate on the Y1 ramp, which the rectified
# term of the Z copy reads at the middle sample, and the pfet resistor is not
# exactly odd. Together they move the even-order figure by about 1 %, so it
# takes a tolerance of 2 %, still far from a factor of 2.
X_TRACKING = tracking(1.0, SQUARE, RESET["x"][1])
XB_TRACKING = tracking(1.0, -SQUARE, -RESET["xb"][1])
X_LEVEL_MV = OFFSET_MV + reset_mv("x", LEVEL_US)
XB_LEVEL_MV = OFFSET_MV + reset_mv("xb", LEVEL_US)
IDEAL_DC = {
    "x_gain_min": X_TRACKING[0],
    "x_gain_max": X_TRACKING[1],
    "xb_gain_min": XB_TRACKING[0],
    "xb_gain_max": XB_TRACKING[1],
    "x_offset_abs_mv": abs(X_LEVEL_MV),
    "xcm_offset_mv": (X_LEVEL_MV + XB_LEVEL_MV) / 2,
    "x_step_mv": reset_mv("x", RELEASED_US),
    "xb_step_mv": reset_mv("xb", RELEASED_US),
    "x_drift_mv": reset_mv("x", AFTER_US) - reset_mv("x", LEVEL_US),
    "xb_drift_mv": reset_mv("xb", AFTER_US) - reset_mv("xb", LEVEL_US),
    "z_zero_na": Z_OFFSET_NA,
    "z_zero_abs_na": abs(Z_OFFSET_NA),
    "supply_ua": SUPPLY_UA + BIAS_UA,
    "z_rout_mohm": min(COPY["inc"][2], COPY["dec"][2]),
    "z_copy_min": min(copy_range("inc")[0], copy_range("dec")[0]),
    "z_copy_max": max(copy_range("inc")[1], copy_range("dec")[1]),
    "z_even_pct": 100 * max(COPY["inc"][1], COPY["dec"][1]),
}


def test_every_printed_figure_has_a_hand_value(benches):
    figures = figures_of(benches, "dvcc_ideal", "dc")
    print(f"dc prints {sorted(figures)}")
    assert set(figures) == set(IDEAL_DC)


# Swap the Z values of the two directions: the worst must not move
@pytest.mark.parametrize("name", ["z_copy_min", "z_copy_max", "z_even_pct", "z_rout_mohm"])
def test_worst_direction_is_found_in_either_order(benches, name):
    check(benches, "dvcc_ideal_reversed", "dc", name, IDEAL_DC[name])


# X gain 1, 0.25/V square term, 3 mV offset; XB gain 0.9, -0.1/V, -1 mV
UNEQUAL_X_MV = 3.0 + reset_mv("x", LEVEL_US)
UNEQUAL_XB_MV = -1.0 + reset_mv("xb", LEVEL_US)
UNEQUAL_DC = {
    "x_gain_min": X_TRACKING[0],
    "x_gain_max": X_TRACKING[1],
    "xb_gain_min": tracking(0.9, 0.1, -RESET["xb"][1])[0],
    "xb_gain_max": tracking(0.9, 0.1, -RESET["xb"][1])[1],
    "x_offset_abs_mv": abs(UNEQUAL_X_MV),
    "xcm_offset_mv": (UNEQUAL_X_MV + UNEQUAL_XB_MV) / 2,
}


# Ideal cell, then unequal X and XB outputs read from their own node
HAND_VALUES = (
    [("dvcc_ideal", "dc", name, hand) for name, hand in IDEAL_DC.items()]
    + [("dvcc_ideal_unequal", "dc", name, hand) for name, hand in UNEQUAL_DC.items()]
)


@pytest.mark.parametrize("case, deck, name, hand", HAND_VALUES,
                         ids=[f"{case}-{deck}-{name}" for case, deck, name, _ in HAND_VALUES])
def test_figure_matches_hand_value(benches, case, deck, name, hand):
    check(benches, case, deck, name, hand)


# Swap X and XB and invert the Z sense: tracking and copy turn negative
SWAPPED_DC = {
    "x_gain_min": -XB_TRACKING[1],
    "x_gain_max": -XB_TRACKING[0],
    "xb_gain_min": -X_TRACKING[1],
    "xb_gain_max": -X_TRACKING[0],
    "z_copy_min": -max(copy_range("inc")[1], copy_range("dec")[1]),
    "z_copy_max": -min(copy_range("inc")[0], copy_range("dec")[0]),
}


@pytest.mark.parametrize("name, hand", SWAPPED_DC.items())
def test_swapped_cell_reads_negative(benches, name, hand):
    check(benches, "dvcc_ideal_swapped", "dc", name, hand)
    assert figures_of(benches, "dvcc_ideal_swapped", "dc")[name] < 0


# The swapped cell also swaps the reset steps and drifts of X and XB
SWAPPED_RESET = {
    "x_step_mv": IDEAL_DC["xb_step_mv"],
    "xb_step_mv": IDEAL_DC["x_step_mv"],
    "x_drift_mv": IDEAL_DC["xb_drift_mv"],
    "xb_drift_mv": IDEAL_DC["x_drift_mv"],
}


@pytest.mark.parametrize("name, hand", SWAPPED_RESET.items())
def test_swapped_cell_trades_the_reset_figures(benches, name, hand):
    check(benches, "dvcc_ideal_swapped", "dc", name, hand)


def test_open_x_fails_the_copy_rows(benches):
    code, output, figures = benches["dvcc_open_x", "dc"]
    print(f"open X: exit {code}, {figures}")
    copy_min = figures.get("z_copy_min")
    even = figures.get("z_even_pct")
    assert copy_min is None or not math.isfinite(copy_min) or copy_min < 0.97, f"z_copy_min = {copy_min}"
    assert even is None or not math.isfinite(even) or even > 1.0, f"z_even_pct = {even}"

    # check that X follows XB through the resistor instead of Y1
    assert figures["x_gain_max"] < 0


def test_garbled_netlist_prints_no_figure(benches):
    code, output, figures = benches["dvcc_garbled", "dc"]
    print(f"garbled: exit {code}, {figures}")
    assert code != 0
    assert not [value for value in figures.values() if value is not None]


# Ideal sampler, as in tests/cases/dvcc_sampler*.spice: it cancels its error
# while AZ is high. When AZ falls it leaves a kick of 0.05 fF over the supply,
# its injection into Z and the drift of its leaking hold node. AZ crosses half
# the supply 0.5 ns into its 1 ns fall, so the hold node has leaked for
# 0.9995 us at the first reading of each direction. The second reading comes
# 9.9 us later when INC is high and 9.95 us later when it is low.
SAMPLER = {
    "dvcc_sampler": {"inc": (10e-6, 1.0), "dec": (20e-6, -2.0)},
    "dvcc_sampler_reversed": {"inc": (20e-6, -2.0), "dec": (10e-6, 1.0)},
}
SAMPLER_LEAK = 20e-12
SAMPLER_KICK = 0.05e-15
SAMPLER_HOLD = 1.8e-12 + SAMPLER_KICK
SAMPLER_EARLY = 0.9995e-6
SAMPLER_LATE = {"inc": 9.9e-6, "dec": 9.95e-6}
VDD = 1.8


def sampler_hold_step():
    return (SAMPLER_KICK * VDD + SAMPLER_LEAK * SAMPLER_EARLY) / SAMPLER_HOLD


def sampler_residual_na(case, direction):
    transconductance, injection = SAMPLER[case][direction]
    return injection - 1e9 * transconductance * sampler_hold_step()


def sampler_drift_na(case, direction):
    transconductance, _ = SAMPLER[case][direction]
    return 1e9 * transconductance * SAMPLER_LEAK * SAMPLER_LATE[direction] / SAMPLER_HOLD


def sampler_az(case):
    return {
        "z_residual_inc_na": sampler_residual_na(case, "inc"),
        "z_residual_dec_na": sampler_residual_na(case, "dec"),
        "z_residual_abs_na": max(abs(sampler_residual_na(case, direction)) for direction in SAMPLER_LATE),
        "z_drift_abs_na": max(sampler_drift_na(case, direction) for direction in SAMPLER_LATE),
        "z_hold_step_uv": 1e6 * sampler_hold_step(),
        "z_hold_drift_uv": 1e6 * SAMPLER_LEAK * SAMPLER_LATE["inc"] / SAMPLER_HOLD,
        "z_sample_level_v": 0.85,
        "y1_tie_error_mv": tie_error_mv(),
    }


IDEAL_AZ = sampler_az("dvcc_sampler")
REVERSED_AZ = sampler_az("dvcc_sampler_reversed")


def test_sampler_bench_prints_every_figure(benches):
    figures = figures_of(benches, "dvcc_sampler", "az")
    print(f"az prints {sorted(figures)}")
    assert set(figures) == set(IDEAL_AZ)


@pytest.mark.parametrize("name, hand", IDEAL_AZ.items())
def test_sampler_figure_matches_hand_value(benches, name, hand):
    check(benches, "dvcc_sampler", "az", name, hand)


# Swap the directions' transconductance, error and injection: the worse
# residual and drift come from the other direction
@pytest.mark.parametrize("name", ["z_residual_inc_na", "z_residual_dec_na",
                                  "z_residual_abs_na", "z_drift_abs_na"])
def test_sampler_worse_direction_is_found_in_either_order(benches, name):
    check(benches, "dvcc_sampler_reversed", "az", name, REVERSED_AZ[name])


def test_sampler_residual_keeps_its_sign(benches):
    figures = figures_of(benches, "dvcc_sampler", "az")
    assert figures["z_residual_inc_na"] > 0 > figures["z_residual_dec_na"]
    assert figures["z_residual_abs_na"] == pytest.approx(-figures["z_residual_dec_na"], rel=1e-6)


def test_cell_without_sampler_voids_the_sampler_figures(benches):
    code, output, figures = benches["dvcc_ideal", "az"]
    print(f"no sampler: exit {code}, {figures}")
    assert "no such vector" in output
    assert figures.get("z_hold_step_uv") is None
    assert figures.get("z_sample_level_v") is None


def test_garbled_netlist_prints_no_sampler_figure(benches):
    code, output, figures = benches["dvcc_garbled", "az"]
    print(f"garbled: exit {code}, {figures}")
    assert code != 0
    assert not [value for value in figures.values() if value is not None]


# No mismatch row reads the ramps, so a mismatch sample prints the figures of
# the first 2.6 us only
MISMATCH_DC = ["x_offset_abs_mv", "xcm_offset_mv", "x_step_mv", "xb_step_mv",
               "z_zero_na", "z_zero_abs_na", "supply_ua"]


def test_mismatch_sample_prints_the_operating_point_only(benches):
    figures = figures_of(benches, "dvcc_ideal", "dc_mismatch")
    print(f"mismatch sample prints {sorted(figures)}")
    assert sorted(figures) == sorted(MISMATCH_DC)
    for name in MISMATCH_DC:
        check(benches, "dvcc_ideal", "dc_mismatch", name, IDEAL_DC[name])
