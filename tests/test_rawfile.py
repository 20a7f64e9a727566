import numpy as np
import pytest
from conftest import write_raw

from onepeak.rawfile import RawFileError, read


def test_ngspice_binary_ac(run_deck):
    folder = run_deck("rc.spice")
    (plot,) = read(folder / "rc.raw")
    assert plot.name == "AC Analysis"
    assert plot.scale == "frequency"
    freq = plot.vectors["frequency"].real
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 15.9155e-9)
    assert np.iscomplexobj(plot.vectors["v(lowpass)"])
    assert np.allclose(plot.vectors["v(lowpass)"], expected, rtol=1e-6, atol=1e-12)


@pytest.mark.parametrize("binary", [True, False])
def test_several_plots(tmp_path, binary):
    time = np.linspace(0, 1e-9, 7)
    freq = np.logspace(3, 6, 4)
    response = 1 / (1 + 1j * freq / 1e5)
    write_raw(tmp_path / "two.raw", [
        ("Transient Analysis", {"time": time, "V(Out)": np.sin(time * 1e9)}),
        ("AC Analysis", {"frequency": freq + 0j, "v(out)": response}),
    ], binary=binary)
    transient, ac = read(tmp_path / "two.raw")
    assert transient.name == "Transient Analysis" and ac.name == "AC Analysis"
    assert list(transient.vectors) == ["time", "v(out)"]
    assert np.allclose(transient.vectors["v(out)"], np.sin(time * 1e9), rtol=1e-14)
    assert np.allclose(ac.vectors["v(out)"], response, rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(tmp_path, binary):
    write_raw(tmp_path / "whole.raw",
              [("AC Analysis", {"frequency": np.arange(1.0, 50.0) + 0j,
                                "v(load)": np.ones(49) * (1 + 1j)})], binary=binary)
    data = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 37])
    with pytest.raises(RawFileError, match="truncated"):
        read(tmp_path / "cut.raw")


def test_truncated_header_fails(tmp_path):
    (tmp_path / "cut.raw").write_bytes(b"Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Var")
    with pytest.raises(RawFileError):
        read(tmp_path / "cut.raw")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(ValueError):
        read(tmp_path / "noise.raw")


def test_bad_ascii_number_fails(tmp_path):
    write_raw(tmp_path / "good.raw", [("Transient Analysis", {"time": [0.0, 1.0], "v(a)": [2.0, 3.0]})],
              binary=False)
    text = (tmp_path / "good.raw").read_text().replace("3.000000000000000e+00", "3.0x")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(RawFileError, match="bad number"):
        read(tmp_path / "bad.raw")
