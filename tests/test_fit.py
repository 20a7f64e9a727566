import numpy as np
import pytest
from conftest import write_raw

from onepeak import fit
from onepeak.rawfile import RawFileError

BAD_INPUT = (fit.FitError, RawFileError)


# Amplifier gain

def single_pole(freq, a0=8.2, f_pole=22e9):
    return a0 / (1 + 1j * freq / f_pole)


def test_amplifier_gain_and_pole():
    freq = np.logspace(8, 10, 41)
    a0, f_pole = fit.fit_amplifier(freq, single_pole(freq), 100e6, 10e9)
    assert a0 == pytest.approx(8.2, rel=0.01)
    assert f_pole == pytest.approx(22e9, rel=0.01)

    # the core testbench's grid, wider than the band and falling here
    freq = np.logspace(6, np.log10(50e9), 95)[::-1]
    assert fit.fit_amplifier(freq, single_pole(freq), 100e6, 10e9) == pytest.approx((8.2, 22e9), rel=0.01)


def test_amplifier_refuses_wrong_gain():
    freq = np.logspace(8, 10, 41)
    with pytest.raises(fit.FitError):
        fit.fit_amplifier(freq, -single_pole(freq), 100e6, 10e9)
    with pytest.raises(fit.FitError):
        fit.fit_amplifier(freq, np.conj(single_pole(freq)), 100e6, 10e9)
    with pytest.raises(fit.FitError, match="fewer than 3"):
        fit.fit_amplifier([50e6, 1e9, 5e9, 20e9], single_pole(np.array([50e6, 1e9, 5e9, 20e9])),
                          100e6, 10e9)


# Q1's cubic

CUBIC = (0.12, 2.3, 30.0)


def sweep(g1, g2, g3, stop=6e-9, phase=0.0):
    """the core testbench's record: 15 mV at 1 GHz on Q1's base, 1 ps steps"""
    time = np.arange(round(stop / 1e-12) + 1) * 1e-12
    drive = 15e-3 * np.sin(2 * np.pi * 1e9 * time + phase)
    return time, drive, 3.2e-3 + g1 * drive + g2 * drive**2 + g3 * drive**3


@pytest.mark.parametrize("g3", [30.0, -30.0])
@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_cubic_from_sine(g3, phase):
    found = fit.fit_cubic(*sweep(0.12, 2.3, g3, phase=phase), 1e9, 5)
    assert found == pytest.approx((0.12, 2.3, g3), rel=1e-3)


def test_cubic_refuses_bad_record():
    with pytest.raises((fit.FitError, ValueError), match="shorter"):
        fit.fit_cubic(*sweep(*CUBIC, stop=4e-9), 1e9, 5)

    time, drive, current = sweep(*CUBIC)
    current[5000] = np.nan
    with pytest.raises((fit.FitError, ValueError), match="NaN"):
        fit.fit_cubic(time, drive, current, 1e9, 5)
    with pytest.raises(fit.FitError, match="no fundamental"):
        fit.fit_cubic(time, np.zeros_like(time), current, 1e9, 5)


# Cancellation loop corner

def test_low_corner_of_integrator():
    freq = np.logspace(3, 9, 61)
    assert fit.low_corner(freq, 0.7e6 / (1j * freq)) == pytest.approx(0.7e6, rel=0.01)


@pytest.mark.parametrize("magnitude", [
    lambda freq: np.full(freq.size, 0.5),
    lambda freq: np.full(freq.size, 20.0),
    lambda freq: freq / 0.7e6,
])
def test_low_corner_needs_a_crossing(magnitude):
    freq = np.logspace(3, 9, 61)
    with pytest.raises(fit.FitError, match="does not fall through 1"):
        fit.low_corner(freq, magnitude(freq))


# Block results

def ac_frequency():
    return np.logspace(6, np.log10(50e9), 95) + 0j


