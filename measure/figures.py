"""Synapse figures from one measured period."""

import collections
import dataclasses

import numpy

from .errors import MeasureError

MODES = ("inc", "dec")
FIT_BAND = 0.1
FIT_SAMPLES = 3
ZERO_LOBE = 1e-3
NOT_FALLING = 10.0

Crossing = collections.namedtuple("Crossing", "time rising amps samples")


@dataclasses.dataclass
class Period:
    """What one period of a run gives, before it is read in a mode."""

    start: float
    frequency: float
    rising: float
    falling: float
    slope_rising: float
    slope_falling: float
    pinch_pct: float
    lobe_pos: float
    lobe_neg: float
    v_peak: float
    i_peak: float

    @property
    def window(self):
        return _window_name(self.start, self.frequency)


def period(time, volts, amps, start, frequency):
    """Measure the period [start, start + 1/frequency) of v (referred to VREF) and i (into IN)."""
    time = _trace(time, "time")
    volts = _trace(volts, "v")
    amps = _trace(amps, "i")
    if not len(time) == len(volts) == len(amps):
        raise MeasureError(f"time, v and i differ in length ({len(time)}, {len(volts)}, {len(amps)})")
    end = _check_window(time, start, frequency)
    window = _window_name(start, frequency)

    # Interpolate the window ends
    inner = (time > start) & (time < end)
    window_time = numpy.concatenate(([start], time[inner], [end]))
    window_volts = numpy.interp(window_time, time, volts)
    window_amps = numpy.interp(window_time, time, amps)
    v_peak = numpy.max(numpy.abs(window_volts))
    i_peak = numpy.max(numpy.abs(window_amps))
    if v_peak == 0 or i_peak == 0:
        raise MeasureError(f"{window}: {'v' if v_peak == 0 else 'i'} is zero over the whole window")

    # Find one rising and one falling crossing
    crossings = [crossing for crossing in _crossings(time, volts, amps) if start <= crossing.time < end]
    rising = [crossing for crossing in crossings if crossing.rising]
    falling = [crossing for crossing in crossings if not crossing.rising]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(
            f"{window} holds {len(rising)} rising and {len(falling)} falling zero crossings of v, "
            f"and a measured period must hold exactly one of each")
    rising, falling = rising[0], falling[0]

    # Fit slopes at the crossings
    limit = FIT_BAND * v_peak
    slope_rising = _slope(volts, amps, rising.samples, limit,
                          f"{window}, rising crossing at {rising.time:g} s")
    slope_falling = _slope(volts, amps, falling.samples, limit,
                           f"{window}, falling crossing at {falling.time:g} s")

    # Measure pinch and signed lobes
    pinch_pct = 100 * max(abs(rising.amps), abs(falling.amps)) / i_peak
    lobe_pos = _lobe(time, volts, amps, start, end, rising.time, falling.time)
    lobe_neg = _lobe(time, volts, amps, start, end, falling.time, rising.time)

    values = (start, frequency, rising.time, falling.time, slope_rising, slope_falling,
              pinch_pct, lobe_pos, lobe_neg, v_peak, i_peak)
    return Period(*(float(value) for value in values))


def gmax_gmin(measured, mode):
    """Gmax/Gmin read in a mode, so that a cell that learns the wrong way reads below 1.

    The flux is the integral of v, so it is greatest at the falling zero crossing of v and least
    at the rising one. Mode inc divides the slope at the falling crossing by that at the rising one.
    """
    _check_mode(mode)
    _check_slopes(measured)
    if mode == "inc":
        return measured.slope_falling / measured.slope_rising
    return measured.slope_rising / measured.slope_falling


def static_ratio(measured):
    """Larger slope over smaller slope, for a run with the integrator held in reset."""
    _check_slopes(measured)
    slopes = (measured.slope_rising, measured.slope_falling)
    return max(slopes) / min(slopes)


