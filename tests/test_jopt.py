import numpy as np
import pytest
from conftest import printed_figures, write_raw

from onepeak import jopt

AREA_UM2 = jopt.UNITS * jopt.UNIT_AREA_UM2
J_MIN = 6.5
NOISE_MIN = 9e-12


def curve(density):
    """Noise with its minimum at J_MIN, a parabola in log density"""
    return NOISE_MIN * (1 + 0.05 * np.log(density / J_MIN) ** 2)


def write_sweep(folder, densities, design=J_MIN * 1.1):
    frequency = np.linspace(20e6, 6e9, 300)
    for point, density in enumerate(densities, start=1):
        current = density * AREA_UM2 * 1e-3
        # a spectrum that rises with frequency, with the wanted rms over the band
        shape = 1 + (frequency / 6e9) ** 2
        shape /= np.sqrt(np.mean(shape**2))
        write_raw(folder / f"jopt_point_{point}.raw", [
            ("Operating Point", {"v(vcc)": np.array([2.5]), "q1_ic": np.array([current])}),
            ("Noise Spectral Density Curves",
             {"frequency": frequency, "inoise_spectrum": curve(density) * shape}),
        ])
    write_raw(folder / "jopt_design.raw", [
        ("Operating Point", {"v(vcc)": np.array([2.5]),
                             "design_ic": np.array([design * AREA_UM2 * 1e-3])}),
    ])


def run(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = jopt.main()
    output = capsys.readouterr()
    return status, printed_figures(output.out), output.err


GRID = 1.6 * 30 ** (np.arange(15) / 14)


def test_known_minimum(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GRID)
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["j_opt"] == pytest.approx(J_MIN, rel=0.01)
    assert figures["j_design"] == pytest.approx(1.1 * J_MIN, rel=1e-6)
    assert figures["in_min_pa"] == pytest.approx(NOISE_MIN * 1e12, rel=0.01)
    assert figures["in_design_pa"] == pytest.approx(curve(1.1 * J_MIN) * 1e12, rel=0.01)
    assert figures["j_design_error_pct"] == pytest.approx(10, abs=1)


def test_reordered_points(tmp_path, monkeypatch, capsys):
    shuffled = np.random.default_rng(5).permutation(GRID)
    write_sweep(tmp_path, shuffled)
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["j_opt"] == pytest.approx(J_MIN, rel=0.01)


def test_minimum_between_unequal_neighbours():
    density = np.array([2.0, 4.0, 5.0, 8.0, 16.0])
    noise = curve(density)
    j_opt, _ = jopt.optimum(density[::-1], noise[::-1])
    assert j_opt == pytest.approx(J_MIN, rel=1e-6)


def test_minimum_at_grid_end_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GRID * 10)
    status, figures, error = run(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "end of the grid" in error
    assert "j_opt" not in figures


def test_missing_point_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GRID)
    (tmp_path / "jopt_point_7.raw").unlink()
    status, figures, error = run(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "jopt_point_7.raw" in error
    assert not figures


def test_missing_design_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GRID)
    (tmp_path / "jopt_design.raw").unlink()
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert not figures


def test_truncated_point_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GRID)
    path = tmp_path / "jopt_point_3.raw"
    path.write_bytes(path.read_bytes()[:-100])
    status, _, error = run(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "jopt_point_3.raw" in error
