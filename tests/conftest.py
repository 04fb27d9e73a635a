# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Make the package importable however pytest is started
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_wrdata(path, scale_name, scale, vectors):
    # Write complex vectors as two columns under one name, the way wrdata does
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    header = " " + "".join(f"{name:<16}" for name in names)
    table = np.column_stack(columns)
    row = " ".join(["% .8e"] * table.shape[1]) + " \n"
    Path(path).write_text(header + "\n" + row * len(table) % tuple(table.ravel()))


def run_measure(name, folder, *options, env=None):
    # Keep the caller's signoff settings out, so that each test states its own
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.setdefault("OMP_NUM_THREADS", "1")
    environment.update(env or {})
    command = [sys.executable, "-m", f"rfmeasure.{name}"]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command + [str(option) for option in options], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


@pytest.fixture
def progress(capsys):
    def show(line):
        with capsys.disabled():
            print(f"\n    {line}", end="", flush=True)
    return show


@pytest.fixture(scope="session")
def wrdata_file():
    return write_wrdata


@pytest.fixture(scope="session")
def measure():
    return run_measure


@pytest.fixture(scope="session")
def figures():
    return figures_of


def simulate_deck(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, output
    return output


@pytest.fixture(scope="session")
def simulate():
    return simulate_deck
