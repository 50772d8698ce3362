#!/usr/bin/env python3
"""Arcrest bench measurements"""

import math
import os
import sys


class MeasureError(Exception):
    pass


# Working state of the reference, 10 % around 0.6 V
VREF_LOW = 0.54
VREF_HIGH = 0.66
VDET_AGREEMENT = 1e-3

# Steps of the loop step bench: the offset step's edges, the PG current step's edges and
# the end, and the band that counts a ring
STEP_EDGES = (40e-6, 52e-6, 64e-6, 76e-6, 88e-6)
STEP_SETTLED = 2e-6
RING_BAND = 0.02

# Temperature sweep of the tempco bench
TEMPCO_FROM = -20.0
TEMPCO_TO = 110.0
TEMPCO_POINTS = 14


# Reading ngspice tables

def read_table(path, columns):
    """Read a wrdata table (single scale, vector names) and return the named columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        for name in columns:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{row[header.index(name)]}' is no number")
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is not finite")
            table[name].append(value)
    scale = table[columns[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {columns[0]} is not monotonic")
    return table


# Waveform measures

def interpolate(xs, ys, x):
    """Linear interpolation of ys at x, inside the range of xs."""
    if x < xs[0] or x > xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            y0, y1 = ys[index - 1], ys[index]
            if x1 == x0:
                return y1
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def average(times, values, start, stop):
    """Time average of a waveform from start to stop, trapezoidal."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"average window {start:g} to {stop:g} lies outside the run")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settle_time(times, values, start, target, band, stop=None):
    """Time after start until the waveform enters target +- band (relative) for good.

    The entry is interpolated between samples. A waveform still outside the band at
    stop gives stop - start, which is longer than any settled one.
    """
    stop = times[-1] if stop is None else stop
    low, high = sorted((target * (1 - band), target * (1 + band)))
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if window and window[-1][0] < stop:
        window.append((stop, interpolate(times, values, stop)))
    if len(window) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g}")

    def outside(value):
        return value < low or value > high

    if outside(window[-1][1]):
        return stop - start
    last = None
    for index, (_, value) in enumerate(window):
        if outside(value):
            last = index
    if last is None:
        return 0.0
    (t0, v0), (t1, v1) = window[last], window[last + 1]
    edge = high if v0 > high else low
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - start


def box_tc_ppm(temperatures, values):
    """Box temperature coefficient: spread over the mid value and the temperature span."""
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasureError("the sweep covers no temperature span")
    middle = (max(values) + min(values)) / 2
    if middle <= 0:
        raise MeasureError("the swept value is not positive")
    return (max(values) - min(values)) / middle / span * 1e6


def worst_below(xs, ys, limit):
    """Smallest y at any x up to limit."""
    chosen = [y for x, y in zip(xs, ys) if x <= limit * (1 + 1e-9)]
    if not chosen:
        raise MeasureError(f"no point at or below {limit:g}")
    return min(chosen)


def edges(times, values, threshold):
    """Falling and rising crossings of threshold, as two lists of interpolated times."""
    falling, rising = [], []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 - threshold) * (v1 - threshold) < 0 or (v1 == threshold and v0 != threshold):
            at = t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)
            (falling if v1 < v0 else rising).append(at)
    return falling, rising


def step_response(times, values, start, stop, settled=STEP_SETTLED, band=RING_BAND):
    """Overshoot and rings of a step that starts at start and has settled by stop.

    The levels before and after are averages over the last `settled` seconds before
    start and before stop. The overshoot is the largest excursion beyond the final
    level, in the step's own direction, as a share of the step. A ring is each
    crossing of the final level by more than band of the step, so a response that
    approaches from one side has none.
    """
    before = average(times, values, start - settled, start)
    after = average(times, values, stop - settled, stop)
    change = after - before
    if change == 0:
        raise MeasureError(f"the response does not move between {start:g} and {stop:g} s")
    error = [(value - after) / change for t, value in zip(times, values) if start <= t <= stop]
    overshoot = max(0.0, max(error))
    rings, side = 0, -1
    for value in error:
        if side < 0 and value > band:
            rings, side = rings + 1, 1
        elif side > 0 and value < -band:
            rings, side = rings + 1, -1
    return overshoot, rings, change


# Bench figures