def lobe_step_max(runs):
    """Largest step of a lobe's area to the next higher frequency, over both lobes and modes.

    Take runs as (mode, Period) pairs. Return the figure and the reasons for a figure of 10.
    """
    table = {}
    for mode, measured in runs:
        _check_mode(mode)
        key = (mode, measured.frequency)
        if key in table:
            raise MeasureError(f"two runs of mode {mode} at {measured.frequency:g} Hz")
        table[key] = measured

    # Check that both modes share frequencies
    frequencies = {mode: sorted(frequency for run_mode, frequency in table if run_mode == mode)
                   for mode in MODES}
    for mode in MODES:
        if len(frequencies[mode]) < 2:
            raise MeasureError(
                f"lobe_step_max needs runs at two frequencies or more in each mode, "
                f"and mode {mode} has {len(frequencies[mode])}")
    if frequencies["inc"] != frequencies["dec"]:
        raise MeasureError(
            f"modes inc and dec were run at different frequencies "
            f"({_hertz(frequencies['inc'])} against {_hertz(frequencies['dec'])})")
    frequencies = frequencies["inc"]

    # Follow each lobe up from its sense at the lowest frequency
    steps = []
    reasons = []
    for mode in MODES:
        lowest = table[(mode, frequencies[0])]
        for lobe, side in (("lobe_pos", "positive"), ("lobe_neg", "negative")):
            label = f"mode {mode}, {side} lobe"
            reference = getattr(lowest, lobe)
            if abs(reference) < ZERO_LOBE * lowest.v_peak * lowest.i_peak:
                reasons.append(
                    f"{label} has zero area at {frequencies[0]:g} Hz ({reference:.3g} V*A, "
                    f"below {ZERO_LOBE:g} of peak |v| times peak |i|)")
                continue
            sense = numpy.sign(reference)
            previous = abs(reference)
            for frequency in frequencies[1:]:
                area = sense * getattr(table[(mode, frequency)], lobe)
                if abs(area) < ZERO_LOBE * abs(reference):
                    reasons.append(
                        f"{label} has zero area at {frequency:g} Hz ({sense * area:.3g} V*A, "
                        f"below {ZERO_LOBE:g} of its area at {frequencies[0]:g} Hz)")
                    break
                if area < 0:
                    reasons.append(
                        f"{label} has reversed its sense at {frequency:g} Hz "
                        f"({sense * area:.3g} V*A against {reference:.3g} V*A at {frequencies[0]:g} Hz)")
                    break
                steps.append(area / previous)
                previous = area

    if reasons:
        return NOT_FALLING, reasons
    return max(steps), []


def supply_ua(time, supply, start, frequency, ibias):
    """Mean current delivered by the supply over the period, plus IBIAS, in uA.

    ngspice counts a source's current from its positive node through the source, so the branch
    current of a source from VDD to 0 is negative while the source delivers current.
    """
    time = _trace(time, "time")
    supply = _trace(supply, "supply current")
    if len(time) != len(supply):
        raise MeasureError(f"time and the supply current differ in length ({len(time)}, {len(supply)})")
    if not numpy.isfinite(ibias) or ibias < 0:
        raise MeasureError(f"IBIAS must be a current of 0 A or more, not {ibias!r}")
    end = _check_window(time, start, frequency)
    window = _window_name(start, frequency)

    # Average over the window
    inner = (time > start) & (time < end)
    window_time = numpy.concatenate(([start], time[inner], [end]))
    window_supply = numpy.interp(window_time, time, supply)
    mean = _trapezoid(window_supply, window_time) / (end - start)

    delivered = -mean
    if delivered <= 0:
        raise MeasureError(
            f"{window}: the supply branch current averages {mean:.4g} A, so the supply delivers "
            f"no current (give the branch current of the source from VDD to 0)")
    return (delivered + ibias) * 1e6


