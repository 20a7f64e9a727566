import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from onepeak import measure
from onepeak.rawfile import read


def band_pass(freq):
    """the band-pass network of tests/cases/rc.spice, V(load) per ampere"""
    s = 2j * np.pi * freq
    branch = 1 / (s * 10e-9) + 50
    node = 1 / (1 / 200 + s * 1e-12 + 1 / branch)
    return node * 50 / branch


# RC networks

def test_rc_gain_and_pole(run_deck):
    folder = run_deck("rc.spice")
    (plot,) = read(folder / "rc.raw")
    freq = plot.vectors["frequency"]
    low_pass = plot.vectors["v(lowpass)"]
    assert abs(measure.value_at(freq, low_pass, 100.0 * 10)) == pytest.approx(1.0, rel=0.01)
    pole = 1 / (2 * np.pi * 1e3 * 15.9155e-9)
    assert measure.corner_frequency(freq, low_pass, 1e3, "high") == pytest.approx(pole, rel=0.01)


def test_band_pass_gain_and_corners(run_deck):
    folder = run_deck("rc.spice")
    (plot,) = read(folder / "rc.raw")
    freq = plot.vectors["frequency"]
    zt = plot.vectors["v(load)"]
    reference = abs(band_pass(1e6))
    level = reference / np.sqrt(10 ** 0.3)
    f_high = brentq(lambda f: abs(band_pass(f)) - level, 1e8, 1e11)
    f_low = brentq(lambda f: abs(band_pass(f)) - level, 1e3, 1e6)
    assert abs(measure.value_at(freq, zt, 1e6)) == pytest.approx(reference, rel=0.01)
    assert measure.corner_frequency(freq, zt, 1e6, "high") == pytest.approx(f_high, rel=0.01)
    assert measure.corner_frequency(freq, zt, 1e6, "low") == pytest.approx(f_low, rel=0.01)


def test_corner_ignores_order_and_sign():
    freq = np.logspace(3, 11, 401)
    zt = band_pass(freq)
    forward = measure.corner_frequency(freq, zt, 1e6, "high")
    assert measure.corner_frequency(freq[::-1], -zt[::-1], 1e6, "high") == pytest.approx(forward, rel=1e-12)


def test_corner_outside_data_fails():
    freq = np.logspace(5, 8, 61)
    with pytest.raises(ValueError, match="stays within"):
        measure.corner_frequency(freq, band_pass(freq), 1e6, "high")


# Harmonics

def tone(time, first=0.2, third=0.002, third_phase=0.7):
    w = 2 * np.pi * 1e9
    return 0.9 + first * np.sin(w * time) + third * np.sin(3 * w * time + third_phase)


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def test_known_third_harmonic():
    time = uneven_time(13.37e-9)
    signal = tone(time)
    first, third = measure.harmonics(time, signal, 1e9, 10, [1, 3])
    assert abs(first) == pytest.approx(0.2, rel=1e-4)
    assert abs(third) == pytest.approx(0.002, rel=1e-3)
    assert measure.hd3_dbc(time, signal, 1e9, 10) == pytest.approx(-40.0, abs=0.01)


def test_harmonic_phase_and_mean():
    # whole periods from t = 0: sin(wt) has phase -90 deg against cos
    time = uneven_time(10e-9)
    mean, first = measure.harmonics(time, tone(time), 1e9, 10, [0, 1])
    assert mean.real == pytest.approx(0.9, abs=1e-6)
    assert np.degrees(np.angle(first)) == pytest.approx(-90, abs=0.05)


def test_hd3_independent_of_sign():
    time = uneven_time(12e-9)
    assert measure.hd3_dbc(time, -tone(time), 1e9, 10) == pytest.approx(-40.0, abs=0.01)
    assert measure.hd3_dbc(time, tone(time, third=0.004), 1e9, 10) == pytest.approx(-33.98, abs=0.01)


def test_tone_transimpedance():
    time = uneven_time(11e-9)
    w = 2 * np.pi * 1e9
    current = 1e-3 + 100e-6 * np.sin(w * time)
    voltage = 0.028 * np.sin(w * time + 2.0)
    expected = 20 * np.log10(0.028 / 100e-6)
    assert measure.tone_transimpedance_dbohm(time, voltage, current, 1e9, 10) == pytest.approx(expected, abs=0.01)
    assert measure.tone_transimpedance_dbohm(time, voltage, -current, 1e9, 10) == pytest.approx(expected, abs=0.01)