def core_files(cut=None):
    """the core testbench's raw files, each plot as {vector: values}"""
    freq = ac_frequency()
    time, drive, current = sweep(*CUBIC)
    noise_freq = np.linspace(10e6, 7e9, 350)
    plant_freq = np.logspace(3, 9, 121) + 0j
    files = {
        "core_open.raw": ("AC Analysis", {
            "frequency": freq,
            "gain": single_pole(freq),
            "admittance": 0.02 + 2j * np.pi * freq * 300e-15,
            "divider": np.full(freq.size, 0.5 + 0j)}),
        "core_noise.raw": ("Noise Spectral Density Curves", {
            "frequency": noise_freq,
            "inoise_spectrum": np.sqrt(1e-22 + 1e-41 * noise_freq**2)}),
        "core_plant.raw": ("AC Analysis", {
            "frequency": plant_freq,
            "plant": 50 / (1 + 1j * plant_freq / 1e4)}),
        "q1_sweep.raw": ("Transient Analysis", {
            "time": time,
            "q1_drive": drive,
            "q1_current": current}),
    }
    if cut:
        name, vector, action = cut
        vectors = files[name][1]
        if action == "drop":
            del vectors[vector]
        else:
            vectors[vector] = vectors[vector].copy()
            vectors[vector][7] = np.nan
    return files


def write_files(folder, files):
    for name, (plot, vectors) in files.items():
        write_raw(folder / name, [(plot, vectors)])
    return folder


def devices_files():
    freq = np.array([1e9 + 0j])
    return {"devices.raw": ("AC Analysis", {
        "frequency": freq,
        "y_rf": np.array([1 / 660 + 0j]),
        "y_cf": np.array([2j * np.pi * 1e9 * 10e-15]),
        "y_rbt": np.array([1 / 50 + 0j]),
        "y_pd": np.array([1 / (20 + 1 / (2j * np.pi * 1e9 * 150e-15))])})}


def test_read_core(tmp_path):
    core = fit.read_core(*[write_files(tmp_path, core_files())] * 2)
    freq, gain = core["open"]
    assert gain == pytest.approx(single_pole(freq), rel=1e-12)
    noise_freq, density = core["noise"]
    assert noise_freq.min() >= 20e6 and noise_freq.max() <= 6e9
    assert density / np.sqrt(1e-22 + 1e-41 * noise_freq**2) == pytest.approx(1, rel=1e-12)
    assert core["cubic"] == pytest.approx(CUBIC, rel=1e-3)


def test_read_devices(tmp_path):
    devices = fit.read_devices(write_files(tmp_path, devices_files()))
    assert 1 / devices["y_rf"].real == pytest.approx(660, rel=1e-12)
    assert devices["y_cf"].imag / (2 * np.pi * 1e9 * 10e-15) == pytest.approx(1, rel=1e-12)


@pytest.mark.parametrize("cut", [
    ("core_open.raw", "admittance", "drop"),
    ("core_noise.raw", "inoise_spectrum", "drop"),
    ("q1_sweep.raw", "q1_current", "drop"),
    ("core_open.raw", "gain", "nan"),
    ("core_plant.raw", "plant", "nan"),
    ("q1_sweep.raw", "q1_drive", "nan"),
])
def test_core_with_bad_vector_fails(tmp_path, cut):
    with pytest.raises(BAD_INPUT):
        fit.read_core(*[write_files(tmp_path, core_files(cut))] * 2)


@pytest.mark.parametrize("name", ["core_open.raw", "core_noise.raw", "core_plant.raw", "q1_sweep.raw"])
def test_core_with_missing_or_truncated_file_fails(tmp_path, name):
    path = write_files(tmp_path, core_files()) / name
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 100])
    with pytest.raises(BAD_INPUT):
        fit.read_core(tmp_path, tmp_path)
    path.unlink()
    with pytest.raises(BAD_INPUT):
        fit.read_core(tmp_path, tmp_path)


