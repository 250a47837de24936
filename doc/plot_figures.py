#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import io
import os
import re
import statistics
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")

# Tell the corners apart by colour and dash, so that a grey print still shows them
STYLES = {
    "typical": ("#1f77b4", "-"),
    "slow_cold": ("#2ca02c", "--"),
    "fast_hot": ("#d62728", "-."),
}

# Show each slew edge from just before its input step
SLEW_BEFORE_S = 20e-9
SLEW_AFTER_S = 200e-9


class PlotError(Exception):
    pass


# Find the run's folders

def bench_folder(run, bench, case):
    folder = os.path.join(run, "spec", bench, case)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder} is missing, so the run holds no {bench} bench at {case}")
    return folder


def sample_folders(run, bench):
    """Folders of the typical mismatch samples of one bench, in sample order."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder} is missing, so the run holds no {bench} bench")
    numbers = sorted(int(match.group(1)) for match in
                     (re.fullmatch(r"typical_sample_(\d+)", name) for name in os.listdir(folder)) if match)
    if len(numbers) < 2:
        raise PlotError(f"{folder} holds {len(numbers)} typical mismatch samples, too few for a distribution")
    missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
    if missing:
        raise PlotError(f"{folder} lacks typical_sample_{missing[0]} of samples 1 to {numbers[-1]}")
    return [os.path.join(folder, f"typical_sample_{number}") for number in numbers]


# Read waveforms and figures

def wake_trace(folder):
    """Output against time from the enable edge, and the settling figure."""
    table = measure.read_table(os.path.join(folder, "wake.txt"))
    params = measure.read_params(os.path.join(folder, "wake.params"))
    times, out, enable = (measure.column(table, name) for name in ("time", "v(out)", "v(en)"))
    supply, target = measure.param(params, "supply_v"), measure.param(params, "target_v")
    tolerance = measure.param(params, "tolerance")
    edge = measure.crossing(times, enable, supply / 2, rising=True)
    figures = measure.measure_wake(folder)
    return {
        "time_ns": [(time - edge) * 1e9 for time in times],
        "out_v": out,
        "target_v": target,
        "band_v": abs(target) * tolerance,
        "settle_ns": figures["settle_ns"],
        "peak_v": figures["peak_v"],
    }


def loop_trace(folder):
    """Loop gain in dB and degrees, formed from the double-injection ratios."""
    table = measure.read_table(os.path.join(folder, "loop.txt"))
    frequencies = measure.column(table, "frequency")
    voltage = measure.column(table, "voltage_re") + 1j * measure.column(table, "voltage_im")
    current = measure.column(table, "current_re") + 1j * measure.column(table, "current_im")
    loop = measure.double_injection(voltage, current)
    if np.any(loop == 0):
        raise PlotError(f"{folder}: the loop gain is zero at some frequency")
    ugf, margin = measure.loop_margin(frequencies, loop.real, loop.imag)
    return {
        "frequency_hz": frequencies,
        "magnitude_db": 20 * np.log10(np.abs(loop)),
        "phase_deg": np.degrees(np.unwrap(np.angle(loop))),
        "ugf_mhz": ugf * 1e-6,
        "pm_deg": margin,
    }


def noise_trace(folder):
    """Input-referred density at gain 4, and the bench's figures."""
    table = measure.read_table(os.path.join(folder, "noise_g4.txt"))
    figures = measure.measure_noise(folder)
    return {
        "frequency_hz": measure.column(table, "frequency"),
        "input_nv": measure.column(table, "inoise_spectrum") * 1e9,
        "output_uv": figures["output_100m_uv_g4"],
        "input_1k_nv": figures["input_1k_nv_g4"],
        "input_100k_nv": figures["input_100k_nv_g4"],
    }


