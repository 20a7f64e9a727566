"""Minimum-noise collector current density of the input device: python3 -m onepeak.jopt"""

import os
import sys
from pathlib import Path

import numpy as np

from onepeak import measure
from onepeak.rawfile import RawFileError, read

UNITS = 8
UNIT_AREA_UM2 = 0.07 * 0.90
POINTS = 15
NOISE_BAND_HZ = (20e6, 6e9)


class SweepError(Exception):
    pass


def _vector(plots, path, kind, name):
    for plot in plots:
        if plot.name.lower().startswith(kind) and name in plot.vectors:
            return plot.vectors[name]
    raise SweepError(f"{path}: no '{kind}' plot with vector '{name}'")


def _density(current, path):
    """Collector current in A to mA/um2 over Q1's emitter area"""
    value = np.asarray(current)
    if value.size != 1 or np.iscomplexobj(value) or not np.isfinite(value).all():
        raise SweepError(f"{path}: collector current is not one real number")
    value = float(value.reshape(-1)[0])
    if value <= 0:
        raise SweepError(f"{path}: collector current {value:.4g} A is not positive")
    return 1e3 * value / (UNITS * UNIT_AREA_UM2)


def load_sweep(folder):
    """Density (mA/um2) and average input noise (A/rtHz) of each sweep point, by density"""
    density, noise = [], []
    for point in range(1, POINTS + 1):
        path = Path(folder) / f"jopt_point_{point}.raw"
        plots = read(path)
        density.append(_density(_vector(plots, path, "operating point", "q1_ic"), path))
        frequency = measure.real_axis(_vector(plots, path, "noise spectral", "frequency"))
        spectrum = measure.real_axis(_vector(plots, path, "noise spectral", "inoise_spectrum"))
        noise.append(measure.rms_average(frequency, spectrum, *NOISE_BAND_HZ))

    density, noise = np.array(density), np.array(noise)
    order = np.argsort(density)
    density, noise = density[order], noise[order]
    if np.any(np.diff(density) <= 0):
        raise SweepError("two sweep points have the same density")
    return density, noise


def load_design(folder):
    path = Path(folder) / "jopt_design.raw"
    return _density(_vector(read(path), path, "operating point", "design_ic"), path)


def optimum(density, noise):
    """Vertex of the parabola, in log density, through the smallest sample and its neighbours"""
    density = np.asarray(density, dtype=float)
    noise = np.asarray(noise, dtype=float)
    order = np.argsort(density)
    density, noise = density[order], noise[order]
    lowest = int(np.argmin(noise))
    if lowest == 0 or lowest == len(noise) - 1:
        raise SweepError(
            f"the smallest noise is at the end of the grid ({density[lowest]:.4g} mA/um2), "
            f"so the minimum is not bracketed")

    x = np.log(density[lowest - 1:lowest + 2])
    y = noise[lowest - 1:lowest + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a <= 0:
        raise SweepError("the three points around the smallest sample do not curve upwards")
    vertex = -b / (2 * a)
    return float(np.exp(vertex)), float(np.polyval((a, b, c), vertex))


def noise_at(density, noise, target):
    density = np.asarray(density, dtype=float)
    if not density[0] <= target <= density[-1]:
        raise SweepError(f"design density {target:.4g} mA/um2 lies outside the sweep "
                         f"({density[0]:.4g} to {density[-1]:.4g})")
    return float(np.interp(np.log(target), np.log(density), noise))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: jopt: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        density, noise = load_sweep(folder)
        j_opt, noise_min = optimum(density, noise)
        j_design = load_design(folder)
        noise_design = noise_at(density, noise, j_design)
    except (SweepError, RawFileError, ValueError) as error:
        print(f"error: jopt: {error}", file=sys.stderr)
        return 1

    print(f"j_opt = {j_opt:.6g}")
    print(f"j_design = {j_design:.6g}")
    print(f"j_design_error_pct = {100 * (j_design / j_opt - 1):.6g}")
    print(f"in_min_pa = {noise_min * 1e12:.6g}")
    print(f"in_design_pa = {noise_design * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
