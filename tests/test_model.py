"""Tests of model/figures.py: block-run values, model parameters, tR+ and efficiency on known inputs."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import figures  # noqa: E402

US = 1e-6
NS = 1e-9


def ramp(points, step=0.01):
    """Piecewise-linear vO sampled every step us from (time in us, volts) corners."""
    time, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        steps = int(round((t1 - t0) / step))
        for index in range(steps):
            time.append((t0 + index * step) * US)
            values.append(v0 + (v1 - v0) * index / steps)
    time.append(points[-1][0] * US)
    values.append(points[-1][1])
    return time, values


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class PrintedValuesTest(unittest.TestCase):
    def test_values_of_a_deck_log(self):
        print("values printed by blk_loops: echoes, measures, a failed measure printed before")
        values = figures.printed_values(read_case("model_blk_loops.log"))
        self.assertAlmostEqual(values["cpld_fall_fast_s"], 308.6747e-6)
        self.assertAlmostEqual(values["ramp_fast_v_per_s"], 9100)
        self.assertAlmostEqual(values["t_hold_s"], 57.17466e-6)
        self.assertNotIn("cpu", values)

    def test_failed_measure_has_no_value(self):
        values = figures.printed_values("a_v = failed\nb_v = 1.5\n")
        self.assertNotIn("a_v", values)
        with self.assertRaises(figures.MeasureError):
            figures.require(values, ["a_v", "b_v"], "deck")

    def test_two_different_values_fail(self):
        with self.assertRaises(figures.MeasureError):
            figures.printed_values("x_s = 1e-6\nx_s = 2e-6\n")

    def test_not_finite_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.printed_values("x_s = nan\n")

    def test_garbled_log_lacks_values(self):
        values = figures.printed_values(read_case("model_blk_loops_garbled.log"))
        with self.assertRaises(figures.MeasureError):
            figures.comparator_parameters(values, figures.printed_values(read_case("model_blk_trips.log")))


class ComparatorTest(unittest.TestCase):
    def test_trip_and_delay_both_edges(self):
        print("trip and delay from a slow and a fast ramp")
        # falling: trip 0.970 V, delay 2 us; at 8 V/s the edge comes 16 uV late, at 9.1 kV/s 18.2 mV late
        trip, delay = figures.trip_and_delay(0.970 - 8 * 2 * US, 8, 0.970 - 9.1e3 * 2 * US, 9.1e3, False)
        self.assertAlmostEqual(trip, 0.970, delta=1e-7)
        self.assertAlmostEqual(delay, 2 * US, delta=1 * NS)
        trip, delay = figures.trip_and_delay(0.990 + 1.5e3 * 300 * NS, 1.5e3, 0.990 + 9.1e3 * 300 * NS, 9.1e3, True)
        self.assertAlmostEqual(trip, 0.990, delta=1e-7)
        self.assertAlmostEqual(delay, 300 * NS, delta=0.1 * NS)

    def test_swapped_edge_fails(self):
        # a falling edge read as rising gives a negative delay
        with self.assertRaises(figures.MeasureError):
            figures.trip_and_delay(0.970 - 8 * 2 * US, 8, 0.970 - 9.1e3 * 2 * US, 9.1e3, True)
        with self.assertRaises(figures.MeasureError):
            figures.trip_and_delay(0.97, 9.1e3, 0.95, 8, False)

    def test_delay_after_crossing(self):
        # from 1.031 V at 300 us, 9.1 kV/s: 0.970 V at 306.703 us; switched at 308.703 us
        crossed = 300 * US + 0.061 / 9.1e3
        self.assertAlmostEqual(figures.delay_after_crossing(crossed + 2 * US, 300 * US, 1.031, 9.1e3, 0.970, False),
                               2 * US, delta=0.1 * NS)
        with self.assertRaises(figures.MeasureError):
            figures.delay_after_crossing(crossed - 1 * US, 300 * US, 1.031, 9.1e3, 0.970, False)

    def test_comparator_parameters_of_a_known_block(self):
        print("model parameters of a made-up block run with known trips and delays")
        loops = figures.printed_values(read_case("model_blk_loops.log"))
        trips = figures.printed_values(read_case("model_blk_trips.log"))
        params = figures.comparator_parameters(loops, trips)
        # CP_LD idle falling: slow level 0.9707325 V at 8 V/s, switched at 308.6747 us on the fast fall
        delay = params["CPLD_FALL_NS"] * NS
        trip = 0.980 + 1e-3 * params["CPLD_FALL_MV"]
        self.assertAlmostEqual(trip - 8 * delay, 0.9707325, delta=1e-7)
        self.assertAlmostEqual(300 * US + (1.031 - trip) / 9.1e3 + delay, 308.6747 * US, delta=0.1 * NS)
        self.assertAlmostEqual(params["CPLD_FALL_NS"], 2054, delta=2)
        # burst: rise 0.9931609 V fast, 0.9903623 V slow
        self.assertAlmostEqual(params["CPLD_BURST_RISE_NS"], 1e9 * (0.9931609 - 0.9903623) / 7.6e3, delta=0.01)
        self.assertGreater(params["CPO_RISE_MV"], params["CPO_FALL_MV"])
        self.assertGreater(params["CPMPP_FALL_NS"], 0)


class SwitchTest(unittest.TestCase):
    def values(self, **changes):
        values = figures.printed_values(read_case("model_blk_switches.log"))
        values.update(changes)
        return values

    def test_zcd_trip_current(self):
        print("zcd trip current and delay from the switch deck")
        params = figures.switch_parameters(self.values())
        # 3.930283 mV at 2 mV/us, 2.547950 mV at 40 mV/us: 36.38 ns, trip 4.003 mV over 3.69393 Ohm;
        # buck 3.642356 and 2.294533 mV: 35.47 ns
        self.assertAlmostEqual(params["I_ZCD_H"], 4.003038e-3 / 3.69393, delta=1e-8)
        self.assertAlmostEqual(params["T_ZCD_NS"], (36.377 + 35.469) / 2, delta=0.01)
        self.assertAlmostEqual(params["R_MOB"], 19.86834)

    def test_reverse_current_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.switch_parameters(self.values(r_mgb_ohm=-3.87))

    def test_missing_delay_fails(self):
        values = self.values()
        del values["tpd_mb_on_s"]
        with self.assertRaises(figures.MeasureError):
            figures.switch_parameters(values)


class TimerTest(unittest.TestCase):
    def test_timers_and_currents(self):
        loops = figures.printed_values(read_case("model_blk_loops.log"))
        timers = {"t_es_s": 2.2e-6, "t_eb_097_s": 0.576e-6, "i_vo_a": 0.12e-9, "i_vb_a": 0.0}
        params = figures.timer_parameters(loops, timers)
        self.assertAlmostEqual(params["T_BIAS_NS"], 1e9 * (1.201173e-4 - 2.000388e-5), delta=0.01)
        self.assertAlmostEqual(params["T_EB_NS"], 576, delta=1e-6)
        # the rails' ammeters read the supply currents negative
        self.assertAlmostEqual(params["I_CTL_VO"], 3.155563e-9 + 0.12e-9, delta=1e-15)
        timers["t_es_s"] = -2.2e-6
        with self.assertRaises(figures.MeasureError):
            figures.timer_parameters(loops, timers)


class RiseTimeTest(unittest.TestCase):
    def test_turn_inside_band(self):
        print("tR+ of a dip that stays in the band: vO's lowest")
        # 1.031 V at 300 us, 9.1 mV/us down to 0.951 V at 308.79 us, back up at 15 mV/us
        time, vo = ramp([(290, 1.031), (300, 1.031), (308.79, 0.951), (310, 0.969)])
        self.assertAlmostEqual(figures.tr_rise(time, vo, 300 * US), 8.79 * US, delta=0.011 * US)

    def test_dip_below_band(self):
        print("tR+ of a dip below the band: the last entry into it")
        # lowest 0.93 V at 310 us, back at 0.95 V 2 us later (10 mV/us)
        time, vo = ramp([(300, 1.03), (310, 0.93), (314, 0.97)])
        self.assertAlmostEqual(figures.tr_rise(time, vo, 300 * US), 12 * US, delta=0.011 * US)

    def test_slope_twice_as_steep_halves_the_time(self):
        time, vo = ramp([(300, 1.031), (304.395, 0.951), (306, 0.97)])
        self.assertAlmostEqual(figures.tr_rise(time, vo, 300 * US), 4.395 * US, delta=0.011 * US)

    def test_small_bump_before_the_lowest_is_no_turn(self):
        # a 3 mV bump (one packet's ripple) on the way down is not the turn
        time, vo = ramp([(300, 1.031), (303, 1.004), (303.3, 1.007), (309, 0.955), (310, 0.975)])
        self.assertAlmostEqual(figures.turn_time(time, vo, 300 * US), 309.5 * US, delta=0.011 * US)
        self.assertAlmostEqual(figures.tr_rise(time, vo, 300 * US), 9 * US, delta=0.011 * US)

    def test_never_turning_fails(self):
        time, vo = ramp([(300, 1.031), (330, 0.80)])
        with self.assertRaises(figures.MeasureError):
            figures.tr_rise(time, vo, 300 * US)

    def test_model_wave_file(self):
        time, vo = figures.read_model_wave(os.path.join(CASES, "model_wave_step.txt"))
        self.assertEqual(len(time), len(vo))
        self.assertAlmostEqual(figures.tr_rise(time, vo, 300 * US), 8.8 * US, delta=0.001 * US)

    def test_garbled_or_missing_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            with open(path, "w") as handle:
                handle.write("# time_s vo_v\n3.0e-4 1.03\n3.0e-4 one\n")
            with self.assertRaises(figures.MeasureError):
                figures.read_model_wave(path)
            with open(path, "w") as handle:
                handle.write("3.0e-4 1.03\n2.9e-4 1.02\n")
            with self.assertRaises(figures.MeasureError):
                figures.read_model_wave(path)
            with self.assertRaises(figures.MeasureError):
                figures.read_model_wave(os.path.join(folder, "absent.txt"))


class ErrorAndEfficiencyTest(unittest.TestCase):
    def test_error_is_absolute_in_both_orders(self):
        print("tR+ error of the model, both orders")
        self.assertAlmostEqual(figures.tr_error_pct(9.0e-6, 10.0e-6), 10.0)
        self.assertAlmostEqual(figures.tr_error_pct(11.0e-6, 10.0e-6), 10.0)
        self.assertAlmostEqual(figures.tr_error_pct(20.0e-6, 10.0e-6), 100.0)
        with self.assertRaises(figures.MeasureError):
            figures.tr_error_pct(9.0e-6, 0.0)

    def test_efficiency(self):
        self.assertAlmostEqual(figures.efficiency_pct(1.0e-9, 0.76e-9, 2), 76.0)
        with self.assertRaises(figures.MeasureError):
            figures.efficiency_pct(1.0e-9, 1.2e-9, 2)
        with self.assertRaises(figures.MeasureError):
            figures.efficiency_pct(1.0e-9, 0.7e-9, 0)


def columns_from(points, burst_points=(), cld_low=()):
    """Model columns from vO corners (us, V) sampled every 0.01 us; burst 1 inside the spans (us) given,
    cld 0 inside its own."""
    time, vo = ramp(points)
    burst = [1 if any(a * US <= t < b * US for a, b in burst_points) else 0 for t in time]
    cld = [0 if any(a * US <= t < b * US for a, b in cld_low) else 1 for t in time]
    zeros = [0] * len(time)
    return {"time": time, "vo": vo, "vin": zeros, "vb": [1.8] * len(time), "cld": cld, "co": zeros,
            "cmpp": zeros, "burst": burst}


class RecordTest(unittest.TestCase):
    def test_transmission(self):
        print("a transmission record from a known waveform")
        # step at 300 us, lowest 0.94 V at 309 us, back in the band 0.5 us later; CP_LD low from 307 us
        # to 315 us, the cycles after it at 0.967 V lowest; the load falls at 340 us, overshoot to 1.02 V,
        # assist from 308 us to 400 us
        columns = columns_from([(299, 1.031), (300, 1.031), (309, 0.94), (315, 0.99), (320, 0.967), (340, 0.99),
                                (342, 1.02), (420, 1.0)], [(308, 400)], [(307, 315)])
        record = figures.transmission_record(columns, {"buck_packets": 30.0, "q_buck_c": 40e-9}, 300 * US, 40 * US)
        self.assertAlmostEqual(record["tr_rise_us"], 9 + 0.01 / (0.05 / 6), delta=0.011)
        self.assertAlmostEqual(record["vo_min_v"], 0.94, delta=1e-6)
        self.assertAlmostEqual(record["vo_min_held_v"], 0.967, delta=1e-6)
        self.assertAlmostEqual(record["vo_max_after_fall_v"], 1.02, delta=1e-6)
        self.assertAlmostEqual(record["assist_end_us"], 60.0, delta=0.011)
        self.assertEqual(record["buck_packets"], 30)
        self.assertAlmostEqual(record["q_battery_uc"], 0.04)

    def test_transmission_outside_band_fails(self):
        columns = columns_from([(299, 1.031), (300, 1.031), (309, 0.90), (340, 0.93), (360, 0.93)])
        with self.assertRaises(figures.MeasureError):
            figures.transmission_record(columns, {}, 300 * US, 40 * US)

    def test_light_dump_phases(self):
        columns = columns_from([(0, 1.0), (100, 1.01), (200, 0.99), (300, 1.02), (400, 0.98)], [(250, 260), (350, 360)])
        phases = [(0.0, 20e-9), (200e-6, 40e-9), (400e-6, None)]
        record = figures.light_dump_record(columns, {"harvest_to_vo": 7.0}, phases, settle=0.0)
        first, second = record["phases"]
        self.assertAlmostEqual(first["vo_max_v"], 1.01, delta=1e-6)
        self.assertAlmostEqual(first["vo_min_v"], 0.99, delta=1e-6)
        self.assertEqual(first["assist_entries"], 0)
        self.assertAlmostEqual(second["vo_max_v"], 1.02, delta=1e-6)
        self.assertAlmostEqual(second["load_na"], 40)
        self.assertEqual(second["assist_entries"], 2)
        self.assertEqual(record["harvest_to_vo"], 7)

    def test_charge_reached_and_not(self):
        print("CB's charge record, reached and short of 2.0 V")
        time = [0.0, 50.0, 90.0, 100.0]
        columns = {"time": time, "vb": [1.6, 1.7, 1.75, 1.76]}
        summary = {"model_end_s": 100.0, "vb_end_v": 1.76, "e_source_j": 10e-6}
        record = figures.charge_record(columns, summary, 1.6, 2.0)
        self.assertFalse(record["reached"])
        self.assertAlmostEqual(record["vb_rise_mv_per_s"], 1.0, delta=1e-9)
        self.assertAlmostEqual(record["e_cb_uj"], 0.5 * 2.2 * (1.76 ** 2 - 1.6 ** 2), delta=1e-9)
        summary = {"model_end_s": 40.0, "vb_end_v": 2.0, "e_source_j": 3e-6}
        record = figures.charge_record({"time": [0.0, 40.0], "vb": [1.6, 2.0]}, summary, 1.6, 2.0)
        self.assertTrue(record["reached"])
        self.assertAlmostEqual(record["stored_pct"], 100 * 1.584 / 3.0, delta=1e-6)
        with self.assertRaises(figures.MeasureError):
            figures.charge_record(columns, {"model_end_s": 100.0}, 1.6, 2.0)

    def test_columns_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            with open(path, "w") as handle:
                handle.write("# time_s vo_v vin_v vb_v cld co cmpp burst\n0 1.0 0.17 1.8 1 1 0 0\n1e-6 1.0 0.17 1.8 1 1 0 1\n")
            columns = figures.read_model_columns(path)
            self.assertEqual(figures.rising_edges(columns["time"], columns["burst"], 0, 1), [1e-6])
            with open(path, "w") as handle:
                handle.write("0 1.0 0.17 1.8 1 1 0\n1e-6 1.0 0.17 1.8 1 1 0 1\n")
            with self.assertRaises(figures.MeasureError):
                figures.read_model_columns(path)


if __name__ == "__main__":
    unittest.main()
