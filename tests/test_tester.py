"""Short tests of the held-phase tester (model/tester.py), alone and behind benches/chopavg.py static."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import tester  # noqa: E402

GB = 33.93        # Gb for RG = 15 kOhm, as the benches print it
VDD = 3.3
VCM = VDD / 2
T = 4e-6


def square(t, period, delay):
    """A phase or clock signal from 0 to VDD, high in the first half of each period, 5 ns edges."""
    phase = ((t - delay) % period) / period
    up = np.clip(phase * period / 5e-9, 0, 1)
    down = np.clip((phase * period - period / 2) / 5e-9, 0, 1)
    return VDD * (up - down) * (t >= delay)


def held_record(folder, raw, static, chopped, swap=False):
    """A run held in A to 16 us, in B to 32 us, then chopping to 56 us, as benches/static.inc runs it.

    Each state's output is its offset in bridge volts times Gb (static + raw in A, static - raw in B),
    reached through a 1.1 us time constant, with a 20 mV triangle while chopping. swap puts PHA low
    while A is held and high while B is held, as a record with its phases exchanged shows."""
    t = np.arange(0, 56e-6, 5e-9)
    in_a, in_b = (t < 16e-6), (t >= 16e-6) & (t < 32e-6)
    target = GB * np.where(in_a, static + raw, np.where(in_b, static - raw, chopped))
    out = np.zeros_like(t)
    for k in range(1, len(t)):
        out[k] = target[k] + (out[k - 1] - target[k]) * np.exp(-(t[k] - t[k - 1]) / 1.1e-6)
    chopping = square(t, T, 33.5e-6)
    ripple = 0.02 * (2 * np.abs(((t - 33.5e-6) / T) % 1 - 0.5) - 0.5) * (t >= 33.5e-6)
    high_in_a = 0.0 if swap else VDD
    pha = np.where(in_a, high_in_a, np.where(in_b, VDD - high_in_a, chopping))
    columns = {"time": t, "v(out)": VCM + out + ripple, "v(vcm)": np.full_like(t, VCM),
               "v(clk)": square(t, 2e-6, 1.5e-6) * 1.2 / VDD, "v(tm1)": np.where(in_b, 1.2, 0.0),
               "v(tm0)": np.where(in_a & (t >= 20e-9), 1.2, 0.0), "pha": pha}
    with open(folder / "static.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "run.log").write_text(f"gb = {GB}\n")


def chopavg_static(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "chopavg.py"), "--dir", str(folder), "static"],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def readings(v_a, v_b, v_chop, shown=("a", "b", "chopping")):
    return [tester.Reading(state, seen, value) for state, seen, value in zip(("a", "b", "chopping"), shown, (v_a, v_b, v_chop))]


def test_known_offset_recovered_from_a_record(tmp_path):
    """100 uV of raw offset planted in bridge volts comes back within 2 %. Dividing by 40 in place of
    Gb reads 84.8 uV and a lost factor of 2 reads 50 or 200 uV, all far outside."""
    held_record(tmp_path, raw=100e-6, static=3e-6, chopped=5e-6)
    done, got = chopavg_static(tmp_path)
    assert done.returncode == 0, done.stderr
    assert got["raw_uv"] == pytest.approx(100.0, rel=0.02)
    assert got["raw_uv"] * GB / 40 < 98
    assert got["static_uv"] == pytest.approx(3.0, abs=0.1)
    assert got["chopped_uv"] == pytest.approx(5.0, abs=0.1)
    assert got["dynamic_uv"] == pytest.approx(2.0, abs=0.2)


def test_known_terms_from_readings():
    """Outputs of 1.2 mV in A and -0.8 mV in B: raw (2 mV)/(2 Gb), static (0.2 mV)/Gb, chopped (0.3 mV)/Gb."""
    terms = tester.terms(readings(1.2e-3, -0.8e-3, 0.3e-3), GB)
    assert terms.raw == pytest.approx(1e-3 / GB, rel=1e-9)
    assert terms.static == pytest.approx(0.2e-3 / GB, rel=1e-9)
    assert terms.chopped == pytest.approx(0.3e-3 / GB, rel=1e-9)
    assert terms.dynamic == pytest.approx(0.1e-3 / GB, rel=1e-9)


def test_swapped_phases_flip_the_sign_and_fail():
    """Records A and B exchanged: each shows the other's phase, and the tester names the sign it would
    have read (-100 uV for +100 uV) and fails."""
    v_a, v_b = GB * 100e-6, -GB * 100e-6
    with pytest.raises(tester.TesterError, match=r"swapped.*-100 uV for 100 uV"):
        tester.terms(readings(v_b, v_a, 0.0, shown=("b", "a", "chopping")), GB)


def test_swapped_phases_in_a_record_fail(tmp_path):
    held_record(tmp_path, raw=100e-6, static=0, chopped=0, swap=True)
    done, got = chopavg_static(tmp_path)
    assert done.returncode == 1 and "swapped" in done.stderr
    assert "raw_uv" not in got


def test_a_record_that_shows_the_wrong_state_fails():
    with pytest.raises(tester.TesterError, match="PHA toggling"):
        tester.terms(readings(1e-3, -1e-3, 0.0, shown=("chopping", "b", "chopping")), GB)
    with pytest.raises(tester.TesterError, match="PHA high"):
        tester.terms(readings(1e-3, -1e-3, 0.0, shown=("a", "b", "a")), GB)


@pytest.mark.parametrize("missing", ["a", "b", "chopping"])
def test_missing_reading_fails(missing):
    partial = [reading for reading in readings(1e-3, -1e-3, 0.0) if reading.state != missing]
    with pytest.raises(tester.TesterError, match=f"no reading of {missing}"):
        tester.terms(partial, GB)


def test_reading_that_is_not_a_number_or_no_gb_fails():
    with pytest.raises(tester.TesterError, match="not a number"):
        tester.terms(readings(1e-3, float("nan"), 0.0), GB)
    with pytest.raises(tester.TesterError, match="Gb"):
        tester.terms(readings(1e-3, -1e-3, 0.0), 0.0)


def test_readings_file(tmp_path):
    path = tmp_path / "readings.txt"
    path.write_text(f"gb = {GB}\na a 3.393e-3\nb b -3.393e-3\nchopping chopping 0\n")
    done = subprocess.run([sys.executable, "-m", "model.tester", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "raw_uv = 100" in done.stdout


@pytest.mark.parametrize("text", [None, "a a 1e-3\nb b -1e-3\nchopping chopping 0\n",
                                  f"gb = {GB}\na a 1e-3\nb b\nchopping chopping 0\n",
                                  f"gb = {GB}\na a 1.0e-3x\nb b -1e-3\nchopping chopping 0\n"])
def test_missing_or_garbled_readings_file_fails(tmp_path, text):
    path = tmp_path / "readings.txt"
    if text is not None:
        path.write_text(text)
    done = subprocess.run([sys.executable, "-m", "model.tester", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "tester:" in done.stderr
    assert "raw_uv" not in done.stdout
