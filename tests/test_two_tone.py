import numpy as np
import pytest
from conftest import printed_figures, write_raw

from onepeak import measure, post

TONE1 = 2.40e9
TONE2 = 2.41e9


def uneven_time(stop, seed=5):
    steps = np.random.default_rng(seed).uniform(1e-12, 4e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def cubic(time, amplitude=0.2, a1=1.0, a3=0.3):
    tones = amplitude * (np.sin(2 * np.pi * TONE1 * time) + np.sin(2 * np.pi * TONE2 * time + 0.3))
    return 1.1 + a1 * tones + a3 * tones**3


def lines(time, parts):
    """a sum of sines, each (frequency, peak amplitude, phase)"""
    return sum(peak * np.sin(2 * np.pi * f * time + phase) for f, peak, phase in parts)


# Amplitudes at arbitrary frequencies

def test_amplitudes_of_known_lines():
    time = uneven_time(130e-9)
    parts = [(TONE1, 0.1, 0.2), (TONE2, 0.05, -1.0), (2.39e9, 1e-4, 0.5), (10e6, 2e-3, 1.3)]
    found = measure.tone_amplitudes(time, 0.7 + lines(time, parts), [TONE1, TONE2, 2.39e9, 10e6, 0])
    expected = [peak for _, peak, _ in parts] + [0.7]
    assert np.abs(found) == pytest.approx(expected, rel=1e-4)


def test_amplitude_phase_against_cosine():
    time = uneven_time(200e-9)
    (found,) = measure.tone_amplitudes(time, np.cos(2 * np.pi * TONE1 * time + 0.6), [TONE1], 2)
    assert np.angle(found) == pytest.approx(0.6, abs=1e-3)


# Intermodulation

def test_cubic_third_order_products():
    # a3 x^3 puts 3/4 a3 A^3 at 2 f1 - f2 and 2 f2 - f1 and adds 9/4 a3 A^3 to each tone
    amplitude, a1, a3 = 0.2, 1.0, 0.3
    time = uneven_time(120e-9)
    products = measure.two_tone(time, cubic(time, amplitude, a1, a3), TONE1, TONE2)
    tone = a1 * amplitude + 9 / 4 * a3 * amplitude**3
    expected = 20 * np.log10(3 / 4 * a3 * amplitude**3 / tone)
    assert abs(products.tone1) == pytest.approx(tone, rel=1e-4)
    assert products.im3_low_dbc == pytest.approx(expected, abs=0.01)
    assert products.im3_high_dbc == pytest.approx(expected, abs=0.01)
    assert products.im3_dbc == pytest.approx(expected, abs=0.01)


def test_swapped_tones_give_the_same_products():
    time = uneven_time(120e-9)
    signal = cubic(time) + lines(time, [(TONE1, 0.01, 0.0)])
    forward = measure.two_tone(time, signal, TONE1, TONE2)
    backward = measure.two_tone(time, signal, TONE2, TONE1)
    assert backward.im3_low_dbc == pytest.approx(forward.im3_low_dbc, abs=1e-9)
    assert backward.im3_high_dbc == pytest.approx(forward.im3_high_dbc, abs=1e-9)
    assert backward.tone1 == pytest.approx(forward.tone2, rel=1e-9)
    assert abs(forward.tone1) > abs(forward.tone2)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-40.0, -52.0), (-52.0, -40.0)])
def test_worst_product_is_picked(low_dbc, high_dbc):
    # tones of unequal size, so each product must be taken against its own neighbour
    time = uneven_time(120e-9)
    tone1, tone2 = 0.1, 0.05
    signal = lines(time, [
        (TONE1, tone1, 0.0), (TONE2, tone2, 0.4),
        (2.39e9, tone1 * 10 ** (low_dbc / 20), 1.1), (2.42e9, tone2 * 10 ** (high_dbc / 20), -0.7),
        (10e6, 2e-3, 0.2), (4.81e9, 1e-3, 0.9)])
    products = measure.two_tone(time, signal, TONE1, TONE2)
    assert products.im3_low_dbc == pytest.approx(low_dbc, abs=0.01)
    assert products.im3_high_dbc == pytest.approx(high_dbc, abs=0.01)
    assert products.im3_dbc == pytest.approx(max(low_dbc, high_dbc), abs=0.01)
    tones = 20 * np.log10(np.sqrt(tone1 * tone2))
    assert products.im2_difference_dbc == pytest.approx(20 * np.log10(2e-3) - tones, abs=0.01)
    assert products.im2_sum_dbc == pytest.approx(20 * np.log10(1e-3) - tones, abs=0.01)
    assert products.im2_dbc == pytest.approx(20 * np.log10(2e-3) - tones, abs=0.01)


