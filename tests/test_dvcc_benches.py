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
    ("dvcc_ideal", "dc"), ("dvcc_ideal", "ac"),
    ("dvcc_ideal_reversed", "dc"),
    ("dvcc_ideal_unequal", "dc"), ("dvcc_ideal_unequal", "ac"),
    ("dvcc_ideal_swapped", "dc"),
    ("dvcc_open_x", "dc"), ("dvcc_open_x", "ac"),
    ("dvcc_garbled", "dc"),
    ("dvcc_sampler", "az"), ("dvcc_sampler_reversed", "az"),
    ("dvcc_ideal", "az"), ("dvcc_garbled", "az"),
    ("dvcc_ideal", "dc_mismatch"),
]

# Ideal cell values, as in tests/cases/dvcc_ideal*.spice
SWING = 0.2
SQUARE = 0.25
OFFSET_MV = -2.0
Z_OFFSET_NA = -3.0
SUPPLY_UA = 25.0
BIAS_UA = 1.0
COPY = {"inc": (1.0, 0.04, 20.0), "dec": (0.9, 0.1, 50.0)}
OUTPUT_DC = 10.0
OUTPUT_SPLIT = 10.0
OUTPUT_SPLIT_CAP = 10e-9
Y1_CAP_FF = 12.0

# Compare within 1 %. A factor of 2, a swapped sign or the other end of a sweep
# is at least 8 % away from every hand value below.
REL = 0.01


def second_order(resistance, inductance, capacitance):
    natural = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    quality = math.sqrt(inductance / capacitance) / resistance
    return natural, quality


def peaking_db(quality):
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))


def bandwidth_hz(natural, quality):
    damping = 2 - 1 / quality ** 2
    return natural * math.sqrt((damping + math.sqrt(damping ** 2 + 4)) / 2)


def zout_kohm(frequency):
    split = OUTPUT_SPLIT / (1 + 2j * math.pi * frequency * OUTPUT_SPLIT * OUTPUT_SPLIT_CAP)
    return abs(OUTPUT_DC + split) / 1e3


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


# Hand values of the ideal cell. The bench reads its DC figures from slow
# ramps, on which X lags Y1 by a constant delay (about 0.4 mV here). That moves
# the even-order figure by about 1.2 %, so it takes a tolerance of 2 %, still
# far from a factor of 2.
X_NATURAL, X_QUALITY = second_order(10e3, 100e-6, 1e-12)
XB_NATURAL, XB_QUALITY = second_order(10e3, 100e-6, 0.25e-12)
IDEAL_DC = {
    "x_gain_min": 1 - 2 * SQUARE * SWING,
    "x_gain_max": 1 + 2 * SQUARE * SWING,
    "xb_gain_min": 1 - 2 * SQUARE * SWING,
    "xb_gain_max": 1 + 2 * SQUARE * SWING,
    "x_offset_abs_mv": abs(OFFSET_MV),
    "xcm_offset_mv": OFFSET_MV,
    "z_zero_na": Z_OFFSET_NA,
    "z_zero_abs_na": abs(Z_OFFSET_NA),
    "supply_ua": SUPPLY_UA + BIAS_UA,
    "z_rout_mohm": min(COPY["inc"][2], COPY["dec"][2]),
    "z_copy_min": min(copy_range("inc")[0], copy_range("dec")[0]),
    "z_copy_max": max(copy_range("inc")[1], copy_range("dec")[1]),
    "z_even_pct": 100 * max(COPY["inc"][1], COPY["dec"][1]),
}
IDEAL_AC = {
    "x_bandwidth_mhz": bandwidth_hz(X_NATURAL, X_QUALITY) / 1e6,
    "x_peaking_db": peaking_db(X_QUALITY),
    "xb_peaking_db": peaking_db(XB_QUALITY),
    "x_zout_kohm": zout_kohm(1e6),
    "y1_cin_ff": Y1_CAP_FF,
}


