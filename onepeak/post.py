"""Figures from the raw files that a bench wrote: python3 -m onepeak.post BENCH"""

import os
import sys
from pathlib import Path

import numpy as np

from onepeak import measure, netlist
from onepeak.rawfile import RawFileError, read

TONE_HZ = 1e9
SETTLED_PERIODS = 10
NOISE_BAND_HZ = (20e6, 6e9)
SPARAM_BAND_HZ = (20e6, 6e9)


class BenchError(Exception):
    pass


def _plot(folder, file, kind):
    path = folder / file
    plots = [plot for plot in read(path) if plot.name.lower().startswith(kind)]
    if len(plots) != 1:
        raise BenchError(f"{path} holds {len(plots)} plots of kind '{kind}', expected one")
    return plots[0]


def _vector(plot, name):
    # ngspice writes a vector made by let as i(name) or v(name) when it knows its type
    for candidate in (name, f"i({name})", f"v({name})"):
        if candidate in plot.vectors:
            return plot.vectors[candidate]
    raise BenchError(
        f"vector '{name}' missing from plot '{plot.name}' ({', '.join(plot.vectors)})")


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


def hd3(folder):
    plot = _plot(folder, "hd3.raw", "transient")
    time = measure.real_axis(_vector(plot, "time"))
    _figure("hd3_dbc", measure.hd3_dbc(time, _vector(plot, "v(load)"), TONE_HZ, SETTLED_PERIODS))

    # Q2's least current and Q1's swing over the periods that were analysed
    settled = time >= time[-1] - SETTLED_PERIODS / TONE_HZ
    _figure("q2_min_ma", 1e3 * float(np.min(_vector(plot, "q2_current")[settled])))
    _figure("q1_swing_pct", 100 * measure.swing_ratio(_vector(plot, "q1_current")[settled]))


def noise(folder):
    plot = _plot(folder, "noise.raw", "noise spectral density")
    density = measure.rms_average(_vector(plot, "frequency"), _vector(plot, "inoise_spectrum"),
                                  *NOISE_BAND_HZ)
    _figure("in_avg_pa", 1e12 * density)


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


def _loop(folder, name):
    voltage_run = _plot(folder, f"{name}_voltage.raw", "ac analysis")
    current_run = _plot(folder, f"{name}_current.raw", "ac analysis")
    freq = measure.real_axis(_vector(voltage_run, "frequency"), "frequency")
    current_freq = measure.real_axis(_vector(current_run, "frequency"), "frequency")
    if current_freq.shape != freq.shape or not np.allclose(current_freq, freq, rtol=1e-9):
        raise BenchError("the voltage and current injection runs have different grids")
    gain = measure.double_injection_loop_gain(
        _vector(voltage_run, "v_driver"), _vector(voltage_run, "v_load"),
        _vector(current_run, "i_load"))
    margins = measure.loop_margins(freq, gain)

    _figure("pm_deg", margins.phase_margin_deg)
    if margins.gain_margin_db is None:
        print(f"gain margin: the phase stays short of -180 deg up to {freq.max():.3g} Hz")
    else:
        _figure("gm_db", margins.gain_margin_db)
        print(f"phase crossover at {margins.phase_crossover_hz:.4g} Hz")
    crossings = ", ".join(f"{f:.4g}" for f in margins.unity_crossings_hz)
    print(f"unity crossings at {crossings} Hz")
    return margins


def tia_loop(folder):
    margins = _loop(folder, "tia_loop")
    _figure("unity_ghz", margins.unity_hz / 1e9)


def dc_loop(folder):
    margins = _loop(folder, "dc_loop")
    _figure("unity_mhz", margins.unity_hz / 1e6)


def op(folder):
    plot = _plot(folder, "op.raw", "operating point")
    cells = netlist.read_cells(sorted(Path("circuits").glob("*.spice")))
    devices = netlist.flatten(cells, "onepeak", "xdut", ["vcc", "0", "in", "out", "iref"],
                              {"npn13g2"})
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


BENCHES = {
    "op": op,
    "function": function,
    "hd3": hd3,
    "noise": noise,
    "sparam": sparam,
    "tia_loop": tia_loop,
    "dc_loop": dc_loop,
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
