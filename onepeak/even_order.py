"""Balanced-mode HD2 estimated from single-ended hd3 runs over mismatch.

python3 -m onepeak.even_order FOLDER CORNER

FOLDER holds the hd3 testbench's CORNER_sample_N/hd3.raw of one signoff run. Two samples
stand for the two halves of onepeak_diff driven in antiphase: the fundamentals add and the
second harmonics subtract, so a pair leaves |H2a - H2b| against |H1a + H1b|.
"""

import itertools
import sys
from pathlib import Path

import numpy as np

from onepeak import measure
from onepeak.post import SETTLED_PERIODS, TONE_HZ
from onepeak.rawfile import only_plot, vector


def phasors(raw):
    plot = only_plot(raw, "transient")
    first, second = measure.harmonics(measure.real_axis(vector(plot, "time")),
                                      vector(plot, "v(load)"), TONE_HZ, SETTLED_PERIODS, [1, 2])
    return first, second


def pair_hd2_dbc(a, b):
    return float(20 * np.log10(abs(a[1] - b[1]) / abs(a[0] + b[0])))


def main(folder, corner):
    raws = sorted(Path(folder).glob(f"{corner}_sample_*/hd3.raw"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(raws) < 2:
        raise SystemExit(f"fewer than two samples of {corner} in {folder}")
    samples = {int(raw.parent.name.rsplit("_", 1)[1]): phasors(raw) for raw in raws}
    for number, (first, second) in samples.items():
        print(f"sample {number}: single-ended hd2 {20 * np.log10(abs(second) / abs(first)):.2f} dBc")
    pairs = {(i, j): pair_hd2_dbc(samples[i], samples[j])
             for i, j in itertools.combinations(samples, 2)}
    worst = max(pairs, key=pairs.get)
    print(f"pairs: {len(pairs)}")
    print(f"worst pair {worst[0]} and {worst[1]}: balanced hd2 {pairs[worst]:.2f} dBc")
    # samples 1 and 2, 3 and 4, ..., each in one pair only, so the pairs are independent
    disjoint = {key: value for key, value in pairs.items() if key[1] == key[0] + 1 and key[0] % 2}
    worst = max(disjoint, key=disjoint.get)
    print(f"worst of {len(disjoint)} disjoint pairs ({worst[0]} and {worst[1]}): "
          f"{disjoint[worst]:.2f} dBc")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
