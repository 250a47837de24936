"""Known-answer tests of the bench measurements."""

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


# Write synthetic ngspice output

def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_params(folder, name, params):
    with open(os.path.join(folder, name), "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value}\n")


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# Wake-up settling

def wake_case(folder, tau, start=1e-6, target=0.6, stop=4e-6):
    times = grid(stop, 0.5e-9)
    enable = [0.0 if t < start else 1.8 for t in times]
    out = [0.0 if t < start else target * (1 - math.exp(-(t - start) / tau)) for t in times]
    write_table(folder, "wake.txt", {"time": times, "v(out)": out, "v(en)": enable})
    write_params(folder, "wake.params", {"target_v": target, "tolerance": 0.001, "supply_v": 1.8})


def test_wake_exponential_settles_at_ln_1000_time_constants(tmp_path):
    wake_case(tmp_path, tau=100e-9)
    settle = measure.measure_wake(tmp_path)["settle_ns"]
    assert settle == pytest.approx(100 * math.log(1000), rel=0.01)


def test_wake_scales_with_time_constant(tmp_path):
    wake_case(tmp_path, tau=50e-9)
    settle = measure.measure_wake(tmp_path)["settle_ns"]
    assert settle == pytest.approx(50 * math.log(1000), rel=0.01)


def test_wake_counts_the_last_exit_from_above(tmp_path):
    times = grid(4e-6, 1e-9)
    enable = [0.0 if t < 1e-6 else 1.8 for t in times]
    out = [0.0 if t < 1e-6 else (0.61 if t < 2.2e-6 else 0.6) for t in times]
    write_table(tmp_path, "wake.txt", {"time": times, "v(out)": out, "v(en)": enable})
    write_params(tmp_path, "wake.params", {"target_v": 0.6, "tolerance": 0.001, "supply_v": 1.8})
    assert measure.measure_wake(tmp_path)["settle_ns"] == pytest.approx(1200, abs=1.5)


def wake_spike_case(folder, spike_at, spike_v):
    times = grid(4e-6, 1e-9)
    enable = [0.0 if t < 1e-6 else 1.8 for t in times]
    out = []
    for t in times:
        if t < 1e-6:
            out.append(0.0)
        elif abs(t - spike_at) < 2e-9:
            out.append(spike_v)
        else:
            out.append(0.6 * (1 - math.exp(-(t - 1e-6) / 100e-9)))
    write_table(folder, "wake.txt", {"time": times, "v(out)": out, "v(en)": enable})
    write_params(folder, "wake.params", {"target_v": 0.6, "tolerance": 0.001, "supply_v": 1.8})


def test_wake_peak_catches_a_spike_after_enable(tmp_path):
    wake_spike_case(tmp_path, spike_at=1.005e-6, spike_v=1.29)
    assert measure.measure_wake(tmp_path)["peak_v"] == pytest.approx(1.29, abs=1e-6)


def test_wake_peak_ignores_the_power_down_window(tmp_path):
    wake_spike_case(tmp_path, spike_at=0.5e-6, spike_v=1.29)
    assert measure.measure_wake(tmp_path)["peak_v"] == pytest.approx(0.6, abs=1e-3)


