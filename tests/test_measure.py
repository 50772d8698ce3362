"""Known-answer tests of the bench measurements"""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402


def write_table(folder, name, columns, rows):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def exponential(times, start, final, tau, initial=0.0):
    return [initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau)
            for t in times]


class SettleTime(unittest.TestCase):
    def test_rising_exponential(self):
        times = [k * 10e-9 for k in range(5001)]
        values = exponential(times, 0.0, 0.6, 2e-6)
        settle = measure.settle_time(times, values, 0.0, 0.6, 0.01)
        self.assertAlmostEqual(settle, 2e-6 * math.log(100), delta=0.02e-6)

    def test_falling_from_above(self):
        times = [k * 10e-9 for k in range(5001)]
        values = exponential(times, 0.0, 0.6, 1e-6, initial=1.2)
        settle = measure.settle_time(times, values, 0.0, 0.6, 0.01)
        self.assertAlmostEqual(settle, 1e-6 * math.log(100), delta=0.02e-6)

    def test_counts_from_start(self):
        times = [k * 10e-9 for k in range(5001)]
        values = exponential(times, 10e-6, 0.6, 2e-6)
        settle = measure.settle_time(times, values, 10e-6, 0.6, 0.01)
        self.assertAlmostEqual(settle, 2e-6 * math.log(100), delta=0.02e-6)

    def test_never_settles(self):
        times = [k * 1e-6 for k in range(51)]
        values = [0.6 * (1 + 0.05 * math.sin(t * 1e6)) for t in times]
        self.assertAlmostEqual(measure.settle_time(times, values, 0.0, 0.6, 0.01), 50e-6)

    def test_already_inside(self):
        times = [k * 1e-6 for k in range(11)]
        self.assertEqual(measure.settle_time(times, [0.6] * 11, 2e-6, 0.6, 0.01), 0.0)


class Figures(unittest.TestCase):
    def test_box_tc_both_orders(self):
        temperatures = [-20 + 5 * k for k in range(27)]
        rising = [0.6 * (1 + 30e-6 * (t - 45)) for t in temperatures]
        expected = (max(rising) - min(rising)) / 0.6 / 130 * 1e6
        self.assertAlmostEqual(measure.box_tc_ppm(temperatures, rising), expected, places=6)
        self.assertAlmostEqual(measure.box_tc_ppm(temperatures, rising[::-1]), expected, places=6)
        self.assertAlmostEqual(expected, 30.0, delta=0.01)

    def test_worst_below_both_orders(self):
        self.assertEqual(measure.worst_below([1, 10, 100, 1e4, 1e5], [45, 50, 60, 70, 20], 1e4), 45)
        self.assertEqual(measure.worst_below([1, 10, 100, 1e4, 1e5], [70, 60, 50, 41, 20], 1e4), 41)

    def test_average(self):
        times = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(measure.average(times, [0, 1, 2, 3, 4], 1, 3), 2.0)
        self.assertAlmostEqual(measure.average(times, [4, 4, 4, 0, 0], 0, 4), 2.5)

    def test_edges(self):
        times = [0, 1, 2, 3, 4, 5]
        falling, rising = measure.edges(times, [1, 1, 0, 0, 1, 1], 0.5)
        self.assertEqual(falling, [1.5])
        self.assertEqual(rising, [3.5])


