import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def _run_ngspice(deck, folder, replace=None):
    """Copy a deck from tests/cases into folder, edit it, and run ngspice there."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    text = (CASES / deck).read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            pytest.fail(f"{deck}: no {old!r} to replace")
        text = text.replace(old, new)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return folder


def _write_raw(path, vectors, plotname="Transient Analysis", title="synthetic"):
    """Write an ASCII raw file the way ngspice lays one out."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])

    def number(value):
        if is_complex:
            value = complex(value)
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{float(value):.15e}"

    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  2026", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{number(columns[0][point])}")
        lines += [f"\t{number(column[point])}" for column in columns[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _run_module(module, *arguments, env=None):
    """Run `python -m module` from the project root, an env value of None unsets it."""
    environment = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        environment.pop(name, None)
    environment["OPENBLAS_NUM_THREADS"] = "1"
    environment["OMP_NUM_THREADS"] = "1"
    for name, value in (env or {}).items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture
def ngspice():
    return _run_ngspice


@pytest.fixture
def write_raw():
    return _write_raw


@pytest.fixture
def run_module():
    return _run_module


@pytest.fixture
def parse_figures():
    return figures_of
