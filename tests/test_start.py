import numpy as np
import pytest
from conftest import write_raw

from onepeak import start


def op_raw(path, supply, temperature, photocurrent=0.0, hbt_is=1.0, nets=None, extra=None):
    vectors = {"v(vcc)": [supply], "temperature": [temperature],
               "photocurrent": [photocurrent], "hbt_is": [hbt_is]}
    nets = nets or {
        "in": 0.84 - 0.0016 * (temperature - 27) + 5 * photocurrent - 0.03 * (hbt_is - 1),
        "xdut.fb": 1.32 + 0.9 * (supply - 2.5),
        "xdut.ctl": 0.86,
        "xdut.xopen.xcore.e2": 1.0 - 0.0016 * (temperature - 27),
        "xdut.xopen.cas": 1.92 - 0.002 * (temperature - 27) + 0.02 * (supply - 2.5),
        "xdut.xopen.xcore.xq1a.t": 4.0,
        "xdut.xopen.xbias.xqcas.s1": 0.1,
        "xpd.junction": 0.84,
    }
    vectors.update({f"v({node})": [value] for node, value in nets.items()})
    vectors.update(extra or {})
    write_raw(path, [("Operating Point", vectors)])
    return path


def corners(tmp_path, **kwargs):
    runs = [(2.375, -40, 0, 1), (2.5, 27, 0, 1), (2.625, 85, 0, 1), (2.5, -40, 2e-3, 1),
            (2.375, 85, 2e-3, 1), (2.5, 27, 2e-3, 1), (2.5, -40, 0, 0.8), (2.5, 85, 2e-3, 0.8),
            (2.5, -40, 0, 1.25), (2.5, 85, 2e-3, 1.25)]
    return [op_raw(tmp_path / f"op{index}.raw", *run, **kwargs) for index, run in enumerate(runs)]


def test_planes_come_back(tmp_path):
    planes = start.fit_planes([start.operating_point(path) for path in corners(tmp_path)])
    assert planes["in"] == pytest.approx((0.84, 0, -0.0016, 5, -0.03), abs=1e-9)
    assert planes["fb"] == pytest.approx((1.32, 0.9, 0, 0, 0), abs=1e-9)
    assert planes["xcore.e2"] == pytest.approx((1.0, 0, -0.0016, 0, 0), abs=1e-9)
    assert planes["cas"] == pytest.approx((1.92, 0.02, -0.002, 0, 0), abs=1e-9)
    assert planes["follower"] == planes["fb"]


def test_device_nodes_and_bench_nets_left_out(tmp_path):
    planes = start.fit_planes([start.operating_point(path) for path in corners(tmp_path)])
    assert set(planes) == {"in", "fb", "follower", "ctl", "xcore.e2", "cas"}
    assert set(start.core_planes(planes)) == {"in", "fb", "ctl", "xcore.e2", "cas"}


def test_order_of_runs_does_not_matter(tmp_path):
    points = [start.operating_point(path) for path in corners(tmp_path)]
    forward, backward = start.fit_planes(points), start.fit_planes(points[::-1])
    for net in forward:
        assert forward[net] == pytest.approx(backward[net], abs=1e-12)


def test_nodeset_line(tmp_path):
    lines = start.nodeset_lines({"in": (0.84, 0.001, -0.0016, 5, -0.03)})
    assert lines == [".nodeset v(in)={start_on*(0.8400+0.001*(vdd-2.5)-0.0016*(start_temp-27)"
                     "+5*ipd-0.03*(vbic_is-1))}"]


def test_one_temperature_is_refused(tmp_path):
    points = [start.operating_point(op_raw(tmp_path / f"op{index}.raw", supply, 27))
              for index, supply in enumerate([2.375, 2.5, 2.625, 2.5])]
    with pytest.raises(start.StartError):
        start.fit_planes(points)


def test_missing_or_garbled_runs_fail(tmp_path, capsys):
    with pytest.raises(start.StartError):
        start.operating_point(op_raw(tmp_path / "no_e2.raw", 2.5, 27, nets={"in": 0.8, "xdut.fb": 1.3,
                                                                             "xdut.ctl": 0.9}))
    with pytest.raises(start.StartError):
        start.operating_point(op_raw(tmp_path / "nan.raw", 2.5, 27,
                                     extra={"v(xdut.xopen.rep)": [np.nan]}))
    (tmp_path / "cut.raw").write_bytes((tmp_path / "nan.raw").read_bytes()[:200])
    assert start.main([str(tmp_path / "cut.raw")]) == 1
    assert "error: start" in capsys.readouterr().err
