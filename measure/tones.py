"""DVCC figures from tone runs."""

import dataclasses
import math

import numpy

from .errors import MeasureError
from .figures import _check_span, _trace

# Tones of benches/dvcc/ac.sp, on a 0.5 MHz grid
TONES_MHZ = (
    0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5, 8, 8.5, 9, 9.5, 10,
    11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 22, 24, 26, 28, 30, 32, 34, 36, 38, 40,
    45, 50, 55, 60,
)
TEST_MHZ = 1
COPY_MHZ = (1, 20)
SPLIT_MHZ = (10, 20)

# Vectors that the bench writes
TONE_VECTORS = {
    "y1": "v(y1)", "y2": "v(y2)", "x": "v(x)", "xb": "v(xb)",
    "y1_current": "i(vy1)", "x_current": "i(vxsense)", "z_current": "i(vz)",
}
TEST_VECTORS = {"x": "v(x)", "test_current": "i(vtest)"}

# A tone that a figure divides by must stand above this part of its trace's
# swing, and above ngspice's default absolute tolerances
FLOOR = 0.01
VOLT_FLOOR = 1e-6
AMP_FLOOR = 1e-12

# Limits of the run
PERIOD_SLACK = 1e-6
SAMPLES_PER_PERIOD = 10


@dataclasses.dataclass
class Trace:
    """Phasors of one trace at the tones, its swing and its drift over the window."""

    name: str
    phasors: numpy.ndarray
    swing: float
    drift: float


def trace(time, values, name, start, stop, frequencies, detrend=False):
    """Phasor amplitudes of a trace at each frequency over the window [start, stop].

    Fit a constant and every tone to the samples by least squares, each sample weighted by the
    time it stands for. With even steps and whole periods of each tone the fit is the DFT.
    ngspice steps unevenly, and a DFT of the trace taken as straight between samples then leaks
    the highest tones into the lowest (0.4 % at 1 MHz with 1 ns steps), which the fit avoids.

    The drift is what the fit leaves at the last sample less what it leaves at the first. Every
    tone, and every product of tones on the grid, has the same value at both ends, so this is
    the drift alone. A drift d adds d / (pi k) to the sine of a tone of k periods, so detrend
    removes it and fits again. Currents are not detrended, because the trapezoidal rule leaves
    a ripple from step to step in them that would tilt the line (5 % of the Y1 current at 1 MHz).
    """
    time = _trace(time, "time")
    values = _trace(values, name)
    if len(time) != len(values):
        raise MeasureError(f"time and {name} differ in length ({len(time)}, {len(values)})")
    check_window(time, start, stop)
    frequencies = numpy.asarray(frequencies, float)
    check_sampling(time, start, stop, frequencies)
    length = stop - start

    # Cut the window, whose ends must be samples where the drift is read
    slack = 1e-9 * length
    inside = (time >= start - slack) & (time <= stop + slack)
    window_time = time[inside] - start
    window_values = values[inside] - numpy.mean(values[inside])
    if detrend and (abs(window_time[0]) > slack or abs(window_time[-1] - length) > slack):
        raise MeasureError(
            f"window {start:g} s to {stop:g} s does not start and end on samples of {name} "
            f"(the nearest are at {window_time[0] + start:.9g} s and {window_time[-1] + start:.9g} s), "
            f"so its drift cannot be read. The deck must set a breakpoint at each end.")

    # Weight each sample by half its two steps
    middles = (window_time[1:] + window_time[:-1]) / 2
    edges = numpy.concatenate(([min(window_time[0], 0.0)], middles, [max(window_time[-1], length)]))
    weights = numpy.sqrt(numpy.diff(edges))

    # Fit a constant and the tones
    angles = 2 * math.pi * window_time[:, None] * frequencies[None, :]
    columns = numpy.hstack([numpy.ones((len(window_time), 1)), numpy.cos(angles), numpy.sin(angles)])
    fit = numpy.linalg.lstsq(columns * weights[:, None], window_values * weights, rcond=None)[0]
    residual = window_values - columns @ fit
    drift = float(residual[-1] - residual[0])

    # Remove the drift and fit again
    if detrend:
        window_values = window_values - drift * window_time / length
        fit = numpy.linalg.lstsq(columns * weights[:, None], window_values * weights, rcond=None)[0]

    count = len(frequencies)
    phasors = fit[1:1 + count] - 1j * fit[1 + count:]
    return Trace(name, phasors, float(numpy.ptp(window_values) / 2), drift)


def check_tones(frequencies, start, stop):
    """Check that each tone holds whole periods in the window."""
    length = stop - start
    for frequency in frequencies:
        periods = frequency * length
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_SLACK * periods:
            raise MeasureError(
                f"the tone at {frequency / 1e6:g} MHz holds {periods:.6g} periods in the "
                f"{length * 1e6:g} us window, and a tone must hold whole periods")


