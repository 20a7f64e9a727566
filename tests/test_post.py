from pathlib import Path

import numpy as np
import pytest
import skrf
from conftest import ROOT, printed_figures, write_raw

from onepeak import measure, netlist, post


def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    output = capsys.readouterr()
    return status, printed_figures(output.out), output.err


def transient(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def test_function(tmp_path, monkeypatch, capsys):
    time = transient(20e-9)
    w = 2 * np.pi * 1e9
    current = 1e-3 + 100e-6 * np.sin(w * time)
    load = 0.0282 * np.sin(w * time - 2.2) + 0.0003 * np.sin(3 * w * time)
    write_raw(tmp_path / "function.raw",
              [("Transient Analysis", {"time": time, "v(load)": load, "i(iphoto)": current})])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "function")
    assert status == 0
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(282), abs=0.01)


def test_hd3_and_q2_current(tmp_path, monkeypatch, capsys):
    time = transient(25e-9)
    w = 2 * np.pi * 1e9
    load = 0.084 * np.sin(w * time) - 0.084 * 10 ** (-46 / 20) * np.sin(3 * w * time + 0.4)
    q1 = 5e-3 + 1.5e-3 * np.sin(w * time)
    q1[time < 5e-9] += 2e-3
    q2 = 4e-3 + 2.5e-3 * np.sin(w * time)
    q2[time < 5e-9] -= 3e-3
    write_raw(tmp_path / "hd3.raw", [("Transient Analysis", {
        "time": time, "v(load)": load, "q1_current": q1, "q2_current": q2})])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "hd3")
    assert status == 0
    assert figures["hd3_dbc"] == pytest.approx(-46, abs=0.02)
    assert figures["q2_min_ma"] == pytest.approx(1.5, abs=0.01)
    assert figures["q1_swing_pct"] == pytest.approx(30, abs=0.1)


def test_diff_balanced(tmp_path, monkeypatch, capsys):
    time = transient(20e-9)
    w = 2 * np.pi * 1e9
    tone = 300e-6 * np.sin(w * time)
    second = 0.028 * 10 ** (-38 / 20) * np.cos(2 * w * time + 0.5)
    third = 0.028 * 10 ** (-55 / 20) * np.sin(3 * w * time)
    load_p = 0.028 * np.sin(w * time - 2.2) + second - third
    load_n = -0.028 * np.sin(w * time - 2.2) + 0.9 * second + third
    write_raw(tmp_path / "diff_balanced.raw", [("Transient Analysis", {
        "time": time, "v(diff)": load_p - load_n, "v(load_p)": load_p, "v(load_n)": load_n,
        "iphoto_p": 1e-3 + tone})])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "diff_balanced")
    assert status == 0
    assert figures["hd2_dbc"] == pytest.approx(-38 + 20 * np.log10(0.1 / 2), abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-55, abs=0.02)
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(2 * 0.028 / 300e-6), abs=0.01)
    assert figures["hd2_p_dbc"] == pytest.approx(-38, abs=0.02)
    assert figures["hd2_n_dbc"] == pytest.approx(-38 + 20 * np.log10(0.9), abs=0.02)


def test_diff_balanced_without_photocurrent(tmp_path, monkeypatch, capsys):
    time = transient(20e-9)
    load = 0.028 * np.sin(2 * np.pi * 1e9 * time)
    write_raw(tmp_path / "diff_balanced.raw", [("Transient Analysis", {
        "time": time, "diff": 2 * load, "v(load_p)": load, "v(load_n)": -load})])
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "diff_balanced")
    assert status == 1 and "iphoto_p" in error
    assert "zt_dbohm" not in figures


def test_noise(tmp_path, monkeypatch, capsys):
    freq = np.linspace(20e6, 6e9, 300)
    density = 12e-12 * np.ones(300)
    density[freq > 3e9] = 16e-12
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves",
                                        {"frequency": freq, "inoise_spectrum": density,
                                         "onoise_spectrum": 300 * density})])
    expected = 1e12 * np.sqrt((12e-12**2 * (3e9 - 20e6) + 16e-12**2 * (6e9 - 3e9)) / (6e9 - 20e6))
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 0
    assert figures["in_avg_pa"] == pytest.approx(expected, rel=0.005)
    assert 12 < figures["in_avg_pa"] < 16