def test_short_or_bad_record_fails():
    time = uneven_time(5e-9)
    with pytest.raises(ValueError, match="shorter"):
        measure.harmonics(time, tone(time), 1e9, 10, [1, 3])
    signal = tone(time)
    signal[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.harmonics(time, signal, 1e9, 2, [1, 3])
    with pytest.raises(ValueError, match="zero"):
        measure.hd3_dbc(time, np.zeros_like(time), 1e9, 2)


# Noise

def test_rms_average_of_linear_density():
    freq = np.linspace(10e6, 7e9, 700)
    density = 10e-12 + 2e-21 * freq
    low, high = 20e6, 6e9
    a, b = 10e-12, 2e-21
    mean_square = (((a + b * high) ** 3 - (a + b * low) ** 3) / (3 * b)) / (high - low)
    assert measure.rms_average(freq, density, low, high) == pytest.approx(np.sqrt(mean_square), rel=1e-5)
    assert measure.rms_average(freq[::-1], density[::-1], low, high) == pytest.approx(np.sqrt(mean_square), rel=1e-5)


def test_rms_average_of_resistor_noise(run_deck):
    folder = run_deck("noise_rc.spice")
    (plot,) = read(folder / "noise.raw")
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 / 1e3)
    result = measure.rms_average(plot.vectors["frequency"], plot.vectors["inoise_spectrum"], 20e6, 6e9)
    assert result == pytest.approx(expected, rel=0.01)


def test_rms_average_refuses_bad_data():
    freq = np.linspace(20e6, 6e9, 300)
    density = np.full(300, 1e-11)
    with pytest.raises(ValueError, match="cover"):
        measure.rms_average(freq[10:], density[10:], 20e6, 6e9)
    with pytest.raises(ValueError, match="cover"):
        measure.rms_average(freq[:-10], density[:-10], 20e6, 6e9)
    bad = density.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.rms_average(freq, bad, 20e6, 6e9)
    with pytest.raises(ValueError, match="increasing"):
        measure.rms_average(np.concatenate((freq, freq[:1])), np.concatenate((density, density[:1])), 20e6, 6e9)
    with pytest.raises(ValueError, match="non-negative"):
        measure.rms_average(freq, -density, 20e6, 6e9)


# Differences

def test_largest_difference_in_both_orders():
    freq = np.linspace(20e6, 6e9, 300)
    first = np.full(300, 100.0 + 0j)
    second = first.copy()
    second[3] *= 10 ** (0.2 / 20)
    second[-4] *= 10 ** (-0.25 / 20)
    assert measure.largest_difference_db(freq, first, second, 20e6, 6e9) == pytest.approx(0.25, abs=1e-9)
    assert measure.largest_difference_db(freq, second, first, 20e6, 6e9) == pytest.approx(0.25, abs=1e-9)
    second[-4] = first[-4]
    assert measure.largest_difference_db(freq[::-1], second[::-1], first[::-1], 20e6, 6e9) == pytest.approx(0.2, abs=1e-9)


# S-parameters

def amplifier(freq, r_in=60.0, c_in=80e-15, gm=0.05, r_out=40.0, c_feedback=5e-15, z_load=50.0):
    """V(port 2) per photodiode current, by nodal analysis, and the amplifier's own Z-parameters"""
    s = 2j * np.pi * freq
    z_params = np.empty((freq.size, 2, 2), dtype=complex)
    transimpedance = np.empty(freq.size, dtype=complex)
    for k, sk in enumerate(s):
        y = np.array([[1 / r_in + sk * c_in + sk * c_feedback, -sk * c_feedback],
                      [gm - sk * c_feedback, 1 / r_out + sk * c_feedback]])
        z_params[k] = np.linalg.inv(y)
        # photodiode: current at the junction node j, 150 fF to ground, 20 ohm to port 1
        full = np.array([[1 / 20 + sk * 150e-15, -1 / 20, 0],
                         [-1 / 20, y[0, 0] + 1 / 20, y[0, 1]],
                         [0, y[1, 0], y[1, 1] + 1 / z_load]])
        transimpedance[k] = np.linalg.solve(full, [1, 0, 0])[2]
    return z_params, transimpedance


def test_photodiode_transimpedance_from_s_parameters():
    freq = np.linspace(20e6, 6e9, 60)
    z_params, expected = amplifier(freq)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), z=z_params, z0=50)
    assert np.allclose(measure.photodiode_transimpedance(network), expected, rtol=1e-9)

    swapped = network.flipped()
    assert not np.allclose(abs(measure.photodiode_transimpedance(swapped)), abs(expected), rtol=0.1)


def test_50ohm_formula_is_current_into_port_1():
    freq = np.array([1e9])
    z_params, _ = amplifier(freq)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), z=z_params, z0=50)
    z = z_params[0]
    expected = z[1, 0] * 50 / (z[1, 1] + 50)
    assert measure.formula_50ohm(network)[0] == pytest.approx(expected, rel=1e-9)


# Loops

