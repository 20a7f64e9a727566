import numpy as np
import pytest

from onepeak import even_order


def test_nearly_matched_channels_cancel():
    first = (1.0 + 0.5j, 0.01 * np.exp(1j * 0.3))
    second = (1.0 + 0.5j, 0.01 * (1 + 1e-6) * np.exp(1j * 0.3))
    assert even_order.pair_hd2_dbc(first, second) < -150


def test_pair_against_doubled_fundamental():
    # second harmonics of 1 % and 0.9 % at one phase leave 0.1 % of one fundamental, 0.05 % of two
    first = (1.0, 0.01)
    second = (1.0, 0.009)
    assert even_order.pair_hd2_dbc(first, second) == pytest.approx(20 * np.log10(0.001 / 2))


def test_needs_two_samples(tmp_path):
    with pytest.raises(SystemExit):
        even_order.main(tmp_path, "tt")
