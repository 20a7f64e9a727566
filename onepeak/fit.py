"""Model bench: block testbenches at one corner, the model's fit and its figures: python3 -m onepeak.fit"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from onepeak import measure, model
from onepeak.post import NOISE_BAND_HZ, SETTLED_PERIODS, TONE_HZ
from onepeak.rawfile import RawFileError, only_plot, vector

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
CORE = CIRCUITS / "onepeak_core.spice"
TOP_LEVEL = CIRCUITS / "onepeak.spice"

ZT_HZ = 1e9
HD3_AMPLITUDE = 300e-6
TWO_TONES_HZ = (2.40e9, 2.41e9)
TWO_TONE_AMPLITUDE = 150e-6
DISTORTION_IPD = 1e-3
CHANNEL_HZ = 20e6
GAIN_BAND_HZ = (100e6, 3e9)
SWEEP_V = 15e-3
SWEEP_HZ = 1e9
SWEEP_PERIODS = 5
LOAD_OHM = 50.0


class FitError(Exception):
    pass


# Decks

def _inline(path):
    """Deck text with every .include replaced by the file, paths relative to the includer

    Leaf cells are left out, since $SIGNOFF_NETLIST brings them at the corner's view.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = (Path(path).parent / match.group(1)).resolve()
            if included.parent != CIRCUITS or included == TOP_LEVEL:
                lines.append(_inline(included))
        else:
            lines.append(line)
    return "\n".join(lines)


def _set_parameters(text, values):
    """Sets .param values, one definition of each name in the deck"""
    lines = text.split("\n")
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){name}\s*=\s*\S+", re.IGNORECASE)
        found = 0
        for index, line in enumerate(lines):
            if line.lstrip().lower().startswith(".param"):
                lines[index], count = pattern.subn(f"{name}={float(value):.10g}", line)
                found += count
        if found != 1:
            raise FitError(f"deck defines .param {name} {found} times, expected once")
    return "\n".join(lines)


def bench_deck(bench, values=None):
    text = _inline(BENCHES / f"{bench}.spice")
    title, body = text.split("\n", 1)
    return title, _set_parameters(body, values or {})


def _spice_init(folder):
    for parent in [folder, *folder.parents]:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise FitError(f"no spice/.spiceinit above {folder}")