def power_up(folder):
    table = read_table(os.path.join(folder, "power_up.dat"),
                       ["time", "v(vref)", "v(ready)", "v(supply)", "i(vsup)", "v(ramp_us)",
                        "v(xdut.vb)", "v(xdut.va)"])
    times = table["time"]
    vref = table["v(vref)"]
    supply_end = table["v(supply)"][-1]
    ramp = table["v(ramp_us)"][0] * 1e-6
    if supply_end < 1.0:
        raise MeasureError(f"the supply ends at {supply_end:g} V")
    if times[-1] < ramp + 39.9e-6:
        raise MeasureError(f"the run stops at {times[-1]:g} s, before the 40 us tail")

    # Time from the supply passing 1.08 V on its ramp
    reach = ramp * min(1.0, 1.08 / supply_end)
    final = vref[-1]
    settle = settle_time(times, vref, reach, final, 0.01)
    started = int(table["v(ready)"][-1] > supply_end / 2 and final > 0.45)
    current = -average(times, table["i(vsup)"], times[-1] - 10e-6, times[-1])

    # The loop holds VB - VA at the amplifier's offset, as in the offset bench
    offset = average(times, table["v(xdut.vb)"], times[-1] - 10e-6, times[-1]) \
        - average(times, table["v(xdut.va)"], times[-1] - 10e-6, times[-1])
    return {"vref_v": final, "settle_us": settle * 1e6, "started": started,
            "idd_ua": current * 1e6, "vref_peak_v": max(vref), "vb_va_mv": offset * 1e3}


def en_pulse(folder):
    table = read_table(os.path.join(folder, "en_pulse.dat"),
                       ["time", "v(vref)", "v(ready)", "v(ensrc)"])
    times, vref, ready, enable = table["time"], table["v(vref)"], table["v(ready)"], table["v(ensrc)"]
    supply = max(enable)
    falling, rising = edges(times, enable, supply / 2)
    rising = [t for t in rising if t > falling[0]] if falling else []
    if len(falling) != 5 or len(rising) != 5:
        raise MeasureError(f"expected 5 EN pulses, found {len(falling)} falls and {len(rising)} rises")
    _, ready_rises = edges(times, ready, supply / 2)
    restart, stale, ready_times = 0.0, 0, []
    for index, (low, high) in enumerate(zip(falling, rising)):
        following = falling[index + 1] if index + 1 < len(falling) else times[-1]
        before = average(times, vref, low - 5e-6, low)
        back = settle_time(times, vref, high, before, 0.01, stop=following)
        width = high - low
        note = ""
        if width > 1e-6:
            ready_end = interpolate(times, ready, high - 20e-9)
            if ready_end > supply / 2:
                stale += 1
            note = f", READY {ready_end:.3f} V at its end"

            # Time from EN rising to READY rising, for the controller's start-count window
            after = [t for t in ready_rises if high < t < following]
            if ready_end < supply / 2 and after:
                ready_times.append(after[0] - high)
                note += f", READY high {(after[0] - high) * 1e6:.2f} us after EN"
        print(f"pulse {index + 1}: {width * 1e6:.2f} us low, VREF back in {back * 1e6:.2f} us{note}")
        restart = max(restart, back)
    if not ready_times:
        raise MeasureError("READY never rose again after a pulse longer than 1 us")
    return {"restart_us": restart * 1e6, "ready_stale_count": stale,
            "ready_min_us": min(ready_times) * 1e6}


def phase_margin(frequency, gain_db, phase_deg):
    """Unity-gain frequency and signed phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency and referred to the nearest
    multiple of 360 degrees there, which is the phase of a negative-feedback loop
    gain at DC. A lag of more than 180 degrees at unity gain gives a negative margin.
    """
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain is {gain_db[0]:g} dB at {frequency[0]:g} Hz, so there is no loop")
    unwrapped = [phase_deg[0]]
    for value in phase_deg[1:]:
        step = value - unwrapped[-1]
        unwrapped.append(unwrapped[-1] + step - 360 * round(step / 360))
    reference = 360 * round(unwrapped[0] / 360)
    if abs(unwrapped[0] - reference) > 45:
        raise MeasureError(f"the loop gain's phase is {unwrapped[0]:g} degrees at {frequency[0]:g} Hz, "
                           f"not near 0, so the loop is not negative feedback there")
    for index in range(1, len(frequency)):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log(frequency[index - 1]), math.log(frequency[index])
            crossing = math.exp(low + share * (high - low))
            phase = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return crossing, 180 - (reference - phase)
    raise MeasureError("the loop gain never falls through 0 dB")


def loop(folder):
    table = read_table(os.path.join(folder, "loop.dat"), ["frequency", "loop_db", "loop_phase"])
    crossing, margin = phase_margin(table["frequency"], table["loop_db"], table["loop_phase"])
    return {"ugf_mhz": crossing / 1e6, "pm_deg": margin}


