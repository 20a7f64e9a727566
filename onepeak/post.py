"""Figures from the raw files that a bench wrote: python3 -m onepeak.post BENCH"""

import os
import sys
from pathlib import Path

import numpy as np

from onepeak import measure, netlist
from onepeak.rawfile import RawFileError, only_plot
from onepeak.rawfile import vector as _vector

TONE_HZ = 1e9
SETTLED_PERIODS = 10
NOISE_BAND_HZ = (20e6, 6e9)
SPARAM_BAND_HZ = (20e6, 6e9)
CHANNELS = ("p", "n")


class BenchError(Exception):
    pass


def _plot(folder, file, kind):
    return only_plot(folder / file, kind)


def _figure(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} did not come out as a number ({value})")
    print(f"{name} = {value:.6g}")


# Benches

def function(folder):
    plot = _plot(folder, "function.raw", "transient")
    time = _vector(plot, "time")
    _figure("zt_dbohm", measure.tone_transimpedance_dbohm(
        time, _vector(plot, "v(load)"), _vector(plot, "iphoto"), TONE_HZ, SETTLED_PERIODS))


def _tone_harmonics(folder, file, signal):
    """Time axis and the fundamental, second and third harmonic in dB of a tone transient"""
    plot = _plot(folder, file, "transient")
    time = measure.real_axis(_vector(plot, "time"))
    levels = measure.db(measure.harmonics(
        time, _vector(plot, signal), TONE_HZ, SETTLED_PERIODS, [1, 2, 3]))
    return plot, time, levels


def hd3(folder):
    plot, time, (fundamental, second, third) = _tone_harmonics(folder, "hd3.raw", "v(load)")
    _figure("hd3_dbc", float(third - fundamental))
    _figure("hd2_dbc", float(second - fundamental))

    # Q2's least current and Q1's swing over the periods that were analysed
    settled = time >= time[-1] - SETTLED_PERIODS / TONE_HZ
    _figure("q2_min_ma", 1e3 * float(np.min(_vector(plot, "q2_current")[settled])))
    _figure("q1_swing_pct", 100 * measure.swing_ratio(_vector(plot, "q1_current")[settled]))


def diff_balanced(folder):
    plot, time, (fundamental, second, third) = _tone_harmonics(folder, "diff_balanced.raw", "diff")
    _figure("hd2_dbc", float(second - fundamental))
    _figure("hd3_dbc", float(third - fundamental))

    # the difference over one photodiode's tone, so both channels' outputs count
    (tone,) = measure.harmonics(time, _vector(plot, "iphoto_p"), TONE_HZ, SETTLED_PERIODS, [1])
    _figure("zt_dbohm", float(fundamental - measure.db(tone)))

    for channel in CHANNELS:
        first, second = measure.db(measure.harmonics(
            time, _vector(plot, f"v(load_{channel})"), TONE_HZ, SETTLED_PERIODS, [1, 2]))
        _figure(f"hd2_{channel}_dbc", float(second - first))


def noise(folder, file="noise.raw"):
    plot = _plot(folder, file, "noise spectral density")
    density = measure.rms_average(_vector(plot, "frequency"), _vector(plot, "inoise_spectrum"),
                                  *NOISE_BAND_HZ)
    _figure("in_avg_pa", 1e12 * density)


CORE_PATH = "xdut.xopen.xcore"

NOISE_GROUPS = {
    "Q1": "q1",
    "cascode Q2": "cascode",
    "R_L": "rl",
    "follower and tail": "follower",
    "R_F and C_F": "rf",
    "back termination": "rbt",
    "load": "load",
    "sink HBTs": "sink_hbt",
    "sink emitter rppd": "sink_rppd",
    "sink ctl filter": "sink_ctl",
    "pull-up into in": "pullup",
    "PMOS mirror": "mirror",
    "Qrep, helper and e2 clamp": "qrep",
    "level shift and servo": "shift",
    "input limiter": "limiter",
    "op-amp": "opamp",
    "bias cell": "bias",
    "low-pass filters": "lowpass",
    "photodiode series resistance": "photodiode_rs",
    "others": "others",
}


