"""Tian's loop measurement of the stability benches on a two-pole loop with a known answer."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tian_no_crossing.sp"
# the output's 1 kOhm into the 2 kOhm divider: a third of A0 returns, and C2 sees 667 Ohm
RETURN = 1 / 3
POLES_HZ = (1e3, 150e3)


def flattened(deck):
    """The deck with each .include replaced by its file, as signoff writes a run's deck."""
    lines = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += (deck.parent / words[1]).read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def expected_margin(a0):
    """Phase margin of the stand-in loop of gain a0."""
    frequency = np.logspace(0, 8, 400001)
    loop = a0 * RETURN / ((1 + 1j * frequency / POLES_HZ[0]) * (1 + 1j * frequency / POLES_HZ[1]))
    crossing = np.nonzero(np.abs(loop) >= 1)[0][-1]
    return 180 + math.degrees(np.angle(loop[crossing]))


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("tian")
    (folder / "run.sp").write_text(flattened(CASE))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)", log)]


def test_each_case_prints_its_loop_gain_at_10_hz(log):
    lg10 = figures(log, "lg10_db")
    assert len(lg10) == 3
    assert lg10 == pytest.approx([20 * math.log10(a0 * RETURN) for a0 in (200, 1, 60)], abs=0.05)


def test_a_case_without_crossing_prints_no_margin(log):
    # three cases, of which the second never crosses: two margins, the first and the third's own
    margins = figures(log, "pm_deg")
    assert len(margins) == 2
    assert len(figures(log, "fc_khz")) == 2
    assert margins[0] == pytest.approx(expected_margin(200), abs=1.0)
    assert margins[1] == pytest.approx(expected_margin(60), abs=1.0)
    assert abs(margins[1] - margins[0]) > 5