def run_deck(folder, name, title, body, environment):
    """Runs one deck with the corner's header and cells in its own folder; returns the folder and log"""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(_spice_init(folder), run / ".spiceinit")
    deck = run / "deck.spice"
    deck.write_text(f"{title}\n.include {environment['SIGNOFF_HEADER']}\n"
                    f".include {environment['SIGNOFF_NETLIST']}\n{body}\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "deck.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise FitError(f"{name}: ngspice failed (exit {result.returncode}): "
                       + "; ".join(errors[:3]))
    return run, log


def figure_from_log(log, name):
    matches = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if len(matches) != 1:
        raise FitError(f"found {len(matches)} values of {name} in the log, expected one")
    value = float(matches[0])
    if not np.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


def device_line(name):
    """Instance line of a core device, for a deck of that device alone"""
    for line in CORE.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == name:
            return tokens
    raise FitError(f"{CORE.name} has no instance {name}")


def devices_deck():
    """R_F, C_F and R_BT as drawn, each alone, and the photodiode, driven at one node"""
    lines = []
    for name in ("xrf", "xcf", "xrbt"):
        tokens = device_line(name)
        kind = next(index for index, token in enumerate(tokens) if token in ("rppd", "cap_cmim"))
        bulk = " 0" if kind == 4 else ""
        lines.append(f"{name} drive_{name} 0{bulk} {' '.join(tokens[kind:])}")
        lines.append(f"v_{name} drive_{name} 0 dc 0 ac 1")
    lines += [
        "xpd drive_pd 0 photodiode dc=0 ac=0",
        "v_xpd drive_pd 0 dc 0 ac 1",
        _inline(BENCHES / "photodiode.spice"),
        ".control",
        "set num_threads=1",
        "ac lin 1 1e9 1e9",
        "let y_rf = -i(v_xrf)",
        "let y_cf = -i(v_xcf)",
        "let y_rbt = -i(v_xrbt)",
        "let y_pd = -i(v_xpd)",
        "write devices.raw y_rf y_cf y_rbt y_pd",
        ".endc",
        ".end",
    ]
    return "* onepeak model devices", "\n".join(lines)


def q1_deck(base_v, collector_v):
    """Q1's units as drawn, alone, at the core's operating point, with a sine on the base"""
    units = [line.split()[0] for line in CORE.read_text().splitlines()
             if line.split()[1:4] == ["e2", "in", "gnd"] and "npn13G2" in line]
    if not units:
        raise FitError(f"{CORE.name} has no unit of Q1 (collector e2, base in)")
    lines = [f"vbase base 0 dc {base_v:.9g} sin({base_v:.9g} {SWEEP_V:g} {SWEEP_HZ:g})",
             f"vcollector collector 0 dc {collector_v:.9g}"]
    lines += [f"{unit} collector base 0 0 npn13G2 Nx=1" for unit in units]
    lines += [
        ".control",
        "set num_threads=1",
        "option reltol=1e-6",
        f"tran 1p {(SWEEP_PERIODS + 1) / SWEEP_HZ:g} 0 1p",
        "let q1_current = -i(vcollector)",
        "let q1_drive = v(base)",
        "write q1_sweep.raw q1_drive q1_current",
        ".endc",
        ".end",
    ]
    return "* onepeak model, Q1 under a sine at its operating point", "\n".join(lines)


# Raw files

def _plot(path, kind):
    try:
        return only_plot(path, kind)
    except OSError as error:
        raise FitError(str(error)) from error


def _vector(plot, name):
    values = np.asarray(vector(plot, name))
    if not np.all(np.isfinite(values)):
        raise FitError(f"vector {name} has values that are not finite")
    return values


def _response(path, name):
    plot = _plot(path, "ac analysis")
    return measure.real_axis(_vector(plot, "frequency"), "frequency"), _vector(plot, name)


def _at(freq, response, f):
    return np.array([measure.value_at(freq, response, x) for x in np.atleast_1d(f)])


# Fits

def fit_amplifier(freq, gain, f_low, f_high):
    """a0 and the pole of A(s) = a0 / (1 + s/w_a), least squares on 1/A over a band"""
    freq = measure.real_axis(freq, "frequency")
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 3:
        raise FitError(f"fewer than 3 gain points from {f_low:.3g} to {f_high:.3g} Hz")
    inverse = 1 / np.asarray(gain)[band]
    w = 2 * np.pi * freq[band]
    c0 = float(np.mean(inverse.real))
    c1 = float(np.sum(w * inverse.imag) / np.sum(w * w))
    if c0 <= 0 or c1 <= 0:
        raise FitError(f"gain does not fit one pole (1/A0 = {c0:.4g}, 1/(A0 w_a) = {c1:.4g})")
    return 1 / c0, c0 / c1 / (2 * np.pi)


def fit_cubic(time, drive, current, frequency, periods):
    """g1, g2, g3 of a current against a sine drive, from its harmonics

    For i = g1 v + g2 v^2 + g3 v^3 and v = V cos(wt), the harmonics are
    g1 V + 3/4 g3 V^3, 1/2 g2 V^2 and 1/4 g3 V^3. Each is taken in phase with
    the drive's own harmonic, so the coefficients are those that best fit the
    device over the drive's swing.
    """
    (drive_1,) = measure.harmonics(time, drive, frequency, periods, [1])
    amplitude = abs(drive_1)
    if amplitude == 0:
        raise FitError("the drive has no fundamental")
    phase = drive_1 / amplitude
    first, second, third = (measure.harmonics(time, current, frequency, periods, [order])[0]
                            / phase**order for order in (1, 2, 3))
    g3 = 4 * third.real / amplitude**3
    g2 = 2 * second.real / amplitude**2
    g1 = (first.real - 0.75 * g3 * amplitude**3) / amplitude
    return g1, g2, g3


def low_corner(freq, loop_gain):
    """Frequency where the cancellation loop's gain falls through 1"""
    freq = measure.real_axis(freq, "frequency")
    magnitude = np.abs(np.asarray(loop_gain))
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise FitError("cancellation loop gain does not fall through 1 inside the grid")
    index = int(np.nonzero(above[:-1] & ~above[1:])[-1][-1])
    f0, f1 = np.log(freq[index]), np.log(freq[index + 1])
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    return float(np.exp(f0 - m0 * (f1 - f0) / (m1 - m0)))


def parameters(core, devices, opamp_gain, lowpass):
    """Model parameters from the core at one photocurrent, the devices and the op-amp"""
    freq, gain = core["open"]
    a0, f_amplifier = fit_amplifier(freq, gain, *GAIN_BAND_HZ)

    r_feedback = 1 / devices["y_rf"].real
    c_feedback = devices["y_cf"].imag / (2 * np.pi * 1e9)
    r_termination = 1 / devices["y_rbt"].real
    y_photodiode = devices["y_pd"]

    # input node at ZT_HZ, less the feedback's share
    y_core = _at(freq, core["admittance"][1], ZT_HZ)[0]
    y_feedback = 1 / r_feedback + 2j * np.pi * ZT_HZ * c_feedback
    rest = y_core - y_feedback * (1 + _at(freq, gain, ZT_HZ)[0])
    c_input = rest.imag / (2 * np.pi * ZT_HZ) + y_photodiode.imag / (2 * np.pi * 1e9)
    g_input = rest.real + y_photodiode.real

    plant_freq, plant = core["plant"]
    opamp_freq, opamp = opamp_gain
    lowpass_freq, lowpass_response = lowpass
    inside = (plant_freq >= max(opamp_freq[0], lowpass_freq[0])) & \
             (plant_freq <= min(opamp_freq[-1], lowpass_freq[-1]))
    loop = (plant[inside] * _at(opamp_freq, opamp, plant_freq[inside])
            * _at(lowpass_freq, lowpass_response, plant_freq[inside]))
    f_low = low_corner(plant_freq[inside], loop)

    g1, g2, g3 = core["cubic"]
    noise_a, noise_b = model.fit_noise(*core["noise"])
    return model.Parameters(
        a0=a0, f_amplifier=f_amplifier, r_feedback=r_feedback, c_feedback=c_feedback,
        c_input=c_input, g_input=g_input, r_termination=r_termination, r_load=LOAD_OHM,
        f_low=f_low, g1=g1, g2=g2, g3=g3, noise_a=noise_a, noise_b=noise_b)


def read_core(folder, q1_folder):
    open_plot = folder / "core_open.raw"
    noise = _plot(folder / "core_noise.raw", "noise spectral density")
    noise_freq = measure.real_axis(_vector(noise, "frequency"), "frequency")
    band = (noise_freq >= NOISE_BAND_HZ[0]) & (noise_freq <= NOISE_BAND_HZ[1])
    sweep = _plot(q1_folder / "q1_sweep.raw", "transient")
    return {
        "open": _response(open_plot, "gain"),
        "admittance": _response(open_plot, "admittance"),
        "plant": _response(folder / "core_plant.raw", "plant"),
        "noise": (noise_freq[band], measure.real_axis(_vector(noise, "inoise_spectrum"))[band]),
        "cubic": fit_cubic(_vector(sweep, "time"), _vector(sweep, "q1_drive"),
                           _vector(sweep, "q1_current"), SWEEP_HZ, SWEEP_PERIODS),
    }


def parameters_from_runs(folder, label):
    """Model parameters at one photocurrent from the block runs that the model bench left in folder"""
    opamp = folder / "opamp" / "opamp.raw"
    return parameters(read_core(folder / f"core_{label}", folder / f"q1_{label}"),
                      read_devices(folder / "devices"), _response(opamp, "aop"),
                      _response(opamp, "lowpass"))


def read_devices(folder):
    plot = _plot(folder / "devices.raw", "ac analysis")
    values = {name: complex(_vector(plot, name)[0]) for name in ("y_rf", "y_cf", "y_rbt", "y_pd")}
    for name in ("y_rf", "y_rbt"):
        if values[name].real <= 0:
            raise FitError(f"{name} has no positive conductance")
    return values


# Figures of the whole model

def transimpedance_figures(p):
    freq = np.logspace(5, np.log10(50e9), 2000)
    response = model.transimpedance(p, freq)
    zt_1ghz = measure.db(measure.value_at(freq, response, ZT_HZ))
    return {
        "zt_model_dbohm": float(zt_1ghz),
        "f_high_ghz": measure.corner_frequency(freq, response, ZT_HZ, "high") / 1e9,
        "f_low_mhz": measure.corner_frequency(freq, response, ZT_HZ, "low") / 1e6,
        "peaking_db": float(np.max(measure.db(response[freq >= 1e6])) - zt_1ghz),
    }


def distortion_figures(p):
    f1, f2 = TWO_TONES_HZ
    return {
        "hd2_dbc": model.hd2_dbc(p, TONE_HZ, HD3_AMPLITUDE),
        "hd3_dbc": model.hd3_dbc(p, TONE_HZ, HD3_AMPLITUDE),
        "im3_dbc": model.im3_dbc(p, f1, f2, TWO_TONE_AMPLITUDE),
        "im2_dbc": model.im2_dbc(p, f1, f2, TWO_TONE_AMPLITUDE),
        "iip3_uapk": 1e6 * model.iip3_amplitude(p, f1, f2),
        "sfdr_db": model.sfdr_db(p, f1, f2, CHANNEL_HZ),
        "sfdr_1hz_db": model.sfdr_db(p, f1, f2, 1.0),
    }


def parameter_figures(p, suffix):
    return {
        f"a0_{suffix}": p.a0,
        f"f_amplifier_ghz_{suffix}": p.f_amplifier / 1e9,
        f"c_input_ff_{suffix}": p.c_input * 1e15,
        f"g1_ma_v_{suffix}": p.g1 * 1e3,
        f"g2_ma_v2_{suffix}": p.g2 * 1e3,
        f"g3_ma_v3_{suffix}": p.g3 * 1e3,
        f"noise_white_pa_{suffix}": np.sqrt(max(p.noise_a, 0.0)) * 1e12,
        f"f_natural_ghz_{suffix}": model.natural_frequency(p) / (2 * np.pi * 1e9),
        f"quality_{suffix}": model.quality_factor(p),
    }


def _print(figures):
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise FitError(f"{name} did not come out as a number ({value})")
        print(f"{name} = {value:.6g}")


def main():
    try:
        environment = {key: os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER",
                                                         "SIGNOFF_NETLIST")}
    except KeyError as error:
        print(f"error: model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        # blocks: core at 0 and at the distortion photocurrent, devices, op-amp
        logs = {}
        for label, ipd in (("ipd0", 0.0), ("ipd1m", DISTORTION_IPD)):
            _, logs[label] = run_deck(folder, f"core_{label}", *bench_deck("core", {"ipd": ipd}),
                                      environment)
            run_deck(folder, f"q1_{label}", *q1_deck(figure_from_log(logs[label], "v_in_v"),
                                                     figure_from_log(logs[label], "q1_vce_v")),
                     environment)
        run_deck(folder, "devices", *devices_deck(), environment)
        vcm = figure_from_log(logs["ipd0"], "v_in_v")
        run_deck(folder, "opamp", *bench_deck("opamp", {"vcm": vcm}), environment)
        quiet = parameters_from_runs(folder, "ipd0")
        lit = parameters_from_runs(folder, "ipd1m")

        # whole circuit, the transistors that the model is held to
        _, ac_log = run_deck(folder, "whole_ac", *bench_deck("ac", {"ipd": 0.0}), environment)
        zt_transistors = figure_from_log(ac_log, "zt_1ghz_dbohm")
        run, _ = run_deck(folder, "whole_hd3", *bench_deck("hd3", {"ipd": DISTORTION_IPD}),
                          environment)
        hd3_plot = _plot(run / "hd3.raw", "transient")
        hd3_transistors = measure.hd3_dbc(_vector(hd3_plot, "time"), _vector(hd3_plot, "load"),
                                          TONE_HZ, SETTLED_PERIODS)

        figures = transimpedance_figures(quiet)
        figures["zt_transistors_dbohm"] = zt_transistors
        figures["zt_error_db"] = abs(figures["zt_model_dbohm"] - zt_transistors)
        figures["noise_avg_pa"] = 1e12 * model.noise_average(quiet, *NOISE_BAND_HZ)
        figures.update(distortion_figures(lit))
        figures["hd3_transistors_dbc"] = hd3_transistors
        figures["hd3_error_db"] = figures["hd3_dbc"] - hd3_transistors
        figures.update(parameter_figures(quiet, "ipd0"))
        figures.update(parameter_figures(lit, "ipd1m"))
        figures["f_low_corner_mhz"] = quiet.f_low / 1e6
        figures["r_feedback_ohm"] = quiet.r_feedback
        figures["r_termination_ohm"] = quiet.r_termination
        figures["c_feedback_ff"] = quiet.c_feedback * 1e15
        _print(figures)
    except (FitError, RawFileError, ValueError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
