#!/usr/bin/env python3
"""fc_ls's timing deck (benches/ls_timing.sp) outside signoff, at the process crossings.

    python3 scripts/ls_cross.py            # sf and fs (design review R6)
    python3 scripts/ls_cross.py tt sf      # any of tt slow fast sf fs
    python3 scripts/ls_cross.py --deck D   # another deck of the same form (the same corners)

The crossings are not corners of the locked limits, so signoff does not run them. This script
writes each run's deck the way signoff writes run.sp (the kit's .lib lines, the simulator options
of signoff/fatchop.toml, .temp and the supplies as .params), with the kit's MOS section mos_sf or
mos_fs in cornerMOShv.lib and cornerMOSlv.lib and typical resistors and capacitors, then the
bench with its .include of the channel. Runs go to build/ls_cross/CORNER/ (two at a time); each
prints the figures the bench prints, and the script exits non-zero if a run fails.
"""
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# name: MOS section, resistor, capacitor, HBT and diode sections, temperature, VDD, VDL.
# tt, slow and fast are those of signoff/fatchop.limits.toml; sf and fs are the crossings of
# design review R6: a weak NMOS from the lowest VDL against a strong PMOS at the highest VDD,
# cold, and the other way round, hot at the lowest VDD.
CORNERS = {
    "tt":   ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 3.3, 1.2),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", -40, 3.0, 1.08),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 85, 3.6, 1.32),
    "sf":   ("mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt", -40, 3.6, 1.08),
    "fs":   ("mos_fs", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 85, 3.0, 1.32),
}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def deck(corner, bench):
    mos, res, cap, hbt, dio, temp, vdd, vdl = CORNERS[corner]
    options = tomllib.loads((ROOT / "signoff/fatchop.toml").read_text())["spice"]["options"]
    m = MODELS / "models"
    header = [
        f"* ls_timing at {corner}: {mos}, {vdd} V, {temp} C, VDL {vdl} V ({res}, {cap})",
        f".lib {m}/cornerMOSlv.lib {mos}",
        f".lib {m}/cornerMOShv.lib {mos}",
        f".lib {m}/cornerRES.lib {res}",
        f".lib {m}/cornerCAP.lib {cap}",
        f".lib {m}/cornerHBT.lib {hbt}",
        f".lib {m}/cornerDIO.lib {dio}",
        f".option seed=1 {options}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vdl={vdl}",
        f".include {STDCELLS}",
    ]
    lines = bench.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            line = f".include {(bench.parent / target).resolve()}"
        body.append(line)
    return "\n".join([lines[0]] + header + body) + "\n"


def run(corner, bench):
    folder = ROOT / "build/ls_cross" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, bench))
    init = (MODELS / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    figures = [m.groups() for m in map(FIGURE.match, text.splitlines()) if m]
    failed = rc != 0 or "error" in text.lower()   # ngspice's errors, a failed measure among them
    return corner, rc, failed, figures


def main():
    args = sys.argv[1:]
    bench = ROOT / "benches/ls_timing.sp"
    if args[:1] == ["--deck"]:
        bench, args = Path(args[1]).resolve(), args[2:]
    corners = args or ["sf", "fs"]
    for c in corners:
        if c not in CORNERS:
            sys.exit(f"unknown corner {c}: one of {' '.join(CORNERS)}")
    bad = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, rc, failed, figures in pool.map(run, corners, [bench] * len(corners)):
            names = {}
            for name, value in figures:
                names.setdefault(name, []).append(value)
            shown = "  ".join(f"{n}={','.join(v)}" for n, v in names.items())
            state = "FAILED (see build/ls_cross/%s/run.log)" % corner if failed else "ok"
            print(f"{corner}: {state}  {shown}")
            bad += failed
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
