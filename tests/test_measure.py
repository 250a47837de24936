"""Known-answer tests of the bench measurements."""

import cmath
import math
import os
import shutil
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


def write_mirror(folder, frequencies, pole_hz, conductance=0.3e-3):
    """Admittance G + jwC of a mirror node whose pole lies at pole_hz."""
    capacitance = conductance / (2 * math.pi * pole_hz)
    write_table(folder, "mirror.txt", {
        "frequency": frequencies,
        "mirror_re": [conductance for _ in frequencies],
        "mirror_im": [2 * math.pi * f * capacitance for f in frequencies],
    })


def write_loop(folder, frequencies, values, string_ohm=0.0, gate_farad=0.0, mirror_pole_hz=60e6):
    """Injection ratios at a break where a string's resistance drives a gate capacitance.

    values is the loop gain with the gate in place, so the amplifier's own gain is
    values * (1 + z * y), and each ratio follows from it.
    """
    write_mirror(folder, frequencies, mirror_pole_hz)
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


def test_mirror_pole_and_its_ratio_to_the_crossover(tmp_path):
    frequencies, values, _ = two_pole_loop(15e6, 2.2)
    write_loop(tmp_path, frequencies, values, mirror_pole_hz=60e6)
    figures = measure.measure_loop(tmp_path)
    assert figures["mirror_pole_mhz"] == pytest.approx(60, rel=0.01)
    assert figures["mirror_pole_ratio"] == pytest.approx(4, rel=0.02)


def test_mirror_pole_tracks_the_node_capacitance(tmp_path):
    frequencies, values, _ = two_pole_loop(15e6, 2.2)
    write_loop(tmp_path, frequencies, values, mirror_pole_hz=30e6)
    assert measure.measure_loop(tmp_path)["mirror_pole_ratio"] == pytest.approx(2, rel=0.02)


def test_mirror_without_its_table_fails(tmp_path):
    frequencies, values, _ = two_pole_loop(15e6, 2.2)
    write_loop(tmp_path, frequencies, values)
    os.remove(os.path.join(tmp_path, "mirror.txt"))
    with pytest.raises(measure.MeasureError):
        measure.measure_loop(tmp_path)


def test_mirror_pole_beyond_the_sweep_fails(tmp_path):
    frequencies, values, _ = two_pole_loop(15e6, 2.2)
    write_loop(tmp_path, frequencies, values, mirror_pole_hz=1e12)
    with pytest.raises(measure.MeasureError):
        measure.measure_loop(tmp_path)


def test_mirror_that_starts_as_a_capacitance_fails(tmp_path):
    frequencies = [10 * 10 ** (index / 40) for index in range(40 * 8 + 1)]
    write_table(tmp_path, "mirror.txt", {
        "frequency": frequencies,
        "mirror_re": [-1e-6 for _ in frequencies],
        "mirror_im": [1e-9 * f for f in frequencies],
    })
    with pytest.raises(measure.MeasureError):
        measure.admittance_pole(*(measure.read_table(os.path.join(tmp_path, "mirror.txt"))[key]
                                  for key in ("frequency", "mirror_re", "mirror_im")))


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


