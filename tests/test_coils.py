import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "coil_q.sp"
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


@pytest.fixture(scope="module")
def printed():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run([ngspice, "-b", DECK.name], cwd=DECK.parent,
                         capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}\n{run.stdout}\n{run.stderr}")
    values = {name: float(value) for name, value in PRINTED.findall(run.stdout)}
    if not values:
        pytest.fail(f"ngspice printed no value\n{run.stdout}\n{run.stderr}")
    return values


def _value(printed, name):
    if name not in printed:
        pytest.fail(f"{name} was not printed")
    return printed[name]


@pytest.mark.parametrize("name", ["q_coil_8n", "q_xfmr_2n", "q_xfmr_5n"])
def test_q_is_ten(printed, name):
    assert 9.9 <= _value(printed, name) <= 10.1


@pytest.mark.parametrize("name, l, k", [("ldiff_xfmr_2n", 2e-9, 0.7),
                                        ("ldiff_xfmr_5n", 5e-9, 0.7)])
def test_differential_inductance(printed, name, l, k):
    assert _value(printed, name) == pytest.approx(2 * l * (1 + k), rel=0.01)

