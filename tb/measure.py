import sys

import numpy as np

VOUT_TARGET = 1.2
SETTLE_BAND = 0.012

# LOAD STEP TIMING
# These follow the iload source of tb/load_step.spice (0 to 20 mA at 20 us, back at 45 us, run ends at 75 us).
STEP_START = 19e-6
STEP_DOWN = (20e-6, 45e-6)
STEP_UP = (45e-6, 75e-6)

# LINE STEP TIMING
# These follow the vvin source of tb/line_step.spice (1.6 to 1.98 V at 20 us, back at 70 us, run ends at 120 us).
LINE_START = 19e-6
LINE_RISE = (20e-6, 70e-6)
LINE_FALL = (70e-6, 120e-6)

# RESTART TIMING
# EN rises again at 71 us in tb/restart.spice. A shorter run than the start-up row's 60 us after it cannot show
# VOUT back inside the band for good.
RESTART_EDGE = 71e-6
RESTART_SPAN = 60e-6

# FUNCTION WINDOW
# From the first 1 mA load of tb/function.spice, at the start-up row's 60 us, to the end of its run.
ERROR_WINDOW = (60e-6, 100e-6)


class MeasureError(Exception):
    pass


# READING

def read_waveform(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names is the header exactly as ngspice writes it, the scale first and a complex vector twice.
    """
    try:
        with open(path) as file:
            header = file.readline().split()
            rows = [line.split() for line in file if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if header != list(names):
        raise MeasureError(f"{path} has the columns {header}, not {list(names)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has a row without exactly {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"the {names[0]} column of {path} does not rise")
    return data.T


def window(time, values, start, stop):
    """The samples between start and stop, with the values at both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


# FIGURES

def settle_time(time, vout, target=VOUT_TARGET, band=SETTLE_BAND):
    """The last instant at which |VOUT - target| exceeds band, or the end of the run if VOUT is outside there."""
    outside = np.flatnonzero(np.abs(vout - target) > band)
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1]

    # Edge crossing between the last sample outside and the first one inside
    edge = target + np.copysign(band, vout[last] - target)
    fraction = (vout[last] - edge) / (vout[last] - vout[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def step_deviation(time, vout, start=STEP_START, down=STEP_DOWN, up=STEP_UP):
    """VOUT before the step, the undershoot after the load rises and the overshoot after it falls, in volts."""
    vout_start = np.interp(start, time, vout)
    undershoot = vout_start - window(time, vout, *down).min()
    overshoot = window(time, vout, *up).max() - vout_start
    return vout_start, undershoot, overshoot


def return_time(time, vout, edge, stop, reference, band=SETTLE_BAND):
    """Time from edge to the last instant before stop at which |VOUT - reference| exceeds band."""
    values = window(time, vout, edge, stop)
    inside = (time > edge) & (time < stop)
    times = np.concatenate(([edge], time[inside], [stop]))
    return settle_time(times, values, reference, band) - edge


def peak_current(time, current, start, stop):
    """The largest magnitude of a device current between start and stop."""
    return np.abs(window(time, current, start, stop)).max()


def phase_margin(frequency, loop_gain):
    """The smallest phase margin over every 0 dB crossing of the loop gain, and the frequency where it occurs.

    The phase is unwrapped from the first point, so a margin below zero means the phase has passed -180 deg.
    """
    if np.any(loop_gain == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = gain_db >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain never crosses 0 dB (from {gain_db[0]:.3g} to {gain_db[-1]:.3g} dB)")

    margins, frequencies = [], []
    for index in crossings:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        margins.append(180 + phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index]))
        frequencies.append(10 ** log_frequency)
    worst = int(np.argmin(margins))
    return margins[worst], frequencies[worst], len(crossings)


def value_at(frequency, values, target):
    """values interpolated linearly in log frequency at target."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.interp(np.log10(target), np.log10(frequency), values)


def log_crossing(frequency, values, level, start=0):
    """The first frequency at or above index start where values pass level, interpolated in log frequency."""
    side = values[start:] >= level
    changes = np.flatnonzero(side[:-1] != side[1:])
    if len(changes) == 0:
        return None
    index = start + changes[0]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))


def gain_margin(frequency, loop_gain):
    """The smallest gain margin over every -180 deg crossing of the unwrapped loop phase, and its frequency.

    None if the phase stays above -180 deg over the whole sweep.
    """
    if np.any(loop_gain == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    below = phase_deg <= -180
    crossings = np.flatnonzero(below[:-1] != below[1:])
    if len(crossings) == 0:
        return None

    margins, frequencies = [], []
    for index in crossings:
        fraction = (phase_deg[index] + 180) / (phase_deg[index] - phase_deg[index + 1])
        margins.append(-(gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index])))
        log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        frequencies.append(10 ** log_frequency)
    worst = int(np.argmin(margins))
    return margins[worst], frequencies[worst]


def ota_poles(frequency, ota):
    """The OTA's gain at the lowest frequency in dB, its -3 dB frequency and the frequency of -135 deg."""
    gain_db = 20 * np.log10(np.abs(ota))
    phase_deg = np.degrees(np.unwrap(np.angle(ota)))
    phase_deg -= phase_deg[0]
    first = log_crossing(frequency, gain_db, gain_db[0] - 3)
    second = log_crossing(frequency, phase_deg, -135)
    if first is None or second is None:
        raise MeasureError("the OTA response does not fall 3 dB and 135 deg inside the sweep")
    return gain_db[0], first, second


def buffer_step(frequency, buffer):
    """The buffer's level-shift step and the gate pole above it.

    The low gain is the gain at the lowest frequency. The high gain is taken where the buffer's lag is
    smallest between the step and the gate pole, found by walking down in frequency from the largest lag of
    the sweep while the lag keeps shrinking, so the gate pole must lag more than the step does. The step
    starts and ends where 10 % and 90 % of it in dB are covered, and the gate pole is where the gain falls
    3 dB below the high gain, above that point.
    """
    gain_db = 20 * np.log10(np.abs(buffer))
    phase_deg = np.degrees(np.unwrap(np.angle(buffer)))
    phase_deg -= phase_deg[0]
    plateau = int(np.argmin(phase_deg))
    while plateau > 0 and phase_deg[plateau - 1] > phase_deg[plateau]:
        plateau -= 1
    low_db, high_db = gain_db[0], gain_db[plateau]
    if low_db - high_db < 0.5:
        raise MeasureError(f"the buffer shows no gain step ({low_db:.4g} dB to {high_db:.4g} dB)")
    start = log_crossing(frequency, gain_db, low_db - 0.1 * (low_db - high_db))
    end = log_crossing(frequency, gain_db, low_db - 0.9 * (low_db - high_db))
    pole = log_crossing(frequency, gain_db, high_db - 3, start=plateau)
    if start is None or end is None or pole is None:
        raise MeasureError("the buffer step or the gate pole lies outside the sweep")
    return 10 ** (low_db / 20), 10 ** (high_db / 20), start, end, pole


def error_percent(time, vout, start=ERROR_WINDOW[0], stop=ERROR_WINDOW[1], target=VOUT_TARGET):
    """The larger of the high and low excursions of VOUT from target inside the window, in percent of target."""
    values = window(time, vout, start, stop)
    high = 100 * (values.max() - target) / target
    low = 100 * (target - values.min()) / target
    return max(high, low)


# BENCHES

def startup(path):
    time, vout = read_waveform(path, ["time", "v(vout)"])
    return {"settle_us": 1e6 * settle_time(time, vout)}


def load_step(path):
    time, vout, discharge, charge = read_waveform(path, ["time", "v(vout)", "idis", "ichg"])
    vout_start, undershoot, overshoot = step_deviation(time, vout)
    figures = {"vout_start_v": vout_start, "dev_down_mv": 1e3 * undershoot, "dev_up_mv": 1e3 * overshoot,
               "dev_mv": 1e3 * max(undershoot, overshoot)}

    # Return to 1 % and the offset left at the end of each edge's window
    for name, (edge, stop) in [("down", STEP_DOWN), ("up", STEP_UP)]:
        figures[f"return_{name}_us"] = 1e6 * return_time(time, vout, edge, stop, vout_start)
        figures[f"tail_{name}_mv"] = 1e3 * (np.interp(stop, time, vout) - vout_start)

    # Accelerator peaks on each edge, the device that should act and the one that should not
    for name, (edge, stop) in [("down", STEP_DOWN), ("up", STEP_UP)]:
        figures[f"dis_peak_{name}_ua"] = 1e6 * peak_current(time, discharge, edge, stop)
        figures[f"chg_peak_{name}_ua"] = 1e6 * peak_current(time, charge, edge, stop)
    return figures


def line_step(path):
    time, vout, discharge, charge = read_waveform(path, ["time", "v(vout)", "idis", "ichg"])
    vout_start = np.interp(LINE_START, time, vout)
    figures = {"vout_start_v": vout_start}
    for name, (edge, stop) in [("rise", LINE_RISE), ("fall", LINE_FALL)]:
        excursion = window(time, vout, edge, stop) - vout_start
        figures[f"dev_{name}_mv"] = 1e3 * np.abs(excursion).max()
        figures[f"low_{name}_mv"] = 1e3 * excursion.min()
        figures[f"high_{name}_mv"] = 1e3 * excursion.max()
    figures["dev_mv"] = max(figures["dev_rise_mv"], figures["dev_fall_mv"])
    figures["dis_peak_ua"] = 1e6 * peak_current(time, discharge, LINE_RISE[0], LINE_FALL[1])
    figures["chg_peak_ua"] = 1e6 * peak_current(time, charge, LINE_RISE[0], LINE_FALL[1])
    return figures


def restart(path):
    time, vout = read_waveform(path, ["time", "v(vout)"])
    if time[-1] - RESTART_EDGE < RESTART_SPAN:
        raise MeasureError(f"the run ends {1e6 * (time[-1] - RESTART_EDGE):.3g} us after EN rises, short of "
                           f"{1e6 * RESTART_SPAN:.3g} us")
    excursion = window(time, vout, RESTART_EDGE, time[-1]) - VOUT_TARGET
    return {"settle_us": 1e6 * return_time(time, vout, RESTART_EDGE, time[-1], VOUT_TARGET),
            "peak_mv": 1e3 * excursion[np.argmax(np.abs(excursion))]}


def loop(path):
    frequency, real, imaginary = read_waveform(path, ["frequency", "loopgain", "loopgain"])
    loop_gain = real + 1j * imaginary
    margin, unity_hz, count = phase_margin(frequency, loop_gain)
    figures = {"ugf_hz": unity_hz, "crossings": count, "pm_deg": margin,
               "gain_10k_db": value_at(frequency, 20 * np.log10(np.abs(loop_gain)), 1e4)}

    # No gain margin is printed when the phase never reaches -180 deg inside the sweep
    margin_180 = gain_margin(frequency, loop_gain)
    if margin_180 is not None:
        figures["gm_db"], figures["gm_hz"] = margin_180
    return figures


def loop_blocks(path):
    columns = read_waveform(path, ["frequency", "ota", "ota", "buffer", "buffer", "beta", "beta", "gm_pass"])
    frequency, gm_pass = columns[0], columns[7]
    ota, buffer, beta = (columns[index] + 1j * columns[index + 1] for index in (1, 3, 5))
    if np.ptp(gm_pass) != 0 or gm_pass[0] <= 0:
        raise MeasureError("the pass transconductance column is not one positive value")
    ota_gain_db, ota_pole_hz, ota_second_hz = ota_poles(frequency, ota)
    step_low, step_high, step_start_hz, step_end_hz, gate_pole_hz = buffer_step(frequency, buffer)
    transconductance = np.abs(beta * ota * buffer) * gm_pass[0]
    return {"ota_gain_db": ota_gain_db, "ota_pole_hz": ota_pole_hz, "ota_second_hz": ota_second_hz,
            "step_low": step_low, "step_high": step_high, "step_start_hz": step_start_hz,
            "step_end_hz": step_end_hz, "gate_pole_hz": gate_pole_hz, "gm_pass_s": gm_pass[0],
            "g_10k_s": value_at(frequency, transconductance, 1e4),
            "g_100k_s": value_at(frequency, transconductance, 1e5)}


def function(path):
    time, vout = read_waveform(path, ["time", "v(vout)"])
    return {"vout_err_pct": error_percent(time, vout)}


BENCHES = {"startup": startup, "load_step": load_step, "line_step": line_step, "restart": restart, "loop": loop,
           "loop_blocks": loop_blocks, "function": function}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES:
        sys.exit(f"usage: measure.py {{{','.join(BENCHES)}}} WAVE_FILE")
    bench, path = arguments
    try:
        figures = BENCHES[bench](path)
    except MeasureError as error:
        sys.exit(f"measure.py {bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