def read_noise_before(path):
    """Frequency and input-referred density of the earlier design, from its exported table."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if line.startswith("#") or not line.strip():
                    continue
                try:
                    frequency, density = (float(value) for value in line.split(","))
                except ValueError as error:
                    raise PlotError(f"{path} line {number} is not 'frequency, density': {line.strip()!r}") from error
                rows.append((frequency, density))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    if len(rows) < 2:
        raise PlotError(f"{path} holds {len(rows)} points")
    frequencies, densities = zip(*rows)
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: the frequencies do not rise")
    return {"frequency_hz": list(frequencies), "input_nv": list(densities)}


def export_noise(folder, path, source):
    """Write a run's input-referred density at gain 4, ten points a decade, for a later comparison."""
    trace = noise_trace(folder)
    frequencies, densities = trace["frequency_hz"], trace["input_nv"]
    with open(path, "w") as handle:
        handle.write("# Generated by doc/plot_figures.py --export-noise from the noise bench's run in\n")
        handle.write(f"# {source}\n")
        handle.write("# Input-referred noise density at gain 4, 0.15 V in, 2 pF, chop 0 (.noise estimate)\n")
        handle.write("# frequency (Hz), density (nV/rtHz)\n")
        for index in range(0, len(frequencies), 4):
            handle.write(f"{frequencies[index]:.6g}, {densities[index]:.6g}\n")
    print(f"wrote {path}")


def edge_window(times, values, step_at):
    start, stop = step_at - SLEW_BEFORE_S, step_at + SLEW_AFTER_S
    if not times[0] <= start < stop <= times[-1]:
        raise PlotError(f"the slew run ({times[0]:g} to {times[-1]:g} s) does not cover {start:g} to {stop:g} s")
    picked = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    return {"time_ns": [(time - step_at) * 1e9 for time, _ in picked], "out_v": [value for _, value in picked]}


def slew_edges(folder):
    """Both output edges against time from their input steps, with their slew rates."""
    table = measure.read_table(os.path.join(folder, "slew.txt"))
    params = measure.read_params(os.path.join(folder, "slew.params"))
    times, out = measure.column(table, "time"), measure.column(table, "v(out)")
    low, high = measure.param(params, "low_v"), measure.param(params, "high_v")
    rise_at, fall_at = measure.param(params, "rise_at_s"), measure.param(params, "fall_at_s")
    figures = measure.measure_slew(folder)
    rise, fall = edge_window(times, out, rise_at), edge_window(times, out, fall_at)
    rise["rate_v_per_us"], fall["rate_v_per_us"] = figures["rise_v_per_us"], figures["fall_v_per_us"]
    return {"rise": rise, "fall": fall, "low_v": low, "high_v": high}


def offset_mv(folder):
    return measure.measure_offset(folder)["vos_mv"]


def chopped_offset_uv(folder):
    return measure.measure_offset(folder)["vos_chopped_uv"]


def gain_error_pct(folder):
    return measure.measure_gain(folder)["gain_error_pct"]


def sample_values(folders, figure):
    values = []
    for folder in folders:
        try:
            values.append(figure(folder))
        except KeyError as error:
            raise PlotError(f"{folder} lacks the value {error}") from error
        except measure.MeasureError as error:
            raise PlotError(f"{folder}: {error}") from error
    return values


def summary(values):
    """Mean, sample sigma and extremes of a set of mismatch samples."""
    if len(values) < 2:
        raise PlotError(f"{len(values)} values are too few for a sigma")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "least": min(values), "greatest": max(values), "count": len(values)}


def read_case(reader, folder):
    try:
        return reader(folder)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from error


def read_run(run):
    if not os.path.isdir(run):
        raise PlotError(f"no sign-off run folder {run}; make one with 'signoff run signoff/kulamp.toml' "
                        "or give RUN=FOLDER")
    data = {"wake": {}, "loop": {}, "slew": {}, "noise": {}}
    for corner in CORNERS:
        print(f"reading wake, loop, slew and noise at {corner}")
        data["wake"][corner] = read_case(wake_trace, bench_folder(run, "wake", corner))
        data["loop"][corner] = read_case(loop_trace, bench_folder(run, "loop", corner))
        data["slew"][corner] = read_case(slew_edges, bench_folder(run, "slew", corner))
        data["noise"][corner] = read_case(noise_trace, bench_folder(run, "noise", corner))
    print("reading the typical mismatch samples of offset and gain")
    data["offset"] = sample_values(sample_folders(run, "offset"), offset_mv)
    data["chopped"] = sample_values(sample_folders(run, "offset"), chopped_offset_uv)
    data["gain"] = sample_values(sample_folders(run, "gain"), gain_error_pct)
    return data


# Draw the plots

def pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path):
    from PIL import Image

    figure.tight_layout()
    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=100)
    plt.close(figure)

    # Store a 64-colour palette, which keeps each committed picture well under 100 kB
    Image.open(picture).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def draw_wake(traces, path):
    plt = pyplot()
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(8, 6.4))
    target, band = traces["typical"]["target_v"], traces["typical"]["band_v"]
    for corner in CORNERS:
        trace, (colour, dash) = traces[corner], STYLES[corner]
        label = f"{corner}, settled {trace['settle_ns']:.0f} ns after en"
        whole.plot(trace["time_ns"], trace["out_v"], color=colour, linestyle=dash, label=label)
        zoom.plot(trace["time_ns"], [(value - target) * 1e3 for value in trace["out_v"]],
                  color=colour, linestyle=dash, label=label)
        zoom.axvline(trace["settle_ns"], color=colour, linestyle=":", linewidth=0.8)
    whole.axhspan(target - band, target + band, color="0.6", alpha=0.5)
    whole.axvline(1500, color="0.3", linewidth=1)
    whole.text(1490, 0.68, "1.5 us limit", ha="right", fontsize=8)
    whole.set(xlim=(-100, 1600), ylim=(-0.05, 0.75), xlabel="time from en rising (ns)", ylabel="out (V)",
              title="Wake-up at gain 4, 0.15 V in, 2 pF")
    whole.legend(loc="lower right")
    zoom.axhspan(-band * 1e3, band * 1e3, color="0.6", alpha=0.3, label="0.6 V ± 0.1%")
    zoom.set(xlim=(300, 1200), ylim=(-3, 3), xlabel="time from en rising (ns)",
             ylabel="out − 0.6 V (mV)", title="The same, around the 0.1% band (dotted lines: settling time)")
    zoom.legend(loc="lower right")
    save(plt, figure, path)


def draw_loop(traces, path):
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    for corner in CORNERS:
        trace, (colour, dash) = traces[corner], STYLES[corner]
        label = f"{corner}, {trace['pm_deg']:.1f} deg phase margin at {trace['ugf_mhz']:.1f} MHz"
        magnitude.semilogx(trace["frequency_hz"], trace["magnitude_db"], color=colour, linestyle=dash, label=label)
        phase.semilogx(trace["frequency_hz"], trace["phase_deg"], color=colour, linestyle=dash)
        magnitude.axvline(trace["ugf_mhz"] * 1e6, color=colour, linestyle=":", linewidth=0.8)
        phase.axvline(trace["ugf_mhz"] * 1e6, color=colour, linestyle=":", linewidth=0.8)
    magnitude.axhline(0, color="0.3", linewidth=1)
    phase.axhline(-180, color="0.3", linewidth=1)
    magnitude.set(ylabel="loop gain (dB)", title="Loop gain at gain 1, 5 pF (dotted lines: unity-gain frequency)")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-270, 30), yticks=range(-270, 31, 45))
    magnitude.legend(loc="lower left")
    save(plt, figure, path)