@pytest.mark.parametrize("deck, names", [("dc", IDEAL_DC), ("ac", IDEAL_AC)])
def test_every_printed_figure_has_a_hand_value(benches, deck, names):
    figures = figures_of(benches, "dvcc_ideal", deck)
    print(f"{deck} prints {sorted(figures)}")
    assert set(figures) == set(names)


# Swap the Z values of the two directions: the worst must not move
@pytest.mark.parametrize("name", ["z_copy_min", "z_copy_max", "z_even_pct", "z_rout_mohm"])
def test_worst_direction_is_found_in_either_order(benches, name):
    check(benches, "dvcc_ideal_reversed", "dc", name, IDEAL_DC[name])


# X gain 1, 0.25/V square term, 3 mV offset, one pole; XB gain 0.9, -0.1/V, -1 mV, Q = 1
UNEQUAL_DC = {
    "x_gain_min": 1 - 2 * SQUARE * SWING,
    "x_gain_max": 1 + 2 * SQUARE * SWING,
    "xb_gain_min": 0.9 - 2 * 0.1 * SWING,
    "xb_gain_max": 0.9 + 2 * 0.1 * SWING,
    "x_offset_abs_mv": 3.0,
    "xcm_offset_mv": (3.0 - 1.0) / 2,
}
UNEQUAL_AC = {
    "x_bandwidth_mhz": 1 / (2 * math.pi * 10e3 * 1e-12) / 1e6,
    "xb_peaking_db": peaking_db(second_order(10e3, 100e-6, 1e-12)[1]),
}


# Ideal cell, then unequal X and XB outputs read from their own node
HAND_VALUES = (
    [("dvcc_ideal", "dc", name, hand) for name, hand in IDEAL_DC.items()]
    + [("dvcc_ideal", "ac", name, hand) for name, hand in IDEAL_AC.items()]
    + [("dvcc_ideal_unequal", "dc", name, hand) for name, hand in UNEQUAL_DC.items()]
    + [("dvcc_ideal_unequal", "ac", name, hand) for name, hand in UNEQUAL_AC.items()]
)


@pytest.mark.parametrize("case, deck, name, hand", HAND_VALUES,
                         ids=[f"{case}-{deck}-{name}" for case, deck, name, _ in HAND_VALUES])
def test_figure_matches_hand_value(benches, case, deck, name, hand):
    check(benches, case, deck, name, hand)


def test_one_pole_output_has_no_peaking(benches):
    check(benches, "dvcc_ideal_unequal", "ac", "x_peaking_db", 0.0, abs=0.01)


# Swap X and XB and invert the Z sense: tracking and copy turn negative
SWAPPED_DC = {
    "x_gain_min": -(1 + 2 * SQUARE * SWING),
    "x_gain_max": -(1 - 2 * SQUARE * SWING),
    "xb_gain_min": -(1 + 2 * SQUARE * SWING),
    "xb_gain_max": -(1 - 2 * SQUARE * SWING),
    "z_copy_min": -max(copy_range("inc")[1], copy_range("dec")[1]),
    "z_copy_max": -min(copy_range("inc")[0], copy_range("dec")[0]),
}


@pytest.mark.parametrize("name, hand", SWAPPED_DC.items())
def test_swapped_cell_reads_negative(benches, name, hand):
    check(benches, "dvcc_ideal_swapped", "dc", name, hand)
    assert figures_of(benches, "dvcc_ideal_swapped", "dc")[name] < 0


def test_open_x_fails_the_copy_rows(benches):
    code, output, figures = benches["dvcc_open_x", "dc"]
    print(f"open X: exit {code}, {figures}")
    copy_min = figures.get("z_copy_min")
    even = figures.get("z_even_pct")
    assert copy_min is None or not math.isfinite(copy_min) or copy_min < 0.97, f"z_copy_min = {copy_min}"
    assert even is None or not math.isfinite(even) or even > 1.0, f"z_even_pct = {even}"

    # check that X follows XB through the resistor instead of Y1
    assert figures["x_gain_max"] < 0


