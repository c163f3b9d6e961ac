"""The DVCC's offset sampler against a hand calculation and a second simulation."""

import math
import os
import pathlib
import re

import pytest

from test_primitive_benches import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NETLIST = ROOT / "build" / "spice" / "dvcc.spice"

# Kit values at tt (sky130_fd_pr model cards, overlap_mult at lvtox = 0)
EPSILON_OX = 3.9 * 8.854e-12
TOX_N = 4.148e-9
CGDO_N = 2.54e-10 * 0.9642
CGDO_P = 5.5e-11 * 0.95435
CGDL_P = 1.0005e-11 * 0.95435
MIM_DENSITY = 2.0e-15

# Diode switch (tgate_n0p42_p0p84_l0p15_f1x1), hold capacitor and sampling
# transistor (W = 2 um, L = 4 um, gate on HOLD) of cells/dvcc/dvcc.spice
SWITCH_WN = 0.42e-6
SWITCH_WP = 0.84e-6
SWITCH_L = 0.15e-6
SWITCH_VT = 0.9
HOLD_SIDE_UM = 22.2
SAMPLER_W_UM = 2
SAMPLER_L_UM = 4
VDD = 1.8
SWITCH_DECK = ROOT / "tests" / "cases" / "sampler_switch.sp"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The az bench on the DVCC schematic at tt, 27 C, 1.8 V."""
    assert NETLIST.exists(), f"{NETLIST} is missing: run make dvcc first"
    folder = tmp_path_factory.mktemp("az_tt")
    print(f"running benches/dvcc/az.sp on {NETLIST} in {folder}")
    body = (ROOT / "benches" / "dvcc" / "az.sp").read_text().splitlines()[1:]
    return run_deck(folder, [
        "DVCC az bench at tt",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8",
        f".include {NETLIST}",
        *body,
    ], timeout=300)


def hold_capacitance():
    oxide = EPSILON_OX / TOX_N
    mim = MIM_DENSITY * (HOLD_SIDE_UM + 0.15) ** 2
    return mim + 2 / 3 * oxide * SAMPLER_W_UM * SAMPLER_L_UM * 1e-12


def hand_hold_step(level):
    """Charge that the switch leaves on the hold node when it opens.

    The nfet keeps a thin channel at the hold level (its threshold there is
    near 0.9 V), and half of it goes to the hold node.  Its gate then falls
    from the level plus its threshold to 0 V through its overlap.  The pfet
    has no channel below its threshold of about 0.9 V, and its gate rises by
    the supply through its overlap.
    """
    oxide = EPSILON_OX / TOX_N
    channel = SWITCH_WN * SWITCH_L * oxide * max(VDD - level - SWITCH_VT, 0)
    nfet = -channel / 2 - CGDO_N * SWITCH_WN * (level + SWITCH_VT)
    pfet = (CGDO_P + CGDL_P) * SWITCH_WP * VDD
    return (nfet + pfet) / hold_capacitance()


def test_hold_step_matches_the_hand_calculation(bench):
    level = bench["z_sample_level_v"]
    hand = 1e6 * hand_hold_step(level)
    value = bench["z_hold_step_uv"]
    print(f"hold step: hand {hand:.1f} uV at {level:.3f} V on {1e12 * hold_capacitance():.3f} pF, "
          f"bench {value:.1f} uV")
    assert hand < 0 and value < 0
    assert abs(math.log2(value / hand)) < 1


# The bench reads the hold node before the edge, while it can still settle from
# the release of RX 1 us earlier. Its step can then be a few uV smaller than
# that of the switch alone.
def test_hold_step_matches_the_switch_alone(bench, tmp_path):
    netlist = (ROOT / "build" / "spice" / "tgate_n0p42_p0p84_l0p15_f1x1.spice").read_text()
    deck = SWITCH_DECK.read_text().splitlines()
    figures = run_deck(tmp_path, [
        deck[0],
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        netlist,
        *deck[1:],
    ])
    print(f"hold step: switch alone {figures['hold_step_uv']:.1f} uV, bench {bench['z_hold_step_uv']:.1f} uV")
    assert figures["hold_step_uv"] == pytest.approx(bench["z_hold_step_uv"], rel=0.25)


def test_schematic_and_switch_alone_have_the_sizes_of_the_hand_calculation():
    schematic = NETLIST.read_text()
    deck = SWITCH_DECK.read_text()
    hold = rf"sky130_fd_pr__cap_mim_m3_1 w={HOLD_SIDE_UM:g} l={HOLD_SIDE_UM:g}$"
    sampler = rf"sky130_fd_pr__nfet_01v8 w={SAMPLER_W_UM:g} l={SAMPLER_L_UM:g}$"
    checks = {
        "schematic hold capacitor": (schematic, rf"^xhold HOLD VSS {hold}"),
        "schematic diode switch": (schematic, r"^xdiode ZI HOLD AZS AZSB VSS VDD tgate_n0p42_p0p84_l0p15_f1x1$"),
        "schematic sampling transistor": (schematic, r"^xsample SM HOLD SS VSS ring_p_w0p5_6x4p5_fet_w2_l4$"),
        "sampling transistor cell": (schematic, rf"^\.subckt ring_p_w0p5_6x4p5_fet_w2_l4 D G S B\nX1 D G S B {sampler}"),
        "switch-alone hold capacitor": (deck, rf"^xhold hold 0 {hold}"),
        "switch-alone sampling transistor": (deck, rf"^xsample drain hold source 0 {sampler}"),
    }
    for name, (text, pattern) in checks.items():
        print(f"{name}: {pattern}")
        assert re.search(pattern, text, re.MULTILINE), f"{name} does not match {pattern}"


def test_switch_alone_samples_at_the_bench_level(bench):
    level = float(re.search(r"^vlevel level 0 (\S+)$", SWITCH_DECK.read_text(), re.MULTILINE).group(1))
    print(f"sampling level: switch alone {level:.4f} V, bench {bench['z_sample_level_v']:.4f} V")
    assert level == pytest.approx(bench["z_sample_level_v"], abs=0.01)
