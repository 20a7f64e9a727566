import numpy as np
import pytest
import skrf
from conftest import write_raw
from test_post import run_post, transient

from onepeak import measure, post


def test_hd2_beside_hd3(tmp_path, monkeypatch, capsys):
    time = transient(25e-9)
    w = 2 * np.pi * 1e9
    load = (0.09 * np.sin(w * time) + 0.09 * 10 ** (-35 / 20) * np.cos(2 * w * time + 0.7)
            - 0.09 * 10 ** (-50 / 20) * np.sin(3 * w * time + 0.4))
    current = 3e-3 + 1e-3 * np.sin(w * time)
    write_raw(tmp_path / "hd3.raw", [("Transient Analysis", {
        "time": time, "v(load)": load, "q1_current": current, "q2_current": current})])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "hd3")
    assert status == 0
    assert figures["hd2_dbc"] == pytest.approx(-35, abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-50, abs=0.02)


def return_loss_files(folder, freq):
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 * np.exp(-2j * np.pi * freq / 3e9)
    s[np.argmin(np.abs(freq - 2e9)), 0, 0] = -0.3
    s[:, 0, 1] = 0.001
    s[:, 1, 0] = -8.0
    s[:, 1, 1] = (0.02 + 0.03 * freq / 6e9) * np.exp(1j * freq / 1e9)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    vectors = {"frequency": freq + 0j}
    for row in (1, 2):
        for column in (1, 2):
            vectors[f"s_{row}_{column}"] = s[:, row - 1, column - 1]
    zt = measure.photodiode_transimpedance(network)
    write_raw(folder / "sparam.raw", [("SP Analysis", vectors),
                                      ("AC Analysis", {"frequency": freq + 0j, "v(zt)": zt})])


def test_return_loss(tmp_path, monkeypatch, capsys):
    return_loss_files(tmp_path, np.linspace(20e6, 6e9, 300))
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sparam")
    assert status == 0
    assert figures["output_return_loss_db"] == pytest.approx(20 * np.log10(1 / 0.05), abs=1e-4)
    assert figures["input_return_loss_db"] == pytest.approx(20 * np.log10(1 / 0.3), abs=1e-4)


def test_return_loss_fails_short_of_the_band():
    freq = np.linspace(20e6, 5e9, 200)
    with pytest.raises(post.BenchError, match="do not cover"):
        post._least_return_loss_db(freq, 0.1 * np.ones(freq.size))
    freq = np.linspace(20e6, 6e9, 300)
    reflection = 0.1 * np.ones(freq.size, dtype=complex)
    reflection[5] = np.nan
    with pytest.raises(ValueError):
        post._least_return_loss_db(freq, reflection)


CORE_CELL = """\
.subckt onepeak_core vcc gnd in out cas bias_ef pref rep ctl follower fb
X0 e2 in gnd gnd npn13g2 nx=1
X1 fb in gnd rppd l=4.8u w=2u b=0
Xqsink1 in sink_base sink_emitter1 gnd npn13g2 nx=1
X2 sink_emitter1 gnd gnd rppd l=2.8u w=1u b=0
.ends
"""

# input-referred densities in pA/rtHz, by vector, with the group each belongs to
CONTRIBUTIONS = {
    "onoise_q.xdut.xopen.xcore.x0.qnpn13g2": (3.0, "q1"),
    "onoise_n.xdut.xopen.xcore.x1.nr1": (5.0, "rf"),
    "onoise_q.xdut.xopen.xcore.xqsink1.qnpn13g2": (6.0, "sink_hbt"),
    "onoise_n.xdut.xopen.xcore.x2.nr1": (9.0, "sink_rppd"),
    "onoise_n.xdut.xopen.xopamp.xminp.nsg13_hv_pmos": (4.0, "opamp"),
    "onoise_r.xpd.rs": (2.0, "photodiode_rs"),
    "onoise_rload": (1.5, "load"),
}


def contributor_files(folder, contributions, core=CORE_CELL):
    freq = np.linspace(20e6, 6e9, 300)
    gain = 300 / np.sqrt(1 + (freq / 8e9) ** 2)
    total = np.sqrt(sum(value**2 for value, _ in CONTRIBUTIONS.values())) * 1e-12
    vectors = {"frequency": freq, "inoise_spectrum": total * np.ones(freq.size),
               "onoise_spectrum": total * gain}
    for name, (value, _) in contributions.items():
        vectors[name] = value * 1e-12 * gain
        vectors[name + "_thermal"] = value * 1e-12 * gain
    write_raw(folder / "noise_contributors.raw", [("Noise Spectral Density Curves", vectors)])
    (folder / "cells.spice").write_text(core)
    return 1e12 * total


def test_noise_contributors(tmp_path, monkeypatch, capsys):
    total = contributor_files(tmp_path, CONTRIBUTIONS)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "noise_contributors")
    assert status == 0
    assert figures["in_avg_pa"] == pytest.approx(total, rel=1e-5)
    for value, key in CONTRIBUTIONS.values():
        assert figures[f"in_{key}_pa"] == pytest.approx(value, rel=1e-5)
    assert figures["in_others_pa"] == 0
    assert figures["in_rl_pa"] == 0


def test_noise_contributors_fail(tmp_path, monkeypatch, capsys):
    contributor_files(tmp_path, {**CONTRIBUTIONS, "onoise_q.xdut.xopen.xcore.x7.qnpn13g2": (0.1, "")})
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "noise_contributors")
    assert status == 1 and not figures and "x7" in error

    fewer = dict(CONTRIBUTIONS)
    del fewer["onoise_rload"]
    contributor_files(tmp_path, fewer)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "noise_contributors")
    assert status == 1 and not figures and "miss the total" in error

    contributor_files(tmp_path, CONTRIBUTIONS)
    (tmp_path / "cells.spice").unlink()
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "noise_contributors")
    assert status == 1 and not figures