# Records that must be refused

def test_record_shorter_than_the_window_fails():
    time = uneven_time(90e-9)
    with pytest.raises(ValueError, match="shorter"):
        measure.two_tone(time, cubic(time), TONE1, TONE2)
    time = uneven_time(150e-9)
    with pytest.raises(ValueError, match="shorter"):
        measure.two_tone(time, cubic(time), TONE1, TONE2, periods=2)


def test_nan_sample_fails():
    time = uneven_time(120e-9)
    signal = cubic(time)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.two_tone(time, signal, TONE1, TONE2)


def test_time_going_backwards_fails():
    time = uneven_time(120e-9)
    signal = cubic(time)
    time[5000], time[5001] = time[5001], time[5000]
    with pytest.raises(ValueError, match="not increasing"):
        measure.two_tone(time, signal, TONE1, TONE2)


def test_coarse_steps_and_odd_frequencies_fail():
    time = np.linspace(0, 120e-9, 4001)
    with pytest.raises(ValueError, match="coarse"):
        measure.two_tone(time, cubic(time), TONE1, TONE2)
    time = uneven_time(120e-9)
    with pytest.raises(ValueError, match="whole hertz"):
        measure.tone_amplitudes(time, cubic(time), [TONE1 + 0.5])
    with pytest.raises(ValueError, match="both"):
        measure.two_tone(time, cubic(time), TONE1, TONE1)


# Post script

def write_run(folder, time, load, tones=(TONE1, TONE2, 150e-6, 1)):
    write_raw(folder / "two_tone.raw", [("Transient Analysis", {"time": time, "v(load)": load})])
    names = ["tone1_hz", "tone2_hz", "tone_a", "beat_periods"]
    write_raw(folder / "two_tone_tones.raw",
              [("unknown", {name: np.array([value]) for name, value in zip(names, tones)})])


def run_post(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["two_tone"])
    output = capsys.readouterr()
    return status, printed_figures(output.out), output.err


def test_post_figures(tmp_path, monkeypatch, capsys):
    time = uneven_time(120e-9)
    load = lines(time, [(TONE1, 0.0423, 0.0), (TONE2, 0.0420, 1.0),
                        (2.39e9, 0.0423 * 10 ** (-50 / 20), 0.0), (2.42e9, 0.042 * 10 ** (-47 / 20), 0.0),
                        (10e6, 1e-4, 0.0), (4.81e9, 2e-4, 0.0)])
    write_run(tmp_path, time, load)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["im3_low_dbc"] == pytest.approx(-50, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(-47, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(-47, abs=0.01)
    assert figures["zt_tone_dbohm"] == pytest.approx(20 * np.log10(0.0423 / 150e-6), abs=0.01)
    tones = 20 * np.log10(np.sqrt(0.0423 * 0.0420))
    assert figures["im2_dbc"] == pytest.approx(20 * np.log10(2e-4) - tones, abs=0.01)


def test_post_fails_without_its_tones(tmp_path, monkeypatch, capsys):
    time = uneven_time(120e-9)
    write_run(tmp_path, time, cubic(time))
    (tmp_path / "two_tone_tones.raw").unlink()
    status, figures, error = run_post(monkeypatch, capsys, tmp_path)
    assert status != 0 and not figures
    assert "two_tone_tones.raw" in error


def test_post_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    time = uneven_time(120e-9)
    write_run(tmp_path, time, cubic(time), tones=(TONE1, TONE2, 150e-6, 2))
    status, figures, error = run_post(monkeypatch, capsys, tmp_path)
    assert status != 0 and not figures
    assert "shorter" in error