def test_double_injection_recovers_return_ratio():
    freq = np.logspace(3, 10, 50)
    gain = 30 / (1 + 1j * freq / 1e8)
    z_driver, z_load = 25.0 + 0j, 200 / (1 + 1j * freq / 3e9)
    true_loop_gain = gain * z_load / (z_load + z_driver)

    # voltage run: 1 V in series, driver side x, load side y
    v_load = 1 / (1 + gain + z_driver / z_load)
    v_driver = v_load - 1
    # current run: 1 A into the break with the series source at 0 V
    v_node = 1 / (1 / z_load + (1 + gain) / z_driver)
    i_load = v_node / z_load
    result = measure.double_injection_loop_gain(v_driver, v_load, i_load)
    assert np.allclose(result, true_loop_gain, rtol=1e-12)

    swapped = measure.double_injection_loop_gain(v_load, v_driver, i_load)
    assert not np.allclose(swapped, true_loop_gain, rtol=0.1)


def twice_crossing(freq):
    """shunt loop with the cancellation loop live: up through unity near 2 MHz, down near 10 GHz"""
    s = 2j * np.pi * freq
    return 40 * (s / (2 * np.pi * 50e3)) / (1 + s / (2 * np.pi * 50e3)) \
        / ((1 + s / (2 * np.pi * 250e6)) * (1 + s / (2 * np.pi * 12e9)) * (1 + s / (2 * np.pi * 60e9)))


def exact_margins(function, f_low, f_high):
    f_unity = brentq(lambda f: abs(function(f)) - 1, f_low, f_high, xtol=1e-6, rtol=1e-14)
    phase_margin = 180 + np.degrees(np.angle(function(f_unity)))
    return f_unity, phase_margin


def test_margin_at_highest_unity_crossing():
    freq = np.logspace(3, 11.5, 8 * 50 + 26)
    f_unity, phase_margin = exact_margins(twice_crossing, 1e9, 1e11)
    margins = measure.loop_margins(freq, twice_crossing(freq))
    assert len(margins.unity_crossings_hz) == 2
    assert margins.unity_crossings_hz[0] < 1e7
    assert margins.unity_hz == pytest.approx(f_unity, rel=0.005)
    assert margins.phase_margin_deg == pytest.approx(phase_margin, abs=0.2)

    f_phase = brentq(lambda f: np.angle(twice_crossing(f)), 1.5e10, 3e11)
    gain_margin = -20 * np.log10(abs(twice_crossing(f_phase)))
    assert margins.phase_crossover_hz == pytest.approx(f_phase, rel=0.01)
    assert margins.gain_margin_db == pytest.approx(gain_margin, abs=0.05)

    backwards = measure.loop_margins(freq[::-1], twice_crossing(freq)[::-1])
    assert backwards.phase_margin_deg == pytest.approx(margins.phase_margin_deg, abs=1e-9)
    assert backwards.gain_margin_db == pytest.approx(margins.gain_margin_db, abs=1e-9)


def test_low_phase_margin_is_not_wrapped():
    def unstable(freq):
        s = 2j * np.pi * freq
        return 1e3 / ((1 + s / 1e6) * (1 + s / 1e8) * (1 + s / 2e8))

    freq = np.logspace(3, 11, 401)
    f_unity = brentq(lambda f: abs(unstable(f)) - 1, 1e6, 1e10, rtol=1e-14)
    w = 2 * np.pi * f_unity
    phase_margin = 180 - np.degrees(np.arctan(w / 1e6) + np.arctan(w / 1e8) + np.arctan(w / 2e8))
    assert phase_margin < 0
    margins = measure.loop_margins(freq, unstable(freq))
    assert margins.phase_margin_deg == pytest.approx(phase_margin, abs=0.3)
    assert margins.gain_margin_db < 0


def test_no_phase_crossover_gives_no_gain_margin():
    freq = np.logspace(0, 9, 451)
    loop_gain = 1e4 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 1e7))
    margins = measure.loop_margins(freq, loop_gain)
    assert margins.gain_margin_db is None
    assert margins.phase_margin_deg == pytest.approx(180 + np.degrees(np.angle(
        1e4 / ((1 + 1j * margins.unity_hz / 10) * (1 + 1j * margins.unity_hz / 1e7)))), abs=0.2)


def test_bad_loops_fail():
    freq = np.logspace(3, 11.5, 426)
    with pytest.raises(ValueError, match="negative feedback"):
        measure.loop_margins(freq, -twice_crossing(freq))
    with pytest.raises(ValueError, match="never crosses"):
        measure.loop_margins(freq, 0.5 * np.ones(freq.size))
    with pytest.raises(ValueError, match="still above unity"):
        measure.loop_margins(freq[:300], twice_crossing(freq[:300]))


def test_swing_ratio():
    phase = np.linspace(0, 4 * np.pi, 800, endpoint=False)
    assert measure.swing_ratio(3e-3 + 1.2e-3 * np.sin(phase)) == pytest.approx(0.4, rel=1e-4)
    assert measure.swing_ratio(3e-3 + 0.6e-3 * np.cos(phase)) == pytest.approx(0.2, rel=1e-4)


def test_swing_ratio_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.swing_ratio([-1e-3, -2e-3, -3e-3])
    with pytest.raises(ValueError):
        measure.swing_ratio([1e-3])