def test_open_x_reads_the_resistor_as_output_impedance(benches):
    figures = figures_of(benches, "dvcc_open_x", "ac")
    print(f"open X: x_zout_kohm = {figures.get('x_zout_kohm')}")
    assert figures["x_zout_kohm"] > 50


def test_garbled_netlist_prints_no_figure(benches):
    code, output, figures = benches["dvcc_garbled", "dc"]
    print(f"garbled: exit {code}, {figures}")
    assert code != 0
    assert not [value for value in figures.values() if value is not None]


# Ideal sampler, as in tests/cases/dvcc_sampler.spice: it cancels its error
# while AZ is high, then leaves its injection and the drift of its hold node.
# AZ crosses half the supply 0.5 ns into its 1 ns fall, so the hold node has
# leaked for 0.9995 us at the first reading and 10 us more at the second.
SAMPLER_GM = {"inc": 10e-6, "dec": 20e-6}
SAMPLER_INJECTION_NA = {"inc": 1.0, "dec": -2.0}
SAMPLER_LEAK = 20e-12
SAMPLER_HOLD = 1.8e-12
SAMPLER_EARLY = 0.9995e-6
SAMPLER_LATE = 10e-6


def sampler_residual_na(direction):
    hold_step = SAMPLER_LEAK * SAMPLER_EARLY / SAMPLER_HOLD
    return SAMPLER_INJECTION_NA[direction] - 1e9 * SAMPLER_GM[direction] * hold_step


def sampler_drift_na(direction):
    return 1e9 * SAMPLER_GM[direction] * SAMPLER_LEAK * SAMPLER_LATE / SAMPLER_HOLD


IDEAL_AZ = {
    "z_residual_inc_na": sampler_residual_na("inc"),
    "z_residual_dec_na": sampler_residual_na("dec"),
    "z_residual_abs_na": max(abs(sampler_residual_na(direction)) for direction in SAMPLER_GM),
    "z_drift_abs_na": max(sampler_drift_na(direction) for direction in SAMPLER_GM),
    "z_hold_step_uv": 1e6 * SAMPLER_LEAK * SAMPLER_EARLY / SAMPLER_HOLD,
    "z_hold_drift_uv": 1e6 * SAMPLER_LEAK * SAMPLER_LATE / SAMPLER_HOLD,
    "z_sample_level_v": 0.85,
}


def test_sampler_bench_prints_every_figure(benches):
    figures = figures_of(benches, "dvcc_sampler", "az")
    print(f"az prints {sorted(figures)}")
    assert set(figures) == set(IDEAL_AZ)


@pytest.mark.parametrize("name, hand", IDEAL_AZ.items())
def test_sampler_figure_matches_hand_value(benches, name, hand):
    check(benches, "dvcc_sampler", "az", name, hand)


# Swap the directions' transconductance, error and injection: the worse
# residual and drift come from the other direction and must not change
@pytest.mark.parametrize("name", ["z_residual_abs_na", "z_drift_abs_na"])
def test_sampler_worse_direction_is_found_in_either_order(benches, name):
    check(benches, "dvcc_sampler_reversed", "az", name, IDEAL_AZ[name])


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


# No mismatch row reads the ramps, so a mismatch sample prints the operating
# point's figures only
MISMATCH_DC = ["x_offset_abs_mv", "xcm_offset_mv", "z_zero_na", "z_zero_abs_na", "supply_ua"]


def test_mismatch_sample_prints_the_operating_point_only(benches):
    figures = figures_of(benches, "dvcc_ideal", "dc_mismatch")
    print(f"mismatch sample prints {sorted(figures)}")
    assert sorted(figures) == sorted(MISMATCH_DC)
    for name in MISMATCH_DC:
        assert figures[name] == pytest.approx(IDEAL_DC[name], rel=REL)
