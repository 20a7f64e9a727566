import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def printed_figures(text):
    """The `name = value` lines that a post script printed"""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def write_raw(path, plots, binary=True):
    """Write plots, each (name, {vector: array}) with the scale first, as ngspice does"""
    with open(path, "wb") as file:
        for name, vectors in plots:
            complex_data = any(np.iscomplexobj(values) for values in vectors.values())
            points = len(next(iter(vectors.values())))
            header = [
                "Title: test data",
                "Date: none",
                f"Plotname: {name}",
                f"Flags: {'complex' if complex_data else 'real'}",
                f"No. Variables: {len(vectors)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            header += [f"\t{index}\t{vector}\tnotype" for index, vector in enumerate(vectors)]
            header.append("Binary:" if binary else "Values:")
            file.write(("\n".join(header) + "\n").encode())
            table = np.column_stack([np.asarray(values, dtype=complex if complex_data else float)
                                     for values in vectors.values()])
            if binary:
                if complex_data:
                    table = np.stack((table.real, table.imag), axis=-1)
                file.write(table.astype("<f8").tobytes())
            else:
                for index, row in enumerate(table):
                    for column, value in enumerate(row):
                        text = (f"{value.real:.15e},{value.imag:.15e}" if complex_data
                                else f"{value:.15e}")
                        prefix = f" {index}\t" if column == 0 else "\t"
                        file.write((prefix + text + "\n").encode())
                    file.write(b"\n")


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from tests/cases in its own folder with ngspice and return that folder"""

    def run(name):
        ngspice = shutil.which("ngspice")
        assert ngspice, "ngspice is not on PATH"
        shutil.copy(CASES / name, tmp_path / name)
        result = subprocess.run([ngspice, "-b", name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run
