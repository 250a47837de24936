#!/usr/bin/env python3
"""Bench measurements for kulamp."""

import math
import os
import sys

# Keep NumPy's BLAS to one thread, as every simulation here runs one to a worker
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402


class MeasureError(Exception):
    pass


# Read ngspice output

def read_table(path, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = text_lines(path)
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], comments=None, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns under {len(names)} names")
    nonfinite = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if nonfinite.size:
        raise MeasureError(f"{path} line {nonfinite[0] + 2} is not finite")

    # Merge a name written twice, because wrdata puts the plot's scale first as well as in its place
    columns = {}
    for name, values in zip(names, data.T):
        if name in columns and not np.array_equal(columns[name], values):
            raise MeasureError(f"{path} holds two different columns named {name}")
        columns[name] = values
    return columns


def text_lines(path):
    """Lines of a text file that hold more than white space."""
    try:
        with open(path) as handle:
            return [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error


def read_params(path):
    """Name = value lines that a deck echoed."""
    params = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError(line)
            params[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not 'name = number': {line!r}") from error
    return params


def param(params, name):
    if name not in params:
        raise MeasureError(f"no value {name} among {', '.join(params) or 'none'}")
    return params[name]


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} among {', '.join(table)}")
    return table[name]


# Time-domain helpers

def crossing(times, values, level, rising, after=float("-inf")):
    """First time after `after` at which values cross level in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:g} after {after:g} s")


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean_over(times, values, start, stop):
    """Time-weighted mean of a waveform between two times."""
    times, values = np.asarray(times), np.asarray(values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (times > start) & (times < stop)
    window = np.concatenate(([start], times[inside], [stop]))
    samples = np.concatenate(([value_at(times, values, start)], values[inside], [value_at(times, values, stop)]))
    return np.trapezoid(samples, window) / (stop - start)


def settle_time(times, values, target, tolerance, start):
    """Time from start to the last exit from target +/- tolerance * target."""
    band = abs(target) * tolerance
    if abs(values[-1] - target) > band:
        raise MeasureError(f"output {values[-1]:.6g} V at the end of the run is outside {target:g} V +/- {band:g} V")
    last_outside = None
    for index in range(len(times) - 1, 0, -1):
        if abs(values[index - 1] - target) > band:
            last_outside = index - 1
            break
    if last_outside is None:
        return 0.0
    before, now = values[last_outside], values[last_outside + 1]
    edge = target + band if before > target else target - band
    share = (edge - before) / (now - before)
    exit_time = times[last_outside] + share * (times[last_outside + 1] - times[last_outside])
    return max(0.0, exit_time - start)


def slew_rate(times, values, low, high, rising, after):
    """Slew rate in V/s between 20% and 80% of a step from low to high (or back)."""
    step = high - low
    first, second = (low + 0.2 * step, low + 0.8 * step) if rising else (low + 0.8 * step, low + 0.2 * step)
    start = crossing(times, values, first, rising, after)
    stop = crossing(times, values, second, rising, start)
    if stop <= start:
        raise MeasureError("the step's 80% point does not follow its 20% point")
    return 0.6 * step / (stop - start)


# Harmonics of a whole-period record

def whole_periods(times, values, frequency, cycles):
    """Samples of a uniform record that spans `cycles` periods from its first sample to its last.

    The last sample repeats the first one's phase, so it is dropped.
    """
    if len(times) != len(values):
        raise MeasureError("the record's columns differ in length")
    if len(times) < 3:
        raise MeasureError("the record holds too few samples")
    if frequency <= 0 or cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"{cycles:g} cycles at {frequency:g} Hz is not a record of whole periods")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or np.any(np.abs(np.diff(times) - step) > 1e-3 * step):
        raise MeasureError("the record's samples are not evenly spaced")
    periods = (times[-1] - times[0]) * frequency
    if abs(periods - cycles) > 1e-4:
        raise MeasureError(f"the record spans {periods:.6g} periods, not {cycles:g} whole periods")
    return values[:-1]


def harmonic(values, cycles, order):
    """Complex peak amplitude of one harmonic of a record that holds exactly `cycles` periods."""
    count = len(values)
    position = order * cycles
    if cycles < 1 or cycles != int(cycles) or 2 * position >= count:
        raise MeasureError(f"{count} samples cannot hold harmonic {order} of {cycles} periods")
    return 2 * np.fft.rfft(values)[int(position)] / count


def relative_harmonic(values, cycles, order):
    """Harmonic against the fundamental, its phase taken from `order` times the fundamental's phase."""
    fundamental = harmonic(values, cycles, 1)
    size = abs(fundamental)
    if size <= 1e-6 * np.max(np.abs(values)):
        raise MeasureError("the record has no fundamental")
    return harmonic(values, cycles, order) * (fundamental.conjugate() / size) ** order / size


# Frequency-domain helpers

def loop_margin(frequencies, real, imaginary):
    """Unity-gain frequency and phase margin of a loop gain given as real and imaginary parts."""
    loop = np.asarray(real) + 1j * np.asarray(imaginary)
    magnitudes = np.abs(loop)
    phases = np.degrees(np.unwrap(np.angle(loop)))
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain {magnitudes[0]:.3g} at the lowest frequency is not above 1")
    if loop[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    falls = np.flatnonzero((magnitudes[1:] <= 1) & (magnitudes[:-1] > 1))
    if not falls.size:
        raise MeasureError("loop gain never falls to 1 in the swept range")

    # Interpolate the crossing on log-log axes, and the phase along with it
    index = falls[0] + 1
    low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
    share = low / (low - high)
    log_f = math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    return math.exp(log_f), 180.0 + phase


def log_spot(frequencies, values, at):
    """Value at one frequency, interpolated on log-log axes between the two nearest points."""
    if not frequencies[0] <= at <= frequencies[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= at:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(at / low) / math.log(high / low)
            return math.exp(math.log(values[index - 1]) + share * math.log(values[index] / values[index - 1]))
    return values[-1]


def integrated_rms(frequencies, densities, start, stop):
    """Root of the integral of a density squared from start to stop, by trapezoids in linear frequency."""
    if not frequencies[0] <= start < stop <= frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"{start:g} to {stop:g} Hz lies outside the sweep ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    stop = min(stop, frequencies[-1])
    frequencies, densities = np.asarray(frequencies), np.asarray(densities)
    inside = (frequencies > start) & (frequencies < stop)
    band = np.concatenate(([start], frequencies[inside], [stop]))
    spectrum = np.concatenate(([log_spot(frequencies, densities, start)], densities[inside],
                               [log_spot(frequencies, densities, stop)]))
    return math.sqrt(np.trapezoid(spectrum ** 2, band))


def sweep(table, *names):
    """Frequency column and positive columns of an AC or noise sweep."""
    frequencies = column(table, "frequency")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the sweep's frequencies do not rise from above 0 Hz")
    columns = []
    for name in names:
        values = column(table, name)
        if np.min(values) <= 0:
            raise MeasureError(f"{name} is not positive at every frequency")
        columns.append(values)
    return frequencies, columns


# Benches

def measure_wake(folder):
    table = read_table(os.path.join(folder, "wake.txt"))
    params = read_params(os.path.join(folder, "wake.params"))
    times, out, enable = column(table, "time"), column(table, "v(out)"), column(table, "v(en)")
    enable_edge = crossing(times, enable, params["supply_v"] / 2, rising=True)
    settle = settle_time(times, out, params["target_v"], params["tolerance"], enable_edge)
    peak = np.max(out[times >= enable_edge])
    return {"settle_ns": settle * 1e9, "peak_v": peak}


def measure_slew(folder):
    table = read_table(os.path.join(folder, "slew.txt"))
    params = read_params(os.path.join(folder, "slew.params"))
    times, out = column(table, "time"), column(table, "v(out)")
    low, high = params["low_v"], params["high_v"]
    rise = slew_rate(times, out, low, high, rising=True, after=params["rise_at_s"])
    fall = slew_rate(times, out, low, high, rising=False, after=params["fall_at_s"])
    return {"rise_v_per_us": rise * 1e-6, "fall_v_per_us": fall * 1e-6}


def double_injection(voltage, current):
    """Loop gain from the voltage and current injection ratios at one break (Middlebrook)."""
    voltage, current = np.asarray(voltage), np.asarray(current)
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        raise MeasureError("the voltage and current ratios cancel, so the loop gain is undefined")
    return (voltage * current - 1) / denominator


def measure_core_loop(folder):
    table = read_table(os.path.join(folder, "loop.txt"))
    voltage = column(table, "voltage_re") + 1j * column(table, "voltage_im")
    current = column(table, "current_re") + 1j * column(table, "current_im")
    loop = double_injection(voltage, current)
    ugf, margin = loop_margin(column(table, "frequency"), loop.real, loop.imag)
    return {"pm_deg": margin, "ugf_mhz": ugf * 1e-6}


def admittance_pole(frequencies, real, imaginary):
    """Frequency at which a node's admittance G + jwC first reaches 45 degrees of phase."""
    phases = np.degrees(np.arctan2(imaginary, real))
    if real[0] <= 0 or phases[0] >= 45:
        raise MeasureError(f"the admittance starts at {phases[0]:.3g} degrees, not as a conductance")
    rises = np.flatnonzero((phases[1:] >= 45) & (phases[:-1] < 45))
    if not rises.size:
        raise MeasureError("the admittance never reaches 45 degrees in the swept range")
    index = rises[0] + 1
    share = (45 - phases[index - 1]) / (phases[index] - phases[index - 1])
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    return math.exp(low + share * (high - low))


def measure_loop(folder):
    figures = measure_core_loop(folder)

    # Mirror pole at mg, against the crossover of the same run
    table = read_table(os.path.join(folder, "mirror.txt"))
    pole = admittance_pole(column(table, "frequency"), column(table, "mirror_re"), column(table, "mirror_im"))
    figures["mirror_pole_mhz"] = pole * 1e-6
    figures["mirror_pole_ratio"] = pole * 1e-6 / figures["ugf_mhz"]
    return figures


def open_loop_db(path):
    table = read_table(path)
    real, imaginary = column(table, "gain_re"), column(table, "gain_im")
    if real[0] <= 0:
        raise MeasureError(f"open-loop gain at the lowest frequency in {path} is not positive")
    return 20 * math.log10(math.hypot(real[0], imaginary[0]))


def measure_openloop(folder):
    return {"a0_db": open_loop_db(os.path.join(folder, "openloop.txt")),
            "a0_high_db": open_loop_db(os.path.join(folder, "openloop_high.txt"))}


def measure_offset(folder):
    """Offset at each chop phase of one sample, and the average of the two phases."""
    params = read_params(os.path.join(folder, "offset.params"))
    keep, swap = param(params, "offset_v"), param(params, "offset_chop1_v")
    return {"vos_mv": keep * 1e3, "vos_abs_uv": abs(keep) * 1e6,
            "vos_chop1_mv": swap * 1e3, "vos_chopped_uv": (keep + swap) / 2 * 1e6}


def measure_gain(folder):
    params = read_params(os.path.join(folder, "gain.params"))
    nominal, out, fb = param(params, "gain"), param(params, "out_v"), param(params, "fb_v")
    if nominal <= 0 or fb <= 0 or out <= 0:
        raise MeasureError(f"gain {nominal:g}, out {out:g} V and fb {fb:g} V must all be positive")
    return {"gain_error_pct": (out / fb / nominal - 1) * 100}


# Devices that must stay saturated: the signal path, its sources and the stack sinks
SATURATED = ("xmt.", "xminp.", "xmfb.", "xmto.", "xmco.", "xmtm.", "xmcm.", "xmnco.", "xmncm.", "xmx.",
             "xmso.", "xmsm.", "xmop.", "xmon.", "xmpsk.", "xmnss.", "xmnsc.")


def measure_opoint(folder):
    """Least margin of |Vds| over |Vdsat| among the devices that must stay saturated."""
    path = os.path.join(folder, "opoint.txt")
    lines = text_lines(path)
    if not lines or lines[0].split() != ["device", "id_ua", "vgs_v", "vds_v", "vdsat_v"]:
        raise MeasureError(f"{path} has no operating-point header")
    try:
        rows = np.loadtxt(lines, dtype=str, comments=None, ndmin=2)[1:]
        margins = np.abs(rows[:, 3].astype(float)) - np.abs(rows[:, 4].astype(float))
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    saturated = np.array([name.startswith(SATURATED) for name in rows[:, 0]], dtype=bool)
    missing = [prefix for prefix in SATURATED if not any(name.startswith(prefix) for name in rows[saturated, 0])]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {"sat_margin_mv": np.min(margins[saturated]) * 1e3}


def steady_mean(times, values, start, stop, spread):
    """Mean over a window whose samples all lie within spread of it."""
    times, values = np.asarray(times), np.asarray(values)
    mean = mean_over(times, values, start, stop)
    worst = np.max(np.abs(values[(times >= start) & (times <= stop)] - mean))
    if worst > spread:
        raise MeasureError(f"current strays {worst:.3g} A from its mean {mean:.3g} A "
                           f"between {start:g} and {stop:g} s, so it has not come to rest")
    return mean


def measure_supply(folder):
    table = read_table(os.path.join(folder, "supply.txt"))
    params = read_params(os.path.join(folder, "supply.params"))
    times = column(table, "time")
    total = column(table, "i(viref)") - column(table, "i(vdda)")
    enabled = steady_mean(times, total, params["on_from_s"], params["on_to_s"], 1e-6)
    powered_down = steady_mean(times, total, params["off_from_s"], params["off_to_s"], 10e-9)
    return {"idd_on_ua": enabled * 1e6, "idd_off_na": powered_down * 1e9}


def measure_function(folder):
    table = read_table(os.path.join(folder, "function.txt"))
    params = read_params(os.path.join(folder, "function.params"))
    times, out = column(table, "time"), column(table, "v(out)")
    enable, ready = column(table, "v(en)"), column(table, "v(ready)")
    half = params["supply_v"] / 2
    enable_edge = crossing(times, enable, half, rising=True)
    ready_edge = crossing(times, ready, half, rising=True, after=enable_edge)
    delay = ready_edge - enable_edge
    target = params["gain"] * params["inp_v"]
    error = abs(value_at(times, out, ready_edge) - target) / target
    return {"error_pct": error * 100, "ready_delay_ns": delay * 1e9}


def measure_startup(folder):
    table = read_table(os.path.join(folder, "startup.txt"))
    params = read_params(os.path.join(folder, "startup.params"))
    times, out = column(table, "time"), column(table, "v(out)")
    target = params["target_v"]
    error = abs(value_at(times, out, params["judge_at_s"]) - target) / target
    return {"error_pct": error * 100}


def record_harmonics(folder):
    """Second and third harmonics of the distortion record against its fundamental, as complex ratios."""
    table = read_table(os.path.join(folder, "hd3.txt"))
    params = read_params(os.path.join(folder, "hd3.params"))
    times, out = column(table, "time"), column(table, "v(out)")
    if times[0] < param(params, "record_start_s") * (1 - 1e-9):
        raise MeasureError(f"the record starts at {times[0]:g} s, before the settling ends")
    cycles, span = param(params, "cycles"), param(params, "record_s")
    if span <= 0:
        raise MeasureError(f"the record lasts {span:g} s")
    record = whole_periods(times, out, cycles / span, cycles)
    return {order: relative_harmonic(record, int(cycles), order) for order in (2, 3)}


def decibels(ratio):
    """Size of a harmonic ratio in dBc, floored at the record's arithmetic precision."""
    return 20 * math.log10(max(abs(ratio), 1e-12))


def measure_hd3(folder):
    harmonics = record_harmonics(folder)
    return {"hd3_dbc": decibels(harmonics[3]), "hd2_dbc": decibels(harmonics[2])}


# Noise, supply and common-mode rejection (datasheet estimates)

NOISE_GAINS = (4, 8)
NOISE_EXTRA_GAINS = (1, 2)
NOISE_SPOTS = {"10": 10.0, "1k": 1e3, "100k": 1e5}
NOISE_BANDS = {"10m": 10e6, "100m": 100e6}


def noise_figures(folder, gain, params):
    """Input-referred spot densities and integrated output noise at one gain."""
    table = read_table(os.path.join(folder, f"noise_g{gain}.txt"))
    frequencies, (output, inputs) = sweep(table, "onoise_spectrum", "inoise_spectrum")
    start, stop = param(params, "start_hz"), param(params, "stop_hz")
    if abs(frequencies[0] / start - 1) > 1e-6 or abs(frequencies[-1] / stop - 1) > 1e-6:
        raise MeasureError(f"the gain-{gain} sweep runs {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                           f"not {start:g} to {stop:g} Hz")

    # Check that the input-referred spectrum is referred through the nominal gain
    nominal = param(params, f"gain_g{gain}")
    ratio = log_spot(frequencies, output, 1e3) / log_spot(frequencies, inputs, 1e3)
    if abs(ratio / nominal - 1) > 0.05:
        raise MeasureError(f"output over input noise is {ratio:.4g} at 1 kHz, not gain {nominal:g}")

    # Check the integration against ngspice's own total over the whole sweep
    total = param(params, f"onoise_total_g{gain}")
    whole = integrated_rms(frequencies, output, start, stop)
    if abs(whole / total - 1) > 0.01:
        raise MeasureError(f"output noise integrates to {whole:.4g} V at gain {gain}, "
                           f"but ngspice's total is {total:.4g} V")

    figures = {}
    for label, at in NOISE_SPOTS.items():
        figures[f"input_{label}_nv_g{gain}"] = log_spot(frequencies, inputs, at) * 1e9
    for label, top in NOISE_BANDS.items():
        figures[f"output_{label}_uv_g{gain}"] = integrated_rms(frequencies, output, start, top) * 1e6
    return figures


def noise_parts(path):
    """Each device's integrated output noise and its flicker part, from a noise2 summary written by wrdata."""
    table = read_table(path, least_rows=1)

    # Take the totals from a summary of exactly one point
    totals = {}
    for name, values in table.items():
        if np.any(values != values[0]):
            raise MeasureError(f"{path} holds more than one summary")
        if name.startswith("onoise_total"):
            totals[name] = values[0]
    total = totals.pop("onoise_total", None)
    if total is None or total <= 0:
        raise MeasureError(f"{path} has no positive onoise_total")

    # A part extends its device's name by one word (.id, .1overf, _thermal)
    devices, flicker = {}, {}
    for name, value in totals.items():
        if value < 0:
            raise MeasureError(f"{name} is negative ({value:g} V)")
        owner, _, kind = name.replace("_", ".").rpartition(".")
        owner = name[:len(owner)]
        if owner in totals:
            if kind == "1overf":
                flicker[owner] = value
        else:
            devices[name] = value
    if not devices:
        raise MeasureError(f"{path} names no device")

    # Check that the devices' powers add up to the total
    summed = np.linalg.norm(list(devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the devices in {path} add up to {summed:.4g} V, not the total {total:.4g} V")
    return total, {name: (value, flicker.get(name, 0.0)) for name, value in devices.items()}


def write_noise_devices(path, total, devices):
    """Table of the devices by their share of the output noise power, largest first."""
    with open(path, "w") as handle:
        handle.write("device output_uv share_pct flicker_pct\n")
        for name, (value, flicker) in sorted(devices.items(), key=lambda item: -item[1][0]):
            label = name[len("onoise_total"):].lstrip("._")
            share = 100 * (value / total) ** 2
            flicker_share = 100 * (flicker / value) ** 2 if value else 0.0
            handle.write(f"{label} {value * 1e6:.4g} {share:.4g} {flicker_share:.4g}\n")


def measure_noise(folder):
    params = read_params(os.path.join(folder, "noise.params"))
    gains = NOISE_GAINS
    if param(params, "all_gains") > 0:
        gains = NOISE_EXTRA_GAINS + NOISE_GAINS
    figures = {}
    for gain in gains:
        figures.update(noise_figures(folder, gain, params))

    # Rank the devices when the run asked for the per-device summary
    if param(params, "devices") > 0:
        for gain in gains:
            total, devices = noise_parts(os.path.join(folder, f"noise_summary_g{gain}.txt"))
            write_noise_devices(os.path.join(folder, f"noise_devices_g{gain}.txt"), total, devices)
    return figures


def measure_psrr(folder):
    """Input-referred rejection of vdda: the gain from the input over the gain from vdda, both to out."""
    table = read_table(os.path.join(folder, "psrr.txt"))
    frequencies, (signal, supply) = sweep(table, "signal_gain", "supply_gain")
    figures = {}
    for label, at in (("1k", 1e3), ("100k", 1e5)):
        ratio = log_spot(frequencies, signal, at) / log_spot(frequencies, supply, at)
        figures[f"psrr_{label}_db"] = 20 * math.log10(ratio)
    return figures


def measure_cmrr(folder):
    """Common-mode rejection from the change in offset between two inputs of one sample."""
    params = read_params(os.path.join(folder, "cmrr.params"))
    low, high = param(params, "input_low_v"), param(params, "input_high_v")
    offset_low, offset_high = param(params, "offset_low_v"), param(params, "offset_high_v")
    if high <= low:
        raise MeasureError(f"the inputs {low:g} V and {high:g} V do not rise")
    shift = offset_high - offset_low
    if shift == 0:
        raise MeasureError("the offset does not move with the input, so the rejection is unbounded")
    return {"cmrr_db": 20 * math.log10((high - low) / abs(shift)),
            "vos_low_uv": offset_low * 1e6, "vos_high_uv": offset_high * 1e6, "vos_shift_uv": shift * 1e6}


BENCHES = {
    "wake": measure_wake,
    "slew": measure_slew,
    "loop": measure_loop,
    "core_loop": measure_core_loop,
    "openloop": measure_openloop,
    "offset": measure_offset,
    "gain": measure_gain,
    "opoint": measure_opoint,
    "supply": measure_supply,
    "function": measure_function,
    "startup": measure_startup,
    "hd3": measure_hd3,
    "noise": measure_noise,
    "psrr": measure_psrr,
    "cmrr": measure_cmrr,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except (MeasureError, KeyError) as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
