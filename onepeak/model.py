"""Behavioural model of onepeak: transimpedance, input noise and Q1's distortion inside the shunt loop."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each from a block testbench.

    The amplifier from in to fb is A(s) = a0 / (1 + s / (2 pi f_amplifier)), inverting.
    Q1's collector current about its bias is g1 v + g2 v^2 + g3 v^3 in its base voltage v.
    """

    a0: float
    f_amplifier: float
    r_feedback: float
    c_feedback: float
    c_input: float
    g_input: float
    r_termination: float
    r_load: float
    f_low: float
    g1: float
    g2: float
    g3: float
    noise_a: float
    noise_b: float


def _s(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


# Linear parts

def amplifier_gain(p, s):
    return p.a0 / (1 + s / (2 * np.pi * p.f_amplifier))


def feedback_admittance(p, s):
    return 1 / p.r_feedback + s * p.c_feedback


def input_admittance(p, s):
    """Everything at in but the feedback path's (1 + A) share"""
    return s * p.c_input + p.g_input + feedback_admittance(p, s)


def output_divider(p):
    return p.r_load / (p.r_load + p.r_termination)


def return_difference(p, s):
    """1 + loop gain of the shunt loop"""
    return 1 + feedback_admittance(p, s) * amplifier_gain(p, s) / input_admittance(p, s)


def input_node_denominator(p, s):
    """D(s): photocurrent over V(in)"""
    return input_admittance(p, s) + feedback_admittance(p, s) * amplifier_gain(p, s)


# Closed loop: Z_T(s) = Z_0 s/(s + w_l) w_n^2/(s^2 + s w_n/Q + w_n^2)

def z0(p):
    """Mid-band transimpedance into the load, in ohm (the output is inverted)"""
    return output_divider(p) * p.a0 / (p.g_input + (1 + p.a0) / p.r_feedback)


def natural_frequency(p):
    """w_n in rad/s"""
    w_a = 2 * np.pi * p.f_amplifier
    c_total = p.c_input + p.c_feedback
    return np.sqrt(w_a * (p.g_input + (1 + p.a0) / p.r_feedback) / c_total)


def quality_factor(p):
    w_a = 2 * np.pi * p.f_amplifier
    c_total = p.c_input + p.c_feedback
    damping = w_a + (p.g_input + 1 / p.r_feedback + p.c_feedback * p.a0 * w_a) / c_total
    return natural_frequency(p) / damping


def transimpedance(p, frequency):
    """Complex Z_T from the photocurrent to the load, in ohm"""
    s = _s(frequency)
    w_n = natural_frequency(p)
    high = w_n**2 / (s**2 + s * w_n / quality_factor(p) + w_n**2)
    low = s / (s + 2 * np.pi * p.f_low)
    return -z0(p) * low * high


# Input noise

def noise_density(p, frequency):
    """Input-referred noise current, A/rtHz: i_n^2 = a + b f^2"""
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt(p.noise_a + p.noise_b * frequency**2)


def noise_average(p, f_low, f_high):
    """rms average of the density over a band"""
    mean_square = p.noise_a + p.noise_b * (f_high**3 - f_low**3) / (3 * (f_high - f_low))
    return float(np.sqrt(mean_square))


def fit_noise(frequency, density):
    """a and b by least squares on the power density"""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    # scaled to 1 GHz and the band's mean power, for a well-conditioned solve
    scale = np.mean(power)
    design = np.column_stack([np.ones_like(frequency), (frequency / 1e9) ** 2])
    (a, b), *_ = np.linalg.lstsq(design, power / scale, rcond=None)
    return float(a * scale), float(b * scale / 1e18)


# Volterra kernels of V(in) against the photocurrent
# Q1's nonlinear current is a source in parallel with g1 v at its collector. It
# reaches in through the loop as T_x = -Y_f Z_L / D, with Z_L = A / g1 the
# collector-to-fb transimpedance, and the load as -k Z_L Y_a / D.

def _collector_to_input(p, s):
    return -feedback_admittance(p, s) * amplifier_gain(p, s) / (p.g1 * input_node_denominator(p, s))


def _collector_to_output(p, s):
    z_collector = amplifier_gain(p, s) / p.g1
    return -output_divider(p) * z_collector * input_admittance(p, s) / input_node_denominator(p, s)


def h1(p, s):
    return 1 / input_node_denominator(p, s)


def _second_order_current(p, s1, s2):
    return p.g2 * h1(p, s1) * h1(p, s2)


def h2(p, s1, s2):
    return _collector_to_input(p, s1 + s2) * _second_order_current(p, s1, s2)


def _third_order_current(p, s1, s2, s3):
    cubic = p.g3 * h1(p, s1) * h1(p, s2) * h1(p, s3)
    mixed = (2 * p.g2 / 3) * (h1(p, s1) * h2(p, s2, s3) + h1(p, s2) * h2(p, s1, s3)
                              + h1(p, s3) * h2(p, s1, s2))
    return cubic + mixed


def output_h1(p, s):
    return -output_divider(p) * amplifier_gain(p, s) * h1(p, s)


def output_h2(p, s1, s2):
    return _collector_to_output(p, s1 + s2) * _second_order_current(p, s1, s2)


def output_h3(p, s1, s2, s3):
    return _collector_to_output(p, s1 + s2 + s3) * _third_order_current(p, s1, s2, s3)


# Distortion at the load, tone amplitudes in A peak

def _dbc(ratio):
    return float(20 * np.log10(np.abs(ratio)))


def hd2_dbc(p, frequency, amplitude):
    s = _s(frequency)
    return _dbc(0.5 * output_h2(p, s, s) * amplitude / output_h1(p, s))


def hd3_dbc(p, frequency, amplitude):
    s = _s(frequency)
    return _dbc(0.25 * output_h3(p, s, s, s) * amplitude**2 / output_h1(p, s))


def im3_dbc(p, f1, f2, amplitude):
    """Larger of the products at 2 f1 - f2 and 2 f2 - f1, each against the tone beside it"""
    s1, s2 = _s(f1), _s(f2)
    lower = 0.75 * output_h3(p, s1, s1, -s2) * amplitude**2 / output_h1(p, s1)
    upper = 0.75 * output_h3(p, s2, s2, -s1) * amplitude**2 / output_h1(p, s2)
    return max(_dbc(lower), _dbc(upper))


def im2_dbc(p, f1, f2, amplitude):
    """Larger of the products at f2 - f1 and f1 + f2, against the first tone"""
    s1, s2 = _s(f1), _s(f2)
    difference = output_h2(p, s2, -s1) * amplitude / output_h1(p, s1)
    total = output_h2(p, s1, s2) * amplitude / output_h1(p, s1)
    return max(_dbc(difference), _dbc(total))


def iip3_amplitude(p, f1, f2):
    """Tone amplitude at which the extrapolated IM3 equals the tone, A peak"""
    im3_at_unit = 10 ** (im3_dbc(p, f1, f2, 1.0) / 20)
    return float(1 / np.sqrt(im3_at_unit))


def sfdr_db(p, f1, f2, bandwidth):
    """Spurious-free dynamic range in a bandwidth, noise taken at the lower IM3 product"""
    lower_product = min(2 * f1 - f2, 2 * f2 - f1)
    noise_power = noise_density(p, lower_product) ** 2 * bandwidth
    intercept_power = iip3_amplitude(p, f1, f2) ** 2 / 2
    return float(2 / 3 * 10 * np.log10(intercept_power / noise_power))