def test_wake_unsettled_output_fails(tmp_path):
    wake_case(tmp_path, tau=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(tmp_path)


# Slew rate

def slew_case(folder, rise_rate, fall_rate):
    times = grid(6e-6, 0.5e-9)
    out = []
    for t in times:
        if t < 2e-6:
            value = 0.2
        elif t < 4e-6:
            value = min(0.7, 0.2 + rise_rate * (t - 2e-6))
        else:
            value = max(0.2, 0.7 - fall_rate * (t - 4e-6))
        out.append(value)
    write_table(folder, "slew.txt", {"time": times, "v(out)": out})
    write_params(folder, "slew.params", {"low_v": 0.2, "high_v": 0.7, "rise_at_s": 2e-6, "fall_at_s": 4e-6})


def test_slew_unequal_edges(tmp_path):
    slew_case(tmp_path, rise_rate=12e6, fall_rate=6e6)
    figures = measure.measure_slew(tmp_path)
    assert figures["rise_v_per_us"] == pytest.approx(12, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(6, rel=0.01)


def test_slew_unequal_edges_other_order(tmp_path):
    slew_case(tmp_path, rise_rate=6e6, fall_rate=12e6)
    figures = measure.measure_slew(tmp_path)
    assert figures["rise_v_per_us"] == pytest.approx(6, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(12, rel=0.01)


def test_slew_missing_edge_fails(tmp_path):
    slew_case(tmp_path, rise_rate=12e6, fall_rate=0.0)
    with pytest.raises(measure.MeasureError):
        measure.measure_slew(tmp_path)


# Loop gain

def two_pole_loop(crossover_hz, second_pole_ratio, first_pole_hz=1e3):
    """Loop gain whose unity crossing and phase margin are known in closed form."""
    crossover = 2 * math.pi * crossover_hz
    first = 2 * math.pi * first_pole_hz
    second = second_pole_ratio * crossover
    dc = math.hypot(1, crossover / first) * math.hypot(1, crossover / second)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    frequencies = [10 * 10 ** (index / 40) for index in range(40 * 8 + 1)]
    values = [dc / ((1 + 2j * math.pi * f / first) * (1 + 2j * math.pi * f / second)) for f in frequencies]
    return frequencies, values, margin


def write_loop(folder, frequencies, values, string_ohm=0.0, gate_farad=0.0):
    """Injection ratios at a break where a string's resistance drives a gate capacitance.

    values is the loop gain with the gate in place, so the amplifier's own gain is
    values * (1 + z * y), and each ratio follows from it.
    """
    voltage, current = [], []
    for frequency, value in zip(frequencies, values):
        admittance = 2j * math.pi * frequency * gate_farad
        loading = string_ohm * admittance
        amplifier = value * (1 + loading)
        voltage.append(amplifier + loading)
        current.append((1 + amplifier) / loading if loading else complex(1e30, 0))
    write_table(folder, "loop.txt", {
        "frequency": frequencies,
        "voltage_re": [value.real for value in voltage],
        "voltage_im": [value.imag for value in voltage],
        "current_re": [value.real for value in current],
        "current_im": [value.imag for value in current],
    })


def test_loop_margin_of_two_pole_loop(tmp_path):
    frequencies, values, margin = two_pole_loop(15e6, 2.2)
    write_loop(tmp_path, frequencies, values)
    figures = measure.measure_loop(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(15, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert margin == pytest.approx(65.56, abs=0.1)


def test_loop_margin_tracks_second_pole(tmp_path):
    frequencies, values, margin = two_pole_loop(10e6, 1.0)
    write_loop(tmp_path, frequencies, values)
    assert measure.measure_loop(tmp_path)["pm_deg"] == pytest.approx(45, abs=0.5)


def test_core_loop_reads_the_loop_table(tmp_path):
    frequencies, values, margin = two_pole_loop(12e6, 1.5)
    write_loop(tmp_path, frequencies, values)
    figures = measure.BENCHES["core_loop"](tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(12, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_keeps_the_loaded_string_pole(tmp_path):
    frequencies, values, margin = two_pole_loop(6e6, 2.2)
    write_loop(tmp_path, frequencies, values, string_ohm=30e3, gate_farad=0.5e-12)
    figures = measure.measure_loop(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_with_positive_feedback_fails(tmp_path):
    frequencies, values, _ = two_pole_loop(15e6, 2.2)
    write_loop(tmp_path, frequencies, [-value for value in values])
    with pytest.raises(measure.MeasureError):
        measure.measure_loop(tmp_path)


def test_loop_without_current_ratio_fails(tmp_path):
    frequencies, values, _ = two_pole_loop(15e6, 2.2)
    write_table(tmp_path, "loop.txt", {
        "frequency": frequencies,
        "voltage_re": [value.real for value in values],
        "voltage_im": [value.imag for value in values],
    })
    with pytest.raises(measure.MeasureError):
        measure.measure_loop(tmp_path)


def write_open_loop(folder, name, magnitude):
    gain = [cmath.rect(magnitude, -0.01 * index) for index in range(5)]
    write_table(folder, name, {
        "frequency": [0.01, 0.1, 1, 10, 100],
        "gain_re": [value.real for value in gain],
        "gain_im": [value.imag for value in gain],
    })


def test_open_loop_gain_in_db_at_both_outputs(tmp_path):
    write_open_loop(tmp_path, "openloop.txt", 3162.3)
    write_open_loop(tmp_path, "openloop_high.txt", 31623)
    figures = measure.measure_openloop(tmp_path)
    assert figures["a0_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["a0_high_db"] == pytest.approx(90.0, abs=0.01)


def test_open_loop_without_the_high_run_fails(tmp_path):
    write_open_loop(tmp_path, "openloop.txt", 3162.3)
    with pytest.raises(measure.MeasureError):
        measure.measure_openloop(tmp_path)


def test_inverted_open_loop_gain_fails(tmp_path):
    write_open_loop(tmp_path, "openloop_high.txt", 31623)
    write_table(tmp_path, "openloop.txt", {"frequency": [0.01, 0.1], "gain_re": [-3000, -3000], "gain_im": [0, 0]})
    with pytest.raises(measure.MeasureError):
        measure.measure_openloop(tmp_path)


# Offset, supply and function

def offset_case(folder, keep, swap):
    write_params(folder, "offset.params", {"offset_v": keep, "offset_chop1_v": swap})


def test_offset_sign_and_scale(tmp_path):
    offset_case(tmp_path, -1.2e-3, 1.1e-3)
    figures = measure.measure_offset(tmp_path)
    assert figures["vos_mv"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["vos_abs_uv"] == pytest.approx(1200, abs=1e-3)
    assert figures["vos_chop1_mv"] == pytest.approx(1.1, abs=1e-6)
    assert figures["vos_chopped_uv"] == pytest.approx(-50, abs=1e-3)


def test_chopped_offset_keeps_the_residue_sign(tmp_path):
    offset_case(tmp_path, 2.0e-3, -1.96e-3)
    assert measure.measure_offset(tmp_path)["vos_chopped_uv"] == pytest.approx(20, abs=1e-3)


def test_offset_without_the_second_phase_fails(tmp_path):
    write_params(tmp_path, "offset.params", {"offset_v": -1.2e-3})
    with pytest.raises(measure.MeasureError):
        measure.measure_offset(tmp_path)


def test_offset_with_a_garbled_phase_fails(tmp_path):
    write_params(tmp_path, "offset.params", {"offset_v": 1e-3, "offset_chop1_v": "-1e-3V"})
    with pytest.raises(measure.MeasureError):
        measure.measure_offset(tmp_path)


# Closed-loop gain

def gain_case(folder, ratio, offset, inp=0.15):
    fb = inp - offset
    write_params(folder, "gain.params", {"gain": 8, "out_v": f"{ratio * fb:.12e}", "fb_v": f"{fb:.12e}"})


def test_gain_error_of_a_high_ratio(tmp_path):
    gain_case(tmp_path, ratio=8.016, offset=0.0)
    assert measure.measure_gain(tmp_path)["gain_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_gain_error_of_a_low_ratio(tmp_path):
    gain_case(tmp_path, ratio=7.996, offset=0.0)
    assert measure.measure_gain(tmp_path)["gain_error_pct"] == pytest.approx(-0.05, abs=1e-6)


@pytest.mark.parametrize("offset", [2.5e-3, -2.5e-3])
def test_gain_error_ignores_offset(tmp_path, offset):
    gain_case(tmp_path, ratio=8.016, offset=offset)
    assert measure.measure_gain(tmp_path)["gain_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_gain_without_fb_fails(tmp_path):
    write_params(tmp_path, "gain.params", {"gain": 8, "out_v": 1.2})
    with pytest.raises(measure.MeasureError):
        measure.measure_gain(tmp_path)


def test_gain_with_garbled_value_fails(tmp_path):
    write_params(tmp_path, "gain.params", {"gain": 8, "out_v": 1.2, "fb_v": "0.15V"})
    with pytest.raises(measure.MeasureError):
        measure.measure_gain(tmp_path)


def test_gain_with_dead_output_fails(tmp_path):
    write_params(tmp_path, "gain.params", {"gain": 8, "out_v": 0.0, "fb_v": 0.0})
    with pytest.raises(measure.MeasureError):
        measure.measure_gain(tmp_path)


def test_gain_without_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_gain(tmp_path)


def write_opoint(folder, margins):
    names = ["xmt.m", "xminp.m", "xmfb.m", "xmto.m", "xmco.m", "xmtm.m", "xmcm.m", "xmnco.m", "xmncm.m", "xmx.m",
             "xmso.m", "xmsm.m", "xmop.m", "xmon.m", "xmpsk.m", "xmnss.m", "xmnsc.m", "xmps1.m"]
    with open(os.path.join(folder, "opoint.txt"), "w") as handle:
        handle.write("device id_ua vgs_v vds_v vdsat_v\n")
        for name in names:
            margin = margins.get(name, 0.2)
            handle.write(f"{name} 10 -0.7 {-(0.1 + margin)} -0.1\n")


def test_saturation_margin_takes_the_worst_device(tmp_path):
    write_opoint(tmp_path, {"xmso.m": 0.05, "xmnco.m": 0.08})
    assert measure.measure_opoint(tmp_path)["sat_margin_mv"] == pytest.approx(50, abs=1e-6)
    write_opoint(tmp_path, {"xmso.m": 0.08, "xmnco.m": 0.05})
    assert measure.measure_opoint(tmp_path)["sat_margin_mv"] == pytest.approx(50, abs=1e-6)


def test_saturation_margin_is_negative_in_triode(tmp_path):
    write_opoint(tmp_path, {"xmt.m": -0.03})
    assert measure.measure_opoint(tmp_path)["sat_margin_mv"] == pytest.approx(-30, abs=1e-6)


def test_saturation_margin_ignores_diodes(tmp_path):
    write_opoint(tmp_path, {"xmps1.m": -0.5})
    assert measure.measure_opoint(tmp_path)["sat_margin_mv"] == pytest.approx(200, abs=1e-6)


def test_operating_point_without_a_device_fails(tmp_path):
    write_opoint(tmp_path, {})
    path = os.path.join(tmp_path, "opoint.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(line for line in lines if not line.startswith("xmso.")) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_opoint(tmp_path)


def test_supply_adds_both_pins(tmp_path):
    times = grid(10e-6, 10e-9)
    vdda = [-150e-6 if t < 4e-6 else -40e-9 for t in times]
    iref = [10e-6 if t < 4e-6 else 5e-9 for t in times]
    write_table(tmp_path, "supply.txt", {"time": times, "i(vdda)": vdda, "i(viref)": iref})
    write_params(tmp_path, "supply.params", {"on_from_s": 3e-6, "on_to_s": 4e-6 - 20e-9,
                                             "off_from_s": 9e-6, "off_to_s": 10e-6})
    figures = measure.measure_supply(tmp_path)
    assert figures["idd_on_ua"] == pytest.approx(160, rel=1e-3)
    assert figures["idd_off_na"] == pytest.approx(45, rel=1e-3)


def test_supply_ringing_fails(tmp_path):
    times = grid(10e-6, 10e-9)
    vdda = [-150e-6 if t < 4e-6 else (-4e-6 if index % 2 else 4e-6) for index, t in enumerate(times)]
    iref = [10e-6 if t < 4e-6 else 0.0 for t in times]
    write_table(tmp_path, "supply.txt", {"time": times, "i(vdda)": vdda, "i(viref)": iref})
    write_params(tmp_path, "supply.params", {"on_from_s": 3e-6, "on_to_s": 4e-6 - 20e-9,
                                             "off_from_s": 9e-6, "off_to_s": 10e-6})
    with pytest.raises(measure.MeasureError):
        measure.measure_supply(tmp_path)


def function_case(folder, ready_at, out_final=1.2012, gain=8):
    times = grid(2.7e-6, 0.5e-9)
    enable = [0.0 if t < 1.0075e-6 else 1.8 for t in times]
    ready = [0.0 if t < ready_at else 1.8 for t in times]
    out = [0.0 if t < 1.0075e-6 else out_final * (1 - math.exp(-(t - 1.0075e-6) / 50e-9)) for t in times]
    write_table(folder, "function.txt", {"time": times, "v(out)": out, "v(en)": enable, "v(ready)": ready})
    write_params(folder, "function.params", {"gain": gain, "inp_v": 0.15, "supply_v": 1.8})


def test_function_error_at_ready(tmp_path):
    function_case(tmp_path, ready_at=2.511e-6)
    figures = measure.measure_function(tmp_path)
    assert figures["error_pct"] == pytest.approx(0.1, rel=0.01)
    assert figures["ready_delay_ns"] == pytest.approx(1503.5, abs=1)


def test_function_reports_late_ready(tmp_path):
    function_case(tmp_path, ready_at=2.571e-6)
    assert measure.measure_function(tmp_path)["ready_delay_ns"] == pytest.approx(1563.5, abs=1)


def test_function_ready_before_enable_fails(tmp_path):
    function_case(tmp_path, ready_at=0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.measure_function(tmp_path)


# Harmonics of a whole-period record

CASES = os.path.join(os.path.dirname(__file__), "cases")


def distorted_record(cycles, samples, harmonics, start=3e-6, step=10e-9, center=0.7):
    """Times and values of samples + 1 points, the last a whole record after the first."""
    times = [start + index * step for index in range(samples + 1)]
    values = [center + sum(amplitude * math.cos(2 * math.pi * order * cycles * index / samples + phase)
                           for order, amplitude, phase in harmonics)
              for index in range(samples + 1)]
    return times, values


def write_hd3(folder, cycles=13, samples=4096, harmonics=None, start=3e-6, step=10e-9, params=None):
    harmonics = harmonics or [(1, 0.5, 0.3), (2, 0.5 * 10 ** (-80 / 20), 1.1), (3, 0.5 * 10 ** (-70 / 20), -2.0)]
    times, values = distorted_record(cycles, samples, harmonics, start, step)
    write_table(folder, "hd3.txt", {"time": times, "v(out)": values})
    write_params(folder, "hd3.params", params or {"record_start_s": start, "record_s": samples * step,
                                                  "cycles": cycles})


def test_hd3_and_hd2_of_a_known_record(tmp_path):
    write_hd3(tmp_path)
    figures = measure.measure_hd3(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-80, abs=0.1)


def test_hd3_and_hd2_of_a_known_record_other_order(tmp_path):
    write_hd3(tmp_path, harmonics=[(1, 0.5, 2.0), (2, 0.5 * 10 ** (-70 / 20), 0.0), (3, 0.5 * 10 ** (-80 / 20), 0.7)])
    figures = measure.measure_hd3(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-80, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-70, abs=0.1)


def test_hd3_of_a_record_written_by_ngspice():
    # The case's deck shapes a known record in ngspice and writes it as the hd3 bench does
    figures = measure.measure_hd3(os.path.join(CASES, "hd3_ngspice"))
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-80, abs=0.1)


def test_harmonic_is_the_peak_amplitude_and_phase():
    _, values = distorted_record(7, 1024, [(1, 0.25, 0.4)])
    assert measure.harmonic(values[:-1], 7, 1) == pytest.approx(cmath.rect(0.25, 0.4), abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_relative_harmonic_keeps_the_sign_of_the_third(sign):
    _, values = distorted_record(7, 1024, [(1, 0.5, 0.9), (3, sign * 0.005, 3 * 0.9)])
    third = measure.relative_harmonic(values[:-1], 7, 3)
    assert third == pytest.approx(complex(sign * 0.01, 0.0), abs=1e-12)


@pytest.mark.parametrize("phase", [0.5, -0.5])
def test_relative_harmonic_phase_follows_the_fundamental(phase):
    _, values = distorted_record(7, 1024, [(1, 0.5, 1.3), (2, 0.01, 2 * 1.3 + phase)])
    assert measure.relative_harmonic(values[:-1], 7, 2) == pytest.approx(cmath.rect(0.02, phase), abs=1e-12)


def test_record_one_sample_short_fails(tmp_path):
    write_hd3(tmp_path)
    path = os.path.join(tmp_path, "hd3.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_record_of_other_period_count_fails(tmp_path):
    write_hd3(tmp_path, params={"record_start_s": 3e-6, "record_s": 4096 * 10e-9, "cycles": 12.5})
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_record_longer_than_its_period_count_fails(tmp_path):
    write_hd3(tmp_path, params={"record_start_s": 3e-6, "record_s": 4000 * 10e-9, "cycles": 13})
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_record_before_the_settling_ends_fails(tmp_path):
    write_hd3(tmp_path, start=1e-6, params={"record_start_s": 3e-6, "record_s": 4096 * 10e-9, "cycles": 13})
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_unevenly_spaced_record_fails(tmp_path):
    times, values = distorted_record(13, 4096, [(1, 0.5, 0.0)])
    times[100] += 3e-9
    write_table(tmp_path, "hd3.txt", {"time": times, "v(out)": values})
    write_params(tmp_path, "hd3.params", {"record_start_s": 3e-6, "record_s": 4096 * 10e-9, "cycles": 13})
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_record_too_short_for_the_third_harmonic_fails():
    _, values = distorted_record(11, 64, [(1, 0.5, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.relative_harmonic(values[:-1], 11, 3)


def test_record_without_a_fundamental_fails(tmp_path):
    write_hd3(tmp_path, harmonics=[(2, 0.01, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_empty_record_fails(tmp_path):
    open(os.path.join(tmp_path, "hd3.txt"), "w").close()
    write_params(tmp_path, "hd3.params", {"record_start_s": 3e-6, "record_s": 4096 * 10e-9, "cycles": 13})
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_hd3(tmp_path)
    path = os.path.join(tmp_path, "hd3.txt")
    lines = open(path).read().splitlines()
    lines[2000] = lines[2000].replace("e-01", "e-0l")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


def test_record_without_its_period_count_fails(tmp_path):
    write_hd3(tmp_path, params={"record_start_s": 3e-6, "record_s": 4096 * 10e-9})
    with pytest.raises(measure.MeasureError):
        measure.measure_hd3(tmp_path)


# Missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(tmp_path)


def test_garbled_line_fails(tmp_path):
    wake_case(tmp_path, tau=100e-9)
    with open(os.path.join(tmp_path, "wake.txt"), "a") as handle:
        handle.write("4.1e-06 garbage 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(tmp_path)


def test_garbled_params_fail(tmp_path):
    wake_case(tmp_path, tau=100e-9)
    with open(os.path.join(tmp_path, "wake.params"), "a") as handle:
        handle.write("target_v 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(tmp_path)


def test_command_line_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 1
    assert "cannot read" in capsys.readouterr().err