def test_devices_with_bad_file_fails(tmp_path):
    files = devices_files()
    path = write_files(tmp_path, files) / "devices.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BAD_INPUT):
        fit.read_devices(tmp_path)

    del files["devices.raw"][1]["y_pd"]
    write_files(tmp_path, files)
    with pytest.raises(BAD_INPUT, match="y_pd"):
        fit.read_devices(tmp_path)

    files = devices_files()
    files["devices.raw"][1]["y_rf"] = np.array([np.nan + 0j])
    write_files(tmp_path, files)
    with pytest.raises(BAD_INPUT):
        fit.read_devices(tmp_path)

    files["devices.raw"][1]["y_rf"] = np.array([-1 / 660 + 0j])
    write_files(tmp_path, files)
    with pytest.raises(fit.FitError, match="conductance"):
        fit.read_devices(tmp_path)

    path.unlink()
    with pytest.raises(BAD_INPUT):
        fit.read_devices(tmp_path)


# Testbench logs

LOG = """servo_error_uv = 1.234000e+00
v_in_v = 8.912300e-01
v_in_v_max = 9.9
zt_1ghz_dbohm       =  4.948724e+01
"""


def test_figure_from_log():
    assert fit.figure_from_log(LOG, "v_in_v") == pytest.approx(0.89123, rel=1e-12)
    assert fit.figure_from_log(LOG, "zt_1ghz_dbohm") == pytest.approx(49.48724, rel=1e-12)


@pytest.mark.parametrize("log", [
    "supply_mw = 44.6\n",
    LOG + "v_in_v = 8.9e-01\n",
    "v_in_v = nan\n",
    "v_in_v = -nan\n",
    "v_in_v = inf\n",
])
def test_figure_from_log_fails(log):
    with pytest.raises((fit.FitError, ValueError)):
        fit.figure_from_log(log, "v_in_v")


# Deck parameters

DECK = """* title
.param ipd = 0
.param ipdx=2 tone_amp=300u xipd=3
.csparam ipd_bench = {ipd}
xpd in_pd vcc photodiode dc={ipd} ac=1"""


def test_set_one_parameter_of_several():
    text = fit._set_parameters(".param ipd=1m tone_amp=300u\n.param vdd=2.5", {"tone_amp": 1e-4})
    assert text == ".param ipd=1m tone_amp=0.0001\n.param vdd=2.5"
    text = fit._set_parameters(DECK, {"ipd": 1e-3})
    assert text == DECK.replace(".param ipd = 0", ".param ipd=0.001")


def test_parameter_absent_or_twice_fails():
    with pytest.raises(fit.FitError, match="0 times"):
        fit._set_parameters(DECK, {"vcm": 0.9})
    with pytest.raises(fit.FitError, match="2 times"):
        fit._set_parameters(DECK + "\n.param tone_amp=150u", {"tone_amp": 1e-4})
    with pytest.raises(fit.FitError, match="2 times"):
        fit._set_parameters(".param ipd=1m ipd=2m", {"ipd": 0.0})


def test_parameter_from_numpy_value():
    assert fit._set_parameters(".param ipd=0", {"ipd": np.float64(1e-3)}) == ".param ipd=0.001"


def test_q1_deck_holds_q1_as_drawn():
    title, body = fit.q1_deck(0.834, 1.069)
    units = [line for line in body.splitlines() if line.endswith("npn13G2 Nx=1")]
    assert len(units) == 8
    assert all(line.split()[1:3] == ["collector", "base"] for line in units)
    assert "vbase base 0 dc 0.834 sin(0.834 0.015 1e+09)" in body
    assert "vcollector collector 0 dc 1.069" in body


def test_devices_deck_takes_sizes_from_the_core():
    _, body = fit.devices_deck()
    assert "xrf drive_xrf 0 0 rppd w=2u l=4.8u" in body
    assert "xcf drive_xcf 0 cap_cmim w=2.5u l=2.5u" in body
    assert "xrbt drive_xrbt 0 0 rppd w=6u l=0.89u" in body
