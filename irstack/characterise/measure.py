# ----------------------------------------------------------------------------
# measure.py
# Delays, slews, settling and integrals of waveforms
# ----------------------------------------------------------------------------

import numpy

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLE = 0.001               # share of the swing left at the rail


class MeasureError(ValueError):
    """A waveform that does not give the figure asked for."""


def crossing(time, wave, level, rising, start, stop=None):
    """First time after start (and before stop) that wave crosses level in one direction."""
    after = time >= start
    if stop is not None:
        after &= time <= stop
    index = numpy.nonzero(after)[0]
    if len(index) < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {stop if stop is not None else 'the end'}")
    first = index[0]
    values = wave[first:index[-1] + 1] - level
    times = time[first:index[-1] + 1]
    if rising:
        hits = numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        hits = numpy.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(hits) == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} through {level:.4g} V after {start:.4g} s")
    hit = hits[0]
    share = -values[hit] / (values[hit + 1] - values[hit])
    return times[hit] + share * (times[hit + 1] - times[hit])


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, with end points interpolated."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} s to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, wave)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)


def edge(time, vin, vout, vdd, input_rising, output_rising, start, stop):
    """Delay, 20-80 slew and settling time of one output edge.

    The delay runs from the input's to the output's 50 % crossing, the slew
    between the output's 20 % and 80 % crossings, and settling ends when the
    output comes within SETTLE of its rail. All crossings are searched from
    the start of the input edge, so a delay may be negative on a slow ramp.
    """
    t_in = crossing(time, vin, DELAY_LEVEL * vdd, input_rising, start, stop)
    t_out = crossing(time, vout, DELAY_LEVEL * vdd, output_rising, start, stop)
    low = crossing(time, vout, SLEW_LOW * vdd, output_rising, start, stop)
    high = crossing(time, vout, SLEW_HIGH * vdd, output_rising, start, stop)
    rail = (1 - SETTLE) * vdd if output_rising else SETTLE * vdd
    try:
        settled = crossing(time, vout, rail, output_rising, start, stop)
    except MeasureError:
        raise MeasureError(f"the output does not come within {SETTLE:.1%} of its rail before {stop:.4g} s") from None
    slew = high - low if output_rising else low - high
    if slew <= 0:
        raise MeasureError(f"the output passes 20 % and 80 % out of order ({slew:.4g} s)")
    return {"delay": t_out - t_in, "slew": slew, "settled": settled}


def supply_energy(time, vdd, current, start, stop):
    """Energy drawn from a supply at vdd between start and stop (ngspice counts
    a source's current into its positive node, so a drawn current is negative)."""
    return -vdd * integral(time, current, start, stop)


def internal_energy(drawn, quiescent_power, window, load, vdd, output_rising):
    """Edge energy less leakage, less the load's C V^2 on output-rising edges only."""
    energy = drawn - quiescent_power * window
    if output_rising:
        energy -= load * vdd * vdd
    return energy
