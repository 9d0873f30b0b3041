"""Tests of benches/measure.py on signals with known answers and on broken inputs."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

US = 1e-6


def ramp(points):
    """Piecewise-linear signal sampled every 0.1 us from (time in us, value) corners."""
    time, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        steps = int(round((t1 - t0) / 0.1))
        for index in range(steps):
            time.append((t0 + index * 0.1) * US)
            values.append(v0 + (v1 - v0) * index / steps)
    time.append(points[-1][0] * US)
    values.append(points[-1][1])
    return time, values


class PrimitivesTest(unittest.TestCase):
    def test_settle_is_last_entry_when_it_comes_after_the_minimum(self):
        print("settle time of a dip below the band")
        # lowest at 20 us, back above 0.95 V at 20 + 0.02 / 0.007 = 22.857 us
        time, vout = ramp([(0, 1.03), (10, 1.03), (20, 0.93), (30, 1.0), (40, 1.0)])
        self.assertAlmostEqual(measure.settle_time(time, vout, 10 * US, 40 * US), 12.857 * US, delta=0.05 * US)

    def test_settle_is_the_minimum_when_the_dip_stays_in_band(self):
        time, vout = ramp([(0, 1.03), (10, 1.03), (30, 0.96), (40, 1.0)])
        self.assertAlmostEqual(measure.settle_time(time, vout, 10 * US, 40 * US), 20 * US, delta=0.05 * US)

    def test_settle_without_turn_is_the_last_entry(self):
        # a slow droop inside the band is settled from the start; a rise into it at 0.95 V is not
        time, vout = ramp([(0, 1.0), (40, 0.99)])
        self.assertAlmostEqual(measure.settle_time(time, vout, 0, 40 * US, turn=False), 0, delta=0.01 * US)
        self.assertAlmostEqual(measure.settle_time(time, vout, 0, 40 * US), 40 * US, delta=0.01 * US)
        time, vout = ramp([(0, 0.8), (30, 1.0), (40, 0.99)])
        self.assertAlmostEqual(measure.settle_time(time, vout, 0, 40 * US, turn=False), 22.5 * US, delta=0.05 * US)

    def test_settle_counts_an_exit_above_the_band(self):
        # overshoots above 1.05 V, back under it at 35 us
        time, vout = ramp([(0, 1.0), (10, 0.97), (20, 1.07), (30, 1.06), (35, 1.05), (40, 1.01)])
        self.assertAlmostEqual(measure.settle_time(time, vout, 0, 40 * US), 35 * US, delta=0.1 * US)

    def test_settle_is_none_when_it_ends_outside(self):
        time, vout = ramp([(0, 1.0), (10, 0.9), (20, 0.92)])
        self.assertIsNone(measure.settle_time(time, vout, 0, 20 * US))

    def test_extremes_in_both_orders(self):
        time = [0, 1, 2]
        self.assertEqual(measure.minimum(time, [1.0, 3.0, 2.0], 0, 2), (0, 1.0))
        self.assertEqual(measure.minimum(time, [3.0, 2.0, 1.0], 0, 2), (2, 1.0))
        self.assertEqual(measure.maximum(time, [1.0, 3.0, 2.0], 0, 2), (1, 3.0))
        self.assertEqual(measure.maximum(time, [2.0, 1.0, 3.0], 0, 2), (2, 3.0))

    def test_crossings_keep_their_direction(self):
        time, values = ramp([(0, 0), (1, 1), (2, 0)])
        self.assertEqual([round(t / US, 3) for t in measure.crossings(time, values, 0.5, 0, 2 * US, +1)], [0.5])
        self.assertEqual([round(t / US, 3) for t in measure.crossings(time, values, 0.5, 0, 2 * US, -1)], [1.5])

    def test_pulse_width(self):
        time, values = ramp([(0, 0), (1, 0), (1.1, 1.8), (3.3, 1.8), (3.4, 0), (5, 0)])
        rises, widths = measure.pulse_widths(time, values, 0, 5 * US)
        self.assertEqual(len(widths), 1)
        self.assertAlmostEqual(widths[0], 2.3 * US, delta=0.01 * US)

    def test_average_and_teg_power(self):
        time, values = ramp([(0, 0), (10, 2)])
        self.assertAlmostEqual(measure.average(time, values, 0, 10 * US), 1.0, places=6)
        flat_half = [0.25] * len(time)
        flat_quarter = [0.125] * len(time)
        self.assertAlmostEqual(measure.teg_power_percent(time, flat_half, 0.5, 1e6, 0, 10 * US), 100.0, places=6)
        self.assertAlmostEqual(measure.teg_power_percent(time, flat_quarter, 0.5, 1e6, 0, 10 * US), 75.0, places=6)

    def test_empty_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.minimum([0, 1], [1, 2], 5, 6)


class LoadStepTest(unittest.TestCase):
    def test_known_step(self):
        print("figures of a synthetic load step")
        time, vout = ramp([(0, 1.031), (10, 1.031), (17, 0.967), (20, 0.94), (24, 0.99),
                           (40, 0.975), (50, 0.99), (60, 1.03), (70, 1.0)])
        columns = {
            "time": time,
            "v(vout)": vout,
            "v(xdut.cld)": [1.0 if v > 0.97 else 0.0 for v in vout],
            "v(xdut.vmax)": [1.8] * len(time),
            "v(xdut.bias_ok)": [1.0 if t > 5 * US else 0.0 for t in time],
        }
        figures = measure.figures_load_step(columns, {"t_step_s": 10 * US, "t_fall_s": 50 * US})
        # lowest point at 20 us, back above 0.95 V at 20.8 us: tR+ = 10.8 us
        self.assertAlmostEqual(figures["tr_rise_us"], 10.8, delta=0.05)
        self.assertAlmostEqual(figures["vo_under_mv"], 60.0, delta=0.5)
        self.assertAlmostEqual(figures["vo_over_mv"], 30.0, delta=0.5)
        self.assertEqual(figures["settled"], 1)
        self.assertAlmostEqual(figures["vmax_margin_v"], 1.8 - 1.03, delta=0.01)
        # samples every 0.1 us: 10 a microsecond between the steps, both ends counted
        self.assertAlmostEqual(figures["burst_points_per_us"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["bias_ok_us"], 5.05, delta=0.06)
        # a step before the controller is up is void
        columns["v(xdut.bias_ok)"] = [1.0 if t > 12 * US else 0.0 for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.figures_load_step(columns, {"t_step_s": 10 * US, "t_fall_s": 50 * US})


def euler_cycle(vs, rs, cin, v_low, v_trip, i_pin, step=1e-6):
    """Recharge time and source energy by plain Euler steps, an independent check of measure.recharge."""
    v, t, energy = v_low, 0.0, 0.0
    while v < v_trip:
        energy += v * (vs - v) / rs * step
        v += ((vs - v) / rs - i_pin) / cin * step
        t += step
    return t, energy


class HarvestCycleTest(unittest.TestCase):
    def test_recharge_against_euler(self):
        print("CIN's recharge from a packet's low back to the trip")
        for i_pin in (0.0, 20e-9):
            duration, energy = measure.recharge(0.5, 1e6, 75e-9, 0.2, 0.3, i_pin)
            expect_t, expect_e = euler_cycle(0.5, 1e6, 75e-9, 0.2, 0.3, i_pin)
            self.assertAlmostEqual(duration, expect_t, delta=1e-5 * expect_t + 2e-6)
            self.assertAlmostEqual(energy, expect_e, delta=1e-4 * expect_e)
        # without pin current: 75 ms ln(0.3 / 0.2)
        self.assertAlmostEqual(measure.recharge(0.5, 1e6, 75e-9, 0.2, 0.3, 0.0)[0], 0.075 * 0.4054651, places=6)

    def test_recharge_that_cannot_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.recharge(0.5, 1e6, 75e-9, 0.2, 0.49, 20e-9)
        with self.assertRaises(measure.MeasureError):
            measure.recharge(0.5, 1e6, 75e-9, 0.3, 0.2, 0.0)

    def test_cycle_power_near_and_away_from_the_optimum(self):
        # a packet that sags vIN by a tenth of a mV at vs / 2 draws the maximum power
        time = [0.0, 1 * US, 2 * US]
        self.assertAlmostEqual(measure.mpp_cycle_power_percent(time, [0.25, 0.2499, 0.2499], 0.5, 1e6, 75e-9,
                                                               0, 2 * US, 0.0), 100.0, delta=0.01)
        # a cycle between 0.2 and 0.3 V, against the independent integration
        duration, energy = euler_cycle(0.5, 1e6, 75e-9, 0.2, 0.3, 0.0)
        packet = [0.3, 0.25, 0.2]
        packet_energy = sum(1 * US * (a * (0.5 - a) + b * (0.5 - b)) / 2e6 for a, b in zip(packet, packet[1:]))
        expect = 100 * (energy + packet_energy) / (duration + 2 * US) / (0.25 / 4e6)
        self.assertAlmostEqual(measure.mpp_cycle_power_percent(time, packet, 0.5, 1e6, 75e-9, 0, 2 * US, 0.0),
                               expect, delta=0.01)
        # a quarter of vs draws 75 %
        self.assertAlmostEqual(measure.mpp_cycle_power_percent(time, [0.125, 0.12499, 0.12499], 0.5, 1e6,
                                                               75e-9, 0, 2 * US, 0.0), 75.0, delta=0.01)


def static_run(lift=0.010, assist=True):
    """Columns of a synthetic static run: a packet at 1 ms into CO, the pull to CP_LD's trip from 2 ms,
    vO's own fall from 2.2 ms, the assist from 2.5 to 2.6 ms."""
    time = [index * 1e-6 for index in range(3001)]
    vout, vin, gate, burst = [], [], [], []
    for t in time:
        us = t / US
        if us < 1003:
            vo = 1.010
        elif us < 2000:
            vo = 1.010 + lift
        elif us < 2200:
            vo = 1.010 + lift - (1.010 + lift - 0.9705) * (us - 2000) / 200
        elif us < 2500:
            vo = 0.9705 - 0.0012 * (us - 2200) / 300
        else:
            vo = 0.9693 + 0.02 * min(1.0, (us - 2500) / 3)
        vout.append(vo)
        if us < 1000:
            vin.append(0.295)
        elif us < 1003:
            vin.append(max(0.2065, 0.295 - 0.0885 * (us - 1000) / 2.2))
        else:
            vin.append(0.2065 + 0.0001 * (us - 1003) / 1000)
        gate.append(1.8 if 1000 <= us < 1002.2 else 0.0)
        burst.append(1.0 if assist and 2500 <= us < 2600 else 0.0)
    return {"time": time, "v(vout)": vout, "v(vin)": vin, "v(xdut.g_mgb)": gate, "v(xdut.burst)": burst,
            "i(v.xbrd.vain)": [1e-9] * len(time)}


