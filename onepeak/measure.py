"""Figures from simulated waveforms and spectra."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


def real_axis(values, name="axis"):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise ValueError(f"{name} has imaginary parts")
        values = values.real
    return values.astype(float)


def _finite(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must be a vector of at least two points")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return values


def _sorted_grid(axis, values, name):
    axis = _finite(real_axis(axis, name), name)
    values = _finite(values, "data")
    if axis.shape != values.shape:
        raise ValueError(f"{name} and data differ in length ({axis.size} and {values.size})")
    order = np.argsort(axis, kind="stable")
    axis, values = axis[order], values[order]
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing after sorting (repeated points)")
    return axis, values


def db(value):
    magnitude = np.abs(np.asarray(value))
    if np.any(~np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("cannot take dB of a zero, NaN or infinite value")
    return 20 * np.log10(magnitude)


# Noise

def rms_average(freq, density, f_low, f_high):
    """rms of a spectral density over f_low to f_high, the trapezoid rule on its square"""
    freq, density = _sorted_grid(freq, density, "frequency")
    if np.iscomplexobj(density) or np.any(density < 0):
        raise ValueError("a noise density must be real and non-negative")
    if not f_low < f_high:
        raise ValueError(f"empty band {f_low} to {f_high} Hz")
    slack = 1e-6 * (f_high - f_low)
    if freq[0] > f_low + slack or freq[-1] < f_high - slack:
        raise ValueError(
            f"data cover {freq[0]:.4g} to {freq[-1]:.4g} Hz, not the band {f_low:.4g} to {f_high:.4g} Hz")

    power = density**2
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(([np.interp(f_low, freq, power)], power[inside],
                                 [np.interp(f_high, freq, power)]))
    return float(np.sqrt(np.trapezoid(band_power, band) / (f_high - f_low)))


# Harmonics

def harmonics(time, signal, frequency, periods, orders, samples_per_period=256):
    """Complex peak amplitudes of the given orders over the last whole periods of a transient.

    The record is resampled on a uniform grid over exactly `periods` periods, so every harmonic
    falls on a transform bin and no window is needed. Order 0 returns the mean.
    """
    time = _finite(real_axis(time, "time"), "time")
    signal = _finite(real_axis(signal, "signal"), "signal")
    if time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("need a positive frequency and a whole number of periods")
    orders = [int(order) for order in orders]
    if min(orders) < 0 or 2 * max(orders) >= samples_per_period:
        raise ValueError(f"orders {orders} do not fit {samples_per_period} samples a period")

    # ngspice can repeat a time point at a breakpoint
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, signal = time[keep], signal[keep]

    duration = periods / frequency
    start = time[-1] - duration
    if start < time[0] - 1e-9 * duration:
        raise ValueError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    step = 1 / (frequency * samples_per_period)
    if np.max(np.diff(time[time >= start - step])) > step * samples_per_period / 16:
        raise ValueError("time steps are too coarse for the harmonics asked")

    count = int(periods) * samples_per_period
    grid = start + duration * np.arange(count) / count
    uniform = CubicSpline(time, signal)(grid)
    spectrum = np.fft.rfft(uniform) / count

    amplitudes = []
    for order in orders:
        if order == 0:
            amplitudes.append(complex(spectrum[0].real))
        else:
            amplitudes.append(2 * spectrum[order * int(periods)])
    return np.array(amplitudes)


def hd3_dbc(time, signal, frequency, periods):
    fundamental, third = harmonics(time, signal, frequency, periods, [1, 3])
    return float(db(third) - db(fundamental))


def tone_transimpedance_dbohm(time, voltage, current, frequency, periods):
    """|V/I| of the fundamental of two waveforms, in dBohm"""
    (v1,) = harmonics(time, voltage, frequency, periods, [1])
    (i1,) = harmonics(time, current, frequency, periods, [1])
    return float(db(v1) - db(i1))


def beat_hz(frequencies):
    """Greatest common divisor of frequencies in whole hertz"""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("need a list of finite frequencies")
    if np.any(frequencies < 0) or np.any(np.abs(frequencies - np.round(frequencies)) > 1e-6):
        raise ValueError(f"frequencies {frequencies} must be non-negative whole hertz")
    beat = int(np.gcd.reduce([int(round(f)) for f in frequencies]))
    if beat == 0:
        raise ValueError("need at least one frequency above zero")
    return beat


def tone_amplitudes(time, signal, frequencies, periods=1):
    """Complex peak amplitudes at arbitrary frequencies over the last whole periods of their beat.

    The beat is the greatest common divisor of the frequencies, which must be whole hertz, so
    every frequency falls on a transform bin of the window.
    """
    beat = beat_hz(frequencies)
    frequencies = np.asarray(frequencies, dtype=float)
    orders = [int(round(f)) // beat for f in frequencies]

    # ngspice's steps are checked here, since harmonics only holds them to the beat
    time = _finite(real_axis(time, "time"), "time")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    start = time[-1] - periods / beat
    window = time[time >= start]
    if window.size > 1 and np.max(np.diff(window)) > 1 / (16 * max(frequencies)):
        raise ValueError("time steps are too coarse for the frequencies asked")

    samples = 1 << int(np.ceil(np.log2(16 * max(orders))))
    return harmonics(time, signal, beat, periods, orders, samples_per_period=samples)


@dataclass
class TwoTone:
    tone1: complex
    tone2: complex
    im3_low_dbc: float
    im3_high_dbc: float
    im2_difference_dbc: float
    im2_sum_dbc: float

    @property
    def im3_dbc(self):
        return max(self.im3_low_dbc, self.im3_high_dbc)

    @property
    def im2_dbc(self):
        return max(self.im2_difference_dbc, self.im2_sum_dbc)


def two_tone(time, signal, tone1, tone2, periods=1):
    """Tones and their intermodulation over the last whole periods of the beat.

    Each third-order product is taken against the tone next to it, and the second-order ones
    against the mean level of the two tones in dB.
    """
    if tone1 == tone2:
        raise ValueError(f"the two tones are both at {tone1:.6g} Hz")
    low, high = sorted((tone1, tone2))
    if 2 * low - high <= 0:
        raise ValueError(
            f"the lower third-order product of {low:.6g} and {high:.6g} Hz is not above 0 Hz")
    amplitudes = tone_amplitudes(
        time, signal, [low, high, 2 * low - high, 2 * high - low, high - low, low + high], periods)
    low_tone, high_tone, im3_low, im3_high, difference, total = db(amplitudes)
    tones = (low_tone + high_tone) / 2
    first, second = amplitudes[:2] if tone1 < tone2 else amplitudes[1::-1]
    return TwoTone(complex(first), complex(second), float(im3_low - low_tone),
                   float(im3_high - high_tone), float(difference - tones), float(total - tones))


# Frequency responses

def value_at(freq, response, f):
    """Complex response at f, interpolated in log frequency on magnitude (dB) and phase"""
    freq, response = _sorted_grid(freq, response, "frequency")
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz is outside the data ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    log_f = np.log(freq)
    magnitude = np.interp(np.log(f), log_f, db(response))
    phase = np.interp(np.log(f), log_f, np.unwrap(np.angle(response)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def corner_frequency(freq, response, f_reference, side, drop_db=3.0):
    """Frequency nearest f_reference on the given side ('low' or 'high') where the response
    has fallen drop_db below its value at f_reference"""
    freq, response = _sorted_grid(freq, response, "frequency")
    level = db(value_at(freq, response, f_reference)) - drop_db
    gain = db(response)
    log_f = np.log(freq)
    if side == "high":
        below = np.nonzero((freq > f_reference) & (gain < level))[0]
        if below.size == 0:
            raise ValueError(f"response stays within {drop_db} dB up to {freq[-1]:.4g} Hz")
        index = below[0]
        pair = [index - 1, index]
    elif side == "low":
        below = np.nonzero((freq < f_reference) & (gain < level))[0]
        if below.size == 0:
            raise ValueError(f"response stays within {drop_db} dB down to {freq[0]:.4g} Hz")
        index = below[-1]
        pair = [index, index + 1]
    else:
        raise ValueError("side must be 'low' or 'high'")
    x = (level - gain[pair[0]]) / (gain[pair[1]] - gain[pair[0]])
    return float(np.exp(log_f[pair[0]] + x * (log_f[pair[1]] - log_f[pair[0]])))


def largest_difference_db(freq, first, second, f_low, f_high):
    """Largest |dB(first) - dB(second)| over the band, both on the same grid"""
    freq, first = _sorted_grid(freq, first, "frequency")
    _, second = _sorted_grid(real_axis(freq), second, "frequency")
    band = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(band) < 2 or freq[0] > f_low * (1 + 1e-6) or freq[-1] < f_high * (1 - 1e-6):
        raise ValueError(f"data do not cover {f_low:.4g} to {f_high:.4g} Hz")
    return float(np.max(np.abs(db(first[band]) - db(second[band]))))


# S-parameters

def photodiode_transimpedance(network, c_junction=150e-15, r_series=20.0):
    """Transimpedance from a photodiode's Norton current into port 2's own termination.

    The photodiode is the current source across its junction capacitance, behind its series
    resistance, driving port 1. Port 2 stays loaded by its reference impedance.
    """
    z = network.z
    z_load = network.z0[:, 1]
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    z_in = z11 - z12 * z21 / (z22 + z_load)
    v2_per_i1 = z21 * z_load / (z22 + z_load)

    z_junction = 1 / (2j * np.pi * network.f * c_junction)
    i1_per_iphoto = z_junction / (z_junction + r_series + z_in)
    return v2_per_i1 * i1_per_iphoto


def formula_50ohm(network):
    """Z0·S21/(1 − S11), the transimpedance for a 50 ohm source"""
    s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
    return network.z0[:, 0] * s21 / (1 - s11)


# Loop gain

def double_injection_loop_gain(v_driver, v_load, i_load, i_injected=1.0):
    """Middlebrook's loop gain from a voltage and a current injection at one break point.

    v_driver and v_load are the voltages either side of the series source in the voltage run.
    i_load is the current through the series source towards the load side in the current run,
    with i_injected pushed into the driver side of the break.
    """
    t_voltage = -np.asarray(v_driver) / np.asarray(v_load)
    t_current = i_injected / np.asarray(i_load) - 1
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


@dataclass
class Margins:
    phase_margin_deg: float
    unity_hz: float
    unity_crossings_hz: list
    gain_margin_db: float | None
    phase_crossover_hz: float | None


def loop_margins(freq, loop_gain):
    """Phase margin at the highest unity crossing, and the gain margin.

    The loop gain is the return ratio, positive at its peak for negative feedback. The phase is
    unwrapped from that peak, so a loop that is still above unity at the top of the grid, or
    one whose peak has the wrong sign, is refused rather than read.
    """
    freq, gain = _sorted_grid(freq, np.asarray(loop_gain, dtype=complex), "frequency")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    gain_db = db(gain)
    phase = np.unwrap(np.angle(gain))
    peak = int(np.argmax(gain_db))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if abs(phase[peak]) > np.pi / 2:
        raise ValueError(
            f"loop gain has {np.degrees(phase[peak]):.0f} deg at its peak: not negative feedback")
    log_f = np.log(freq)

    above = gain_db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity")

    def at(index, values, level):
        x = (level - values[index]) / (values[index + 1] - values[index])
        return x, np.exp(log_f[index] + x * (log_f[index + 1] - log_f[index]))

    unity = []
    for index in crossings:
        unity.append(float(at(index, gain_db, 0.0)[1]))
    last = crossings[-1]
    if not above[last]:
        raise ValueError(f"loop gain is still above unity at {freq[-1]:.4g} Hz")
    x, f_unity = at(last, gain_db, 0.0)
    phase_unity = phase[last] + x * (phase[last + 1] - phase[last])
    phase_margin = 180 + np.degrees(phase_unity)

    # gain margin: the worst phase crossing of an odd multiple of 180 deg above the peak
    turns = np.floor((phase + np.pi) / (2 * np.pi))
    gain_margin, f_phase = None, None
    for index in range(peak, freq.size - 1):
        if turns[index] != turns[index + 1]:
            level = -np.pi + 2 * np.pi * max(turns[index], turns[index + 1])
            x, f_cross = at(index, phase, level)
            margin = -(gain_db[index] + x * (gain_db[index + 1] - gain_db[index]))
            if gain_margin is None or margin < gain_margin:
                gain_margin, f_phase = float(margin), float(f_cross)
    return Margins(float(phase_margin), float(f_unity), unity, gain_margin, f_phase)


def swing_ratio(values):
    """Half the peak-to-peak swing over the mean, for a waveform of whole periods"""
    values = np.real(np.asarray(values, dtype=complex))
    if values.size < 2:
        raise ValueError("swing_ratio needs at least two samples")
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError(f"swing_ratio needs a positive mean, got {mean:.3g}")
    return float(np.max(values) - np.min(values)) / 2 / mean