class PowerUp(unittest.TestCase):
    columns = ["time", "v(vref)", "v(ready)", "v(supply)", "i(vsup)", "v(ramp_us)", "v(xdut.vb)", "v(xdut.va)"]

    def rows(self, tau, current=15e-6, ramp_us=10.0, vdd=1.2, offset=0.4e-3):
        ramp = ramp_us * 1e-6
        times = [k * 20e-9 for k in range(int((ramp + 40e-6) / 20e-9) + 1)]
        vref = exponential(times, ramp * 0.5, 0.6, tau)
        rows = []
        for t, v in zip(times, vref):
            supply = vdd * min(1.0, t / ramp)
            ready = supply if t > ramp else 0.0
            rows.append((t, v, ready, supply, -current, ramp_us, 0.62 + offset, 0.62))
        return rows

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "power_up.dat", self.columns, self.rows(2e-6))
            figures = measure.power_up(folder)
        # VREF starts at half the ramp, the supply passes 1.08 V at 0.9 of it
        expected = 2e-6 * math.log(100) - 0.4 * 10e-6
        self.assertAlmostEqual(figures["settle_us"], expected * 1e6, delta=0.05)
        self.assertAlmostEqual(figures["vref_v"], 0.6, delta=1e-6)
        self.assertEqual(figures["started"], 1)
        self.assertAlmostEqual(figures["idd_ua"], 15.0, delta=1e-6)
        self.assertAlmostEqual(figures["vb_va_mv"], 0.4, delta=1e-6)

    def test_peak_and_offset_sign(self):
        rows = self.rows(2e-6, offset=-0.7e-3)
        rows[100] = rows[100][:1] + (0.94,) + rows[100][2:]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "power_up.dat", self.columns, rows)
            figures = measure.power_up(folder)
        self.assertAlmostEqual(figures["vref_peak_v"], 0.94, delta=1e-9)
        self.assertAlmostEqual(figures["vb_va_mv"], -0.7, delta=1e-6)

    def test_not_started(self):
        rows = [(t, 0.001, 0.0, s, i, r, b, a) for (t, _, _, s, i, r, b, a) in self.rows(2e-6)]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "power_up.dat", self.columns, rows)
            self.assertEqual(measure.power_up(folder)["started"], 0)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.power_up(folder)

    def test_garbled_number(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "power_up.dat", self.columns, self.rows(2e-6))
            path = os.path.join(folder, "power_up.dat")
            with open(path) as handle:
                lines = handle.read().splitlines()
            lines[5] = lines[5].replace("e-", "x-", 1)
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            with self.assertRaises(measure.MeasureError):
                measure.power_up(folder)

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = [row[:7] for row in self.rows(2e-6)]
            write_table(folder, "power_up.dat", self.columns[:7], rows)
            with self.assertRaises(measure.MeasureError):
                measure.power_up(folder)

    def test_short_run(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = [row for row in self.rows(2e-6) if row[0] < 20e-6]
            write_table(folder, "power_up.dat", self.columns, rows)
            with self.assertRaises(measure.MeasureError):
                measure.power_up(folder)


def loop_gain(frequency, dc_gain, poles):
    """Gain in dB and phase in degrees of dc_gain over a product of real poles."""
    gain = dc_gain
    for pole in poles:
        gain /= complex(1, frequency / pole)
    return 20 * math.log10(abs(gain)), math.degrees(math.atan2(gain.imag, gain.real))


def expected_margin(dc_gain, poles):
    """Unity-gain frequency by bisection on |T| and the margin from the pole phases."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if loop_gain(middle, dc_gain, poles)[0] > 0:
            low = middle
        else:
            high = middle
    return low, 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)


def second_order(times, start, initial, final, zeta, omega):
    """Step response of two poles with damping zeta and natural frequency omega."""
    damped = omega * math.sqrt(1 - zeta * zeta)
    values = []
    for t in times:
        if t < start:
            values.append(initial)
            continue
        x = t - start
        envelope = math.exp(-zeta * omega * x)
        share = 1 - envelope * (math.cos(damped * x) + zeta * omega / damped * math.sin(damped * x))
        values.append(initial + (final - initial) * share)
    return values


class StepResponse(unittest.TestCase):
    times = [k * 5e-9 for k in range(int(12e-6 / 5e-9) + 1)]

    def test_damped_rising(self):
        # Half damping overshoots by exp(-pi 0.5 / sqrt(0.75)) = 16.30 %, then undershoots
        # by 2.66 % and overshoots by 0.43 %, so two excursions pass the 2 % band
        values = second_order(self.times, 4e-6, 1.0, 3.0, 0.5, 2 * math.pi * 1e6)
        overshoot, rings, change = measure.step_response(self.times, values, 4e-6, 12e-6)
        self.assertAlmostEqual(overshoot, math.exp(-math.pi * 0.5 / math.sqrt(0.75)), delta=2e-3)
        self.assertEqual(rings, 2)
        self.assertAlmostEqual(change, 2.0, delta=1e-4)

    def test_damped_falling(self):
        values = second_order(self.times, 4e-6, 3.0, 1.0, 0.5, 2 * math.pi * 1e6)
        overshoot, rings, change = measure.step_response(self.times, values, 4e-6, 12e-6)
        self.assertAlmostEqual(overshoot, 0.1630, delta=2e-3)
        self.assertEqual(rings, 2)
        self.assertAlmostEqual(change, -2.0, delta=1e-4)

    def test_fifty_degree_damping(self):
        # The damping ratio of a two-pole loop with 50 degrees of margin
        values = second_order(self.times, 4e-6, 0.0, 1.0, 0.478, 2 * math.pi * 1e6)
        overshoot, _, _ = measure.step_response(self.times, values, 4e-6, 12e-6)
        self.assertAlmostEqual(overshoot * 100, 18.0, delta=0.3)

    def test_no_overshoot(self):
        values = exponential(self.times, 4e-6, 1.0, 0.5e-6)
        overshoot, rings, _ = measure.step_response(self.times, values, 4e-6, 12e-6)
        self.assertLess(overshoot, 1e-4)
        self.assertEqual(rings, 0)

    def test_flat(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_response(self.times, [0.5] * len(self.times), 4e-6, 12e-6)


class LoopStep(unittest.TestCase):
    columns = ["time", "v(vref)", "v(ready)", "v(vdd)", "vb_va", "i(vreturn)"]

    def rows(self, zetas, ready_drop=None):
        """Offset steps at 40 and 52 us and PG steps at 64 and 76 us, each with its damping."""
        edges = measure.STEP_EDGES
        times = [k * 10e-9 for k in range(int(edges[-1] / 10e-9) + 1)]
        omega = 2 * math.pi * 1e6
        offset = [0.1e-3] * len(times)
        taken = [0.0] * len(times)
        for index, (zeta, signal, size) in enumerate(zip(zetas, (offset, offset, taken, taken),
                                                         (-0.5e-3, 0.5e-3, -20e-9, 20e-9))):
            start = edges[index]
            response = second_order(times, start, 0.0, size, zeta, omega)
            for k, t in enumerate(times):
                if t >= start:
                    signal[k] += response[k]
        rows = []
        for t, vd, current in zip(times, offset, taken):
            ready = 0.0 if ready_drop and ready_drop[0] <= t <= ready_drop[1] else 1.2
            rows.append((t, 0.6, ready, 1.2, vd, current))
        return rows

    def run_bench(self, rows):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "loop_step.dat", self.columns, rows)
            return measure.loop_step(folder)

    def test_worst_edge_last(self):
        figures = self.run_bench(self.rows((0.7, 0.5, 0.8, 0.6)))
        self.assertAlmostEqual(figures["offset_overshoot_pct"], 16.30, delta=0.2)
        self.assertEqual(figures["offset_rings"], 2)
        self.assertAlmostEqual(figures["pg_overshoot_pct"],
                               100 * math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36)), delta=0.2)

    def test_worst_edge_first(self):
        figures = self.run_bench(self.rows((0.5, 0.7, 0.6, 0.8)))
        self.assertAlmostEqual(figures["offset_overshoot_pct"], 16.30, delta=0.2)
        self.assertAlmostEqual(figures["pg_overshoot_pct"], 9.48, delta=0.2)

    def test_ready_low(self):
        with self.assertRaises(measure.MeasureError):
            self.run_bench(self.rows((0.7, 0.7, 0.7, 0.7), ready_drop=(60e-6, 61e-6)))

    def test_short_run(self):
        rows = [row for row in self.rows((0.7, 0.7, 0.7, 0.7)) if row[0] < 70e-6]
        with self.assertRaises(measure.MeasureError):
            self.run_bench(rows)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.loop_step(folder)

    def test_missing_column(self):
        rows = [row[:5] for row in self.rows((0.7, 0.7, 0.7, 0.7))]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "loop_step.dat", self.columns[:5], rows)
            with self.assertRaises(measure.MeasureError):
                measure.loop_step(folder)


class PhaseMargin(unittest.TestCase):
    frequencies = [0.1 * 10 ** (k / 20) for k in range(181)]
    stable = (1e4, [10.0, 70.71e3])
    unstable = (1e4, [10.0, 23.0e3, 23.0e3])

    def table(self, dc_gain, poles, wrap=True, offset=0.0):
        rows = []
        for frequency in self.frequencies:
            gain_db, phase = loop_gain(frequency, dc_gain, poles)
            rows.append((frequency, gain_db, phase + offset))
        if not wrap:
            unwrapped = [rows[0]]
            for row in rows[1:]:
                step = row[2] - unwrapped[-1][2]
                unwrapped.append((row[0], row[1], unwrapped[-1][2] + step - 360 * round(step / 360)))
            rows = unwrapped
        return rows

    def margin(self, rows):
        frequency, gain_db, phase = (list(column) for column in zip(*rows))
        return measure.phase_margin(frequency, gain_db, phase)

    def test_stable_loop(self):
        crossing, expected = expected_margin(*self.stable)
        self.assertAlmostEqual(expected, 45.0, delta=0.1)
        found, margin = self.margin(self.table(*self.stable))
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertAlmostEqual(found / crossing, 1.0, delta=0.01)

    def test_unstable_loop_is_negative(self):
        crossing, expected = expected_margin(*self.unstable)
        self.assertAlmostEqual(expected, -20.0, delta=0.3)
        for wrap in (True, False):
            found, margin = self.margin(self.table(*self.unstable, wrap=wrap))
            self.assertAlmostEqual(margin, expected, delta=0.3)
            self.assertAlmostEqual(found / crossing, 1.0, delta=0.01)

    def test_phase_offset_by_turns(self):
        _, expected = expected_margin(*self.unstable)
        for offset in (360.0, -360.0, 720.0):
            _, margin = self.margin(self.table(*self.unstable, offset=offset))
            self.assertAlmostEqual(margin, expected, delta=0.3)

    def test_positive_feedback(self):
        with self.assertRaises(measure.MeasureError):
            self.margin(self.table(*self.stable, offset=180.0))

    def test_no_crossing(self):
        rows = [(f, g + 200, p) for f, g, p in self.table(*self.stable)]
        with self.assertRaises(measure.MeasureError):
            self.margin(rows)

    def test_no_gain(self):
        rows = [(f, g - 100, p) for f, g, p in self.table(*self.stable)]
        with self.assertRaises(measure.MeasureError):
            self.margin(rows)

    def test_loop_file(self):
        columns = ["frequency", "loop_db", "loop_phase"]
        _, expected = expected_margin(*self.unstable)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "loop.dat", columns, self.table(*self.unstable))
            self.assertAlmostEqual(measure.loop(folder)["pm_deg"], expected, delta=0.3)
            os.remove(os.path.join(folder, "loop.dat"))
            with self.assertRaises(measure.MeasureError):
                measure.loop(folder)


class EnablePulses(unittest.TestCase):
    columns = ["time", "v(vref)", "v(ready)", "v(ensrc)"]

    def rows(self, taus, widths, stale=()):
        starts = [80e-6 + 60e-6 * k for k in range(5)]
        times = [k * 20e-9 for k in range(int(400e-6 / 20e-9) + 1)]
        rows = []
        for t in times:
            enable, vref, ready = 1.2, 0.6, 1.2
            for index, (low, width, tau) in enumerate(zip(starts, widths, taus)):
                high = low + width
                if low <= t < high:
                    enable = 0.0
                    vref = 0.6 * math.exp(-(t - low) / 5e-6)
                    ready = 1.2 if index in stale else 0.0
                elif high <= t < low + 60e-6:
                    if width > 1e-6 and t < high + 0.8e-6 and index not in stale:
                        ready = 0.0
                    dip = 0.6 * math.exp(-width / 5e-6)
                    vref = 0.6 + (dip - 0.6) * math.exp(-(t - high) / tau)
            rows.append((t, vref, ready, enable))
        return rows

    def run_case(self, taus, widths, stale=()):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "en_pulse.dat", self.columns, self.rows(taus, widths, stale))
            return measure.en_pulse(folder)

    def test_worst_last(self):
        figures = self.run_case([1e-6, 1e-6, 1e-6, 1e-6, 3e-6], [0.1e-6, 0.5e-6, 2e-6, 5e-6, 25e-6])
        dip = math.exp(-25 / 5)
        self.assertAlmostEqual(figures["restart_us"], 3 * math.log((1 - dip) / 0.01), delta=0.1)
        self.assertEqual(figures["ready_stale_count"], 0)
        self.assertAlmostEqual(figures["ready_min_us"], 0.8, delta=0.03)

    def test_worst_first(self):
        figures = self.run_case([3e-6, 1e-6, 1e-6, 1e-6, 1e-6], [2e-6, 0.5e-6, 2e-6, 5e-6, 0.4e-6])
        dip = math.exp(-2 / 5)
        self.assertAlmostEqual(figures["restart_us"], 3 * math.log((1 - dip) / 0.01), delta=0.1)

    def test_stale_ready(self):
        figures = self.run_case([1e-6] * 5, [0.1e-6, 0.5e-6, 2e-6, 5e-6, 25e-6], stale=(0, 2, 4))
        # The 0.1 us pulse is too short to count
        self.assertEqual(figures["ready_stale_count"], 2)

    def test_missing_pulse(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = [r for r in self.rows([1e-6] * 5, [0.1e-6, 0.5e-6, 2e-6, 5e-6, 25e-6])
                    if r[0] < 300e-6]
            write_table(folder, "en_pulse.dat", self.columns, rows)
            with self.assertRaises(measure.MeasureError):
                measure.en_pulse(folder)


class Rejection(unittest.TestCase):
    columns = ["frequency", "rejection", "vref_op", "vdet_op", "ready_op", "vdd_op"]
    frequency = [10 ** (k / 20) for k in range(141)]

    def run_psrr(self, folder, operating_point, frequency=None):
        frequency = self.frequency if frequency is None else frequency
        rejection = [60 - 20 * math.log10(1 + f / 5e3) for f in frequency]
        write_table(folder, "psrr.dat", self.columns,
                    [(f, r) + operating_point for f, r in zip(frequency, rejection)])
        return measure.psrr(folder)

    def test_psrr(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = self.run_psrr(folder, (0.6, 0.6, 1.2, 1.2))
        self.assertAlmostEqual(figures["psrr_lf_db"], 60 - 20 * math.log10(3), delta=0.01)
        self.assertAlmostEqual(figures["psrr_100k_db"], 60 - 20 * math.log10(21), delta=0.05)
        self.assertAlmostEqual(figures["psrr_1m_db"], 60 - 20 * math.log10(201), delta=0.05)

    def assert_rejected(self, operating_point, frequency=None):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                self.run_psrr(folder, operating_point, frequency)

    def test_psrr_rejects_zero_state(self):
        self.assert_rejected((0.002, 0.002, 0.0, 1.2))

    def test_psrr_rejects_ready_low(self):
        self.assert_rejected((0.6, 0.6, 0.1, 1.2))

    def test_psrr_rejects_unsettled_point(self):
        self.assert_rejected((0.598, 0.596, 1.2, 1.2))

    def test_psrr_rejects_short_sweep(self):
        self.assert_rejected((0.6, 0.6, 1.2, 1.2), self.frequency[:100])

    def test_psrr_rejects_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.psrr(folder)


class Tempco(unittest.TestCase):
    columns = ["temp-sweep", "v(vref)", "v(xdut.vdet)", "v(ready)", "v(vdd)"]
    temperatures = [-20 + 10 * k for k in range(14)]

    def run_tempco(self, folder, rows):
        write_table(folder, "tempco.dat", self.columns, rows)
        return measure.tempco(folder)

    def test_tempco(self):
        vref = [0.6 * (1 + 20e-6 * (t - 45)) for t in self.temperatures]
        with tempfile.TemporaryDirectory() as folder:
            figures = self.run_tempco(folder, [(t, v, v, 1.2, 1.2) for t, v in zip(self.temperatures, vref)])
        self.assertAlmostEqual(figures["tc_ppm"], 20.0, delta=0.01)
        self.assertAlmostEqual(figures["vref_min_v"], min(vref))

    def test_tempco_rejects_zero_state(self):
        rows = [(t, 0.6 if t < 50 else 0.01, 0.6 if t < 50 else 0.01, 1.2, 1.2) for t in self.temperatures]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                self.run_tempco(folder, rows)

    def test_tempco_rejects_ready_low(self):
        rows = [(t, 0.6, 0.6, 0.0 if t == 110 else 1.2, 1.2) for t in self.temperatures]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                self.run_tempco(folder, rows)

    def test_tempco_rejects_short_sweep(self):
        rows = [(t, 0.6, 0.6, 1.2, 1.2) for t in self.temperatures if t <= 50]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                self.run_tempco(folder, rows)

    def test_tempco_rejects_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "tempco.dat"), "w") as handle:
                handle.write(" ".join(self.columns) + "\n-20 0.6 0.6 1.2\n-15 0.6 nan 1.2 1.2\n")
            with self.assertRaises(measure.MeasureError):
                measure.tempco(folder)


if __name__ == "__main__":
    unittest.main(verbosity=1)