def check_window(time, start, stop):
    if not (numpy.isfinite(start) and numpy.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not a window of time")
    _check_span(time, start, stop)


def check_sampling(time, start, stop, frequencies):
    inner = time[(time > start) & (time < stop)]
    longest = numpy.max(numpy.diff(numpy.concatenate(([start], inner, [stop]))))
    highest = numpy.max(frequencies)
    if longest * highest * SAMPLES_PER_PERIOD > 1:
        raise MeasureError(
            f"the run steps up to {longest * 1e9:.3g} ns in the window, and the tone at "
            f"{highest / 1e6:g} MHz needs {SAMPLES_PER_PERIOD} samples a period or more")


def reference(measured, index, frequency, floor, unit):
    """The phasor at index, which a figure divides by, once it is known to be there."""
    phasor = measured.phasors[index]
    least = max(FLOOR * measured.swing, floor)
    if not abs(phasor) > least:
        raise MeasureError(
            f"{measured.name} at {frequency / 1e6:g} MHz is {abs(phasor):.3g} {unit}, "
            f"at or below {least:.3g} {unit}, so no figure can be referred to it")
    return phasor


def bandwidth(frequencies, gains):
    """First frequency where the gain falls below its value at the lowest tone over sqrt(2).

    Return it, interpolated linearly in log frequency, with False; or the highest tone with True
    where no tone falls that far, since the figure is then a lower bound.
    """
    limit = gains[0] / math.sqrt(2)
    below = numpy.flatnonzero(gains < limit)
    if len(below) == 0:
        return float(frequencies[-1]), True
    index = below[0]
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    fraction = (gains[index - 1] - limit) / (gains[index - 1] - gains[index])
    return math.exp(low + fraction * (high - low)), False


def peaking_db(gains):
    return 20 * math.log10(numpy.max(gains) / gains[0])


def phase_deg(ratio):
    return math.degrees(numpy.angle(ratio))


def dvcc_ac(tone_plot, test_plot, start, stop, tones_mhz=TONES_MHZ):
    """Figures of the DVCC AC bench from its two runs. Return (name, value) pairs and notes."""
    frequencies = numpy.array(sorted(tones_mhz), float) * 1e6
    if len(frequencies) < 2 or len(set(frequencies)) != len(frequencies):
        raise MeasureError(f"the tones must be two or more different frequencies, not {list(tones_mhz)}")
    for mhz in (*COPY_MHZ, *SPLIT_MHZ):
        if mhz * 1e6 not in frequencies:
            raise MeasureError(f"the tones must include {mhz:g} MHz, where figures are read")
    test_frequency = TEST_MHZ * 1e6
    check_tones([*frequencies, test_frequency], start, stop)

    def index(mhz):
        return int(numpy.flatnonzero(frequencies == mhz * 1e6)[0])

    # Take the phasors of every trace, the voltages without their drift
    time = tone_plot.vector("time")
    traces = {key: trace(time, tone_plot.vector(name), name, start, stop, frequencies, name.startswith("v("))
              for key, name in TONE_VECTORS.items()}
    drive_volts = tone_plot.vector(TONE_VECTORS["y1"]) - tone_plot.vector(TONE_VECTORS["y2"])
    drive = trace(time, drive_volts, f"{TONE_VECTORS['y1']} - {TONE_VECTORS['y2']}", start, stop,
                  frequencies, True)
    test_time = test_plot.vector("time")
    test = {key: trace(test_time, test_plot.vector(name), name, start, stop, [test_frequency],
                       name.startswith("v("))
            for key, name in TEST_VECTORS.items()}

    # Check the references
    for number, frequency in enumerate(frequencies):
        reference(drive, number, frequency, VOLT_FLOOR, "V")
    for measured in (traces["x"], traces["xb"]):
        reference(measured, 0, frequencies[0], VOLT_FLOOR, "V")
    test_current = reference(test["test_current"], 0, test_frequency, AMP_FLOOR, "A")

    # Read bandwidth and peaking, X and XB over Y1 - Y2
    x_ratio = traces["x"].phasors / drive.phasors
    xb_ratio = traces["xb"].phasors / drive.phasors
    x_gain = numpy.abs(x_ratio)
    xb_gain = numpy.abs(xb_ratio)
    x_bandwidth, bound = bandwidth(frequencies, x_gain)
    notes = []
    if bound:
        notes.append(f"x_bandwidth_mhz is a lower bound, since no tone up to {x_bandwidth / 1e6:g} MHz "
                     f"falls 3 dB below the gain at {frequencies[0] / 1e6:g} MHz")

    # Read X output impedance
    zout = abs(test["x"].phasors[0] / test_current)

    # Read Y1 capacitance from the quadrature current
    test_index = index(TEST_MHZ)
    y1_volts = reference(traces["y1"], test_index, test_frequency, VOLT_FLOOR, "V")
    admittance = traces["y1_current"].phasors[test_index] / y1_volts
    y1_capacitance = admittance.imag / (2 * math.pi * test_frequency)

    results = [
        ("x_bandwidth_mhz", x_bandwidth / 1e6),
        ("x_bandwidth_bound", float(bound)),
        ("x_peaking_db", peaking_db(x_gain)),
        ("xb_peaking_db", peaking_db(xb_gain)),
        ("x_zout_kohm", zout / 1e3),
        ("y1_cin_ff", y1_capacitance * 1e15),
    ]

    # Read XB over -(Y1 - Y2) and X - XB over 2 (Y1 - Y2)
    for mhz in SPLIT_MHZ:
        number = index(mhz)
        inverted = -xb_ratio[number]
        split = (x_ratio[number] - xb_ratio[number]) / 2
        results += [
            (f"xb_gain_{mhz}mhz", abs(inverted)),
            (f"xb_phase_{mhz}mhz_deg", phase_deg(inverted)),
            (f"x_diff_gain_{mhz}mhz", abs(split)),
            (f"x_diff_phase_{mhz}mhz_deg", phase_deg(split)),
        ]

    # Read the Z copy of the resistor current
    for mhz in COPY_MHZ:
        number = index(mhz)
        x_current = reference(traces["x_current"], number, mhz * 1e6, AMP_FLOOR, "A")
        copy = traces["z_current"].phasors[number] / x_current
        results += [(f"z_copy_{mhz}mhz", abs(copy)), (f"z_copy_phase_{mhz}mhz_deg", phase_deg(copy))]
    return results, notes