def test_operating_point_with_a_garbled_voltage_fails(tmp_path):
    write_opoint(tmp_path, {})
    path = os.path.join(tmp_path, "opoint.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(line.replace(" -0.1", " -0.1V") if line.startswith("xmso.") else line
                               for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_opoint(tmp_path)


def test_operating_point_with_a_short_line_fails(tmp_path):
    write_opoint(tmp_path, {})
    with open(os.path.join(tmp_path, "opoint.txt"), "a") as handle:
        handle.write("xmt.m2 10 -0.7 -0.3\n")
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


def test_harmonic_of_a_fractional_period_count_fails():
    _, values = distorted_record(7, 1024, [(1, 0.5, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.harmonic(values[:-1], 6.5, 1)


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


def test_line_short_of_a_field_fails(tmp_path):
    wake_case(tmp_path, tau=100e-9)
    with open(os.path.join(tmp_path, "wake.txt"), "a") as handle:
        handle.write("4.1e-06 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(tmp_path)


def test_table_with_fewer_names_than_columns_fails(tmp_path):
    wake_case(tmp_path, tau=100e-9)
    path = os.path.join(tmp_path, "wake.txt")
    text = open(path).read().replace("time v(out) v(en)", "time v(out)", 1)
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(tmp_path)


def test_table_keeps_a_scale_written_twice(tmp_path):
    write_table(tmp_path, "sweep.txt", {"frequency": [1.0, 2.0, 3.0], "gain": [4.0, 5.0, 6.0]})
    path = os.path.join(tmp_path, "sweep.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(f"{line.split()[1]} {line}" for line in lines) + "\n")
    table = measure.read_table(path)
    assert list(table) == ["gain", "frequency"]
    assert list(table["gain"]) == [4.0, 5.0, 6.0]
    assert list(table["frequency"]) == [1.0, 2.0, 3.0]


def test_table_with_two_different_columns_of_one_name_fails(tmp_path):
    write_table(tmp_path, "sweep.txt", {"frequency": [1.0, 2.0, 3.0], "gain": [4.0, 5.0, 6.0]})
    path = os.path.join(tmp_path, "sweep.txt")
    text = open(path).read().replace("frequency gain", "gain gain", 1)
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(measure.MeasureError, match="gain"):
        measure.read_table(path)


def test_command_line_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 1
    assert "cannot read" in capsys.readouterr().err


# Noise spectra and their integrals

NOISE_GRID = [10 * 10 ** (index / 40) for index in range(7 * 40 + 1)]


def noise_densities(frequencies, gain, white, corner, pole):
    """Input density white * sqrt(1 + corner / f), and the output through the gain and one pole."""
    inputs = [white * math.sqrt(1 + corner / f) for f in frequencies]
    outputs = [gain * density / math.hypot(1, f / pole) for f, density in zip(frequencies, inputs)]
    return inputs, outputs


def noise_rms(gain, white, corner, pole, start, stop):
    """Closed form of the output noise from start to stop, in V rms."""
    def primitive(f):
        return pole * math.atan(f / pole) + corner * (math.log(f) - 0.5 * math.log(1 + (f / pole) ** 2))
    return gain * white * math.sqrt(primitive(stop) - primitive(start))


NOISE_CASES = {4: (20e-9, 50e3, 3e6), 8: (12e-9, 200e3, 1.5e6)}


def write_noise(folder, cases=None, grid=None, params=None):
    cases = cases or NOISE_CASES
    grid = grid or NOISE_GRID
    values = {"start_hz": 10, "stop_hz": 100e6, "devices": 0, "all_gains": 0}
    for gain, (white, corner, pole) in cases.items():
        inputs, outputs = noise_densities(grid, gain, white, corner, pole)
        write_table(folder, f"noise_g{gain}.txt",
                    {"frequency": grid, "onoise_spectrum": outputs, "inoise_spectrum": inputs})
        values[f"gain_g{gain}"] = gain
        values[f"onoise_total_g{gain}"] = noise_rms(gain, white, corner, pole, 10, 100e6)
    values.update(params or {})
    write_params(folder, "noise.params", values)


def test_noise_spot_densities_and_integrals(tmp_path):
    write_noise(tmp_path)
    figures = measure.measure_noise(tmp_path)
    for gain, (white, corner, pole) in NOISE_CASES.items():
        for label, at in (("10", 10), ("1k", 1e3), ("100k", 1e5)):
            expected = white * math.sqrt(1 + corner / at) * 1e9
            assert figures[f"input_{label}_nv_g{gain}"] == pytest.approx(expected, rel=1e-6)
        for label, stop in (("10m", 10e6), ("100m", 100e6)):
            expected = noise_rms(gain, white, corner, pole, 10, stop) * 1e6
            assert figures[f"output_{label}_uv_g{gain}"] == pytest.approx(expected, rel=0.005)


def test_noise_bands_stop_at_their_own_edge(tmp_path):
    write_noise(tmp_path)
    figures = measure.measure_noise(tmp_path)
    white, corner, pole = NOISE_CASES[4]
    narrow, wide = figures["output_10m_uv_g4"], figures["output_100m_uv_g4"]
    assert narrow == pytest.approx(noise_rms(4, white, corner, pole, 10, 10e6) * 1e6, rel=0.005)
    assert wide / narrow == pytest.approx(noise_rms(4, white, corner, pole, 10, 100e6)
                                          / noise_rms(4, white, corner, pole, 10, 10e6), rel=0.005)


def test_noise_of_a_circuit_run_in_ngspice(tmp_path):
    # The case's deck runs the noise bench's control lines on 10k ahead of an ideal gain of 1, 2, 4
    # or 8 and 10k into 2 pF after it, whose noise follows from 4kTR alone
    folder = tmp_path / "case"
    shutil.copytree(os.path.join(CASES, "noise_ngspice"), folder)
    figures = measure.measure_noise(folder)
    four_kt = 4 * 1.38064852e-23 * 300.15
    pole = 1 / (2 * math.pi * 10e3 * 2e-12)
    for gain in (1, 2, 4, 8):
        expected = math.sqrt(four_kt * (10e3 + 10e3 / gain ** 2))
        for label in ("10", "1k", "100k"):
            assert figures[f"input_{label}_nv_g{gain}"] == pytest.approx(expected * 1e9, rel=1e-3)
        for label, stop in (("10m", 10e6), ("100m", 100e6)):
            power = four_kt * (gain ** 2 * 10e3 + 10e3) * pole * (math.atan(stop / pole) - math.atan(10 / pole))
            assert figures[f"output_{label}_uv_g{gain}"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.005)

    # Check the shares of the two resistors, their gain-weighted 4kTR against the sum
    for gain in (1, 2, 4, 8):
        rows = {line.split()[0]: line.split()[1:] for line in open(folder / f"noise_devices_g{gain}.txt")}
        assert sorted(list(rows)[1:]) == ["rout", "rseries"]
        assert float(rows["rseries"][1]) == pytest.approx(100 * gain ** 2 / (gain ** 2 + 1), rel=1e-3)
        assert float(rows["rout"][1]) == pytest.approx(100 / (gain ** 2 + 1), rel=1e-3)
        assert float(rows["rout"][2]) == 0


def test_noise_at_every_gain_reads_gains_1_and_2(tmp_path):
    cases = dict(NOISE_CASES)
    cases.update({1: (40e-9, 20e3, 12e6), 2: (30e-9, 30e3, 6e6)})
    write_noise(tmp_path, cases=cases, params={"all_gains": 1})
    figures = measure.measure_noise(tmp_path)
    assert figures["input_1k_nv_g1"] == pytest.approx(40 * math.sqrt(1 + 20), rel=1e-6)
    assert figures["input_1k_nv_g2"] == pytest.approx(30 * math.sqrt(1 + 30), rel=1e-6)
    assert figures["output_100m_uv_g1"] == pytest.approx(noise_rms(1, 40e-9, 20e3, 12e6, 10, 100e6) * 1e6, rel=0.005)


def test_noise_at_every_gain_without_gain_1_fails(tmp_path):
    write_noise(tmp_path, params={"all_gains": 1})
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_with_its_gains_swapped_fails(tmp_path):
    write_noise(tmp_path, params={"gain_g4": 8, "gain_g8": 4})
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_that_disagrees_with_the_ngspice_total_fails(tmp_path):
    white, corner, pole = NOISE_CASES[8]
    write_noise(tmp_path, params={"onoise_total_g8": 2 * noise_rms(8, white, corner, pole, 10, 100e6)})
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_sweep_short_of_100_mhz_fails(tmp_path):
    write_noise(tmp_path, grid=NOISE_GRID[:-40])
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_without_the_gain_8_run_fails(tmp_path):
    write_noise(tmp_path)
    os.remove(os.path.join(tmp_path, "noise_g8.txt"))
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_with_a_negative_density_fails(tmp_path):
    write_noise(tmp_path)
    table = measure.read_table(os.path.join(tmp_path, "noise_g4.txt"))
    table["onoise_spectrum"][100] = -table["onoise_spectrum"][100]
    write_table(tmp_path, "noise_g4.txt", table)
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_with_a_garbled_line_fails(tmp_path):
    write_noise(tmp_path)
    with open(os.path.join(tmp_path, "noise_g8.txt"), "a") as handle:
        handle.write("1.1e+08 nan 1e-08\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_noise_asked_for_devices_without_a_summary_fails(tmp_path):
    write_noise(tmp_path, params={"devices": 1})
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(tmp_path)


def test_log_spot_between_points_follows_a_power_law():
    frequencies = [100.0, 1e4]
    values = [1e-6, 1e-7]
    assert measure.log_spot(frequencies, values, 1e3) == pytest.approx(math.sqrt(1e-13), rel=1e-9)


# Per-device noise summary

MOS_DEVICE = "m.xdut.xota.xmsm.msky130_fd_pr__nfet_01v8"
RESISTOR_DEVICE = "r.xdut.xota.xrsm.x0.rbody"


def summary_columns(name, thermal, flicker):
    """A device's total and parts as ngspice names them: MOS parts after a dot, resistor parts after an underscore."""
    if name.startswith("m."):
        total, parts = f"onoise_total.{name}", {".id": thermal, ".1overf": flicker, ".rd": 0.0}
    else:
        total, parts = f"onoise_total_{name}", {"_thermal": thermal, "_1overf": flicker}
    columns = [(total, math.hypot(thermal, flicker))]
    columns += [(total + suffix, value) for suffix, value in parts.items()]
    return columns


def write_summary(folder, devices, total=None, changes=None):
    """A noise2 summary as wrdata writes it, the plot's scale (its last vector) first and in its place."""
    columns = []
    for name, (thermal, flicker) in devices.items():
        columns += summary_columns(name, thermal, flicker)
    summed = math.sqrt(sum(thermal ** 2 + flicker ** 2 for thermal, flicker in devices.values()))
    columns = [("inoise_total", summed / 4), ("onoise_total", summed if total is None else total)] + columns
    columns = [(name, (changes or {}).get(name, value)) for name, value in columns]
    columns = [columns[-1]] + columns
    with open(os.path.join(folder, "noise_summary_g4.txt"), "w") as handle:
        handle.write(" ".join(name for name, _ in columns) + "\n")
        handle.write(" ".join(f"{value:.10e}" for _, value in columns) + "\n")
    return os.path.join(folder, "noise_summary_g4.txt")


def device_rows(path):
    with open(path) as handle:
        rows = [line.split() for line in handle]
    assert rows[0] == ["device", "output_uv", "share_pct", "flicker_pct"]
    return [(row[0], float(row[1]), float(row[2]), float(row[3])) for row in rows[1:]]


@pytest.mark.parametrize("mos, resistor", [((30e-6, 40e-6), (20e-6, 0.0)), ((12e-6, 9e-6), (60e-6, 0.0))])
def test_noise_devices_ranked_by_share(tmp_path, mos, resistor):
    path = write_summary(tmp_path, {MOS_DEVICE: mos, RESISTOR_DEVICE: resistor, "rgain1": (1e-6, 0.0)})
    total, devices = measure.noise_parts(path)
    measure.write_noise_devices(os.path.join(tmp_path, "table.txt"), total, devices)
    rows = device_rows(os.path.join(tmp_path, "table.txt"))
    power = {MOS_DEVICE: mos[0] ** 2 + mos[1] ** 2, RESISTOR_DEVICE: resistor[0] ** 2, "rgain1": 1e-12}
    ranked = sorted(power, key=lambda name: -power[name])
    assert [row[0] for row in rows] == ranked
    shares = {row[0]: row[2] for row in rows}
    flickers = {row[0]: row[3] for row in rows}
    for name in power:
        assert shares[name] == pytest.approx(100 * power[name] / sum(power.values()), rel=1e-3)
    assert flickers[MOS_DEVICE] == pytest.approx(100 * mos[1] ** 2 / power[MOS_DEVICE], rel=1e-3)
    assert flickers[RESISTOR_DEVICE] == 0
    assert {row[0]: row[1] for row in rows}[RESISTOR_DEVICE] == pytest.approx(resistor[0] * 1e6, rel=1e-3)


def test_noise_devices_short_of_the_total_fail(tmp_path):
    path = write_summary(tmp_path, {MOS_DEVICE: (30e-6, 40e-6), RESISTOR_DEVICE: (20e-6, 0.0)}, total=60e-6)
    with pytest.raises(measure.MeasureError):
        measure.noise_parts(path)


def test_noise_device_with_negative_noise_fails(tmp_path):
    path = write_summary(tmp_path, {MOS_DEVICE: (30e-6, 40e-6), RESISTOR_DEVICE: (20e-6, 0.0)},
                         changes={f"onoise_total.{MOS_DEVICE}.id": -30e-6})
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.noise_parts(path)


def test_noise_summary_of_two_sweep_points_fails(tmp_path):
    path = write_summary(tmp_path, {MOS_DEVICE: (30e-6, 40e-6)})
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], lines[1], lines[1].replace("e-05", "e-06")]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_parts(path)


def test_noise_summary_without_its_total_fails(tmp_path):
    path = write_summary(tmp_path, {MOS_DEVICE: (30e-6, 40e-6)})
    text = open(path).read().replace(" onoise_total ", " onoise_sum ")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(measure.MeasureError):
        measure.noise_parts(path)


def test_noise_devices_written_for_each_gain(tmp_path):
    write_noise(tmp_path, params={"devices": 1})
    write_summary(tmp_path, {MOS_DEVICE: (30e-6, 40e-6), RESISTOR_DEVICE: (20e-6, 0.0)})
    shutil.copy(os.path.join(tmp_path, "noise_summary_g4.txt"), os.path.join(tmp_path, "noise_summary_g8.txt"))
    measure.measure_noise(tmp_path)
    for gain in (4, 8):
        assert device_rows(os.path.join(tmp_path, f"noise_devices_g{gain}.txt"))[0][0] == MOS_DEVICE


# Supply and common-mode rejection

def write_psrr(folder, signal_pole=5e6, supply_zero=1e3, supply_floor=1e-5, grid=None):
    """Gain 1 with one pole from the input, and from vdda a floor that rises at 20 dB a decade past a zero."""
    grid = grid or [10 * 10 ** (index / 7) for index in range(6 * 7 + 1)]
    signal = [1 / math.hypot(1, f / signal_pole) for f in grid]
    supply = [supply_floor * math.hypot(1, f / supply_zero) for f in grid]
    write_table(folder, "psrr.txt", {"frequency": grid, "signal_gain": signal, "supply_gain": supply})
    return lambda f: 20 * math.log10(math.hypot(1, f / supply_zero) * supply_floor * math.hypot(1, f / signal_pole))


def test_psrr_at_both_frequencies(tmp_path):
    expected = write_psrr(tmp_path)
    figures = measure.measure_psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(-expected(1e3), abs=0.05)
    assert figures["psrr_100k_db"] == pytest.approx(-expected(1e5), abs=0.05)
    assert figures["psrr_1k_db"] == pytest.approx(100 - 20 * math.log10(math.sqrt(2)), abs=0.05)


def test_psrr_follows_the_supply_zero(tmp_path):
    expected = write_psrr(tmp_path, supply_zero=20e3, supply_floor=1e-4)
    figures = measure.measure_psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(-expected(1e3), abs=0.05)
    assert figures["psrr_100k_db"] == pytest.approx(-expected(1e5), abs=0.05)
    assert figures["psrr_1k_db"] > figures["psrr_100k_db"] + 10


def test_psrr_without_the_supply_run_fails(tmp_path):
    grid = [10.0, 1e3, 1e5, 1e7]
    write_table(tmp_path, "psrr.txt", {"frequency": grid, "signal_gain": [1.0] * 4})
    with pytest.raises(measure.MeasureError):
        measure.measure_psrr(tmp_path)


def test_psrr_short_of_100_khz_fails(tmp_path):
    write_psrr(tmp_path, grid=[10 * 10 ** (index / 7) for index in range(3 * 7 + 1)])
    with pytest.raises(measure.MeasureError):
        measure.measure_psrr(tmp_path)


def test_psrr_with_a_dead_supply_path_fails(tmp_path):
    write_psrr(tmp_path, supply_floor=0.0)
    with pytest.raises(measure.MeasureError):
        measure.measure_psrr(tmp_path)


def cmrr_case(folder, offset_low, offset_high, low=0.15, high=0.7):
    write_params(folder, "cmrr.params", {"input_low_v": low, "offset_low_v": offset_low,
                                         "input_high_v": high, "offset_high_v": offset_high})


@pytest.mark.parametrize("offset_low, offset_high", [(4.4e-6, 0.2e-6), (0.2e-6, 4.4e-6)])
def test_cmrr_from_the_offset_shift(tmp_path, offset_low, offset_high):
    cmrr_case(tmp_path, offset_low, offset_high)
    figures = measure.measure_cmrr(tmp_path)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(0.55 / 4.2e-6), abs=1e-6)
    assert figures["vos_low_uv"] == pytest.approx(offset_low * 1e6, abs=1e-9)
    assert figures["vos_high_uv"] == pytest.approx(offset_high * 1e6, abs=1e-9)
    assert figures["vos_shift_uv"] == pytest.approx((offset_high - offset_low) * 1e6, abs=1e-9)


def test_cmrr_scales_with_the_input_step(tmp_path):
    cmrr_case(tmp_path, 0.0, 5.5e-6, low=0.15, high=0.7)
    assert measure.measure_cmrr(tmp_path)["cmrr_db"] == pytest.approx(100, abs=1e-6)


def test_cmrr_without_the_high_input_fails(tmp_path):
    write_params(tmp_path, "cmrr.params", {"input_low_v": 0.15, "offset_low_v": 4.4e-6, "input_high_v": 0.7})
    with pytest.raises(measure.MeasureError):
        measure.measure_cmrr(tmp_path)


def test_cmrr_with_a_garbled_offset_fails(tmp_path):
    cmrr_case(tmp_path, 4.4e-6, "0.2uV")
    with pytest.raises(measure.MeasureError):
        measure.measure_cmrr(tmp_path)


def test_cmrr_with_no_offset_shift_fails(tmp_path):
    cmrr_case(tmp_path, 4.4e-6, 4.4e-6)
    with pytest.raises(measure.MeasureError):
        measure.measure_cmrr(tmp_path)


def test_cmrr_with_inputs_in_the_wrong_order_fails(tmp_path):
    cmrr_case(tmp_path, 4.4e-6, 0.2e-6, low=0.7, high=0.15)
    with pytest.raises(measure.MeasureError):
        measure.measure_cmrr(tmp_path)