def _core_noise_group(device):
    # Group by model and nodes, since the extracted core renumbers most devices
    nodes = [node.rsplit(".", 1)[-1] for node in device.nodes]
    ends = set(nodes[:2])
    if set(nodes) == {"gnd"}:
        return "others"
    if device.model == "npn13g2":
        collector, base = nodes[0], nodes[1]
        if base == "in":
            return "Q1"
        if collector == "in":
            return "sink HBTs"
        if base == "cas" and collector == "c2":
            return "cascode Q2"
        if base in ("c2", "follower_base", "bias_ef"):
            return "follower and tail"
        return "Qrep, helper and e2 clamp"
    if "follower_base" in ends or "shift_source" in ends:
        return "level shift and servo"
    if device.model == "rppd":
        if ends == {"vcc", "c2"}:
            return "R_L"
        if ends == {"fb", "in"}:
            return "R_F and C_F"
        if ends == {"fb", "out"}:
            return "back termination"
        if any(node[0] == "t" and node[1:].isdigit() for node in ends):
            return "follower and tail"
        if any(node.startswith("sink_emitter") for node in ends):
            return "sink emitter rppd"
        if ends == {"ctl", "sink_base"}:
            return "sink ctl filter"
        if ends == {"vcc", "in"}:
            return "pull-up into in"
        return "Qrep, helper and e2 clamp"
    if device.model == "cap_cmim":
        if ends == {"fb", "in"}:
            return "R_F and C_F"
        if "sink_base" in ends:
            return "sink ctl filter"
        return "others"
    if device.model == "sg13_hv_pmos":
        return "PMOS mirror"
    return "others"


def _noise_group(vector, core_devices):
    # ngspice names a contribution onoise_<letter>.<instance path>.<device>, or
    # onoise_<device> at the top level
    parts = vector[len("onoise_"):].split(".")
    if len(parts) == 1:
        return "load" if parts[0] in ("rload", "ccouple") else "others"
    owner = ".".join(parts[1:-1])
    if owner == "xpd":
        return "photodiode series resistance"
    for prefix, group in (("xdut.xopen.xopamp.", "op-amp"), ("xdut.xopen.xbias.", "bias cell"),
                          ("xdut.xopen.xlowpass_", "low-pass filters"),
                          ("xdut.xopen.xservo.", "level shift and servo"),
                          ("xdut.xopen.xlimiter.", "input limiter")):
        if owner.startswith(prefix):
            return group
    if owner.startswith(CORE_PATH + "."):
        if owner not in core_devices:
            raise BenchError(f"noise of {owner} has no device in the core's netlist")
        return _core_noise_group(core_devices[owner])
    return "others"


def diff_noise(folder):
    noise(folder, "diff_noise.raw")


def noise_contributors(folder):
    plot = _plot(folder, "noise_contributors.raw", "noise spectral density")
    vectors = plot.vectors
    freq = _vector(plot, "frequency")
    total_input = _vector(plot, "inoise_spectrum")
    gain = np.abs(_vector(plot, "onoise_spectrum")) / np.abs(total_input)

    cells = netlist.read_cells([folder / "cells.spice"])
    if "onepeak_core" not in cells:
        raise BenchError("cells.spice holds no onepeak_core")
    ports = cells["onepeak_core"][0]
    core_devices = {device.path: device for device in
                    netlist.flatten(cells, "onepeak_core", CORE_PATH, ports, netlist.KIT_CELLS)}

    # a device's own vector is the sum of its generators, whose names extend it by _<source>
    devices = [name for name in vectors if name.startswith("onoise_")
               and name != "onoise_spectrum" and name.rsplit("_", 1)[0] not in vectors]
    if not devices:
        raise BenchError("no contributions in the raw file (the noise command lacks its "
                         "points-per-summary argument)")
    power = {group: np.zeros(freq.size) for group in NOISE_GROUPS}
    for name in devices:
        power[_noise_group(name, core_devices)] += np.abs(vectors[name]) ** 2 / gain**2
    total_power = sum(power.values())
    mismatch = np.max(np.abs(total_power / np.abs(total_input) ** 2 - 1))
    if not mismatch < 1e-6:
        raise BenchError(f"contributions miss the total by up to {100 * mismatch:.3g} % in power")

    total = measure.rms_average(freq, np.abs(total_input), *NOISE_BAND_HZ)
    average = {group: measure.rms_average(freq, np.sqrt(power[group]), *NOISE_BAND_HZ)
               for group in NOISE_GROUPS}
    print("input-referred noise by contributor, rms over 20 MHz to 6 GHz")
    for group in sorted(average, key=average.get, reverse=True):
        share = 100 * (average[group] / total) ** 2
        print(f"  {group:<30} {1e12 * average[group]:6.2f} pA/rtHz {share:5.1f} % of the power")
    print(f"  {'total':<30} {1e12 * total:6.2f} pA/rtHz")
    _figure("in_avg_pa", 1e12 * total)
    for group, key in NOISE_GROUPS.items():
        _figure(f"in_{key}_pa", 1e12 * average[group])


