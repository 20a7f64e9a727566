from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from onepeak import model

DESIGN = model.Parameters(
    a0=8.0, f_amplifier=20e9, r_feedback=660.0, c_feedback=10e-15, c_input=200e-15,
    g_input=1e-3, r_termination=50.0, r_load=50.0, f_low=0.5e6, g1=0.12, g2=2.3, g3=30.0,
    noise_a=1e-22, noise_b=1e-41)

# R_F so large that the loop is open, the rest of the input node unchanged
OPEN = replace(DESIGN, r_feedback=1e12, c_feedback=0.0)


def db(value):
    return 20 * np.log10(np.abs(value))


def node_solution(p, frequency, photocurrent=0.0, collector_current=0.0):
    """V(in) and V(out) by nodal analysis of in, fb and out, with the amplifier as a source

    The amplifier sets fb = -(A / g1) (g1 V(in) + i_c), where i_c is Q1's nonlinear current.
    """
    s = 2j * np.pi * frequency
    gain = p.a0 / (1 + s / (2 * np.pi * p.f_amplifier))
    y_feedback = 1 / p.r_feedback + s * p.c_feedback
    y_ground = p.g_input + s * p.c_input
    g_termination, g_load = 1 / p.r_termination, 1 / p.r_load
    # unknowns: V(in), V(fb), V(out), current out of the amplifier into fb
    matrix = np.array([
        [y_ground + y_feedback, -y_feedback, 0, 0],
        [-y_feedback, y_feedback + g_termination, -g_termination, -1],
        [0, -g_termination, g_termination + g_load, 0],
        [gain, 1, 0, 0]])
    sources = [photocurrent, 0, 0, -gain / p.g1 * collector_current]
    v_in, _, v_out, _ = np.linalg.solve(matrix, sources)
    return v_in, v_out


# Transimpedance

def test_mid_band_transimpedance():
    divider = 50 / (50 + 50)
    expected = divider * 8 / (1e-3 + 9 / 660)
    assert model.z0(DESIGN) == pytest.approx(expected, rel=1e-12)


def test_transimpedance_against_node_equations():
    _, v_out = node_solution(DESIGN, 1e9, photocurrent=1.0)
    found = model.transimpedance(DESIGN, 1e9)
    assert db(found) == pytest.approx(db(v_out), abs=0.01)
    assert np.degrees(np.angle(found / v_out)) == pytest.approx(0, abs=0.1)


def test_low_corner_is_3db_down():
    far = replace(DESIGN, f_amplifier=1e13, c_input=1e-18, c_feedback=0.0, f_low=1e6)
    mid_band = 0.5 * 8 / (1e-3 + 9 / 660)
    assert db(model.transimpedance(far, 1e6)) == pytest.approx(db(mid_band) - 10 * np.log10(2), abs=0.05)


# Distortion with the loop open

def base_amplitude(p, frequency, photocurrent):
    """Q1's base swing with the loop open: the photocurrent into the input node alone"""
    y_input = p.g_input + 1 / p.r_feedback + 2j * np.pi * frequency * (p.c_input + p.c_feedback)
    return photocurrent / abs(y_input)


def test_open_loop_harmonics_follow_the_cubic():
    volts = base_amplitude(OPEN, 1e3, 10e-6)
    assert volts == pytest.approx(10e-3, rel=1e-6)
    assert model.hd2_dbc(OPEN, 1e3, 10e-6) == pytest.approx(db(0.5 * 2.3 / 0.12 * volts), abs=0.1)
    assert model.hd3_dbc(OPEN, 1e3, 10e-6) == pytest.approx(db(0.25 * 30 / 0.12 * volts**2), abs=0.1)


def test_open_loop_intermodulation_follows_the_cubic():
    first, second = base_amplitude(OPEN, 1e3, 10e-6), base_amplitude(OPEN, 1.1e3, 10e-6)
    expected = db(0.75 * 30 / 0.12 * first * second)
    assert model.im3_dbc(OPEN, 1e3, 1.1e3, 10e-6) == pytest.approx(expected, abs=0.1)


def test_loop_lowers_hd3_by_return_difference():
    closed = replace(DESIGN, g2=0.0)
    opened = replace(OPEN, g2=0.0)
    s = 2j * np.pi * 1e3
    volts = 2e-3

    # photocurrents that give the same base swing
    y_input = closed.g_input + s * closed.c_input + 1 / closed.r_feedback + s * closed.c_feedback
    gain = closed.a0 / (1 + s / (2 * np.pi * closed.f_amplifier))
    loop_gain = (1 / closed.r_feedback + s * closed.c_feedback) * gain / y_input
    closed_current = volts * abs(y_input * (1 + loop_gain))
    open_current = volts * abs(opened.g_input + 1 / opened.r_feedback + s * opened.c_input)

    assert model.return_difference(closed, s) == pytest.approx(1 + loop_gain, rel=1e-9)
    lowered = model.hd3_dbc(opened, 1e3, open_current) - model.hd3_dbc(closed, 1e3, closed_current)
    assert lowered == pytest.approx(db(model.return_difference(closed, s)), abs=0.1)
    assert lowered > 10


# Volterra kernels against a static solution of the loop

def static_harmonics(p, photocurrent, samples=64):
    """HD2 and HD3 in dBc at the load, solving the loop at DC for every sample of a cosine"""
    y_input = p.g_input + 1 / p.r_feedback
    y_feedback = 1 / p.r_feedback

    def collector(v):
        return p.g1 * v + p.g2 * v**2 + p.g3 * v**3

    def balance(v, current):
        return y_input * v + y_feedback * p.a0 / p.g1 * collector(v) - current

    drive = photocurrent * np.cos(2 * np.pi * np.arange(samples) / samples)
    base = np.array([brentq(balance, -10e-3, 10e-3, args=(current,), xtol=1e-18, rtol=1e-15)
                     for current in drive])
    load = -p.r_load / (p.r_load + p.r_termination) * p.a0 / p.g1 * collector(base)
    spectrum = np.abs(np.fft.rfft(load))
    return db(spectrum[2] / spectrum[1]), db(spectrum[3] / spectrum[1])


