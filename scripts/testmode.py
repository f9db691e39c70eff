import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import CODES, MeasureError, law  # noqa: E402
from ngraw import RawError, read_raw, vector  # noqa: E402

CODE_NETS = [f"v(tcode{bit})" for bit in range(5)]


def rising_edges(time, signal, vdd):
    """Times where SIGNAL rises through vdd/2, each after it was last below 0.4 vdd."""
    threshold = 0.5 * vdd
    rearm = 0.4 * vdd
    edges = []
    armed = signal[0] < rearm
    for index in range(1, len(signal)):
        if signal[index] < rearm:
            armed = True
        elif armed and signal[index - 1] < threshold <= signal[index]:
            before, after = signal[index - 1], signal[index]
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return edges


def code_at(plot, instant, vdd):
    code = 0
    for bit, name in enumerate(CODE_NETS):
        level = np.interp(instant, plot["time"], vector(plot, name))
        if abs(level - 0.5 * vdd) < 0.2 * vdd:
            raise MeasureError(f"TCODE{bit} at {level:.3f} V is no logic level at {instant * 1e6:.3f} us")
        if level > 0.5 * vdd:
            code |= 1 << bit
    return code


def measure(plot, vref, vdd):
    """Worst |TBUS - law| in mV over the 32 strobes, with the strobe where it was found."""
    time = vector(plot, "time")
    test = vector(plot, "v(test)")
    strobe = vector(plot, "v(strobe)")
    tbus = vector(plot, "v(tbus)")

    test_edges = rising_edges(time, test, vdd)
    if len(test_edges) != 1:
        raise MeasureError(f"TEST rises {len(test_edges)} times, expected once")
    test_on = test_edges[0]
    if np.any(test[time > test_on] < 0.5 * vdd):
        raise MeasureError("TEST falls during the run")

    strobes = [edge for edge in rising_edges(time, strobe, vdd) if edge > test_on]
    if len(strobes) != CODES:
        raise MeasureError(f"{len(strobes)} rising strobe edges after TEST rose, expected {CODES}")

    errors = []
    for index, instant in enumerate(strobes):
        code = code_at(plot, instant, vdd)
        if code != index:
            raise MeasureError(f"strobe {index} found TCODE at {code}")
        level = float(np.interp(instant, time, tbus))
        errors.append((abs(level - law(index, vref)) * 1e3, index, level))
    return max(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="test-bus error at each strobe")
    parser.add_argument("raw", nargs="?", help="raw file (default: $SIGNOFF_DIR/testmode.raw)")
    arguments = parser.parse_args(argv)

    try:
        raw = arguments.raw or os.path.join(os.environ["SIGNOFF_DIR"], "testmode.raw")
        vref = float(os.environ["SIGNOFF_VREF"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"testmode: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 2

    try:
        error_mv, code, level = measure(read_raw(raw), vref, vdd)
    except (RawError, MeasureError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1

    print(f"worst at code {code}: TBUS {level * 1e3:.3f} mV against {law(code, vref) * 1e3:.3f} mV")
    print(f"error_mv = {error_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