def sparam(folder):
    import skrf

    sp = _plot(folder, "sparam.raw", "sp analysis")
    freq = measure.real_axis(_vector(sp, "frequency"), "frequency")
    s = np.empty((freq.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = _vector(sp, f"s_{row}_{column}")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    zt_sparam = measure.photodiode_transimpedance(network)

    ac = _plot(folder, "sparam.raw", "ac analysis")
    ac_freq = measure.real_axis(_vector(ac, "frequency"), "frequency")
    if ac_freq.shape != freq.shape or not np.allclose(ac_freq, freq, rtol=1e-9):
        raise BenchError("the .ac and .sp grids differ")
    zt_ac = _vector(ac, "zt")

    _figure("zt_diff_db", measure.largest_difference_db(freq, zt_sparam, zt_ac, *SPARAM_BAND_HZ))
    _figure("zt_photodiode_1ghz_dbohm", float(measure.db(measure.value_at(freq, zt_sparam, 1e9))))
    _figure("zt_ac_1ghz_dbohm", float(measure.db(measure.value_at(freq, zt_ac, 1e9))))
    _figure("zt_50ohm_formula_1ghz_dbohm",
            float(measure.db(measure.value_at(freq, measure.formula_50ohm(network), 1e9))))
    _figure("input_return_loss_db", _least_return_loss_db(freq, s[:, 0, 0]))
    _figure("output_return_loss_db", _least_return_loss_db(freq, s[:, 1, 1]))


def _least_return_loss_db(freq, reflection):
    """Least -20 log10 |S| over the S-parameter band, which the grid must cover"""
    f_low, f_high = SPARAM_BAND_HZ
    band = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(band) < 2 or freq.min() > f_low * (1 + 1e-6) or freq.max() < f_high * (1 - 1e-6):
        raise BenchError(f"S-parameters do not cover {f_low:.4g} to {f_high:.4g} Hz")
    return float(np.min(-measure.db(reflection[band])))


def _loop_margins(folder, name):
    voltage_run = _plot(folder, f"{name}_voltage.raw", "ac analysis")
    current_run = _plot(folder, f"{name}_current.raw", "ac analysis")
    freq = measure.real_axis(_vector(voltage_run, "frequency"), "frequency")
    current_freq = measure.real_axis(_vector(current_run, "frequency"), "frequency")
    if current_freq.shape != freq.shape or not np.allclose(current_freq, freq, rtol=1e-9):
        raise BenchError("the voltage and current injection runs have different grids")
    gain = measure.double_injection_loop_gain(
        _vector(voltage_run, "v_driver"), _vector(voltage_run, "v_load"),
        _vector(current_run, "i_load"))
    return freq, measure.loop_margins(freq, gain)


def _loop(folder, name, channel=""):
    freq, margins = _loop_margins(folder, name)
    tag = f"_{channel}" if channel else ""
    where = f"channel {channel} " if channel else ""

    _figure(f"pm{tag}_deg", margins.phase_margin_deg)
    if margins.gain_margin_db is None:
        print(f"{where}gain margin: the phase stays short of -180 deg up to {freq.max():.3g} Hz")
    else:
        _figure(f"gm{tag}_db", margins.gain_margin_db)
        print(f"{where}phase crossover at {margins.phase_crossover_hz:.4g} Hz")
    crossings = ", ".join(f"{f:.4g}" for f in margins.unity_crossings_hz)
    print(f"{where}unity crossings at {crossings} Hz")
    return margins


def tia_loop(folder):
    margins = _loop(folder, "tia_loop")
    _figure("unity_ghz", margins.unity_hz / 1e9)


def dc_loop(folder):
    margins = _loop(folder, "dc_loop")
    _figure("unity_mhz", margins.unity_hz / 1e6)


def servo_loop(folder):
    margins = _loop(folder, "servo_loop")
    _figure("unity_khz", margins.unity_hz / 1e3)


def _channel_loops(folder, name, unit, scale):
    phase_margins = []
    for channel in CHANNELS:
        margins = _loop(folder, f"{name}_{channel}", channel)
        _figure(f"unity_{channel}_{unit}", margins.unity_hz / scale)
        phase_margins.append(margins.phase_margin_deg)
    _figure("pm_deg", min(phase_margins))


def diff_tia_loop(folder):
    _channel_loops(folder, "diff_tia_loop", "ghz", 1e9)


def diff_dc_loop(folder):
    _channel_loops(folder, "diff_dc_loop", "mhz", 1e6)


def loop_tracking(folder):
    unity = {}
    for light in ("dark", "lit"):
        _, margins = _loop_margins(folder, f"loop_tracking_{light}")
        unity[light] = margins.unity_hz
        _figure(f"{light}_unity_mhz", margins.unity_hz / 1e6)
        _figure(f"{light}_pm_deg", margins.phase_margin_deg)
    _figure("crossover_ratio", unity["lit"] / unity["dark"])


def op(folder):
    _largest_vce(folder, "op.raw", "onepeak", ["vcc", "0", "in", "out", "iref", "vpd"])


def diff_op(folder):
    # dummy mode, so the dummy port is in_n
    _largest_vce(folder, "diff_op.raw", "onepeak_diff",
                 ["vcc", "0", "in_p", "in_n", "out_p", "out_n", "iref", "vpd", "in_n"])


def _largest_vce(folder, file, top, connections):
    plot = _plot(folder, file, "operating point")
    cells = netlist.read_cells(sorted(Path("circuits").glob("*.spice")))
    devices = netlist.flatten(cells, top, "xdut", connections, {"npn13g2"})
    if not devices:
        raise BenchError("no npn13G2 found under the top level")

    def voltage(node):
        return 0.0 if node == "0" else float(np.real(_vector(plot, node)[0]))

    vce = {device.path: voltage(device.nodes[0]) - voltage(device.nodes[2]) for device in devices}
    for path, value in vce.items():
        print(f"Vce of {path}: {value:.4f} V")
    worst = max(vce, key=vce.get)
    print(f"worst HBT: {worst}")
    _figure("vce_max_v", vce[worst])


def two_tone(folder):
    settings = only_plot(folder / "two_tone_tones.raw", "")

    def setting(name):
        values = measure.real_axis(_vector(settings, name), name)
        if values.size != 1 or not np.isfinite(values[0]):
            raise BenchError(f"{name} in two_tone_tones.raw is not one number ({values})")
        return float(values[0])

    tone1, tone2 = setting("tone1_hz"), setting("tone2_hz")
    amplitude = setting("tone_a")
    periods = setting("beat_periods")
    if amplitude <= 0:
        raise BenchError(f"tone amplitude {amplitude:.3g} A is not positive")

    plot = _plot(folder, "two_tone.raw", "transient")
    time = measure.real_axis(_vector(plot, "time"))
    load = _vector(plot, "v(load)")
    products = measure.two_tone(time, load, tone1, tone2, periods)

    # each beat on its own, to show that the run had settled
    beat = measure.beat_hz([tone1, tone2])
    for index in range(int(periods)):
        end = time[-1] - (periods - 1 - index) / beat
        kept = time <= end + 1e-6 / beat
        single = measure.two_tone(time[kept], load[kept], tone1, tone2)
        print(f"beat {index + 1} of {int(periods)}: IM3 {single.im3_dbc:.3f} dBc, "
              f"IM2 at the beat {single.im2_difference_dbc:.3f} dBc")

    _figure("im3_low_dbc", products.im3_low_dbc)
    _figure("im3_high_dbc", products.im3_high_dbc)
    _figure("im3_dbc", products.im3_dbc)
    _figure("zt_tone_dbohm", float(measure.db(products.tone1) - measure.db(amplitude)))
    _figure("im2_difference_dbc", products.im2_difference_dbc)
    _figure("im2_sum_dbc", products.im2_sum_dbc)
    _figure("im2_dbc", products.im2_dbc)


BENCHES = {
    "op": op,
    "function": function,
    "hd3": hd3,
    "diff_balanced": diff_balanced,
    "noise": noise,
    "noise_contributors": noise_contributors,
    "sparam": sparam,
    "tia_loop": tia_loop,
    "dc_loop": dc_loop,
    "servo_loop": servo_loop,
    "loop_tracking": loop_tracking,
    "diff_op": diff_op,
    "diff_tia_loop": diff_tia_loop,
    "diff_dc_loop": diff_dc_loop,
    "two_tone": two_tone,
    "diff_noise": diff_noise,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m onepeak.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"error: {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        BENCHES[bench](Path(folder))
    except (BenchError, RawFileError, ValueError, OSError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