def _trace(values, name):
    values = numpy.asarray(values)
    if numpy.iscomplexobj(values):
        raise MeasureError(f"{name} is a complex vector, and the figures need a transient run")
    values = values.astype(float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"{name} must be a vector of two samples or more")
    if not numpy.isfinite(values).all():
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def _window_name(start, frequency):
    return f"window {start:g} s to {start + 1 / frequency:g} s"


def _hertz(frequencies):
    return ", ".join(f"{frequency:g}" for frequency in frequencies) + " Hz"


def _check_window(time, start, frequency):
    if not numpy.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"the frequency must be positive, not {frequency!r}")
    if not numpy.isfinite(start):
        raise MeasureError(f"the window start must be a time, not {start!r}")
    end = start + 1 / frequency
    _check_span(time, start, end)
    return end


def _check_span(time, start, end):
    """Check that time runs forwards and holds the window [start, end]."""
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards in the run")

    # Allow rounding at the ends, because a deck stops on the window end it was given
    slack = 1e-9 * (end - start)
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(
            f"window {start:g} s to {end:g} s is not inside the run ({time[0]:g} s to {time[-1]:g} s)")


def _check_mode(mode):
    if mode not in MODES:
        raise MeasureError(f"mode must be inc or dec, not {mode!r}")


def _check_slopes(measured):
    for kind, slope in (("rising", measured.slope_rising), ("falling", measured.slope_falling)):
        if slope <= 0:
            raise MeasureError(
                f"{measured.window}: the slope of i against v at the {kind} crossing is {slope:.4g} S, "
                f"and a memductance must be positive (check the sign of the current into IN)")


def _crossings(time, volts, amps):
    """Zero crossings of v, interpolated between the nonzero samples on either side."""
    nonzero = numpy.flatnonzero(volts != 0)
    signs = numpy.sign(volts[nonzero])
    crossings = []
    for index in numpy.flatnonzero(signs[1:] != signs[:-1]):
        before, after = nonzero[index], nonzero[index + 1]
        fraction = volts[before] / (volts[before] - volts[after])
        crossing_time = time[before] + fraction * (time[after] - time[before])
        crossing_amps = amps[before] + fraction * (amps[after] - amps[before])
        crossings.append(Crossing(crossing_time, bool(volts[after] > 0), crossing_amps, (before, after)))
    return crossings


def _slope(volts, amps, samples, limit, where):
    before, after = samples
    inside = numpy.abs(volts) <= limit

    # Grow the band outwards from the crossing while v stays inside it
    low = before + 1
    if inside[before]:
        low = before
        while low > 0 and inside[low - 1]:
            low -= 1
    high = after - 1
    if inside[after]:
        high = after
        while high < len(volts) - 1 and inside[high + 1]:
            high += 1

    band_volts = volts[low:high + 1]
    band_amps = amps[low:high + 1]
    if len(band_volts) < FIT_SAMPLES or numpy.ptp(band_volts) == 0:
        raise MeasureError(
            f"{where}: {len(band_volts)} samples lie within {FIT_BAND:.0%} of the peak of v, "
            f"and the slope fit needs {FIT_SAMPLES} or more")

    # Fit i against v
    centred = band_volts - band_volts.mean()
    return float(numpy.sum(centred * (band_amps - band_amps.mean())) / numpy.sum(centred ** 2))


def _lobe(time, volts, amps, start, end, begin, finish):
    """Integral of i dv from one crossing to the other, wrapping at the window end."""
    if begin < finish:
        pieces = [(begin, finish)]
    else:
        pieces = [(begin, end), (start, finish)]
    path_volts = []
    path_amps = []
    for low, high in pieces:
        inner = time[(time > low) & (time < high)]
        path_time = numpy.concatenate(([low], inner, [high]))
        path_volts.append(numpy.interp(path_time, time, volts))
        path_amps.append(numpy.interp(path_time, time, amps))
    return _trapezoid(numpy.concatenate(path_amps), numpy.concatenate(path_volts))


def _trapezoid(values, abscissa):
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(abscissa)))