# The tone is kept at 10 uA because the series' own truncation grows as its square. At 30 uA
# with g3 < 0 the fourth and fifth orders already move HD2 and HD3 by 0.09 and 0.14 dB.
@pytest.mark.parametrize("g3", [30.0, -30.0])
def test_kernels_against_static_loop(g3):
    p = replace(DESIGN, g3=g3)
    hd2, hd3 = static_harmonics(p, 10e-6)
    assert model.hd2_dbc(p, 1e3, 10e-6) == pytest.approx(hd2, abs=0.05)
    assert model.hd3_dbc(p, 1e3, 10e-6) == pytest.approx(hd3, abs=0.05)


# Two tones

def third_order_products(p, f1, f2, amplitude):
    """IM3 in dBc at 2 f1 - f2 and 2 f2 - f1, each against the tone beside it, for g2 = 0

    Each product is the node solution for Q1's current 3/4 g3 V^2 V* at its own frequency.
    """
    v1, out1 = node_solution(p, f1, photocurrent=amplitude)
    v2, out2 = node_solution(p, f2, photocurrent=amplitude)
    _, lower = node_solution(p, 2 * f1 - f2, collector_current=0.75 * p.g3 * v1**2 * np.conj(v2))
    _, upper = node_solution(p, 2 * f2 - f1, collector_current=0.75 * p.g3 * v2**2 * np.conj(v1))
    return db(lower / out1), db(upper / out2)


# The loop weakens with frequency in the first set, and the second rings near the lower product.
@pytest.mark.parametrize("p, larger", [
    (replace(DESIGN, g2=0.0), "upper"),
    (replace(DESIGN, g2=0.0, f_amplifier=1e9, c_feedback=0.0, c_input=800e-15, g_input=0.0), "lower"),
])
def test_im3_takes_the_larger_product(p, larger):
    lower, upper = third_order_products(p, 2.0e9, 2.5e9, 100e-6)
    assert abs(upper - lower) > 3
    assert (upper > lower) == (larger == "upper")
    assert model.im3_dbc(p, 2.0e9, 2.5e9, 100e-6) == pytest.approx(max(lower, upper), abs=0.01)
    assert model.im3_dbc(p, 2.5e9, 2.0e9, 100e-6) == pytest.approx(max(lower, upper), abs=0.01)


# Intercept and dynamic range

def test_im3_at_intercept_is_0dbc():
    amplitude = model.iip3_amplitude(DESIGN, 2.40e9, 2.41e9)
    assert model.im3_dbc(DESIGN, 2.40e9, 2.41e9, amplitude) == pytest.approx(0.0, abs=0.01)


# With no poles and no feedback, IIP3 is where 3/4 (g3/g1) V^2 reaches 1 at V = I / g_input
FLAT = replace(OPEN, c_input=0.0, f_amplifier=1e15, noise_a=1e-22, noise_b=1e-40)
FLAT_IIP3 = np.sqrt(4 * 0.12 / (3 * 30)) * (1e-3 + 1e-12)


def flat_sfdr(noise_hz, bandwidth):
    noise_power = (1e-22 + 1e-40 * noise_hz**2) * bandwidth
    return 2 / 3 * 10 * np.log10(FLAT_IIP3**2 / 2 / noise_power)


def test_intercept_by_hand():
    assert model.iip3_amplitude(FLAT, 2.40e9, 2.41e9) == pytest.approx(FLAT_IIP3, rel=1e-4)


def test_sfdr_by_hand():
    assert model.sfdr_db(FLAT, 2.40e9, 2.41e9, 20e6) == pytest.approx(flat_sfdr(2.39e9, 20e6), abs=0.01)
    assert model.sfdr_db(FLAT, 1.0e9, 1.5e9, 1.0) == pytest.approx(flat_sfdr(0.5e9, 1.0), abs=0.01)


def test_sfdr_with_swapped_tones():
    assert model.sfdr_db(FLAT, 1.5e9, 1.0e9, 1.0) == pytest.approx(flat_sfdr(0.5e9, 1.0), abs=0.01)


# Noise

def test_noise_density_and_average():
    # pytest.approx adds 1e-12 of absolute slack, so these tiny values are compared as ratios
    assert model.noise_density(DESIGN, 3e9) / np.sqrt(1e-22 + 1e-41 * 9e18) == pytest.approx(1, rel=1e-12)
    mean_square, _ = quad(lambda f: model.noise_density(DESIGN, f) ** 2, 20e6, 6e9)
    expected = np.sqrt(mean_square / (6e9 - 20e6))
    assert model.noise_average(DESIGN, 20e6, 6e9) / expected == pytest.approx(1, rel=1e-3)


def test_fit_noise_exact_and_scattered():
    freq = np.linspace(20e6, 6e9, 300)
    density = np.sqrt(1e-22 + 1e-41 * freq**2)
    a, b = model.fit_noise(freq, density)
    assert (a / 1e-22, b / 1e-41) == pytest.approx((1, 1), rel=1e-3)

    scatter = 1 + 0.01 * np.random.default_rng(3).standard_normal(freq.size)
    a, b = model.fit_noise(freq, density * scatter)
    assert (a / 1e-22, b / 1e-41) == pytest.approx((1, 1), rel=0.05)
