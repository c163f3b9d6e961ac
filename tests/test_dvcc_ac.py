"""The DVCC AC bench and its tone measurement against hand values."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "dvcc" / "ac.sp"
sys.path.insert(0, str(ROOT))

from measure import tones  # noqa: E402

START = 2.5e-6
STOP = 4.5e-6
WINDOW = ["--start", f"{START:g}", "--stop", f"{STOP:g}"]
RAW_FILES = ("dvcc_ac_tones.raw", "dvcc_ac_zout.raw")
CELLS = ["dvcc_ac_ideal", "dvcc_ac_droop", "dvcc_ac_garbled"]
TONE_VOLTS = 0.5e-3
TEST_AMPS = 0.1e-6


def deck_tones():
    """The deck's Y1 tones as (place, MHz) pairs."""
    found = re.findall(r"tone\((\d+), ([\d.]+)\)", DECK.read_text())
    return [(int(place), float(mhz)) for place, mhz in found]


TONES_HZ = numpy.array([mhz for _, mhz in deck_tones()]) * 1e6


# Responses of the ideal cells, from the element values of tests/cases/dvcc_ac_*.spice

def corner(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def pole(frequency, corner_hz):
    return 1 / (1 + 1j * frequency / corner_hz)


def resonance(frequency, resistance, inductance, capacitance):
    natural = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    quality = math.sqrt(inductance / capacitance) / resistance
    return 1 / (1 - (frequency / natural) ** 2 + 1j * frequency / (natural * quality))


def shelf(frequency, series, shunt, capacitance):
    omega = 2j * math.pi * frequency
    return (1 + omega * shunt * capacitance) / (1 + omega * (series + shunt) * capacitance)


def split_impedance(frequency, resistance, capacitance):
    """A resistor in series with a second one that a capacitor bypasses."""
    return resistance + resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


CELL_RESPONSES = {
    "dvcc_ac_ideal": {
        "x": lambda f: pole(f, corner(10e3, 1e-12)),
        "xb": lambda f: -resonance(f, 5.1e3, 40e-6, 1e-12),
        "copy": lambda f: pole(f, corner(1e3, 6.3662e-12)),
        "zout": split_impedance(1e6, 50, 3.1831e-9),
        "cin": 12e-15,
    },
    "dvcc_ac_droop": {
        "x": lambda f: shelf(f, 3e3, 3e3, 10e-12) * resonance(f, 2e3, 40e-6, 1e-12),
        "xb": lambda f: -pole(f, corner(5e3, 1e-12)),
        "copy": lambda f: 1.05 * pole(f, corner(1e3, 3.9789e-12)),
        "zout": split_impedance(1e6, 60, 2.6526e-9),
        "cin": 18e-15,
    },
}


def first_crossing(response):
    """First frequency above the lowest tone where |response| falls 3 dB below its value there."""
    frequencies = numpy.geomspace(TONES_HZ[0], TONES_HZ[-1], 400001)
    gains = numpy.abs(response(frequencies))
    index = numpy.flatnonzero(gains < gains[0] / math.sqrt(2))[0]
    return frequencies[index]


def tone_peaking_db(response):
    gains = numpy.abs(response(TONES_HZ))
    return 20 * math.log10(gains.max() / gains[0])


def hand_values(cell):
    """Every figure of the bench for an ideal cell.

    Peaking is the largest gain at the tones, as the bench reads it: the droop cell's X peaks at
    24.5 MHz between the tones at 24 MHz and 26 MHz, 0.07 dB above its value at 24 MHz.
    """
    response = CELL_RESPONSES[cell]
    values = {
        "x_bandwidth_mhz": first_crossing(response["x"]) / 1e6,
        "x_bandwidth_bound": 0.0,
        "x_peaking_db": tone_peaking_db(response["x"]),
        "xb_peaking_db": tone_peaking_db(response["xb"]),
        "x_zout_kohm": abs(response["zout"]) / 1e3,
        "y1_cin_ff": response["cin"] * 1e15,
    }
    for mhz in (10, 20):
        inverted = -response["xb"](mhz * 1e6)
        split = (response["x"](mhz * 1e6) - response["xb"](mhz * 1e6)) / 2
        values[f"xb_gain_{mhz}mhz"] = abs(inverted)
        values[f"xb_phase_{mhz}mhz_deg"] = math.degrees(numpy.angle(inverted))
        values[f"x_diff_gain_{mhz}mhz"] = abs(split)
        values[f"x_diff_phase_{mhz}mhz_deg"] = math.degrees(numpy.angle(split))
    for mhz in (1, 20):
        copy = response["copy"](mhz * 1e6)
        values[f"z_copy_{mhz}mhz"] = abs(copy)
        values[f"z_copy_phase_{mhz}mhz_deg"] = math.degrees(numpy.angle(copy))
    return values


# Compare within 1 %, phases within 0.5 degrees and a zero peaking within 0.01 dB.
# The bench's own errors stay below 0.4 %: the X output impedance carries the
# resistor's current (X gain 0.1 % to 0.2 % low), the trapezoidal rule at 1 ns
# shifts each response by 0.13 % in frequency at 20 MHz (0.15 degrees of XB's
# phase there), and the tones place a crossing within 0.2 % of the analytic one.
# A factor of 2, the other crossing or a swapped sign lies well outside (the
# nearest, Iz/Ix at 1 MHz with its phase's sign swapped, is 2.9 degrees away).
REL = 0.01
PHASE_DEG = 0.5
ZERO_DB = 0.01


def tolerance(name, hand):
    if name.endswith("_deg"):
        return {"abs": PHASE_DEG}
    if hand == 0:
        return {"abs": ZERO_DB}
    return {"rel": REL}


def run_bench(folder, case):
    body = DECK.read_text().splitlines()[1:]
    text = "\n".join([
        f"DVCC ac bench on {case}",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8",
        f".include {CASES / (case + '.spice')}",
        *body,
    ])
    (folder / "bench.sp").write_text(text + "\n")
    began = time.perf_counter()
    completed = subprocess.run(
        ["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
        timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    return completed.returncode, completed.stdout + completed.stderr, time.perf_counter() - began


def measure(tones_raw, test_raw, *extra, window=WINDOW):
    command = [sys.executable, "-m", "measure", "dvcc-ac", *window, *map(str, extra),
               str(tones_raw), str(test_raw)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    printed = re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE)
    return completed, {name: float(value) for name, value in printed}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Run the deck on every cell, three ngspice runs at a time, and measure each."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {}
        for case in CELLS:
            folder = tmp_path_factory.mktemp(case)
            print(f"running benches/dvcc/ac.sp on tests/cases/{case}.spice in {folder}")
            futures[case] = (folder, pool.submit(run_bench, folder, case))
        for case, (folder, future) in futures.items():
            code, output, seconds = future.result()
            completed, figures = measure(*(folder / name for name in RAW_FILES))
            results[case] = {"code": code, "output": output, "measured": completed, "figures": figures}
            print(f"{case}: ngspice exit {code} after {seconds:.1f} s, measure exit {completed.returncode}, "
                  f"{len(figures)} figures")
    return results


def figures_of(benches, case):
    result = benches[case]
    assert result["code"] == 0, result["output"]
    assert result["measured"].returncode == 0, result["measured"].stderr
    return result["figures"]


def assert_fails(completed, *words):
    print(f"exit {completed.returncode}: {completed.stderr.strip()}")
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1
    for word in words:
        assert word in completed.stderr


# The deck

def test_window_is_the_one_signoff_measures():
    post = re.search(r"--start (\S+) --stop (\S+)", (ROOT / "signoff" / "dvcc.toml").read_text())
    assert post, "signoff/dvcc.toml has no dvcc-ac window"
    print(f"signoff window {post.group(1)} to {post.group(2)}, tests {START:g} to {STOP:g}")
    assert (float(post.group(1)), float(post.group(2))) == (START, STOP)

    # the deck's window starts where the tones are on and ends with the run
    text = DECK.read_text()
    assert re.search(r"start=([\d.]+u)", text).group(1) == f"{START * 1e6:g}u"
    assert re.search(r"stop=([\d.]+u)", text).group(1) == f"{STOP * 1e6:g}u"


def test_deck_tones_match_the_measurement():
    places, mhz = zip(*deck_tones())
    count = re.search(r"^\.param .*\btones=(\d+)", DECK.read_text(), re.MULTILINE)
    print(f"{len(mhz)} tones from {mhz[0]:g} MHz to {mhz[-1]:g} MHz")
    assert list(places) == list(range(1, len(places) + 1))
    assert count and int(count[1]) == len(places)
    assert tuple(mhz) == tuple(float(value) for value in tones.TONES_MHZ)
    assert all((2 * value) % 1 == 0 for value in mhz)


# Keep the sum of the tones near 8 mV, because 2 mV a tone (31 mV) raised the
# X peaking of the schematic of commit e5e9fd8 from 0.33 dB to 0.49 dB at tt
def test_tones_stay_small():
    level = re.search(r"^\.param tone=(\S+)m\b", DECK.read_text(), re.MULTILINE)
    assert level, "the deck gives no tone level in mV"
    amplitude = float(level[1]) * 1e-3
    phases = numpy.array([-math.pi * place * (place - 1) / len(TONES_HZ) for place, _ in deck_tones()])
    moments = numpy.arange(200001) * (STOP - START) / 200000
    total = amplitude * numpy.sin(2 * math.pi * TONES_HZ[None, :] * moments[:, None] + phases).sum(axis=1)
    peak = numpy.abs(total).max()
    print(f"{amplitude * 1e3:g} mV a tone, peak of the sum {peak * 1e3:.2f} mV "
          f"({peak / amplitude:.1f} tone amplitudes)")
    assert peak < 10e-3


def test_deck_leaves_the_kit_to_signoff():
    lines = DECK.read_text().splitlines()
    assert lines[0] and not lines[0].startswith((".", "*"))
    for line in lines:
        assert not re.match(r"(?i)\s*\.(lib|include|inc|temp)\b", line), line
        assert not re.match(r"(?i)\s*\.param\s.*\bvdd\s*=", line), line


def test_deck_prints_no_figure_of_its_own(benches):
    output = benches["dvcc_ac_ideal"]["output"]
    printed = re.findall(r"^(\w+) = ", output, re.MULTILINE)
    print(f"the deck printed {printed}")
    assert printed == []


# The bench on ideal cells

@pytest.mark.parametrize("cell", CELL_RESPONSES)
def test_every_printed_figure_has_a_hand_value(benches, cell):
    figures = figures_of(benches, cell)
    print(f"{cell} prints {sorted(figures)}")
    assert set(figures) == set(hand_values(cell))


# The droop cell's X and XB drift by 40 uV/us in opposite senses. Left in the
# voltages, the drift would read X's bandwidth at 3.4 MHz in place of 4.2 MHz.
HAND_VALUES = [(cell, name, hand) for cell in CELL_RESPONSES for name, hand in hand_values(cell).items()]


@pytest.mark.parametrize("cell, name, hand", HAND_VALUES,
                         ids=[f"{cell}-{name}" for cell, name, _ in HAND_VALUES])
def test_figure_matches_hand_value(benches, cell, name, hand):
    value = figures_of(benches, cell).get(name)
    print(f"{cell} {name}: hand {hand:.6g}, bench {value}")
    assert value is not None, f"{name} missing"
    assert value == pytest.approx(hand, **tolerance(name, hand))


# X peaks in one cell and XB in the other, so each node is read on its own
def test_peaking_is_read_from_its_own_node(benches):
    ideal = figures_of(benches, "dvcc_ac_ideal")
    droop = figures_of(benches, "dvcc_ac_droop")
    print(f"ideal: X {ideal['x_peaking_db']:.3f} dB, XB {ideal['xb_peaking_db']:.3f} dB; "
          f"droop: X {droop['x_peaking_db']:.3f} dB, XB {droop['xb_peaking_db']:.3f} dB")
    assert ideal["xb_peaking_db"] > 2 > ideal["x_peaking_db"]
    assert droop["x_peaking_db"] > 4 > droop["xb_peaking_db"]


# The droop cell's X falls 3 dB at 4.2 MHz, climbs back at 12.8 MHz and falls again at 31.9 MHz
def test_bandwidth_is_the_first_crossing(benches):
    droop = figures_of(benches, "dvcc_ac_droop")
    print(f"droop: x_bandwidth_mhz = {droop['x_bandwidth_mhz']:.4g}")
    assert droop["x_bandwidth_mhz"] < 5


def test_garbled_cell_gives_no_figure(benches):
    result = benches["dvcc_ac_garbled"]
    print(f"garbled: ngspice exit {result['code']}")
    assert result["code"] != 0
    assert_fails(result["measured"], "no such raw file")


# Synthetic runs: every tone and trace set by hand, so the figures are exact

def sample_times(step=1e-9):
    return (2.4e-6 / step + numpy.arange(round((STOP - 2.4e-6) / step) + 1)) * step


def tone_trace(moments, level, phasors, frequencies):
    angles = 2 * math.pi * (moments[:, None] - START) * frequencies[None, :]
    return level + (phasors[None, :] * numpy.exp(1j * angles)).real.sum(axis=1)


def write_raw(path, columns):
    names = list(columns)
    values = numpy.column_stack([columns[name] for name in names])
    header = ["Title: synthetic DVCC AC run", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{number}\t{name}\t{kind}")
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())
    return path


def polar(gain, degrees):
    return gain * numpy.exp(1j * math.radians(degrees))


def flat(value=1.0):
    return lambda frequencies: numpy.full(len(frequencies), value, complex)


def step_down(frequency):
    """A gain of 1 below the frequency and 0.5 from it up."""
    return lambda frequencies: numpy.where(frequencies < frequency, 1.0, 0.5) + 0j


def with_gains(base, gains_by_mhz):
    """A response with the gains of some tones replaced."""
    def response(frequencies):
        gains = base(frequencies).astype(complex)
        for mhz, gain in gains_by_mhz.items():
            gains[numpy.isclose(frequencies, mhz * 1e6)] = gain
        return gains
    return response


def synthetic(folder, x=None, xb=None, copy=flat(), zout=5e3, cin=10e-15, conductance=1 / 60e3,
              drive=flat(), drift=0.0, test_amps=TEST_AMPS, step=1e-9, offset=0.0, omit=()):
    """Write the bench's two raw files for a cell with these responses at the tones."""
    x = x or (lambda frequencies: pole(frequencies, 30e6))
    xb = xb or (lambda frequencies: -pole(frequencies, 25e6))
    moments = sample_times(step) + offset
    places = numpy.arange(1, len(TONES_HZ) + 1)
    y1 = TONE_VOLTS * numpy.exp(-1j * math.pi * places * (places - 1) / len(TONES_HZ)) * drive(TONES_HZ)
    x_volts = x(TONES_HZ) * y1
    xb_volts = xb(TONES_HZ) * y1
    x_amps = conductance * (x_volts - xb_volts)
    columns = {
        "time": moments,
        "v(y1)": tone_trace(moments, 0.9, y1, TONES_HZ),
        "v(y2)": numpy.full(len(moments), 0.9),
        "v(x)": tone_trace(moments, 1.2, x_volts, TONES_HZ) + drift * (moments - START) / (STOP - START),
        "v(xb)": tone_trace(moments, 1.2, xb_volts, TONES_HZ),
        "i(vy1)": tone_trace(moments, 0.0, 2j * math.pi * TONES_HZ * cin * y1, TONES_HZ),
        "i(vxsense)": tone_trace(moments, 0.0, x_amps, TONES_HZ),
        "i(vz)": tone_trace(moments, 0.0, copy(TONES_HZ) * x_amps, TONES_HZ),
    }
    for name in omit:
        del columns[name]
    test_hz = numpy.array([1e6])
    test_moments = sample_times(10e-9)
    test = {
        "time": test_moments,
        "v(x)": tone_trace(test_moments, 1.2, numpy.array([zout * test_amps]), test_hz),
        "i(vtest)": tone_trace(test_moments, 0.0, numpy.array([test_amps + 0j]), test_hz),
    }
    folder.mkdir(parents=True, exist_ok=True)
    return write_raw(folder / RAW_FILES[0], columns), write_raw(folder / RAW_FILES[1], test)


def measured(folder, *extra, **cell):
    completed, figures = measure(*synthetic(folder, **cell), *extra)
    assert completed.returncode == 0, completed.stderr
    return figures


def log_interpolated(low_mhz, high_mhz, low_gain, high_gain, limit):
    fraction = (low_gain - limit) / (low_gain - high_gain)
    return low_mhz * (high_mhz / low_mhz) ** fraction


def test_synthetic_cell_reads_its_own_values(tmp_path):
    copy = with_gains(flat(), {1: polar(1.1, -10), 20: polar(0.9, 30)})
    xb = with_gains(lambda frequencies: -pole(frequencies, 25e6),
                    {10: -polar(0.8, -45), 20: -polar(0.6, 100)})
    figures = measured(tmp_path, xb=xb, copy=copy, zout=4.7e3, cin=14e-15)
    x10, x20 = pole(10e6, 30e6), pole(20e6, 30e6)
    hand = {
        "x_zout_kohm": 4.7, "y1_cin_ff": 14.0, "z_copy_1mhz": 1.1, "z_copy_phase_1mhz_deg": -10.0,
        "z_copy_20mhz": 0.9, "z_copy_phase_20mhz_deg": 30.0,
        "xb_gain_10mhz": 0.8, "xb_phase_10mhz_deg": -45.0, "xb_gain_20mhz": 0.6, "xb_phase_20mhz_deg": 100.0,
        "x_diff_gain_10mhz": abs(x10 + polar(0.8, -45)) / 2,
        "x_diff_phase_10mhz_deg": math.degrees(numpy.angle(x10 + polar(0.8, -45))),
        "x_diff_gain_20mhz": abs(x20 + polar(0.6, 100)) / 2,
        "x_diff_phase_20mhz_deg": math.degrees(numpy.angle(x20 + polar(0.6, 100))),
    }
    for name, value in hand.items():
        print(f"{name}: hand {value:.6g}, measured {figures[name]:.6g}")
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_crossing_is_interpolated_in_log_frequency(tmp_path):
    x = with_gains(step_down(7.5e6), {7.5: 0.75, 8: 0.65})
    figures = measured(tmp_path, x=x)
    hand = log_interpolated(7.5, 8, 0.75, 0.65, 1 / math.sqrt(2))
    print(f"x_bandwidth_mhz: hand {hand:.6g}, measured {figures['x_bandwidth_mhz']:.6g}")
    assert figures["x_bandwidth_mhz"] == pytest.approx(hand, rel=1e-6)
    assert figures["x_bandwidth_bound"] == 0


# One pole placed so that the crossing lies 0.5 % under or over the tone at
# 10 MHz, which is also the bandwidth's limit. The tones read it within 0.02 %.
@pytest.mark.parametrize("crossing_mhz", [9.95, 10.05])
def test_bandwidth_just_under_and_over_a_tone(tmp_path, crossing_mhz):
    lowest = TONES_HZ[0]
    corner_hz = math.sqrt((crossing_mhz * 1e6) ** 2 - 2 * lowest ** 2)
    figures = measured(tmp_path, x=lambda frequencies: pole(frequencies, corner_hz))
    print(f"crossing {crossing_mhz} MHz: x_bandwidth_mhz = {figures['x_bandwidth_mhz']:.6g}")
    assert figures["x_bandwidth_mhz"] == pytest.approx(crossing_mhz, rel=2e-4)
    assert (figures["x_bandwidth_mhz"] < 10) == (crossing_mhz < 10)


# A dip at 7 MHz to 9 MHz just under the 3 dB line gives the first crossing there;
# just over it, the crossing is the fall at 30 MHz
@pytest.mark.parametrize("dip", [0.7060, 0.7080])
def test_first_crossing_decides_at_the_line(tmp_path, dip):
    gains = {7: dip, 7.5: dip, 8: dip, 8.5: dip, 9: dip}
    x = with_gains(step_down(30e6), gains)
    figures = measured(tmp_path, x=x)
    limit = 1 / math.sqrt(2)
    hand = log_interpolated(6.5, 7, 1, dip, limit) if dip < limit else log_interpolated(28, 30, 1, 0.5, limit)
    print(f"dip {dip}: x_bandwidth_mhz hand {hand:.6g}, measured {figures['x_bandwidth_mhz']:.6g}")
    assert figures["x_bandwidth_mhz"] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("bump_db", [1.95, 2.05])
def test_peaking_just_under_and_over_its_limit(tmp_path, bump_db):
    x = with_gains(step_down(45e6), {20: 10 ** (bump_db / 20)})
    figures = measured(tmp_path, x=x)
    print(f"bump {bump_db} dB: x_peaking_db = {figures['x_peaking_db']:.6g}")
    assert figures["x_peaking_db"] == pytest.approx(bump_db, rel=1e-6)
    assert (figures["x_peaking_db"] > 2) == (bump_db > 2)


# Two bumps of unequal height, the larger first on one node and last on the other
def bumps(first_db, second_db):
    return with_gains(step_down(45e6), {12: 10 ** (first_db / 20), 30: 10 ** (second_db / 20)})


@pytest.mark.parametrize("order", ["larger first on X", "larger last on X"])
def test_largest_peak_in_either_order(tmp_path, order):
    first, second = (2.5, 1.5) if order == "larger first on X" else (1.5, 2.5)
    x = bumps(first, second)
    xb = bumps(second / 5, first / 5)
    figures = measured(tmp_path, x=x, xb=lambda frequencies: -xb(frequencies))
    print(f"{order}: x_peaking_db = {figures['x_peaking_db']:.6g}, "
          f"xb_peaking_db = {figures['xb_peaking_db']:.6g}")
    assert figures["x_peaking_db"] == pytest.approx(2.5, rel=1e-6)
    assert figures["xb_peaking_db"] == pytest.approx(0.5, rel=1e-6)


def test_falling_response_has_no_peaking(tmp_path):
    def x(frequencies):
        return pole(frequencies, 30e6) * numpy.exp(-1j * frequencies / 10e6)
    figures = measured(tmp_path, x=x)
    print(f"one pole with delay: x_peaking_db = {figures['x_peaking_db']:.6g}")
    assert figures["x_peaking_db"] == 0


@pytest.mark.parametrize("top_gain", [0.72, 0.70])
def test_bandwidth_beyond_the_tones_reads_as_a_bound(tmp_path, top_gain):
    x = with_gains(flat(), {60: top_gain})
    completed, figures = measure(*synthetic(tmp_path, x=x))
    print(f"gain {top_gain} at 60 MHz: {figures.get('x_bandwidth_mhz')} MHz, bound "
          f"{figures.get('x_bandwidth_bound')}, {completed.stderr.strip()}")
    assert completed.returncode == 0, completed.stderr
    if top_gain > 1 / math.sqrt(2):
        assert figures["x_bandwidth_mhz"] == 60
        assert figures["x_bandwidth_bound"] == 1
        assert "x_bandwidth_mhz is a lower bound" in completed.stderr
    else:
        assert figures["x_bandwidth_mhz"] == pytest.approx(
            log_interpolated(55, 60, 1, top_gain, 1 / math.sqrt(2)), rel=1e-6)
        assert figures["x_bandwidth_bound"] == 0
        assert completed.stderr == ""


@pytest.mark.parametrize("zout_kohm", [9.9, 10.1])
def test_output_impedance_just_under_and_over_its_limit(tmp_path, zout_kohm):
    figures = measured(tmp_path, zout=zout_kohm * 1e3)
    print(f"{zout_kohm} kohm: x_zout_kohm = {figures['x_zout_kohm']:.6g}")
    assert figures["x_zout_kohm"] == pytest.approx(zout_kohm, rel=1e-6)
    assert (figures["x_zout_kohm"] > 10) == (zout_kohm > 10)


@pytest.mark.parametrize("cin_ff", [19.8, 20.2, -5.0])
def test_input_capacitance_keeps_its_sign(tmp_path, cin_ff):
    figures = measured(tmp_path, cin=cin_ff * 1e-15)
    print(f"{cin_ff} fF: y1_cin_ff = {figures['y1_cin_ff']:.6g}")
    assert figures["y1_cin_ff"] == pytest.approx(cin_ff, rel=1e-6)
    assert (figures["y1_cin_ff"] > 20) == (cin_ff > 20)


# A drift d of X over the window would move its lowest tone by d / pi, here by 20 %
# of the tone, and the voltages are measured without it
def test_drift_of_x_leaves_the_figures(tmp_path):
    drift = 0.2 * math.pi * TONE_VOLTS
    steady = measured(tmp_path / "steady")
    drifting = measured(tmp_path / "drifting", drift=drift)
    print(f"drift {drift * 1e6:.0f} uV: {drifting['x_bandwidth_mhz']:.6g} MHz against "
          f"{steady['x_bandwidth_mhz']:.6g} MHz")
    for name, value in steady.items():
        assert drifting[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


# Broken input

def broken_case(folder, name):
    """The raw files and extra arguments of a broken input."""
    if name == "missing tone file":
        return folder / "absent.raw", synthetic(folder)[1], []
    if name == "missing vector":
        return (*synthetic(folder, omit=["i(vz)"]), [])
    if name == "truncated file":
        files = synthetic(folder)
        data = files[0].read_bytes()
        files[0].write_bytes(data[:len(data) // 2])
        return (*files, [])
    if name == "not a raw file":
        files = synthetic(folder)
        files[1].write_text("0.5 1.2 0.3\n")
        return (*files, [])
    if name == "tone off the grid":
        return (*synthetic(folder), ["--tones-mhz", ",".join(f"{mhz:g}" for mhz in (*tones.TONES_MHZ, 0.75))])
    if name == "tone list without 20 MHz":
        listed = [f"{mhz:g}" for mhz in tones.TONES_MHZ if mhz != 20]
        return (*synthetic(folder), ["--tones-mhz", ",".join(listed)])
    if name == "garbled tone list":
        return (*synthetic(folder), ["--tones-mhz", "0.5,1,x"])
    if name == "tone that is not a number":
        return (*synthetic(folder), ["--tones-mhz", ",".join(f"{mhz:g}" for mhz in tones.TONES_MHZ) + ",nan"])
    if name == "negative tone":
        return (*synthetic(folder), ["--tones-mhz=" + ",".join(f"{mhz:g}" for mhz in (-0.5, *tones.TONES_MHZ[1:]))])
    if name == "Y1 without its 20 MHz tone":
        return (*synthetic(folder, drive=with_gains(flat(), {20: 0})), [])
    if name == "open resistor":
        return (*synthetic(folder, conductance=0), [])
    if name == "no test current":
        return (*synthetic(folder, test_amps=0), [])
    if name == "X stuck":
        return (*synthetic(folder, x=flat(0)), [])
    if name == "coarse steps":
        return (*synthetic(folder, step=2e-9), [])
    if name == "window ends between samples":
        return (*synthetic(folder, offset=0.5e-9), [])
    raise ValueError(name)


@pytest.mark.parametrize("name, words", [
    ("missing tone file", ["absent.raw", "no such raw file"]),
    ("missing vector", ["has no vector 'i(vz)'"]),
    ("truncated file", ["truncated"]),
    ("not a raw file", ["not an ngspice raw file"]),
    ("tone off the grid", ["0.75 MHz holds 1.5 periods"]),
    ("tone list without 20 MHz", ["must include 20 MHz"]),
    ("garbled tone list", ["not a list of frequencies"]),
    ("tone that is not a number", ["not a positive number"]),
    ("negative tone", ["not a positive number"]),
    ("Y1 without its 20 MHz tone", ["v(y1) - v(y2) at 20 MHz", "no figure"]),
    ("open resistor", ["i(vxsense) at 1 MHz", "no figure"]),
    ("no test current", ["i(vtest) at 1 MHz", "no figure"]),
    ("X stuck", ["v(x) at 0.5 MHz", "no figure"]),
    ("coarse steps", ["needs 10 samples a period"]),
    ("window ends between samples", ["does not start and end on samples of v(y1)", "breakpoint"]),
])
def test_broken_input_prints_no_figure(tmp_path, name, words):
    tones_raw, test_raw, extra = broken_case(tmp_path, name)
    completed, _ = measure(tones_raw, test_raw, *extra)
    print(f"{name}:")
    assert_fails(completed, *words)


@pytest.mark.parametrize("window", [
    ["--start", "1e-6", "--stop", "3e-6"],
    ["--start", "3e-6", "--stop", "5e-6"],
])
def test_window_outside_the_run_fails(tmp_path, window):
    completed, _ = measure(*synthetic(tmp_path), window=window)
    assert_fails(completed, "not inside the run")
