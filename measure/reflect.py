"""Reflected step at the line input, the trim procedure that picks a code from it, and return loss."""

import numpy

from measure.waves import MeasureError, read, start_of_motion

WINDOW = 3e-9
SETTLE = 200e-12
TIE_POINTS = 0.05


def reflected_step(time, source, line_in, line_far, vterm):
    """Peak of the reflected step, and its dynamic peak, in percent of the incident step.

    The incident wave is (source + vterm) / 2, so a termination error already reflects the level
    before the step. We subtract the reflected level at the step's arrival to judge the step alone.
    The dynamic peak is what is left once the settled level, as a copy of the incident edge, is taken
    off too: a plain resistor reads zero there, and only the bond and the shunt capacitance remain.
    """
    step = (source[-1] - source[0]) / 2
    if abs(step) < 1e-6:
        raise MeasureError("the source makes no step")
    launch = start_of_motion(time, source)
    round_trip = 2 * (start_of_motion(time, line_far) - launch)
    arrival = launch + round_trip
    if round_trip <= 0 or arrival + WINDOW > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before the window from {arrival:.3g} s is over")
    reflected = line_in - (source + vterm) / 2
    inside = (time >= arrival) & (time <= arrival + WINDOW)
    change = reflected[inside] - numpy.interp(arrival, time, reflected)
    settled = numpy.mean(change[time[inside] >= arrival + WINDOW - SETTLE])
    edge = (numpy.interp(time[inside] - round_trip, time, source) - source[0]) / (2 * step)
    peak = numpy.max(numpy.abs(change)) / abs(step) * 100
    dynamic = numpy.max(numpy.abs(change - settled * edge)) / abs(step) * 100
    return float(peak), float(dynamic)


def choose(peaks, dynamics):
    """The code with the smallest peak; among codes within 0.05 points of it, the smallest dynamic peak."""
    if len(peaks) != len(dynamics) or not peaks:
        raise MeasureError("peaks and dynamic peaks differ in number")
    least = min(peaks)
    near = [code for code, peak in enumerate(peaks) if peak <= least + TIE_POINTS]
    return min(near, key=lambda code: (dynamics[code], code))


def return_loss_db(frequency, gamma, top=1.25e9):
    """Worst return loss from the lowest frequency up to top, from the magnitude of the reflection coefficient."""
    band = frequency <= top * (1 + 1e-9)
    if not numpy.any(band) or frequency[band][-1] < top * (1 - 1e-6):
        raise MeasureError(f"the sweep does not reach {top:.3g} Hz")
    if numpy.any(gamma[band] <= 0):
        raise MeasureError("a reflection magnitude is zero or negative")
    return float(numpy.min(-20 * numpy.log10(gamma[band])))


def step_file(path, vterm, suffix=""):
    """suffix picks one pad's columns of a pair deck, such as "_p" for v(src_p)."""
    time, source, line_in, line_far = read(path, "time", f"v(src{suffix})", f"v(in{suffix})", f"v(far{suffix})")
    return reflected_step(time, source, line_in, line_far, vterm)


def gamma_file(path):
    return read(path, "frequency", "gamma")
