# ============================================================================
# conftest.py  shared fixtures for the measure tests
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

DECKS = ["ac_steps", "offset_ops", "wakeup_rc", "supply_tran", "buffer_tran"]


# ---------------------------------------------------------------- ngspice

def run_deck(deck, folder, replace=()):
    """Run tests/cases/DECK.sp in folder, after optional text replacements."""
    text = (CASES / f"{deck}.sp").read_text()
    for old, new in replace:
        assert old in text, f"{old!r} not in {deck}.sp"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}.sp").write_text(text)

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True, timeout=30)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed on {deck}.sp:\n{log}")
    return folder


@pytest.fixture(scope="session")
def good_run(tmp_path_factory):
    """One run folder holding the raw files of every test deck."""
    folder = tmp_path_factory.mktemp("good_run")
    for deck in DECKS:
        run_deck(deck, folder)
    return folder


@pytest.fixture
def run_copy(good_run, tmp_path):
    """A private copy of the good run folder, free to damage."""
    return Path(shutil.copytree(good_run, tmp_path / "run"))


# ---------------------------------------------------------------- command line

def cli(*args):
    """Run python -m measure as the bench post scripts do."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "measure", *map(str, args)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(stdout):
    """Parse 'name = number' lines, failing on anything else."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), f"not a figure line: {line!r}"
        values[name] = float(number)
    return values


# ---------------------------------------------------------------- known answers

def two_pole(a0, f1, f2):
    """Unity-gain frequency and phase margin of a0 / ((1 + s/w1)(1 + s/w2))."""
    # |H| = 1 is a quadratic in u = f^2
    a, b, c = 1 / (f1 * f1 * f2 * f2), 1 / (f1 * f1) + 1 / (f2 * f2), 1 - a0 * a0
    ugb = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(ugb / f1) + np.arctan(ugb / f2))
    return float(ugb), float(margin)