def sparam_files(folder, error_db=0.0):
    freq = np.linspace(20e6, 6e9, 300)
    s = 2j * np.pi * freq
    z = np.empty((freq.size, 2, 2), dtype=complex)
    z[:, 0, 0] = 400 / (1 + s * 400 * 300e-15)
    z[:, 0, 1] = 2.0
    z[:, 1, 0] = -9000 / (1 + s / (2 * np.pi * 9e9))
    z[:, 1, 1] = 45.0
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), z=z, z0=50)
    zt = measure.photodiode_transimpedance(network) * 10 ** (error_db / 20 * (freq > 5e9))
    vectors = {"frequency": freq + 0j}
    for row in (1, 2):
        for column in (1, 2):
            vectors[f"s_{row}_{column}"] = network.s[:, row - 1, column - 1]
    write_raw(folder / "sparam.raw", [("SP Analysis", vectors),
                                      ("AC Analysis", {"frequency": freq + 0j, "v(zt)": zt})])
    return network


def test_sparam(tmp_path, monkeypatch, capsys):
    network = sparam_files(tmp_path, error_db=-0.4)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sparam")
    assert status == 0
    assert figures["zt_diff_db"] == pytest.approx(0.4, abs=1e-6)
    formula = measure.formula_50ohm(network)[49]
    assert figures["zt_50ohm_formula_1ghz_dbohm"] == pytest.approx(20 * np.log10(abs(formula)), abs=1e-4)
    assert figures["zt_photodiode_1ghz_dbohm"] == pytest.approx(figures["zt_ac_1ghz_dbohm"], abs=1e-6)
    assert figures["zt_photodiode_1ghz_dbohm"] < figures["zt_50ohm_formula_1ghz_dbohm"] - 1


def loop_files(folder, name, loop_gain, z_driver=20.0, z_load=150.0):
    """injection runs for a Thevenin driver whose open-circuit gain gives the loop gain asked"""
    gain = loop_gain * (z_load + z_driver) / z_load
    v_load = 1 / (1 + gain + z_driver / z_load)
    v_node = 1 / (1 / z_load + (1 + gain) / z_driver)
    freq = np.logspace(3, 11, 401)
    write_raw(folder / f"{name}_voltage.raw",
              [("AC Analysis", {"frequency": freq + 0j, "v(v_driver)": v_load - 1, "v(v_load)": v_load})])
    write_raw(folder / f"{name}_current.raw",
              [("AC Analysis", {"frequency": freq + 0j, "i(i_load)": v_node / z_load})])


def test_tia_loop(tmp_path, monkeypatch, capsys):
    freq = np.logspace(3, 11, 401)
    s = 2j * np.pi * freq
    loop_gain = 40 * (s / 3e5) / (1 + s / 3e5) / ((1 + s / 1.5e9) * (1 + s / 7e10) * (1 + s / 3e11))
    loop_files(tmp_path, "tia_loop", loop_gain)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tia_loop")
    assert status == 0
    margins = measure.loop_margins(freq, loop_gain)
    assert figures["pm_deg"] == pytest.approx(margins.phase_margin_deg, abs=1e-3)
    assert figures["gm_db"] == pytest.approx(margins.gain_margin_db, abs=1e-3)
    assert figures["unity_ghz"] > 1


def test_dc_loop_without_phase_crossover(tmp_path, monkeypatch, capsys):
    freq = np.logspace(3, 11, 401)
    loop_gain = 1e3 / ((1 + 1j * freq / 5e2) * (1 + 1j * freq / 5e7))
    loop_files(tmp_path, "dc_loop", loop_gain)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "dc_loop")
    assert status == 0
    assert "gm_db" not in figures
    assert figures["pm_deg"] > 80
    assert figures["unity_mhz"] == pytest.approx(0.5, rel=0.01)


