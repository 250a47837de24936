"""Known-answer tests of the datasheet plots' readers."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot_figures  # noqa: E402

PlotError = plot_figures.PlotError
MeasureError = plot_figures.measure.MeasureError


# Write synthetic run folders

def write_table(folder, name, columns):
    os.makedirs(folder, exist_ok=True)
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[key] for key in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_params(folder, name, params):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value}\n")


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# Wake-up

def wake_case(folder, tau, start=1e-6):
    times = grid(4e-6, 0.5e-9)
    enable = [0.0 if t < start else 1.8 for t in times]
    out = [0.0 if t < start else 0.6 * (1 - math.exp(-(t - start) / tau)) for t in times]
    write_table(folder, "wake.txt", {"time": times, "v(out)": out, "v(en)": enable})
    write_params(folder, "wake.params", {"target_v": 0.6, "tolerance": 0.001, "supply_v": 1.8})


def test_wake_time_runs_from_the_enable_edge(tmp_path):
    wake_case(tmp_path, tau=100e-9, start=1e-6)
    trace = plot_figures.wake_trace(tmp_path)
    assert trace["time_ns"][0] == pytest.approx(-1000, abs=1)
    assert trace["settle_ns"] == pytest.approx(100 * math.log(1000), rel=0.01)
    assert trace["band_v"] == pytest.approx(0.6e-3)


def test_wake_time_follows_a_later_edge(tmp_path):
    wake_case(tmp_path, tau=50e-9, start=1.5e-6)
    trace = plot_figures.wake_trace(tmp_path)
    assert trace["time_ns"][0] == pytest.approx(-1500, abs=1)
    assert trace["settle_ns"] == pytest.approx(50 * math.log(1000), rel=0.01)


def test_wake_without_enable_column_fails(tmp_path):
    times = grid(4e-6, 1e-9)
    write_table(tmp_path, "wake.txt", {"time": times, "v(out)": [0.6] * len(times)})
    write_params(tmp_path, "wake.params", {"target_v": 0.6, "tolerance": 0.001, "supply_v": 1.8})
    with pytest.raises(MeasureError, match="v\\(en\\)"):
        plot_figures.wake_trace(tmp_path)


def test_wake_without_supply_value_fails(tmp_path):
    wake_case(tmp_path, tau=100e-9)
    write_params(tmp_path, "wake.params", {"target_v": 0.6, "tolerance": 0.001})
    with pytest.raises(MeasureError, match="supply_v"):
        plot_figures.wake_trace(tmp_path)


# Loop gain

def two_pole_case(folder, crossover_hz, second_pole_ratio, first_pole_hz=1e3):
    """An ideal break, so the voltage ratio is the loop gain and the current ratio is very large."""
    crossover, first = 2 * math.pi * crossover_hz, 2 * math.pi * first_pole_hz
    second = second_pole_ratio * crossover
    dc = math.hypot(1, crossover / first) * math.hypot(1, crossover / second)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    frequencies = [10 * 10 ** (index / 40) for index in range(40 * 8 + 1)]
    loop = [dc / ((1 + 2j * math.pi * f / first) * (1 + 2j * math.pi * f / second)) for f in frequencies]
    write_table(folder, "loop.txt", {
        "frequency": frequencies,
        "voltage_re": [value.real for value in loop],
        "voltage_im": [value.imag for value in loop],
        "current_re": [1e30] * len(loop),
        "current_im": [0.0] * len(loop),
    })
    return dc, margin


def test_loop_trace_of_two_pole_loop(tmp_path):
    dc, margin = two_pole_case(tmp_path, 15e6, 2.2)
    trace = plot_figures.loop_trace(tmp_path)
    assert trace["magnitude_db"][0] == pytest.approx(20 * math.log10(dc), abs=0.01)
    assert trace["phase_deg"][0] == pytest.approx(0, abs=1)
    assert trace["phase_deg"][-1] == pytest.approx(-180, abs=2)
    assert trace["ugf_mhz"] == pytest.approx(15, rel=0.01)
    assert trace["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_trace_tracks_second_pole(tmp_path):
    two_pole_case(tmp_path, 10e6, 1.0)
    trace = plot_figures.loop_trace(tmp_path)
    assert trace["ugf_mhz"] == pytest.approx(10, rel=0.01)
    assert trace["pm_deg"] == pytest.approx(45, abs=0.5)


def test_loop_without_current_ratio_fails(tmp_path):
    frequencies = [10 * 10 ** (index / 40) for index in range(100)]
    write_table(tmp_path, "loop.txt", {"frequency": frequencies, "voltage_re": [100.0] * 100,
                                       "voltage_im": [0.0] * 100})
    with pytest.raises(MeasureError, match="current_re"):
        plot_figures.loop_trace(tmp_path)


# Slew edges

def slew_case(folder, rise_rate, fall_rate):
    times = grid(6e-6, 0.5e-9)
    out = []
    for t in times:
        if t < 2e-6:
            out.append(0.2)
        elif t < 4e-6:
            out.append(min(0.7, 0.2 + rise_rate * (t - 2e-6)))
        else:
            out.append(max(0.2, 0.7 - fall_rate * (t - 4e-6)))
    write_table(folder, "slew.txt", {"time": times, "v(out)": out})
    write_params(folder, "slew.params", {"low_v": 0.2, "high_v": 0.7, "rise_at_s": 2e-6, "fall_at_s": 4e-6})


def value_at_ns(trace, when):
    index = min(range(len(trace["time_ns"])), key=lambda item: abs(trace["time_ns"][item] - when))
    return trace["out_v"][index]


def test_slew_edges_unequal(tmp_path):
    slew_case(tmp_path, rise_rate=12e6, fall_rate=6e6)
    edges = plot_figures.slew_edges(tmp_path)
    assert edges["rise"]["time_ns"][0] == pytest.approx(-20, abs=0.5)
    assert value_at_ns(edges["rise"], 10) == pytest.approx(0.32, abs=1e-3)
    assert value_at_ns(edges["fall"], 10) == pytest.approx(0.64, abs=1e-3)
    assert edges["rise"]["rate_v_per_us"] == pytest.approx(12, rel=0.01)
    assert edges["fall"]["rate_v_per_us"] == pytest.approx(6, rel=0.01)


def test_slew_edges_unequal_other_order(tmp_path):
    slew_case(tmp_path, rise_rate=6e6, fall_rate=12e6)
    edges = plot_figures.slew_edges(tmp_path)
    assert value_at_ns(edges["rise"], 10) == pytest.approx(0.26, abs=1e-3)
    assert value_at_ns(edges["fall"], 10) == pytest.approx(0.58, abs=1e-3)
    assert edges["rise"]["rate_v_per_us"] == pytest.approx(6, rel=0.01)
    assert edges["fall"]["rate_v_per_us"] == pytest.approx(12, rel=0.01)


def test_slew_window_past_the_run_fails():
    times = grid(1e-6, 1e-9)
    with pytest.raises(PlotError, match="does not cover"):
        plot_figures.edge_window(times, [0.2] * len(times), 0.9e-6)


# Mismatch samples

def offset_samples(run, offsets_v):
    for number, offset in offsets_v.items():
        write_params(os.path.join(run, "spec", "offset", f"typical_sample_{number}"), "offset.params",
                     {"offset_v": offset, "offset_chop1_v": -offset})


def test_samples_in_numeric_order(tmp_path):
    offsets = {number: number * 1e-4 for number in range(1, 13)}
    offset_samples(tmp_path, offsets)
    os.makedirs(os.path.join(tmp_path, "spec", "offset", "typical"))
    folders = plot_figures.sample_folders(tmp_path, "offset")
    values = plot_figures.sample_values(folders, plot_figures.offset_mv)
    assert values == pytest.approx([number * 0.1 for number in range(1, 13)])


def test_chopped_offset_of_a_sample(tmp_path):
    folder = os.path.join(tmp_path, "spec", "offset", "typical_sample_1")
    write_params(folder, "offset.params", {"offset_v": 2.5e-3, "offset_chop1_v": -2.46e-3})
    assert plot_figures.chopped_offset_uv(folder) == pytest.approx(20, abs=1e-6)
    write_params(folder, "offset.params", {"offset_v": -2.46e-3, "offset_chop1_v": 2.5e-3})
    assert plot_figures.chopped_offset_uv(folder) == pytest.approx(20, abs=1e-6)


def test_sample_without_its_second_phase_fails(tmp_path):
    folder = os.path.join(tmp_path, "spec", "offset", "typical_sample_1")
    write_params(folder, "offset.params", {"offset_v": 2.5e-3})
    with pytest.raises(PlotError, match="offset_chop1_v"):
        plot_figures.sample_values([folder], plot_figures.chopped_offset_uv)


def test_gain_error_of_a_sample(tmp_path):
    folder = os.path.join(tmp_path, "spec", "gain", "typical_sample_1")
    write_params(folder, "gain.params", {"gain": 8, "out_v": 1.2012, "fb_v": 0.15})
    assert plot_figures.gain_error_pct(folder) == pytest.approx(0.1, abs=1e-9)


def test_gap_in_samples_fails(tmp_path):
    offset_samples(tmp_path, {1: 1e-3, 2: 2e-3, 4: 3e-3})
    with pytest.raises(PlotError, match="typical_sample_3"):
        plot_figures.sample_folders(tmp_path, "offset")


def test_one_sample_fails(tmp_path):
    offset_samples(tmp_path, {1: 1e-3})
    with pytest.raises(PlotError, match="too few"):
        plot_figures.sample_folders(tmp_path, "offset")


def test_sample_without_value_fails(tmp_path):
    offset_samples(tmp_path, {1: 1e-3, 2: 2e-3})
    write_params(os.path.join(tmp_path, "spec", "offset", "typical_sample_2"), "offset.params", {"gain": 1})
    folders = plot_figures.sample_folders(tmp_path, "offset")
    with pytest.raises(PlotError, match="offset_v"):
        plot_figures.sample_values(folders, plot_figures.offset_mv)


def test_summary_uses_the_sample_sigma():
    figures = plot_figures.summary([1.0, 2.0, 3.0, 4.0])
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert (figures["least"], figures["greatest"], figures["count"]) == (1.0, 4.0, 4)


def test_summary_extremes_in_either_order():
    figures = plot_figures.summary([4.0, -1.0, 3.0, 2.0])
    assert (figures["least"], figures["greatest"]) == (-1.0, 4.0)


# Missing run

def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(PlotError, match="loop"):
        plot_figures.bench_folder(tmp_path, "loop", "typical")


def test_command_line_without_run_fails(tmp_path, capsys):
    assert plot_figures.main(["plot_figures.py", str(tmp_path / "none"), str(tmp_path)]) == 1
    assert "no sign-off run folder" in capsys.readouterr().err


def test_command_line_without_wake_fails(tmp_path, capsys):
    os.makedirs(tmp_path / "run" / "spec")
    assert plot_figures.main(["plot_figures.py", str(tmp_path / "run"), str(tmp_path)]) == 1
    assert "wake" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# Noise density and the earlier design's table

def noise_case(folder, white_g4, white_g8=15e-9):
    grid = [10 * 10 ** (index / 40) for index in range(7 * 40 + 1)]
    params = {"start_hz": 10, "stop_hz": 100e6, "devices": 0, "all_gains": 0}
    for gain, white in ((4, white_g4), (8, white_g8)):
        write_table(folder, f"noise_g{gain}.txt", {"frequency": grid, "onoise_spectrum": [gain * white] * len(grid),
                                                   "inoise_spectrum": [white] * len(grid)})
        params[f"gain_g{gain}"] = gain
        params[f"onoise_total_g{gain}"] = gain * white * math.sqrt(100e6 - 10)
    write_params(folder, "noise.params", params)


def test_noise_trace_reads_gain_4(tmp_path):
    noise_case(tmp_path, 30e-9)
    trace = plot_figures.noise_trace(tmp_path)
    assert trace["input_nv"][0] == pytest.approx(30, rel=1e-9)
    assert trace["input_100k_nv"] == pytest.approx(30, rel=1e-6)
    assert trace["output_uv"] == pytest.approx(4 * 30e-9 * math.sqrt(100e6 - 10) * 1e6, rel=0.005)


def test_noise_trace_without_gain_4_fails(tmp_path):
    noise_case(tmp_path, 30e-9)
    os.remove(os.path.join(tmp_path, "noise_g4.txt"))
    with pytest.raises(MeasureError):
        plot_figures.noise_trace(tmp_path)


def test_noise_export_round_trip(tmp_path):
    noise_case(tmp_path / "run", 25e-9)
    table = tmp_path / "before.csv"
    plot_figures.export_noise(tmp_path / "run", table, "a synthetic run")
    before = plot_figures.read_noise_before(table)
    assert before["frequency_hz"][0] == pytest.approx(10)
    assert before["frequency_hz"][1] == pytest.approx(10 * 10 ** 0.1, rel=1e-5)
    assert before["input_nv"] == pytest.approx([25] * len(before["input_nv"]), rel=1e-5)


def test_noise_table_with_a_garbled_line_fails(tmp_path):
    table = tmp_path / "before.csv"
    table.write_text("# header\n10, 200\n100, two\n")
    with pytest.raises(PlotError):
        plot_figures.read_noise_before(table)


def test_noise_table_with_falling_frequencies_fails(tmp_path):
    table = tmp_path / "before.csv"
    table.write_text("100, 200\n10, 300\n")
    with pytest.raises(PlotError):
        plot_figures.read_noise_before(table)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_figures.read_noise_before(tmp_path / "none.csv")