class StaticTest(unittest.TestCase):
    values = {"t_max_phase_s": 500 * US, "t_min_phase_s": 2000 * US, "t_own_s": 2200 * US, "vs_v": 0.5}

    def test_extremes_of_both_phases(self):
        print("figures of a synthetic static run")
        figures = measure.figures_static(static_run(), self.values)
        self.assertAlmostEqual(figures["vo_max_v"], 1.020, places=6)
        self.assertAlmostEqual(figures["vo_min_v"], 0.9693, places=6)
        self.assertAlmostEqual(figures["vo_lift_mv"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["i_vin_na"], 1.0, places=6)
        self.assertEqual(figures["assist_entries"], 0)
        self.assertGreater(figures["p_teg_pct"], 90)

    def test_packet_that_misses_co_fails(self):
        # a packet sent to VBAT leaves vO flat or a few uV up
        for lift in (0.0, 0.00005):
            with self.assertRaises(measure.MeasureError):
                measure.figures_static(static_run(lift=lift), self.values)

    def test_missing_assist_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.figures_static(static_run(assist=False), self.values)

    def test_assist_just_before_the_logged_own_time(self):
        # CP_LD trips at t_own and assist follows within nanoseconds; the log rounds t_own up past it
        figures = measure.figures_static(static_run(), dict(self.values, t_own_s=2500.004 * US))
        self.assertAlmostEqual(figures["vo_min_v"], 0.9693, places=6)

    def test_phases_out_of_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.figures_static(static_run(), dict(self.values, t_own_s=3500 * US))


def pulse(us, start, stop, high=1.0):
    return high if start <= us < stop else 0.0


def idle_run(second_packet=True, pd_again=True):
    """Columns of a synthetic idle run on a 2 us grid: release at 20 us, vIN from vS to 0.25 V at
    100 us, MPP packets at 1000 and 3000 us, re-arm waits of 50 us, power-down at 6000 us."""
    time = [index * 2e-6 for index in range(4501)]
    columns = {name: [] for name in ("v(pd)", "v(vin)", "v(vout)", "v(xdut.burst)", "v(xdut.g_mgb)",
                                     "v(xdut.ra_start)", "i(v.xbrd.vaout)", "i(v.xbrd.vabat)",
                                     "i(v.xbrd.vain)")}
    packets = (1000, 3000) if second_packet else (1000,)
    for t in time:
        us = round(t / US)
        after = [p for p in packets if p < us]
        if us < 100:
            vin = 0.5
        elif not after:
            vin = 0.25 + 0.045 * (us - 100) / 900
        elif us <= after[-1] + 4:
            vin = 0.295 - 0.0885 * (us - after[-1]) / 4
        else:
            vin = 0.2065 + 0.0885 * min(1.0, (us - after[-1] - 4) / 1996)
        columns["v(pd)"].append(1.0 if us < 20 or (pd_again and us >= 6000) else 0.0)
        columns["v(vin)"].append(vin)
        columns["v(vout)"].append(1.0)
        columns["v(xdut.burst)"].append(0.0)
        columns["v(xdut.g_mgb)"].append(1.8 if any(p <= us < p + 20 for p in packets) else 0.0)
        columns["v(xdut.ra_start)"].append(1.0 if any(p + 10 <= us < p + 60 for p in packets) else 0.0)
        # 10 nA from each supply, 1 nA in power-down, 1 uA more on VOUTC during each re-arm window
        extra = 1e-6 if any(p <= us < p + 60 for p in packets) else 0.0
        columns["i(v.xbrd.vaout)"].append((0.5e-9 if us >= 6000 else 10e-9) + extra)
        columns["i(v.xbrd.vabat)"].append(0.5e-9 if us >= 6000 else 10e-9)
        columns["i(v.xbrd.vain)"].append(0.0)
    columns["time"] = time
    return columns


class IdleTest(unittest.TestCase):
    def test_known_currents_and_packets(self):
        print("figures of a synthetic idle run")
        figures = measure.figures_idle(idle_run(), {"vs_v": 0.5})
        self.assertEqual(figures["mpp_packets"], 2)
        self.assertEqual(figures["assist_entries"], 0)
        self.assertAlmostEqual(figures["vo_above_ld_mv"], 30.0, places=6)
        self.assertAlmostEqual(figures["i_pd_na"], 1.0, places=3)
        # 20 nA quiet, plus 1 uA for 60 us over the computed cycle
        cycle = figures["t_cycle_ms"] * 1e-3
        self.assertAlmostEqual(figures["i_ctl_na"], 20 + 1e3 * 60e-6 / cycle, delta=0.3)
        self.assertGreater(figures["p_teg_pct"], 90)

    def test_cycle_current_counts_the_window_once(self):
        time = [index * 1e-6 for index in range(101)]
        supply = [2e-6 if index < 10 else 1e-6 for index in range(101)]
        # 10 us at 2 uA in a 40 us cycle, 1 uA the rest: 1.25 uA
        self.assertAlmostEqual(measure.cycle_current(time, supply, 0, 10e-6, 100e-6, 40e-6), 1.25e-6, delta=2e-8)
        with self.assertRaises(measure.MeasureError):
            measure.cycle_current(time, supply, 0, 50e-6, 100e-6, 40e-6)

    def test_run_without_power_down_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.figures_idle(idle_run(pd_again=False), {"vs_v": 0.5})


class WakeTest(unittest.TestCase):
    def columns(self, end_vo):
        time, vout = ramp([(0, 0.8), (200, 0.8), (210, 0.99), (300, end_vo)])
        return {"time": time, "v(vout)": vout,
                "v(pd)": [pulse(t / US, 0, 20) for t in time],
                "v(xdut.bias_ok)": [pulse(t / US, 150, 1000) for t in time]}

    def test_known_wake(self):
        print("figures of a synthetic wake")
        figures = measure.figures_wake(self.columns(0.985), {})
        # released at 20 us, vO in the band from 200 + 10 * 0.15 / 0.19 us
        self.assertAlmostEqual(figures["bias_ok_us"], 130, delta=0.2)
        self.assertAlmostEqual(figures["t_window_us"], 200 + 10 * 0.15 / 0.19 - 20, delta=0.2)
        self.assertAlmostEqual(figures["vo_peak_v"], 0.99, places=6)

    def test_wake_that_ends_outside_the_band(self):
        figures = measure.figures_wake(self.columns(0.94), {})
        self.assertEqual(figures["settled"], 0)
        self.assertAlmostEqual(figures["t_window_us"], 280, delta=0.2)

    def test_wake_without_release_fails(self):
        columns = self.columns(0.985)
        columns["v(pd)"] = [1.0] * len(columns["time"])
        with self.assertRaises(measure.MeasureError):
            measure.figures_wake(columns, {})


class TesTest(unittest.TestCase):
    def packet(self, lxb_corners, lxa_corners=None, vmax=1.8):
        """A 2.2 us MGB gate pulse from 1 us, an inductor current that rises to 5 mA and drains by
        4 us, and the LX nodes drawn from (time in us, volts) corners on a 0.1 us grid."""
        time, gate = ramp([(0, 0), (1, 0), (1.1, 1.8), (3.2, 1.8), (3.3, 0), (30, 0)])
        _, current = ramp([(0, 0), (1, 0), (3.2, 5e-3), (4, 0), (30, 0)])
        _, lxb = ramp(lxb_corners)
        _, lxa = ramp(lxa_corners or [(0, 0.3), (30, 0.3)])
        return {"time": time, "v(xdut.g_mgb)": gate, "i(v.xbrd.vl)": current,
                "v(lxa)": lxa, "v(lxb)": lxb, "v(xdut.vmax)": [vmax] * len(time)}

    def test_excursion_peak_and_stretch(self):
        print("excursion of a triangle past its rail")
        # 0.8 V peak at 5 us, more than 0.3 V out from 4.375 to 5.625 us
        time, beyond = ramp([(0, -1), (4, 0), (5, 0.8), (6, 0), (10, -1)])
        peak, seconds = measure.excursion(time, beyond, 0, 10 * US, 0.3)
        self.assertAlmostEqual(peak, 0.8, places=6)
        self.assertAlmostEqual(seconds, 1.25 * US, delta=0.01 * US)

    def test_excursion_inside_the_rail_is_zero(self):
        time, beyond = ramp([(0, -1), (5, -0.1), (10, -1)])
        self.assertEqual(measure.excursion(time, beyond, 0, 10 * US, 0.3), (0.0, 0.0))

    def test_excursion_takes_the_longest_stretch_in_both_orders(self):
        # a high spike (0.63 us out) and a lower, longer hump (out from 1.3/1.5 us after its start
        # to 0.2/1.5 us after its top ends), in either order
        short = [(1, -1), (2, 0.9), (3, -1)]
        long = [(5, -1), (6, 0.5), (8, 0.5), (9, -1)]
        for corners in ([(0, -1)] + short + long + [(10, -1)],
                        [(0, -1)] + [(t - 4, v) for t, v in long] + [(t + 5, v) for t, v in short] + [(10, -1)]):
            time, beyond = ramp(corners)
            peak, seconds = measure.excursion(time, beyond, 0, 10 * US, 0.3)
            self.assertAlmostEqual(peak, 0.9, places=6)
            self.assertAlmostEqual(seconds, (2 + 0.2 / 1.5 + 0.2 / 1.5) * US, delta=0.01 * US)

    def test_excursion_open_at_the_end(self):
        time, beyond = ramp([(0, -1), (8, -1), (9, 1), (10, 1)])
        self.assertAlmostEqual(measure.excursion(time, beyond, 0, 10 * US, 0.3)[1], 1.35 * US, delta=0.01 * US)

    def test_packet_over_and_under_keep_their_side(self):
        print("LX excursions of a synthetic packet")
        # LXB 0.5 V over vmax for 20 ns at 3.3 us, and 0.5 V under ground at 10 us for 0.1 us
        lxb = [(0, 0), (3.2, 0), (3.3, 2.3), (3.4, 1.0), (9.9, 1.0), (10, -0.5), (10.1, -0.5), (10.2, 0), (30, 0)]
        figures = measure.figures_tes(self.packet(lxb), {})
        self.assertAlmostEqual(figures["lxb_over_v"], 0.5, places=3)
        self.assertAlmostEqual(figures["lxb_under_v"], 0.5, places=3)
        # over: 2.1 V reached at 3.2913 us, left at 3.3154 us on the way down
        self.assertAlmostEqual(figures["lxb_over_ns"], 24.1, delta=1.0)
        # under: -0.3 V from 9.9 + 1.3/1.5 * 0.1 us to 10.1 + 0.04 us
        self.assertAlmostEqual(figures["lxb_under_ns"], 153.3, delta=1.0)
        self.assertEqual((figures["lxa_over_v"], figures["lxa_under_v"]), (0.0, 0.0))
        self.assertAlmostEqual(figures["tes_us"], 2.2, delta=0.01)

    def test_packet_follows_vmax(self):
        # the same LXB against vmax 2.0 V stays 0.3 V inside its upper rail
        lxb = [(0, 0), (3.2, 0), (3.3, 2.3), (3.4, 1.0), (30, 1.0)]
        figures = measure.figures_tes(self.packet(lxb, vmax=2.0), {})
        self.assertAlmostEqual(figures["lxb_over_v"], 0.3, places=3)
        self.assertEqual(figures["lxb_over_ns"], 0.0)

    def test_packet_without_vmax_fails(self):
        columns = self.packet([(0, 0), (30, 0)])
        del columns["v(xdut.vmax)"]
        with self.assertRaises(measure.MeasureError):
            measure.figures_tes(columns, {})

    def test_packet_with_short_vector_fails(self):
        columns = self.packet([(0, 0), (30, 0)])
        columns["v(xdut.vmax)"] = columns["v(xdut.vmax)"][:-5]
        with self.assertRaises(measure.MeasureError):
            measure.figures_tes(columns, {})


class LvPeakTest(unittest.TestCase):
    def columns(self, peaks):
        return {f"v({node})": [0.0, peak, 0.5] for node, peak in peaks.items()}

    def test_known_peak(self):
        print("peak of the lv boundary nodes")
        nodes = ("a", "b")
        self.assertAlmostEqual(measure.lv_peak(self.columns({"a": 1.1, "b": 1.25}), nodes), 1.25)
        self.assertAlmostEqual(measure.lv_peak(self.columns({"a": 1.25, "b": 1.1}), nodes), 1.25)

    def test_peak_above_the_rating_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lv_peak(self.columns({"a": 1.0, "b": 1.33}), ("a", "b"))
        with self.assertRaises(measure.MeasureError):
            measure.lv_peak(self.columns({"a": 2.64, "b": 1.0}), ("a", "b"))

    def test_missing_or_empty_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lv_peak(self.columns({"a": 1.0}), ("a", "b"))
        with self.assertRaises(measure.MeasureError):
            measure.lv_peak({"v(a)": [0.5], "v(b)": []}, ("a", "b"))
        with self.assertRaises(measure.MeasureError):
            measure.lv_peak({}, ())

    def test_every_whole_circuit_deck_saves_the_boundary(self):
        for bench in measure.BENCHES:
            with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
                text = handle.read().lower()
            for node in measure.LV_BOUNDARY:
                self.assertIn(f"v({node})", text, f"{bench}.sp does not save v({node})")


class FilesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_raw_written_by_ngspice(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        print("reading a raw file that ngspice writes")
        shutil.copy(os.path.join(HERE, "cases", "raw_known.sp"), self.folder)
        subprocess.run(["ngspice", "-b", "raw_known.sp"], cwd=self.folder, check=True, capture_output=True)
        columns = measure.read_raw(os.path.join(self.folder, "raw_known.raw"))
        time, a, b = columns["time"], columns["v(a)"], columns["v(b)"]
        index = min(range(len(time)), key=lambda i: abs(time[i] - 0.5 * US))
        self.assertAlmostEqual(a[index], 0.5, places=3)
        self.assertAlmostEqual(b[index], 1.5, places=3)
        self.assertAlmostEqual(a[-1], 1.0, places=3)
        self.assertAlmostEqual(b[-1], 0.0, places=3)

    def test_truncated_raw_fails(self):
        path = os.path.join(self.folder, "cut.raw")
        with open(path, "wb") as handle:
            handle.write(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\n"
                         b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(path)

    def test_missing_raw_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(os.path.join(self.folder, "none.raw"))

    def test_text_in_place_of_raw_fails(self):
        path = os.path.join(self.folder, "text.raw")
        with open(path, "w") as handle:
            handle.write("time v(a)\n0 1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(path)

    def test_log_without_values_fails(self):
        path = os.path.join(self.folder, "run.log")
        with open(path, "w") as handle:
            handle.write("t_step_s = 6.0e-04\nTotal analysis time (seconds) = 12.5\n")
        self.assertEqual(measure.log_values(path, ["t_step_s"]), {"t_step_s": 6e-4})
        self.assertEqual(measure.cpu_seconds(path), 12.5)
        with self.assertRaises(measure.MeasureError):
            measure.log_values(path, ["t_fall_s"])
        with open(path, "w") as handle:
            handle.write("t_step_s = E\n")
        with self.assertRaises(measure.MeasureError):
            measure.log_values(path, ["t_step_s"])
        with open(path, "w") as handle:
            handle.write("nothing here\n")
        with self.assertRaises(measure.MeasureError):
            measure.cpu_seconds(path)

    def test_cpu_alone(self):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("Total analysis time (seconds) = 42.5\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "cpu"],
                                env={**os.environ, "SIGNOFF_DIR": self.folder}, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "cpu_s = 42.5")

    def test_main_fails_without_files(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "load_step"],
                                env={**os.environ, "SIGNOFF_DIR": self.folder}, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