def test_diff_tia_loop_takes_the_lesser_channel(tmp_path, monkeypatch, capsys):
    freq = np.logspace(3, 11, 401)
    s = 2j * np.pi * freq
    gains = {}
    for channel, second_pole in (("p", 7e10), ("n", 2.5e10)):
        gains[channel] = (40 * (s / 3e5) / (1 + s / 3e5)
                          / ((1 + s / 1.5e9) * (1 + s / second_pole) * (1 + s / 3e11)))
        loop_files(tmp_path, f"diff_tia_loop_{channel}", gains[channel])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "diff_tia_loop")
    assert status == 0
    for channel, gain in gains.items():
        margins = measure.loop_margins(freq, gain)
        assert figures[f"pm_{channel}_deg"] == pytest.approx(margins.phase_margin_deg, abs=1e-3)
        assert figures[f"gm_{channel}_db"] == pytest.approx(margins.gain_margin_db, abs=1e-3)
        assert figures[f"unity_{channel}_ghz"] == pytest.approx(margins.unity_hz / 1e9, rel=1e-6)
    assert figures["pm_n_deg"] < figures["pm_p_deg"] - 5
    assert figures["pm_deg"] == figures["pm_n_deg"]


def test_diff_dc_loop(tmp_path, monkeypatch, capsys):
    freq = np.logspace(3, 11, 401)
    loop_files(tmp_path, "diff_dc_loop_p",
               1e3 / ((1 + 1j * freq / 6e2) * (1 + 1j * freq / 2e7)))
    loop_files(tmp_path, "diff_dc_loop_n",
               1e3 / ((1 + 1j * freq / 5e2) * (1 + 1j * freq / 5e7)))
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "diff_dc_loop")
    assert status == 0
    assert "gm_p_db" not in figures and "gm_n_db" not in figures
    assert figures["unity_p_mhz"] == pytest.approx(0.6, rel=0.02)
    assert figures["unity_n_mhz"] == pytest.approx(0.5, rel=0.01)
    assert figures["pm_deg"] == figures["pm_p_deg"] < figures["pm_n_deg"]

    (tmp_path / "diff_dc_loop_n_current.raw").unlink()
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "diff_dc_loop")
    assert status == 1 and "pm_deg" not in figures and "diff_dc_loop_n_current" in error


def test_diff_op_covers_both_channels_and_the_bias_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    cells = netlist.read_cells(sorted(Path("circuits").glob("*.spice")))
    devices = netlist.flatten(cells, "onepeak_diff", "xdut",
                              ["vcc", "0", "in_p", "in_n", "out_p", "out_n", "iref", "vpd", "in_n"],
                              {"npn13g2"})
    paths = {device.path for device in devices}
    for path in ("xdut.xopen.xcore_p.xq1a", "xdut.xopen.xcore_n.xq1a",
                 "xdut.xopen.xbias.xqcas", "xdut.xopen.xbranch_n.xqiop"):
        assert path in paths

    # every node at 0.5 V but the collector of channel n's op-amp bias
    nodes = {node for device in devices for node in device.nodes if node != "0"}
    voltages = {f"v({node})": [0.5] for node in sorted(nodes)}
    voltages["v(xdut.xopen.xbranch_n.ciop)"] = [2.1]
    write_raw(tmp_path / "diff_op.raw", [("Operating Point", voltages)])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "diff_op")
    assert status == 0
    assert figures["vce_max_v"] == pytest.approx(1.6, abs=1e-9)

    del voltages["v(xdut.xopen.xcore_n.c2)"]
    write_raw(tmp_path / "diff_op.raw", [("Operating Point", voltages)])
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "diff_op")
    assert status == 1 and not figures and "xcore_n.c2" in error


def test_failures_exit_non_zero(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1 and not figures and "cannot read" in error

    sparam_files(tmp_path)
    data = (tmp_path / "sparam.raw").read_bytes()
    (tmp_path / "sparam.raw").write_bytes(data[:-100])
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "sparam")
    assert status == 1 and not figures and "truncated" in error

    write_raw(tmp_path / "function.raw",
              [("Transient Analysis", {"time": [0.0, 1e-9], "v(load)": [0.0, 0.0]})])
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "function")
    assert status == 1 and "iphoto" in error

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["noise"]) == 1
    assert post.main(["nonsense"]) == 2