def draw_slew(edges, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    low, high = edges["typical"]["low_v"], edges["typical"]["high_v"]
    titles = ("Rising edge, 0.2 to 0.7 V", "Falling edge, 0.7 to 0.2 V")
    for panel, edge, title in zip(panels, ("rise", "fall"), titles):
        for corner in CORNERS:
            trace, (colour, dash) = edges[corner][edge], STYLES[corner]
            panel.plot(trace["time_ns"], trace["out_v"], color=colour, linestyle=dash,
                       label=f"{corner}, {trace['rate_v_per_us']:.1f} V/us")
        for share in (0.2, 0.8):
            panel.axhline(low + share * (high - low), color="0.5", linestyle=":", linewidth=0.8)
        panel.set(xlim=(-SLEW_BEFORE_S * 1e9, SLEW_AFTER_S * 1e9), xlabel="time from input step (ns)", title=title)
        panel.legend(loc="center right", title="slew rate, 20 to 80%")
    panels[0].set_ylabel("out (V)")
    figure.suptitle("Slew at gain 1 into 5 pF")
    save(plt, figure, path)


def draw_mismatch(offsets, chopped, gains, path):
    plt = pyplot()
    from matplotlib.ticker import MaxNLocator

    figure, panels = plt.subplots(1, 3, figsize=(12, 3.6))
    cases = ((panels[0], offsets, "input offset (mV)", "mV", "Offset at chop 0, gain 1 at 0.45 V"),
             (panels[1], chopped, "input offset (uV)", "uV", "Average of chop 0 and chop 1"),
             (panels[2], gains, "gain error (%)", "%", "Gain error at gain 8"))
    for panel, values, label, unit, title in cases:
        figures = summary(values)
        panel.hist(values, bins=10, color="#1f77b4", edgecolor="white")
        panel.axvline(figures["mean"], color="0.2", linestyle="--", linewidth=1)
        panel.yaxis.set_major_locator(MaxNLocator(integer=True))
        panel.set(xlabel=label, ylabel="samples",
                  title=f"{title}\nmean {figures['mean']:.3g} {unit} (dashed), sigma {figures['sigma']:.3g} {unit}")
    figure.suptitle(f"Mismatch at typical, {len(offsets)} offset and {len(gains)} gain samples")
    save(plt, figure, path)


def draw_noise(traces, before, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 4.6))
    axes.loglog(before["frequency_hz"], before["input_nv"], color="0.55", linestyle=":", linewidth=1.5,
                label="typical, before the low-noise first stage")
    for corner in CORNERS:
        trace, (colour, dash) = traces[corner], STYLES[corner]
        axes.loglog(trace["frequency_hz"], trace["input_nv"], color=colour, linestyle=dash,
                    label=f"{corner}, {trace['output_uv']:.0f} uV rms at out, 10 Hz to 100 MHz")
    axes.plot([1e3, 1e5], [210, 40], linestyle="none", marker="v", color="0.2", label="typical limits at 1 and 100 kHz")
    axes.set(xlim=(10, 1e8), xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)",
             title="Input-referred noise at gain 4, 0.15 V in, 2 pF, chop 0 (.noise)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(plt, figure, path)


# Report and draw

def report(data):
    for corner in CORNERS:
        wake, loop, slew = data["wake"][corner], data["loop"][corner], data["slew"][corner]
        noise = data["noise"][corner]
        print(f"{corner}: noise {noise['input_1k_nv']:.1f} and {noise['input_100k_nv']:.1f} nV/rtHz at 1 and 100 kHz, "
              f"{noise['output_uv']:.1f} uV rms at out")
        print(f"{corner}: settle {wake['settle_ns']:.1f} ns, peak {wake['peak_v']:.3f} V, "
              f"phase margin {loop['pm_deg']:.1f} deg at {loop['ugf_mhz']:.2f} MHz, "
              f"slew {slew['rise']['rate_v_per_us']:.2f} and {slew['fall']['rate_v_per_us']:.2f} V/us")
    for name, unit in (("offset", "mV"), ("chopped", "uV"), ("gain", "%")):
        figures = summary(data[name])
        print(f"{name} over {figures['count']} samples: mean {figures['mean']:.4g} {unit}, "
              f"sigma {figures['sigma']:.4g} {unit}, from {figures['least']:.4g} to {figures['greatest']:.4g} {unit}")


NOISE_BEFORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kulamp_noise_before.csv")


def main(argv):
    if len(argv) == 5 and argv[1] == "--export-noise":
        try:
            export_noise(argv[2], argv[3], argv[4])
        except (PlotError, measure.MeasureError) as error:
            print(f"plot_figures: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: plot_figures.py RUN_FOLDER OUTPUT_FOLDER\n"
              "       plot_figures.py --export-noise NOISE_FOLDER TABLE SOURCE", file=sys.stderr)
        return 2
    run, output = argv[1], argv[2]
    if not os.path.isdir(output):
        print(f"plot_figures: no output folder {output}", file=sys.stderr)
        return 1
    try:
        data = read_run(run)
        report(data)
        draw_wake(data["wake"], os.path.join(output, "kulamp_wake.png"))
        draw_loop(data["loop"], os.path.join(output, "kulamp_loop.png"))
        draw_slew(data["slew"], os.path.join(output, "kulamp_slew.png"))
        draw_mismatch(data["offset"], data["chopped"], data["gain"], os.path.join(output, "kulamp_mismatch.png"))
        draw_noise(data["noise"], read_noise_before(NOISE_BEFORE), os.path.join(output, "kulamp_noise.png"))
    except (PlotError, measure.MeasureError) as error:
        print(f"plot_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
