import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tb" / "measure.py"
sys.path.insert(0, str(ROOT / "tb"))

import measure  # noqa: E402


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def read_vout(name):
    return measure.read_waveform(CASES / name, ["time", "v(vout)"])


def read_step(name):
    return measure.read_waveform(CASES / name, ["time", "v(vout)", "idis", "ichg"])


def read_loop(name):
    frequency, real, imaginary = measure.read_waveform(CASES / name, ["frequency", "loopgain", "loopgain"])
    return frequency, real + 1j * imaginary


def integrator_loop(frequency, unity_hz, pole_hz, poles):
    """An integrator and repeated real poles, scaled to cross 0 dB exactly at unity_hz."""
    shape = lambda f: 1 / (1j * f * (1 + 1j * f / pole_hz) ** poles)
    return shape(frequency) / abs(shape(unity_hz))


def piecewise_loop(frequency, log_nodes, gain_db, phase_deg):
    """A loop gain whose dB and phase are linear in log frequency between nodes."""
    log_frequency = np.log10(frequency)
    magnitude = 10 ** (np.interp(log_frequency, log_nodes, gain_db) / 20)
    return magnitude * np.exp(1j * np.radians(np.interp(log_frequency, log_nodes, phase_deg)))


# READING

class ReadWaveform(unittest.TestCase):
    def test_columns(self):
        time, vout = read_vout("startup_vout.txt")
        self.assertEqual(len(time), 7)
        self.assertAlmostEqual(time[2], 10e-6)
        self.assertAlmostEqual(vout[2], 1.25)

    def test_complex_columns(self):
        frequency, loop_gain = read_loop("loop_gain.txt")
        self.assertAlmostEqual(frequency[0], 10)
        self.assertAlmostEqual(loop_gain[0].imag, -100)

    def test_bad_files_fail(self):
        for name in ["missing.txt", "empty.txt", "header_only.txt", "garbled_value.txt", "short_row.txt",
                     "extra_column.txt", "wrong_header.txt", "time_backwards.txt", "nan_value.txt"]:
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                read_vout(name)

    def test_real_file_read_as_complex_fails(self):
        with self.assertRaises(measure.MeasureError):
            read_loop("startup_vout.txt")


