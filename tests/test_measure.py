"""The measurement package against hand calculations and broken input."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, figures, read, read_plot  # noqa: E402

AMP = 0.2
W0 = 100e-6
D = 0.15
FREQUENCIES = (1e6, 2e6, 5e6, 10e6)
TRACES = ["--v", "v(in)", "--i", "i(vsense)"]


def simulate(deck, folder, **parameters):
    text = (CASES / deck).read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
        assert count == 1, f"{deck} has no .param {name}"
    folder.mkdir(parents=True)
    (folder / deck).write_text(text)
    completed = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60,
        env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("measure")
    print(f"simulating the measurement decks in {base}")
    folders = {name: simulate(f"measure_{name}.sp", base / name) for name in ("resistor", "rc", "supply")}
    for mode, sign in (("inc", 1), ("dec", -1)):
        for frequency in FREQUENCIES:
            folders[mode, frequency] = simulate(
                "measure_memristor.sp", base / f"memristor_{mode}_{frequency:g}",
                freq=f"{frequency:g}", dmem=sign * D)
    folders["flat"] = simulate("measure_memristor.sp", base / "flat", freq="10e6", dmem=0)
    return folders


def memristor(runs, mode, frequency, ascii=False):
    return runs[mode, frequency] / ("memristor_ascii.raw" if ascii else "memristor.raw")


def measured(path, frequency=1e6, plot=None, current="i(vsense)"):
    found = read_plot(path, plot)
    return figures.period(found.vector("time"), found.vector("v(in)"), found.vector(current),
                          1 / frequency, frequency)


def cli(*arguments):
    completed = subprocess.run(
        [sys.executable, "-m", "measure", *map(str, arguments)], cwd=ROOT, capture_output=True,
        text=True, timeout=60)
    results = re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE)
    return completed, {name: float(value) for name, value in results}


def loop(path, mode="inc", frequency=1e6, *extra):
    return cli("loop", "--mode", mode, "--frequency", frequency, "--start", 1 / frequency,
               *TRACES, *extra, path)


def assert_cli_fails(completed, *words):
    print(f"exit {completed.returncode}: {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1
    for word in words:
        assert word in completed.stderr


def compare(name, value, expected):
    print(f"{name}: measured {value:.6g}, expected {expected:.6g}")


def synthetic(d, frequency=1e6, points=2000):
    """An ideal memristor sampled by hand, with W = W0 (1 + d sin(wt)) and v = A cos(wt)."""
    time = numpy.arange(int(2.1 * points) + 1) / (points * frequency)
    phase = 2 * math.pi * frequency * time
    volts = AMP * numpy.cos(phase)
    return time, volts, W0 * (1 + d * numpy.sin(phase)) * volts


def synthetic_period(d, frequency=1e6):
    return figures.period(*synthetic(d, frequency), 1 / frequency, frequency)


# Reader

def test_binary_and_ascii_files_hold_the_same_vectors(runs):
    binary = read_plot(runs["resistor"] / "resistor.raw")
    text = read_plot(runs["resistor"] / "resistor_ascii.raw")
    print(f"{binary.points} points, vectors {binary.names}")
    assert binary.names == text.names == ["time", "v(in)", "i(vsense)", "i(vin)"]
    assert not binary.is_complex
    assert numpy.allclose(binary.values, text.values, rtol=1e-14, atol=0)


def test_vectors_are_found_in_any_case_and_by_branch_name(runs):
    found = read_plot(runs["resistor"] / "resistor.raw")
    assert numpy.array_equal(found.vector("I(VSense)"), found.vector("vsense#branch"))
    assert numpy.array_equal(found.vector("V( IN )"), found.vector("in"))

    # Check the sense source against the resistor
    current = found.vector("i(vsense)")
    compare("i(vsense) * 10 kohm at the peak", current.max() * 10e3, found.vector("v(in)").max())
    assert current.max() * 10e3 == pytest.approx(found.vector("v(in)").max(), rel=1e-9)
    assert numpy.allclose(found.vector("i(vin)"), -current, rtol=0, atol=1e-15)


@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_complex_plot_gives_the_rc_admittance(runs, name):
    plots = read(runs["rc"] / name)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    ac = plots[1]
    assert ac.is_complex
    frequency = ac.vector("frequency").real
    admittance = ac.vector("i(vsense)") / ac.vector("v(in)")
    expected = 1 / 10e3 + 2j * math.pi * frequency * 7.957747e-12
    for point in range(ac.points):
        print(f"{frequency[point]:g} Hz: measured {admittance[point]:.6g}, expected {expected[point]:.6g}")
    assert numpy.allclose(admittance, expected, rtol=1e-6, atol=0)


def test_a_file_of_several_plots_needs_a_plot_number(runs):
    path = runs["rc"] / "rc.raw"
    with pytest.raises(MeasureError, match="holds 2 plots"):
        read_plot(path)
    assert read_plot(path, 2).name == "AC Analysis"
    with pytest.raises(MeasureError, match="has no plot 3"):
        read_plot(path, 3)
    assert_cli_fails(loop(path)[0], "holds 2 plots")


def garble(runs, tmp_path, name):
    """Write a broken copy of a good raw file and return its path."""
    binary = (runs["resistor"] / "resistor.raw").read_bytes()
    text = (runs["resistor"] / "resistor_ascii.raw").read_bytes()
    lines = text.splitlines(keepends=True)
    broken = {
        "truncated binary": binary[:len(binary) - 1000],
        "truncated ascii": b"".join(lines[:len(lines) // 2]),
        "points not a number": re.sub(rb"No\. Points: \d+", b"No. Points: many", binary, count=1),
        "unknown flag": binary.replace(b"Flags: real", b"Flags: rael", 1),
        "variable missing": binary.replace(b"\t1\tv(in)\tvoltage\n", b"", 1),
        "not a raw file": b"\x00\x13\x7fjunk\n" + binary,
        "garbled value": text.replace(b"e-01\n", b"e-0x1\n", 1),
        "data after the plot": binary + b"\x01" * 24,
        "empty": b"",
    }[name]
    path = tmp_path / "broken.raw"
    path.write_bytes(broken)
    return path


@pytest.mark.parametrize("name, words", [
    ("truncated binary", "truncated"),
    ("truncated ascii", "truncated"),
    ("points not a number", "No. Points"),
    ("unknown flag", "Flags"),
    ("variable missing", "variable 1"),
    ("not a raw file", "not an ngspice raw file"),
    ("garbled value", "garbled values"),
    ("data after the plot", "unexpected data after plot 1"),
    ("empty", "empty"),
])
def test_broken_raw_file_fails(runs, tmp_path, name, words):
    path = garble(runs, tmp_path, name)
    with pytest.raises(MeasureError, match=words) as error:
        read(path)
    print(f"{name}: {error.value}")
    assert str(path) in str(error.value)
    assert_cli_fails(loop(path)[0], str(path), words)


def test_missing_raw_file_fails(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(MeasureError, match="no such raw file"):
        read(path)
    assert_cli_fails(loop(path)[0], str(path), "no such raw file")


def test_missing_vector_fails(runs):
    path = runs["resistor"] / "resistor.raw"
    with pytest.raises(MeasureError, match="has no vector 'i\\(vmissing\\)'"):
        read_plot(path).vector("i(vmissing)")
    completed, _ = cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 1e-6,
                       "--v", "v(in)", "--i", "i(vmissing)", path)
    assert_cli_fails(completed, str(path), "i(vmissing)")


# Hand calculations

def test_linear_resistor_has_no_memory(runs):
    period = measured(runs["resistor"] / "resistor.raw")
    bounding = period.v_peak * period.i_peak
    compare("slope", period.slope_rising, 1 / 10e3)
    for mode in ("inc", "dec"):
        compare(f"gmax_gmin {mode}", figures.gmax_gmin(period, mode), 1.0)
        assert figures.gmax_gmin(period, mode) == pytest.approx(1.0, rel=0.002)
    compare("pinch_pct", period.pinch_pct, 0.0)
    compare("lobe_pos / (peak v * peak i)", period.lobe_pos / bounding, 0.0)
    compare("lobe_neg / (peak v * peak i)", period.lobe_neg / bounding, 0.0)
    assert period.slope_rising == pytest.approx(1e-4, rel=0.002)
    assert period.pinch_pct < 0.01
    assert abs(period.lobe_pos) < 1e-6 * bounding and abs(period.lobe_neg) < 1e-6 * bounding


def test_capacitor_sets_the_pinch_and_both_lobes(runs):
    omega_rc = 2 * math.pi * 1e6 * 10e3 * 7.957747e-12
    completed, results = loop(runs["rc"] / "rc.raw", "inc", 1e6, "--plot", 1)
    assert completed.returncode == 0, completed.stderr

    # Capacitance adds the same even term at both crossings, so it is no memory
    expected_pinch = 100 * omega_rc / math.sqrt(1 + omega_rc ** 2)
    compare("pinch_pct", results["pinch_pct"], expected_pinch)
    compare("gmax_gmin", results["gmax_gmin"], 1.0)
    assert results["pinch_pct"] == pytest.approx(expected_pinch, rel=0.02)
    assert results["gmax_gmin"] == pytest.approx(1.0, rel=0.002)

    # Each half of the capacitor's ellipse is (pi/2) w C A^2, positive on both halves
    expected_lobe = math.pi / 2 * 2 * math.pi * 1e6 * 7.957747e-12 * AMP ** 2
    compare("lobe_pos", results["lobe_pos"], expected_lobe)
    compare("lobe_neg", results["lobe_neg"], expected_lobe)
    assert results["lobe_pos"] == pytest.approx(expected_lobe, rel=0.02)
    assert results["lobe_neg"] == pytest.approx(expected_lobe, rel=0.02)


def test_ideal_memristor_ratio_and_lobes(runs):
    ratio = (1 + D) / (1 - D)
    lobe = 2 / 3 * D * W0 * AMP ** 2

    # An incremental cell reads (1 + d)/(1 - d), and the same run read as decremental its inverse
    inc = memristor(runs, "inc", 1e6)
    completed, results = loop(inc, "inc")
    assert completed.returncode == 0, completed.stderr
    compare("inc run, gmax_gmin inc", results["gmax_gmin"], ratio)
    assert results["gmax_gmin"] == pytest.approx(ratio, rel=0.005)
    completed, as_dec = loop(inc, "dec")
    compare("inc run, gmax_gmin dec", as_dec["gmax_gmin"], 1 / ratio)
    assert as_dec["gmax_gmin"] == pytest.approx(1 / ratio, rel=0.005)

    # Conductance is low while v rises through the positive half and high while it falls back,
    # so for k > 0 lobe_pos is -(2/3) dW A^2 and lobe_neg is +(2/3) dW A^2
    compare("inc run, lobe_pos", results["lobe_pos"], -lobe)
    compare("inc run, lobe_neg", results["lobe_neg"], lobe)
    assert results["lobe_pos"] == pytest.approx(-lobe, rel=0.02)
    assert results["lobe_neg"] == pytest.approx(lobe, rel=0.02)
    compare("inc run, pinch_pct", results["pinch_pct"], 0.0)
    assert results["pinch_pct"] < 0.01

    # A decremental cell (k < 0) gives the same ratio in mode dec and both lobes reversed
    completed, results = loop(memristor(runs, "dec", 1e6), "dec")
    compare("dec run, gmax_gmin dec", results["gmax_gmin"], ratio)
    compare("dec run, lobe_pos", results["lobe_pos"], lobe)
    compare("dec run, lobe_neg", results["lobe_neg"], -lobe)
    assert results["gmax_gmin"] == pytest.approx(ratio, rel=0.005)
    assert results["lobe_pos"] == pytest.approx(lobe, rel=0.02)
    assert results["lobe_neg"] == pytest.approx(-lobe, rel=0.02)


def lobes_arguments(runs, replace=None):
    arguments = ["lobes", *TRACES]
    for mode in ("inc", "dec"):
        for frequency in FREQUENCIES:
            path = memristor(runs, mode, frequency)
            if replace and (mode, frequency) == replace[0]:
                path = replace[1]
            arguments += ["--run", mode, f"{frequency:g}", 1 / frequency, path]
    return arguments


def test_ideal_memristor_lobes_fall_as_one_over_frequency(runs):
    completed, results = cli(*lobes_arguments(runs))
    assert completed.returncode == 0, completed.stderr

    # Expect steps of 0.5, 0.4 and 0.5 over 1, 2, 5 and 10 MHz
    compare("lobe_step_max", results["lobe_step_max"], 0.5)
    assert results["lobe_step_max"] == pytest.approx(0.5, rel=0.01)
    assert completed.stderr == ""


def test_supply_current_of_a_known_resistor(runs):
    path = runs["supply"] / "supply.raw"
    expected = (1.8 - 0.9) / 18e3 * 1e6 + 1.0
    completed, results = cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 1e-6,
                             "--v", "v(in)", "--ref", "v(vref)", "--i", "i(vsense)",
                             "--supply", "i(vdd)", "--ibias", 1e-6, path)
    assert completed.returncode == 0, completed.stderr
    compare("supply_ua", results["supply_ua"], expected)
    compare("gmax_gmin beside VREF", results["gmax_gmin"], 1.0)
    assert results["supply_ua"] == pytest.approx(expected, rel=0.001)
    assert results["gmax_gmin"] == pytest.approx(1.0, rel=0.002)

    # A current of the wrong sense must not read as a small supply current
    completed, _ = cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 1e-6,
                       "--v", "v(in)", "--ref", "v(vref)", "--i", "i(vsense)",
                       "--supply=-i(vdd)", "--ibias", 1e-6, path)
    assert_cli_fails(completed, "delivers no current")
    assert_cli_fails(cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 1e-6, *TRACES,
                         "--supply", "i(vdd)", path)[0], "--ibias")


@pytest.mark.parametrize("name", ["memristor", "rc"])
def test_binary_and_ascii_files_give_the_same_figures(runs, name):
    if name == "memristor":
        paths, extra = [memristor(runs, "inc", 1e6), memristor(runs, "inc", 1e6, ascii=True)], []
    else:
        paths, extra = [runs["rc"] / "rc.raw", runs["rc"] / "rc_ascii.raw"], ["--plot", 1]
    binary = loop(paths[0], "inc", 1e6, *extra)[1]
    text = loop(paths[1], "inc", 1e6, *extra)[1]
    print(f"binary {binary}\nascii  {text}")
    assert set(binary) == {"gmax_gmin", "pinch_pct", "lobe_pos", "lobe_neg"}
    for figure in binary:
        assert text[figure] == pytest.approx(binary[figure], rel=1e-5, abs=1e-12)


# Slopes and crossings

@pytest.mark.parametrize("d", [0.2, -0.2])
def test_unequal_slopes_in_both_orders(d):
    period = synthetic_period(d)
    larger = (1 + abs(d)) / (1 - abs(d))
    inc = figures.gmax_gmin(period, "inc")
    dec = figures.gmax_gmin(period, "dec")
    compare(f"d = {d}, slope at the falling crossing", period.slope_falling, W0 * (1 + d))
    compare(f"d = {d}, slope at the rising crossing", period.slope_rising, W0 * (1 - d))
    compare(f"d = {d}, gmax_gmin inc", inc, (1 + d) / (1 - d))
    compare(f"d = {d}, static_ratio", figures.static_ratio(period), larger)
    assert inc == pytest.approx((1 + d) / (1 - d), rel=0.005)
    assert dec == pytest.approx(1 / inc, rel=1e-12)
    assert figures.static_ratio(period) == pytest.approx(larger, rel=0.005)


def test_static_command_prints_the_larger_over_the_smaller(runs):
    for mode in ("inc", "dec"):
        completed, results = cli("static", "--frequency", 1e6, "--start", 1e-6, *TRACES,
                                 memristor(runs, mode, 1e6))
        assert completed.returncode == 0, completed.stderr
        compare(f"{mode} run, static_ratio", results["static_ratio"], (1 + D) / (1 - D))
        assert list(results) == ["static_ratio"]
        assert results["static_ratio"] == pytest.approx((1 + D) / (1 - D), rel=0.005)


@pytest.mark.parametrize("shape, counts", [
    ("single rising crossing", "1 rising and 0 falling"),
    ("no crossing", "0 rising and 0 falling"),
    ("two periods", "2 rising and 2 falling"),
])
def test_a_period_without_one_crossing_of_each_kind_fails(shape, counts):
    time = numpy.linspace(0, 2e-6, 2001)
    if shape == "single rising crossing":
        volts = AMP * (time - 1.5e-6) / 1e-6
    elif shape == "no crossing":
        volts = AMP * (1.5 + numpy.cos(2 * math.pi * 1e6 * time))
    else:
        volts = AMP * numpy.cos(4 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError, match=counts) as error:
        figures.period(time, volts, volts / 10e3, 1e-6, 1e6)
    print(f"{shape}: {error.value}")
    assert "window 1e-06 s to 2e-06 s" in str(error.value)


@pytest.mark.parametrize("half", ["rising", "falling"])
def test_pinch_takes_the_larger_crossing(half):
    time, volts, _ = synthetic(0.0)
    slope = numpy.gradient(volts, time)
    slope = numpy.maximum(slope, 0) if half == "rising" else numpy.minimum(slope, 0)

    # Add capacitive current on one half only, so only one crossing is open
    capacitance = 10e-12
    ratio = 2 * math.pi * 1e6 * capacitance / W0
    period = figures.period(time, volts, W0 * volts + capacitance * slope, 1e-6, 1e6)
    expected = 100 * ratio / math.sqrt(1 + ratio ** 2)
    compare(f"capacitor on the {half} half, pinch_pct", period.pinch_pct, expected)
    assert period.pinch_pct == pytest.approx(expected, rel=0.01)


def test_current_of_the_wrong_sense_fails(runs):
    path = runs["resistor"] / "resistor.raw"
    completed, _ = cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 1e-6,
                       "--v", "v(in)", "--i", "i(vin)", path)
    assert_cli_fails(completed, "must be positive")

    # Negate the source's branch current to read the current into IN
    completed, results = cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 1e-6,
                             "--v", "v(in)", "--i=-i(vin)", path)
    assert completed.returncode == 0, completed.stderr
    assert results["gmax_gmin"] == pytest.approx(1.0, rel=0.002)


def test_window_outside_the_run_fails(runs):
    completed, _ = cli("loop", "--mode", "inc", "--frequency", 1e6, "--start", 2e-6, *TRACES,
                       runs["resistor"] / "resistor.raw")
    assert_cli_fails(completed, "not inside the run")


# lobe_step_max

def synthetic_runs(memory):
    """Synthetic runs of both modes, with d at each frequency from memory(mode, frequency)."""
    return [(mode, synthetic_period(memory(mode, frequency), frequency))
            for mode in ("inc", "dec") for frequency in FREQUENCIES]


def falling(mode, frequency):
    return (D if mode == "inc" else -D) * 1e6 / frequency


@pytest.mark.parametrize("growing", ["inc", "dec"])
def test_a_lobe_that_grows_in_either_mode_reads_above_one(growing):
    def memory(mode, frequency):
        if (mode, frequency) == (growing, 10e6):
            return 1.3 * falling(mode, 5e6)
        return falling(mode, frequency)
    figure, reasons = figures.lobe_step_max(synthetic_runs(memory))
    compare(f"growing in mode {growing}, lobe_step_max", figure, 1.3)
    assert figure == pytest.approx(1.3, rel=0.005)
    assert reasons == []


def test_a_lobe_that_reverses_its_sense_reads_ten(runs):
    def memory(mode, frequency):
        return -0.03 if (mode, frequency) == ("inc", 5e6) else falling(mode, frequency)
    figure, reasons = figures.lobe_step_max(synthetic_runs(memory))
    print(figure, reasons)
    assert figure == 10
    assert len(reasons) == 2
    assert all("mode inc" in reason and "reversed its sense at 5e+06 Hz" in reason for reason in reasons)

    # Read a decremental run as the incremental one at 5 MHz
    completed, results = cli(*lobes_arguments(runs, (("inc", 5e6), memristor(runs, "dec", 5e6))))
    print(completed.stderr.strip())
    assert completed.returncode == 0, completed.stderr
    assert results == {"lobe_step_max": 10}
    assert "mode inc, positive lobe has reversed its sense at 5e+06 Hz" in completed.stderr


@pytest.mark.parametrize("frequency", [1e6, 10e6])
def test_a_lobe_of_zero_area_reads_ten(frequency):
    def memory(mode, at):
        return 0.0 if (mode, at) == ("dec", frequency) else falling(mode, at)
    figure, reasons = figures.lobe_step_max(synthetic_runs(memory))
    print(figure, reasons)
    assert figure == 10
    assert len(reasons) == 2
    assert all(f"zero area at {frequency:g} Hz" in reason for reason in reasons)


def test_a_flat_run_reads_ten_through_the_command(runs):
    completed, results = cli(*lobes_arguments(runs, (("dec", 10e6), runs["flat"] / "memristor.raw")))
    print(completed.stderr.strip())
    assert completed.returncode == 0, completed.stderr
    assert results == {"lobe_step_max": 10}
    assert "zero area at 1e+07 Hz" in completed.stderr


def test_lobe_runs_must_cover_both_modes_at_the_same_frequencies(runs):
    runs_by_mode = synthetic_runs(falling)
    with pytest.raises(MeasureError, match="mode dec has 0"):
        figures.lobe_step_max([run for run in runs_by_mode if run[0] == "inc"])
    with pytest.raises(MeasureError, match="different frequencies"):
        figures.lobe_step_max(runs_by_mode[:-1])
    with pytest.raises(MeasureError, match="two runs of mode inc"):
        figures.lobe_step_max(runs_by_mode + runs_by_mode[:1])

    # Fail on a missing raw file among the runs
    completed, _ = cli(*lobes_arguments(runs, (("inc", 2e6), runs["flat"] / "absent.raw")))
    assert_cli_fails(completed, "absent.raw", "no such raw file")
