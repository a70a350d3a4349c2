import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_wrdata(path, scale_name, scale, columns):
    """Write a table laid out exactly as ngspice 45 wrdata does."""
    names = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))

    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*fields):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# garbled simulator output, each with a word that its error must carry
BAD_TABLES = [
    ("missing", "not found"),
    ("empty", "empty file"),
    ("truncated", "truncated"),
    ("non-numeric", "non-numeric"),
    ("nan", "NaN"),
]


def damage_table(path, fault, row):
    """Garble a wrdata table in one of the ways of BAD_TABLES, at a data row."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "truncated":
        path.write_text("".join(lines[:-1]) + lines[-1][:40])
    elif fault == "non-numeric":
        lines[row] = lines[row].replace("e", "x", 1)
        path.write_text("".join(lines))
    elif fault == "nan":
        fields = lines[row].split()
        fields[1] = "nan"
        lines[row] = " ".join(fields) + "\n"
        path.write_text("".join(lines))


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def measure_cli():
    def run(*arguments, env=None):
        result = subprocess.run(
            [sys.executable, "-m", "measure", *map(str, arguments)],
            cwd=ROOT,
            env=env,
            capture_output=True,
            text=True,
            timeout=60,
        )
        result.figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            result.figures[name] = float(value)
        return result

    return run