class Window(unittest.TestCase):
    def test_ends_interpolated(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        values = np.array([0.0, 10.0, 20.0, 30.0])
        np.testing.assert_allclose(measure.window(time, values, 0.5, 2.5), [5, 10, 20, 25])

    def test_outside_run_fails(self):
        time = np.array([0.0, 1.0, 2.0])
        for start, stop in [(-1, 1), (1, 3), (1.5, 0.5)]:
            with self.subTest(start=start, stop=stop), self.assertRaises(measure.MeasureError):
                measure.window(time, time, start, stop)


# SETTLING

class SettleTime(unittest.TestCase):
    def test_interpolated_edge(self):
        # Last outside at 10 us (1.25 V), inside at 20 us (1.21 V), so the upper edge 1.212 V is met at 19.5 us.
        time, vout = read_vout("startup_vout.txt")
        self.assertAlmostEqual(1e6 * measure.settle_time(time, vout), 19.5, places=9)

    def test_lower_edge(self):
        time, vout = read_vout("startup_vout.txt")
        self.assertAlmostEqual(1e6 * measure.settle_time(time, 2.4 - vout), 19.5, places=9)

    def test_exponential(self):
        tau = 2e-6
        time = np.linspace(0, 40e-6, 40001)
        vout = 1.2 * (1 - np.exp(-time / tau))
        self.assertAlmostEqual(measure.settle_time(time, vout) / (tau * np.log(100)), 1, places=6)

    def test_never_settles(self):
        time = np.linspace(0, 80e-6, 81)
        self.assertEqual(measure.settle_time(time, np.full(81, 1.1)), 80e-6)
        self.assertEqual(measure.settle_time(time, np.full(81, 1.3)), 80e-6)

    def test_always_inside(self):
        time = np.linspace(10e-6, 80e-6, 71)
        self.assertEqual(measure.settle_time(time, np.full(71, 1.205)), 10e-6)

    def test_script(self):
        done = run_script("startup", CASES / "startup_vout.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(printed(done.stdout)["settle_us"], 19.5, places=4)


# LOAD STEP

class StepDeviation(unittest.TestCase):
    def test_undershoot_worst(self):
        time, vout, _, _ = read_step("load_step_undershoot.txt")
        start, undershoot, overshoot = measure.step_deviation(time, vout)
        self.assertAlmostEqual(start, 1.204, places=12)
        self.assertAlmostEqual(1e3 * undershoot, 14, places=9)
        self.assertAlmostEqual(1e3 * overshoot, 6, places=9)

    def test_overshoot_worst(self):
        time, vout, _, _ = read_step("load_step_overshoot.txt")
        start, undershoot, overshoot = measure.step_deviation(time, vout)
        self.assertAlmostEqual(1e3 * undershoot, 5, places=9)
        self.assertAlmostEqual(1e3 * overshoot, 16, places=9)

    def test_script_takes_larger(self):
        for name, worst in [("load_step_undershoot.txt", 14), ("load_step_overshoot.txt", 16)]:
            with self.subTest(name):
                done = run_script("load_step", CASES / name)
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertAlmostEqual(printed(done.stdout)["dev_mv"], worst, places=4)

    def test_run_too_short_fails(self):
        time, vout = read_vout("startup_vout.txt")
        with self.assertRaises(measure.MeasureError):
            measure.step_deviation(time[:4], vout[:4])

    def test_two_column_file_fails(self):
        done = run_script("load_step", CASES / "startup_vout.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


class ReturnTime(unittest.TestCase):
    def test_interpolated_lower_edge(self):
        # 1.19 V at 25 us rising to 1.204 V at 30 us meets 1.192 V at 25 + 5 * 2/14 us
        time, vout, _, _ = read_step("load_step_undershoot.txt")
        back = measure.return_time(time, vout, 20e-6, 45e-6, 1.204)
        self.assertAlmostEqual(1e6 * back, 5 + 5 * 2 / 14, places=9)

    def test_interpolated_upper_edge(self):
        # 1.22 V at 50 us falling to 1.204 V at 60 us meets 1.216 V at 52.5 us, 7.5 us after the edge
        time, vout, _, _ = read_step("load_step_overshoot.txt")
        self.assertAlmostEqual(1e6 * measure.return_time(time, vout, 45e-6, 75e-6, 1.204), 7.5, places=9)

    def test_never_leaves(self):
        time, vout, _, _ = read_step("load_step_overshoot.txt")
        self.assertEqual(measure.return_time(time, vout, 20e-6, 45e-6, 1.204), 0)

    def test_never_returns(self):
        time = np.linspace(0, 80e-6, 81)
        vout = np.where(time > 30e-6, 1.1, 1.2)
        self.assertAlmostEqual(1e6 * measure.return_time(time, vout, 20e-6, 70e-6, 1.2), 50, places=9)


class PeakCurrent(unittest.TestCase):
    def test_largest_inside_window(self):
        # 99 uA at 10 us lies before the window; 20 uA comes first in one file and last in the other
        for name in ["load_step_undershoot.txt", "load_step_overshoot.txt"]:
            with self.subTest(name):
                time, _, discharge, _ = read_step(name)
                self.assertAlmostEqual(1e6 * measure.peak_current(time, discharge, 20e-6, 45e-6), 20, places=9)

    def test_magnitude_of_either_sign(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        self.assertAlmostEqual(measure.peak_current(time, np.array([0.0, -5.0, 3.0, 0.0]), 0, 3), 5)
        self.assertAlmostEqual(measure.peak_current(time, np.array([0.0, 3.0, -5.0, 0.0]), 0, 3), 5)

    def test_script(self):
        done = run_script("load_step", CASES / "load_step_overshoot.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        self.assertAlmostEqual(figures["return_up_us"], 7.5, places=4)
        self.assertAlmostEqual(figures["return_down_us"], 0, places=6)
        self.assertAlmostEqual(figures["tail_up_mv"], 2.5, places=4)
        self.assertAlmostEqual(figures["dis_peak_down_ua"], 20, places=4)
        self.assertAlmostEqual(figures["chg_peak_up_ua"], 40, places=4)
        self.assertAlmostEqual(figures["chg_peak_down_ua"], 0, places=6)
        done = run_script("load_step", CASES / "load_step_undershoot.txt")
        figures = printed(done.stdout)
        self.assertAlmostEqual(figures["tail_down_mv"], -3, places=4)
        self.assertAlmostEqual(figures["chg_peak_down_ua"], 5, places=4)
        self.assertAlmostEqual(figures["chg_peak_up_ua"], 30, places=4)


# LINE STEP AND RESTART

class LineStep(unittest.TestCase):
    def test_rise_worst(self):
        # -4 mV at 22 us after the rise, 2 mV after the fall; 10 uA at 10 us lies before the step
        figures = measure.line_step(CASES / "line_step_rise.txt")
        self.assertAlmostEqual(figures["vout_start_v"], 1.2, places=12)
        self.assertAlmostEqual(figures["dev_rise_mv"], 4, places=9)
        self.assertAlmostEqual(figures["low_rise_mv"], -4, places=9)
        self.assertAlmostEqual(figures["high_rise_mv"], 3, places=9)
        self.assertAlmostEqual(figures["dev_fall_mv"], 2, places=9)
        self.assertAlmostEqual(figures["dev_mv"], 4, places=9)
        self.assertAlmostEqual(figures["dis_peak_ua"], 3, places=9)
        self.assertAlmostEqual(figures["chg_peak_ua"], 7, places=9)

    def test_fall_worst(self):
        figures = measure.line_step(CASES / "line_step_fall.txt")
        self.assertAlmostEqual(figures["dev_rise_mv"], 2, places=9)
        self.assertAlmostEqual(figures["high_fall_mv"], 5, places=9)
        self.assertAlmostEqual(figures["low_fall_mv"], -1, places=9)
        self.assertAlmostEqual(figures["dev_mv"], 5, places=9)
        self.assertAlmostEqual(figures["dis_peak_ua"], 6, places=9)
        self.assertAlmostEqual(figures["chg_peak_ua"], 4, places=9)

    def test_script(self):
        done = run_script("line_step", CASES / "line_step_fall.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(printed(done.stdout)["dev_mv"], 5, places=4)

    def test_bad_input_fails(self):
        for name in ["missing.txt", "garbled_value.txt", "restart_vout.txt"]:
            with self.subTest(name):
                done = run_script("line_step", CASES / name)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")


class Restart(unittest.TestCase):
    def test_returns_inside_run(self):
        # 1.215 V at 115 us falling to 1.209 V at 125 us meets 1.212 V at 120 us, 49 us after EN rises;
        # VOUT at 10 us lies before the edge
        figures = measure.restart(CASES / "restart_vout.txt")
        self.assertAlmostEqual(figures["settle_us"], 49, places=9)
        self.assertAlmostEqual(figures["peak_mv"], 15, places=9)

    def test_outside_at_end(self):
        # -20 mV at the end outweighs +5 mV before it, and the settling time runs to the end of the run
        figures = measure.restart(CASES / "restart_stuck.txt")
        self.assertAlmostEqual(figures["settle_us"], 79, places=9)
        self.assertAlmostEqual(figures["peak_mv"], -20, places=9)

    def test_never_leaves(self):
        time = np.linspace(0, 150e-6, 151)
        vout = np.where(time < 20e-6, 0.5, 1.2 + 0.005 * np.sin(time * 1e5))
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "flat.txt"
            np.savetxt(path, np.column_stack([time, vout]), header="time v(vout)", comments="")
            figures = measure.restart(path)
        self.assertEqual(figures["settle_us"], 0)
        self.assertLessEqual(abs(figures["peak_mv"]), 5)

    def test_bad_input_fails(self):
        for name in ["missing.txt", "short_row.txt", "time_backwards.txt", "line_step_rise.txt"]:
            with self.subTest(name):
                done = run_script("restart", CASES / name)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")

    def test_short_run_fails(self):
        # one run ends before EN rises, the other 30 us after it
        for end in [50e-6, 101e-6]:
            with self.subTest(end=end), tempfile.TemporaryDirectory() as folder:
                path = pathlib.Path(folder) / "short.txt"
                np.savetxt(path, [[0, 1.2], [end, 1.2]], header="time v(vout)", comments="")
                with self.assertRaises(measure.MeasureError):
                    measure.restart(path)


# PHASE MARGIN

class PhaseMargin(unittest.TestCase):
    frequency = np.logspace(1, 9, 321)

    def test_one_pole_at_crossing(self):
        # Integrator with a pole at the crossing: phase -135 deg there
        margin, unity_hz, count = measure.phase_margin(self.frequency, integrator_loop(self.frequency, 1e5, 1e5, 1))
        self.assertAlmostEqual(margin, 45, delta=0.05)
        self.assertAlmostEqual(unity_hz / 1e5, 1, delta=0.002)
        self.assertEqual(count, 1)

    def test_phase_past_minus_180(self):
        # Two poles at 1e5/tan(55 deg) give -90 - 110 = -200 deg at the crossing
        pole_hz = 1e5 / np.tan(np.radians(55))
        margin, unity_hz, _ = measure.phase_margin(self.frequency, integrator_loop(self.frequency, 1e5, pole_hz, 2))
        self.assertAlmostEqual(margin, -20, delta=0.05)

    def test_worst_of_three_crossings(self):
        # Crossings at 10^2.5, 10^3.5 and 10^(13/3) Hz with margins 60, 30 and 40 deg
        margin, unity_hz, count = measure.phase_margin(*read_loop("loop_gain.txt"))
        self.assertEqual(count, 3)
        self.assertAlmostEqual(margin, 30, places=6)
        self.assertAlmostEqual(np.log10(unity_hz), 3.5, places=6)

    def test_worst_first_and_last(self):
        log_nodes = [1, 2, 3, 4, 5]
        gain_db = [20, 10, -10, 10, -10]
        worst_first = [-90, -150, -170, -120, -120]
        worst_last = [-90, -100, -120, -150, -170]
        for phases, log_unity in [(worst_first, 2.5), (worst_last, 4.5)]:
            with self.subTest(phases=phases):
                loop_gain = piecewise_loop(self.frequency, log_nodes, gain_db, phases)
                margin, unity_hz, count = measure.phase_margin(self.frequency, loop_gain)
                self.assertEqual(count, 3)
                self.assertAlmostEqual(margin, 20, places=6)
                self.assertAlmostEqual(np.log10(unity_hz), log_unity, places=6)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(*read_loop("loop_no_crossing.txt"))
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.frequency, np.full(len(self.frequency), 0.5 + 0j))

    def test_zero_gain_fails(self):
        loop_gain = integrator_loop(self.frequency, 1e5, 1e5, 1)
        loop_gain[10] = 0
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.frequency, loop_gain)

    def test_script(self):
        done = run_script("loop", CASES / "loop_gain.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        self.assertAlmostEqual(figures["pm_deg"], 30, places=4)
        self.assertEqual(figures["crossings"], 3)

    def test_script_no_crossing(self):
        done = run_script("loop", CASES / "loop_no_crossing.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)


# GAIN MARGIN AND LOOP GAIN AT 10 KHZ

def bisect(function, low, high, steps=200):
    """The root of a monotonic function between low and high, in log frequency."""
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def write_columns(folder, name, header, columns):
    path = pathlib.Path(folder) / name
    rows = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in np.transpose(columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


class GainMargin(unittest.TestCase):
    frequency = np.logspace(1, 9, 321)

    def test_two_poles(self):
        # Integrator and two poles at 1e6: -180 deg at 1e6, where the gain is 1e5 / (2 * 1e6), so the margin is 26.02 dB
        loop_gain = integrator_loop(self.frequency, 1e5, 1e6, 2)
        margin, frequency = measure.gain_margin(self.frequency, loop_gain)
        self.assertAlmostEqual(margin, 20 * np.log10(20 / np.abs(1 + 1j * 0.1) ** 2), delta=0.01)
        self.assertAlmostEqual(frequency / 1e6, 1, delta=0.002)

    def test_worst_of_three_crossings(self):
        # The phase passes -180 deg at 10^(1 + 18/11), 10^4 and 10^6 Hz; the worst margin is first, then last
        log_nodes = [1, 3, 5, 7, 9]
        phases = [-90, -200, -160, -200, -200]
        for gain_db, worst, log_worst in [([20, -10, -15, -25, -30], 30 * 9 / 11 - 20, 1 + 18 / 11),
                                          ([20, -20, -15, -10, -30], 12.5, 6)]:
            with self.subTest(gain_db=gain_db):
                loop_gain = piecewise_loop(self.frequency, log_nodes, gain_db, phases)
                margin, frequency = measure.gain_margin(self.frequency, loop_gain)
                self.assertAlmostEqual(margin, worst, places=6)
                self.assertAlmostEqual(np.log10(frequency), log_worst, places=6)

    def test_phase_above_minus_180(self):
        self.assertIsNone(measure.gain_margin(self.frequency, integrator_loop(self.frequency, 1e5, 1e6, 1)))
        done = run_script("loop", CASES / "loop_gain.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertNotIn("gm_db", printed(done.stdout))

    def test_gain_at_10k(self):
        loop_gain = integrator_loop(self.frequency, 1e5, 1e9, 1)
        gain_db = measure.value_at(self.frequency, 20 * np.log10(np.abs(loop_gain)), 1e4)
        self.assertAlmostEqual(gain_db, 20, delta=1e-4)
        with self.assertRaises(measure.MeasureError):
            measure.value_at(self.frequency, np.abs(loop_gain), 5)

    def test_script(self):
        loop_gain = integrator_loop(self.frequency, 1e5, 1e6, 2)
        with tempfile.TemporaryDirectory() as folder:
            path = write_columns(folder, "loop_gain.txt", ["frequency", "loopgain", "loopgain"],
                                 [self.frequency, loop_gain.real, loop_gain.imag])
            done = run_script("loop", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        expected_10k = 20 * np.log10(10 * np.abs(1 + 0.1j) ** 2 / np.abs(1 + 0.01j) ** 2)
        self.assertAlmostEqual(figures["gain_10k_db"], expected_10k, delta=0.01)
        self.assertAlmostEqual(figures["gm_db"], 20 * np.log10(20 / np.abs(1 + 1j * 0.1) ** 2), delta=0.01)
        self.assertAlmostEqual(figures["gm_hz"] / 1e6, 1, delta=0.002)


# BLOCKS INSIDE THE LOOP

def synthetic_blocks(frequency, low=2.5, step_pole=1e4, step_zero=4e4, gate_pole=3e7):
    s = 1j * frequency
    ota = 100 / ((1 + s / 2e5) * (1 + s / 2e7))
    buffer = low * (1 + s / step_zero) / ((1 + s / step_pole) * (1 + s / gate_pole))
    beta = np.full(len(frequency), 0.25 + 0j)
    return ota, buffer, beta


class LoopBlocks(unittest.TestCase):
    frequency = np.logspace(1, 9, 641)

    def test_ota_poles(self):
        ota, _, _ = synthetic_blocks(self.frequency)
        gain_db, first, second = measure.ota_poles(self.frequency, ota)
        self.assertAlmostEqual(gain_db, 40, delta=1e-3)
        gain = lambda f: np.abs(100 / ((1 + 1j * f / 2e5) * (1 + 1j * f / 2e7)))
        expected_first = bisect(lambda f: gain(f) - 100 / np.sqrt(2), 1e4, 1e7)
        expected_second = bisect(lambda f: np.degrees(np.arctan(f / 2e5) + np.arctan(f / 2e7)) - 135, 1e5, 1e9)
        self.assertAlmostEqual(first / expected_first, 1, delta=0.005)
        self.assertAlmostEqual(second / expected_second, 1, delta=0.002)

    def test_step_and_gate_pole(self):
        _, buffer, _ = synthetic_blocks(self.frequency)
        low, high, start, end, pole = measure.buffer_step(self.frequency, buffer)
        self.assertAlmostEqual(low, 2.5, delta=1e-4)
        self.assertAlmostEqual(high / 0.625, 1, delta=0.002)
        step_db = 20 * np.log10(4)
        step = lambda f: 20 * np.log10(np.abs((1 + 1j * f / 4e4) / (1 + 1j * f / 1e4)))
        self.assertAlmostEqual(start / bisect(lambda f: step(f) + 0.1 * step_db, 1e2, 1e6), 1, delta=0.003)
        self.assertAlmostEqual(end / bisect(lambda f: step(f) + 0.9 * step_db, 1e2, 1e6), 1, delta=0.003)
        self.assertLess(start, end)
        self.assertAlmostEqual(pole / 3e7, 1, delta=0.01)

    def test_gate_pole_below_step_order(self):
        # A lower gate pole must be found lower, and a step higher up must be found higher up
        _, slow_gate, _ = synthetic_blocks(self.frequency, gate_pole=3e6)
        _, high_step, _ = synthetic_blocks(self.frequency, step_pole=4e4, step_zero=1.6e5)
        self.assertAlmostEqual(measure.buffer_step(self.frequency, slow_gate)[4] / 3e6, 1, delta=0.01)
        _, normal_step, _ = synthetic_blocks(self.frequency)
        ratio = measure.buffer_step(self.frequency, high_step)[2] / measure.buffer_step(self.frequency, normal_step)[2]
        self.assertAlmostEqual(ratio, 4, delta=0.02)

    def test_rising_step_fails(self):
        _, buffer, _ = synthetic_blocks(self.frequency, step_pole=4e4, step_zero=1e4, low=0.625)
        with self.assertRaises(measure.MeasureError):
            measure.buffer_step(self.frequency, buffer)

    def test_script(self):
        ota, buffer, beta = synthetic_blocks(self.frequency)
        columns = [self.frequency, ota.real, ota.imag, buffer.real, buffer.imag, beta.real, beta.imag,
                   np.full(len(self.frequency), 0.2)]
        header = ["frequency", "ota", "ota", "buffer", "buffer", "beta", "beta", "gm_pass"]
        with tempfile.TemporaryDirectory() as folder:
            done = run_script("loop_blocks", write_columns(folder, "blocks.txt", header, columns))
            columns[7] = np.linspace(0.2, 0.3, len(self.frequency))
            varying = run_script("loop_blocks", write_columns(folder, "varying.txt", header, columns))
            missing = run_script("loop_blocks", write_columns(folder, "missing.txt", header[:7], columns[:7]))
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        for name, frequency in [("g_10k_s", 1e4), ("g_100k_s", 1e5)]:
            s = 1j * frequency
            expected = 0.25 * 0.2 * np.abs(100 / ((1 + s / 2e5) * (1 + s / 2e7))
                                           * 2.5 * (1 + s / 4e4) / ((1 + s / 1e4) * (1 + s / 3e7)))
            self.assertAlmostEqual(figures[name] / expected, 1, delta=0.002)
        self.assertAlmostEqual(figures["gm_pass_s"], 0.2)
        for run in (varying, missing):
            self.assertNotEqual(run.returncode, 0)
            self.assertEqual(run.stdout, "")


# REGULATION ERROR

class ErrorPercent(unittest.TestCase):
    def test_high_worst(self):
        # 1.206 V is 0.5 % high and 1.1976 V 0.2 % low; 1.19 V at 57 us lies before the window, which opens at 60 us
        time, vout = read_vout("function_vout.txt")
        self.assertAlmostEqual(measure.error_percent(time, vout), 0.5, places=9)

    def test_low_worst(self):
        time, vout = read_vout("function_vout.txt")
        self.assertAlmostEqual(measure.error_percent(time, 2.4 - vout), 0.5, places=9)
        # Low excursion 0.75 %, high 0.25 %
        time = np.array([0, 60e-6, 70e-6, 80e-6, 100e-6])
        vout = np.array([1.2, 1.203, 1.2, 1.191, 1.2])
        self.assertAlmostEqual(measure.error_percent(time, vout), 0.75, places=9)

    def test_script(self):
        done = run_script("function", CASES / "function_vout.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(printed(done.stdout)["vout_err_pct"], 0.5, places=4)

    def test_run_too_short_fails(self):
        time = np.linspace(0, 90e-6, 91)
        with self.assertRaises(measure.MeasureError):
            measure.error_percent(time, np.full(91, 1.2))


# COMMAND LINE

class CommandLine(unittest.TestCase):
    def test_bad_input_fails_without_figures(self):
        cases = [("startup", "missing.txt"), ("startup", "empty.txt"), ("load_step", "garbled_value.txt"),
                 ("function", "short_row.txt"), ("function", "wrong_header.txt"), ("loop", "startup_vout.txt")]
        for bench, name in cases:
            with self.subTest(bench=bench, name=name):
                done = run_script(bench, CASES / name)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")
                self.assertIn("measure.py", done.stderr)

    def test_usage(self):
        self.assertNotEqual(run_script().returncode, 0)
        self.assertNotEqual(run_script("psr", CASES / "startup_vout.txt").returncode, 0)


if __name__ == "__main__":
    unittest.main()