def loop_step(folder):
    table = read_table(os.path.join(folder, "loop_step.dat"),
                       ["time", "v(vref)", "v(ready)", "v(vdd)", "vb_va", "i(vreturn)"])
    times = table["time"]
    first, end = STEP_EDGES[0], STEP_EDGES[-1]
    if times[-1] < end * (1 - 1e-6):
        raise MeasureError(f"the run stops at {times[-1]:g} s, before {end:g} s")

    # The reference must be running through every step
    supply = table["v(vdd)"][-1]
    if min(v for t, v in zip(times, table["v(ready)"]) if t >= first - STEP_SETTLED) < supply / 2:
        raise MeasureError("READY falls during the steps, so the reference is not running")
    vref = average(times, table["v(vref)"], first - STEP_SETTLED, first)
    if not VREF_LOW <= vref <= VREF_HIGH:
        raise MeasureError(f"VREF is {vref:g} V before the steps, so the reference is not running")

    # VB - VA after the offset steps, and the current taken back after the PG steps
    figures = {}
    for signal, name, unit, scale, edges in (
            ("vb_va", "offset", "mV", 1e3, STEP_EDGES[0:3]),
            ("i(vreturn)", "pg", "nA", 1e9, STEP_EDGES[2:5])):
        worst, most = 0.0, 0
        for start, stop in zip(edges, edges[1:]):
            overshoot, rings, change = step_response(times, table[signal], start, stop)
            print(f"{name} step at {start * 1e6:g} us: {change * scale:+.4f} {unit}, "
                  f"overshoot {overshoot * 100:.2f} %, {rings} rings")
            worst, most = max(worst, overshoot), max(most, rings)
        figures[f"{name}_overshoot_pct"] = worst * 100
        figures[f"{name}_rings"] = most
    return figures


def working_state(vref, vdet, ready, supply):
    """Reject an operating point that is not the running reference.

    The zero-current state has VREF near 0 V and READY low. VDET is an unfiltered
    copy of VREF, so the two differ only while the VREF filter still charges, which
    is what a transient operating point that has not settled leaves behind.
    """
    if not VREF_LOW <= vref <= VREF_HIGH:
        raise MeasureError(f"VREF is {vref:g} V, outside {VREF_LOW:g} to {VREF_HIGH:g} V, "
                           f"so the reference is not in its working state")
    if ready < supply / 2:
        raise MeasureError(f"READY is {ready:g} V with the supply at {supply:g} V, "
                           f"so the detector does not see a working core")
    if abs(vref - vdet) > VDET_AGREEMENT:
        raise MeasureError(f"VREF {vref:g} V and VDET {vdet:g} V differ by more than "
                           f"{VDET_AGREEMENT * 1e3:g} mV, so the operating point has not settled")


def tempco(folder):
    table = read_table(os.path.join(folder, "tempco.dat"),
                       ["temp-sweep", "v(vref)", "v(xdut.vdet)", "v(ready)", "v(vdd)"])
    temperatures, vref = table["temp-sweep"], table["v(vref)"]

    # Check the table holds every temperature of the sweep
    if (len(temperatures) != TEMPCO_POINTS or abs(temperatures[0] - TEMPCO_FROM) > 1e-6
            or abs(temperatures[-1] - TEMPCO_TO) > 1e-6):
        raise MeasureError(f"the sweep holds {len(temperatures)} points from {temperatures[0]:g} "
                           f"to {temperatures[-1]:g} C, not {TEMPCO_POINTS} from "
                           f"{TEMPCO_FROM:g} to {TEMPCO_TO:g} C")

    # Check every point is the working state
    for temperature, values in zip(temperatures, zip(vref, table["v(xdut.vdet)"],
                                                     table["v(ready)"], table["v(vdd)"])):
        try:
            working_state(*values)
        except MeasureError as error:
            raise MeasureError(f"at {temperature:g} C: {error}")
    print(f"working state at all {len(temperatures)} temperatures: VREF {min(vref):.5f} to "
          f"{max(vref):.5f} V, READY high")
    return {"vref_min_v": min(vref), "vref_max_v": max(vref),
            "tc_ppm": box_tc_ppm(temperatures, vref)}


def psrr(folder):
    table = read_table(os.path.join(folder, "psrr.dat"),
                       ["frequency", "rejection", "vref_op", "vdet_op", "ready_op", "vdd_op"])
    frequency, rejection = table["frequency"], table["rejection"]
    vref, vdet, ready, supply = (table[name][0] for name in ("vref_op", "vdet_op", "ready_op", "vdd_op"))
    working_state(vref, vdet, ready, supply)
    print(f"working state: VREF {vref:.5f} V, VDET {vdet:.5f} V, READY {ready:.3f} V")
    if frequency[0] > 10 or frequency[-1] < 1e6:
        raise MeasureError(f"the sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not 10 Hz to 1 MHz")
    return {"psrr_lf_db": worst_below(frequency, rejection, 10e3),
            "psrr_100k_db": interpolate(frequency, rejection, 100e3),
            "psrr_1m_db": interpolate(frequency, rejection, 1e6)}


BENCHES = {"power_up": power_up, "en_pulse": en_pulse, "tempco": tempco, "psrr": psrr, "loop": loop,
           "loop_step": loop_step}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
