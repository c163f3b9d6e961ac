"""Command line for the synapse and DVCC figures."""

import argparse
import math
import sys

from . import figures, tones
from .errors import MeasureError
from .raw import read_plot

DESCRIPTION = """\
Measure synapse and DVCC figures from ngspice raw files and print them as
'name = number'. In loop, static and lobes, v is referred to VREF and i is the
current into IN. A vector name may start with a minus sign to negate it (write
it as --i=-i(vin)), because ngspice counts a source's current from its positive
node through the source.
"""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def build_parser():
    parser = Parser(prog="python3 -m measure", description=DESCRIPTION,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    loop = commands.add_parser("loop", help="Gmax/Gmin, pinch and lobes of one period")
    _add_traces(loop)
    loop.add_argument("--mode", required=True, choices=figures.MODES, help="inc or dec")
    _add_window(loop)
    loop.add_argument("--supply", metavar="VECTOR",
                      help="branch current of the source from VDD to 0, for supply_ua")
    loop.add_argument("--ibias", type=float, metavar="AMPS", help="IBIAS added to supply_ua")
    loop.add_argument("raw", metavar="RAW")

    static = commands.add_parser("static", help="larger over smaller slope, integrator in reset")
    _add_traces(static)
    _add_window(static)
    static.add_argument("raw", metavar="RAW")

    lobes = commands.add_parser(
        "lobes", help="lobe_step_max over runs at several frequencies",
        description=f"Print lobe_step_max over runs of both modes at the same frequencies. "
                    f"A lobe below {figures.ZERO_LOBE:g} of its area at the lowest frequency, or one "
                    f"that has reversed its sense, gives {figures.NOT_FALLING:g} with the reason on stderr.")
    _add_traces(lobes)
    lobes.add_argument("--run", nargs=4, action="append", required=True,
                       metavar=("MODE", "FREQUENCY", "START", "RAW"),
                       help="one run, given once for every mode and frequency")

    ac = commands.add_parser(
        "dvcc-ac", help="bandwidth, peaking, impedances and Z copy of the DVCC AC bench",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=f"""\
Print the figures of benches/dvcc/ac.sp from the tones of its two runs over the window.
TONES holds {_vector_list(tones.TONE_VECTORS)} at the Y1 tones,
and TEST holds {_vector_list(tones.TEST_VECTORS)} at the {tones.TEST_MHZ:g} MHz test current into X.
x_bandwidth_bound is 1 where no tone falls 3 dB, and x_bandwidth_mhz is then the highest tone.""")
    ac.add_argument("--start", type=float, required=True, metavar="SECONDS", help="start of the window")
    ac.add_argument("--stop", type=float, required=True, metavar="SECONDS", help="end of the window")
    ac.add_argument("--tones-mhz", type=_tone_list, default=tones.TONES_MHZ, metavar="MHZ,...",
                    help="tones of Y1, comma-separated (default: those of benches/dvcc/ac.sp)")
    ac.add_argument("tones", metavar="TONES")
    ac.add_argument("test", metavar="TEST")
    return parser


def _vector_list(vectors):
    return ", ".join(vectors.values())


def _tone_list(text):
    try:
        frequencies = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of frequencies in MHz") from None
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in frequencies):
        raise argparse.ArgumentTypeError(f"{text!r} holds a frequency that is not a positive number")
    return frequencies


def _add_traces(parser):
    parser.add_argument("--v", required=True, metavar="VECTOR", help="voltage on IN, e.g. v(in)")
    parser.add_argument("--ref", metavar="VECTOR", help="VREF to subtract from v, e.g. v(vref)")
    parser.add_argument("--i", required=True, metavar="VECTOR", help="current into IN")
    parser.add_argument("--plot", type=int, metavar="NUMBER",
                        help="plot of each raw file, counted from 1, where a file holds several")


def _add_window(parser):
    parser.add_argument("--frequency", type=float, required=True, metavar="HZ")
    parser.add_argument("--start", type=float, required=True, metavar="SECONDS",
                        help="start of the measured period, best at a positive peak of v")


def signal(plot, name):
    if name.startswith("-"):
        return -plot.vector(name[1:])
    return plot.vector(name)


def traces(plot, arguments):
    volts = signal(plot, arguments.v)
    if arguments.ref:
        volts = volts - signal(plot, arguments.ref)
    return signal(plot, "time"), volts, signal(plot, arguments.i)


def measure_loop(arguments):
    if (arguments.supply is None) != (arguments.ibias is None):
        raise MeasureError("--supply and --ibias must be given together")
    plot = read_plot(arguments.raw, arguments.plot)
    time, volts, amps = traces(plot, arguments)
    measured = figures.period(time, volts, amps, arguments.start, arguments.frequency)
    results = [
        ("gmax_gmin", figures.gmax_gmin(measured, arguments.mode)),
        ("pinch_pct", measured.pinch_pct),
        ("lobe_pos", measured.lobe_pos),
        ("lobe_neg", measured.lobe_neg),
    ]
    if arguments.supply is not None:
        supply = signal(plot, arguments.supply)
        results.append(("supply_ua", figures.supply_ua(
            time, supply, arguments.start, arguments.frequency, arguments.ibias)))
    return results


def measure_static(arguments):
    plot = read_plot(arguments.raw, arguments.plot)
    measured = figures.period(*traces(plot, arguments), arguments.start, arguments.frequency)
    return [("static_ratio", figures.static_ratio(measured))]


def measure_lobes(arguments):
    runs = []
    for mode, frequency, start, raw in arguments.run:
        try:
            frequency, start = float(frequency), float(start)
        except ValueError:
            raise MeasureError(
                f"--run {mode} {frequency} {start} {raw}: frequency and start must be numbers") from None
        plot = read_plot(raw, arguments.plot)
        measured = figures.period(*traces(plot, arguments), start, frequency)
        runs.append((mode, measured))
    figure, reasons = figures.lobe_step_max(runs)
    for reason in reasons:
        print(f"measure: lobe_step_max = {figure:g} because {reason}", file=sys.stderr)
    return [("lobe_step_max", figure)]


def measure_dvcc_ac(arguments):
    tone_plot = read_plot(arguments.tones)
    test_plot = read_plot(arguments.test)
    results, notes = tones.dvcc_ac(tone_plot, test_plot, arguments.start, arguments.stop, arguments.tones_mhz)
    for note in notes:
        print(f"measure: {note}", file=sys.stderr)
    return results


def main(argv=None):
    commands = {"loop": measure_loop, "static": measure_static, "lobes": measure_lobes,
                "dvcc-ac": measure_dvcc_ac}
    try:
        arguments = build_parser().parse_args(argv)
        results = commands[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    # Print only once every figure is known, so that an error prints none
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
