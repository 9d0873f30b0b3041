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
        }
        figures = measure.figures_load_step(columns, {"t_step_s": 10 * US, "t_fall_s": 50 * US})
        # lowest point at 20 us, back above 0.95 V at 20.8 us: tR+ = 10.8 us
        self.assertAlmostEqual(figures["tr_rise_us"], 10.8, delta=0.05)
        self.assertAlmostEqual(figures["vo_under_mv"], 60.0, delta=0.5)
        self.assertAlmostEqual(figures["vo_over_mv"], 30.0, delta=0.5)
        self.assertEqual(figures["settled"], 1)
        self.assertAlmostEqual(figures["vmax_margin_v"], 1.8 - 1.03, delta=0.01)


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
