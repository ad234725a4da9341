"""Short tests of the model's records (model/records.py) on sweeps and run folders written here."""
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, network, records  # noqa: E402

VDD = 3.3
RG = 15e3


def values(a0=1e12):
    return {"static_v": 0.0, "gb": network.gb(RG, 39 * RG), "rg_ohm": RG, "ratio": 39.0, "a0": a0, "ip_a": 0.0, "im_a": 0.0}


def sweep(ratio_per_volt=0.0):
    """VD from -40 to 40 mV in 1 mV steps with RG fixed and RF = 39 RG (1 + c VD)."""
    vd = np.round(np.arange(-40, 41) * 1e-3, 6)
    vd = vd[vd != 0]
    return vd, np.full_like(vd, RG), 39 * RG * (1 + ratio_per_volt * vd)


@pytest.mark.parametrize("name, vcm, polarity", records.common_modes(VDD))
def test_gain_at_the_pins_is_one_plus_the_ratio(name, vcm, polarity):
    rows = records.linearity_rows(values(), vcm, sweep(), VDD)
    assert records.gain_at_pins(rows, polarity) == pytest.approx(40.0, rel=1e-9)


def test_output_kept_from_the_rails():
    """At 0.2 V only VD from +3 mV keeps OUT 0.3 V above VSS; at VDD - 0.2 V only VD to -3 mV."""
    low = [row["vd"] for row in records.linearity_rows(values(), 0.2, sweep(), VDD)]
    high = [row["vd"] for row in records.linearity_rows(values(), VDD - 0.2, sweep(), VDD)]
    assert min(low) == pytest.approx(3e-3) and max(low) == pytest.approx(40e-3)
    assert min(high) == pytest.approx(-40e-3) and max(high) == pytest.approx(-3e-3)
    with pytest.raises(bench.BenchError, match="no point"):
        records.gain_at_pins(records.linearity_rows(values(), VDD - 0.2, sweep(), VDD), 1)


def test_gain_follows_the_ratio_between_the_two_steps():
    """RF rising 1 % a volt of VD: the chord gain from 5 to 25 mV is that of the two points' own ratios."""
    vd, rg, rf = sweep(ratio_per_volt=1.0)
    rows = records.linearity_rows(values(), VDD / 2, (vd, rg, rf), VDD)
    gain = records.gain_at_pins(rows, 1)
    expected = ((1 + 39 * 1.025) * 25e-3 - (1 + 39 * 1.005) * 5e-3) / 20e-3
    assert gain == pytest.approx(expected, rel=1e-6)
    assert abs(gain - 40) > 0.1


def write_run(top, name, terms):
    folder = top / "spec" / "static" / name
    folder.mkdir(parents=True)
    if terms is not None:
        (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in terms.items()))


def test_offset_spread_of_each_corner(tmp_path):
    for sample, raw in enumerate((500.0, -700.0, 100.0), 1):
        write_run(tmp_path, f"tt_sample_{sample}", {"raw_uv": raw, "static_uv": 1.0, "chopped_uv": 2.0, "dynamic_uv": 1.0})
    write_run(tmp_path, "slow_sample_1", {"raw_uv": 50.0, "static_uv": -1.0, "chopped_uv": -3.0, "dynamic_uv": -2.0})
    done = subprocess.run([sys.executable, "-m", "model.records", "offset", str(tmp_path), str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "tt, 3 runs measured: raw_uv -700 to 500" in done.stdout
    rows = list(csv.DictReader(open(tmp_path / "out" / "offset_spread.csv")))
    assert [(row["corner"], row["sample"], row["raw_uv"]) for row in rows] == [
        ("slow", "1", "50"), ("tt", "1", "500"), ("tt", "2", "-700"), ("tt", "3", "100")]


@pytest.mark.parametrize("terms", [None, {"raw_uv": 5.0, "static_uv": 1.0}])
def test_a_run_without_terms_is_listed_and_fails(tmp_path, terms):
    write_run(tmp_path, "tt_sample_1", {"raw_uv": 500.0, "static_uv": 1.0, "chopped_uv": 2.0, "dynamic_uv": 1.0})
    write_run(tmp_path, "tt_sample_2", terms)
    done = subprocess.run([sys.executable, "-m", "model.records", "offset", str(tmp_path), str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "tt_sample_2" in done.stderr
    rows = list(csv.DictReader(open(tmp_path / "out" / "offset_spread.csv")))
    assert rows[1]["state"] == "no terms"


def test_no_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model.records", "offset", str(tmp_path), str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "no held-phase run" in done.stderr
