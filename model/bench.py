#!/usr/bin/env python3
"""The model's command bench: block runs at one corner, the model's parameters from them, its figures.

signoff runs it from the project's root with the corner in SIGNOFF_* (python3 -m model.bench). Each
deck runs in its own folder under SIGNOFF_DIR, one ngspice at a time on one thread.
"""
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from model import amplifier, channel, network, noise, notch, parameters, tester

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import chopavg  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_INIT = PDK / "libs.tech/ngspice/.spiceinit"
VD = 10e-3
FIT_MAX_HZ = 100e3
NETWORK_NOISE_TOLERANCE = 0.05
STOPPED = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted|no simulations run")
NOISE_TERM = re.compile(r"(?m)^([io]noise_total\S*(?: [^=\n]*)?)\s=\s(\S+)\s*$")


class BenchError(Exception):
    """A run failed, or left a file or figure missing."""


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float
    temp: float
    seed: str


@dataclass
class Phase:
    a0: float
    gbw: float
    white: float
    flicker: float
    alpha: float


# ---------------------------------------------------------------- the corner and the decks

def corner_from_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    corner = Corner(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                    os.environ.get("SIGNOFF_SEED", ""))
    for path in (corner.header, corner.netlist, KIT_CELLS, KIT_INIT, ROOT / "build" / "fc_ctrl.vvp"):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return corner


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, leaves):
    """The file's lines with every .include inlined, except those of a leaf that the netlist brings."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = path.parent / words[1]
            if included.stem.lower() not in leaves:
                lines += flatten(included, leaves)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def kit_cells(texts, defined):
    """Subcircuits of the kit's standard cells that the decks use and the netlist does not define."""
    used = set()
    for text in texts:
        used |= {name.lower() for name in re.findall(r"(?im)^\s*x.*\s(sg13g2_\w+)\s*$", text)}
    library = KIT_CELLS.read_text()
    blocks = []
    for name in sorted(used - defined):
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library)
        if not found:
            raise BenchError(f"{KIT_CELLS} has no subcircuit {name}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n"


def prepare(corner):
    """The wiring subcircuits without their leaves, the kit cells the benches add, and a .spiceinit."""
    netlist = corner.netlist.read_text()
    leaves = subcircuits(netlist)
    wiring = "\n".join(flatten(ROOT / "analog" / "fatchop.spice", leaves)) + "\n"
    (corner.folder / "wiring.spice").write_text(wiring)
    bodies = [wiring] + ["\n".join(flatten(path, set())) for path in sorted((ROOT / "benches").glob("*.inc"))]
    (corner.folder / "kit_cells.spice").write_text(kit_cells(bodies, leaves | subcircuits(wiring)))
    init = KIT_INIT.read_text().replace("$PDK_ROOT/$PDK", str(PDK)).replace("$PDK_ROOT/ihp-sg13g2", str(PDK))
    return init + "set num_threads=1\nset norefvalue\n"


def run(corner, init, name, title, body, params=(), outputs=(), stop=None):
    """One deck in its own folder: header, seed, netlist, kit cells, wiring, parameters, the bench's body."""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    lines = [f"* fatchop model: {title}", f".include {corner.header}"]
    if corner.seed:
        lines.append(f".option seed={corner.seed}")
    lines += [f".include {corner.netlist}", f".include {corner.folder / 'kit_cells.spice'}",
              f".include {corner.folder / 'wiring.spice'}"]
    lines += [f".param {param}" for param in params]
    lines += [f".include {ROOT / 'benches' / body}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK.parent))
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - start
    check(folder, done.returncode, outputs, stop)
    print(f"note: {name} ran in {seconds:.0f} s")
    return folder


def check(folder, returncode, outputs, stop=None):
    """A run ended: ngspice exited 0 and logged no error or stop, wrote every output, and a transient
    reached its stop time."""
    text = (folder / "run.log").read_text(errors="replace")
    stopped = STOPPED.search(text)
    if returncode != 0 or stopped:
        raise BenchError(f"{folder / 'run.log'}: ngspice " + (f"says '{stopped.group(0).strip()}'" if stopped else f"exited {returncode}"))
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{folder / output}: not written")
    if stop is not None:
        end = chopavg.read_wrdata(folder / outputs[0])["time"][-1]
        if end < stop * (1 - 1e-9):
            raise BenchError(f"{folder / outputs[0]}: the run ends at {end * 1e6:.4g} us, before {stop * 1e6:.4g} us")


# ---------------------------------------------------------------- the parameters from each run

def spectrum(path, column):
    table = chopavg.read_wrdata(path)
    return chopavg.column(table, "frequency", path), chopavg.column(table, column, path)


def noise_terms(text, phase):
    """Each device's noise term of one phase, integrated over the sweep: every one finite and 0 or above."""
    part = text.split(f"noise terms of phase {phase}")
    if len(part) != 2:
        raise BenchError(f"the follower's log holds no noise terms of phase {phase}")
    block = part[1].split("noise terms of phase")[0]
    terms = NOISE_TERM.findall(block)
    if not terms:
        raise BenchError(f"the follower's log holds no noise terms of phase {phase}")
    for name, value in terms:
        number = float(value) if re.fullmatch(r"[-+0-9.eE]+", value) else math.nan
        if not math.isfinite(number) or number < 0:
            raise BenchError(f"phase {phase}: noise term {name} is {value}, so .noise can't be trusted")
    return len(terms)


def follower_phase(folder, phase):
    path = folder / f"loop_{phase}.dat"
    table = chopavg.read_wrdata(path)
    loop = chopavg.column(table, "t_re", path) + 1j * chopavg.column(table, "t_im", path)
    a0, gbw = amplifier.a0_and_gbw(chopavg.column(table, "frequency"), loop)
    frequency, density = spectrum(folder / f"noise_{phase}.dat", "inoise_spectrum")
    return Phase(a0, gbw, *noise.fit_white_flicker(frequency, density, FIT_MAX_HZ))


def worst_of(phases):
    """A0 and GBW of the lower phase each, and the noise of the phase with the higher white floor."""
    noisy = max(phases, key=lambda phase: phase.white)
    return Phase(min(phase.a0 for phase in phases), min(phase.gbw for phase in phases),
                 noisy.white, noisy.flicker, noisy.alpha)


def network_values(folder, temp):
    """RG, RF and the network's 1/f terms at FB; its white floor must be that of 4kT R."""
    rg, rf = (chopavg.log_value(folder, name) for name in ("rg_ohm", "rf_ohm"))
    frequency, density = spectrum(folder / "network_noise.dat", "onoise_spectrum")
    white, flicker, alpha = noise.fit_white_flicker(frequency, density, FIT_MAX_HZ)
    expected = noise.network_thermal(rg, rf, temp)
    if abs(white / expected - 1) > NETWORK_NOISE_TOLERANCE:
        raise BenchError(f"the network's .noise floor is {math.sqrt(white) * 1e9:.4g} nV/rtHz against "
                         f"{math.sqrt(expected) * 1e9:.4g} from 4kT R: its resistors' noise is not simulated")
    return rg, rf, flicker, alpha


@dataclass
class Static:
    out: tester.Terms       # the tester's terms read at OUT
    outn: tester.Terms      # the same read at OUTN
    gb: float
    ip: float
    im: float
    out_ripple: float       # peak-to-peak over the chopping periods (V)
    outn_ripple: float


def static_values(folder, rf):
    """The tester's terms read at OUT and at OUTN over the same periods, the bias currents and the
    ripple of the chopping part of the held-phase run.

        Ip = <V(BP) - V(INP)> / R_ARM,   Im = <V(BN) - V(INN)> / R_ARM + <V(OUT) - V(FB)> / RF
    """
    path = folder / "static.dat"
    readings, windows, table = chopavg.static_readings(path, **chopavg.STATIC_WINDOWS)
    gb = chopavg.log_value(folder, "gb")
    t, chop = table["time"], windows["chopping"]
    vcm, outn = chopavg.column(table, "v(vcm)", path), chopavg.column(table, "v(outn)", path)
    at_outn = [tester.Reading(reading.state, reading.shown,
                              chopavg.mean_over(t, outn - vcm, windows[reading.state]))
               for reading in readings]

    def mean(a, b):
        return chopavg.mean_over(t, chopavg.column(table, a, path) - chopavg.column(table, b, path), chop)

    ip = mean("v(bp)", "v(inp)") / network.R_ARM
    im = mean("v(bn)", "v(inn)") / network.R_ARM + mean("v(out)", "fb") / rf
    return Static(tester.terms(readings, gb), tester.terms(at_outn, gb), gb, ip, im,
                  chopavg.peak_to_peak(t, chopavg.column(table, "v(out)", path), chop),
                  chopavg.peak_to_peak(t, outn, chop))


def show_outn_against_out(static):
    """The tester's terms from OUT and from OUTN side by side, in uV at the input."""
    print(f"{'tester term (uV)':18}{'OUT':>12}{'OUTN':>12}{'OUTN - OUT':>14}")
    for name in ("raw", "static", "chopped", "dynamic"):
        out, outn = getattr(static.out, name) * 1e6, getattr(static.outn, name) * 1e6
        print(f"{name:18}{out:12.4f}{outn:12.4f}{outn - out:14.4f}")
    for name in ("raw", "static", "chopped", "dynamic"):
        out, outn = getattr(static.out, name) * 1e6, getattr(static.outn, name) * 1e6
        print(f"outn_{name}_uv = {outn:.6g}")
        print(f"outn_less_out_{name}_uv = {outn - out:.6g}")


def transistors_out(folder):
    """<V(OUT)> - VCM of the chopping run over its last two whole periods, as the offset bench."""
    path = folder / "offset.dat"
    table = chopavg.read_wrdata(path)
    windows = chopavg.last_windows(table["time"], chopavg.column(table, "pha", path), 2)
    out = chopavg.mean_over(table["time"], chopavg.column(table, "v(out)", path), windows)
    return out - chopavg.mean_over(table["time"], chopavg.column(table, "v(vcm)", path), windows), len(windows)


def extract(corner, chop=True):
    """Runs the decks and returns the model's parameters (and the transistors' figure when chop)."""
    init = prepare(corner)

    # network at the working voltages of a 10 mV input
    folder = run(corner, init, "network", "fc_fb at the working voltages", "model_network.inc",
                 params=[f"vd_net = {VD}", "vcm_net = {vdd/2}"], outputs=["network_noise.dat", "network_dc.dat"])
    rg, rf, net_flicker, net_alpha = network_values(folder, corner.temp)

    # held follower, phase A then B
    folder = run(corner, init, "follower", "the held amplifier as a follower", "model_follower.inc",
                 params=["vcm_follower = {vdd/2}", f"r_network = {rg + rf + network.R_ARM!r}"],
                 outputs=["loop_a.dat", "loop_b.dat", "noise_a.dat", "noise_b.dat"])
    log = (folder / "run.log").read_text(errors="replace")
    for phase in ("a", "b"):
        noise_terms(log, phase)
    phases = [follower_phase(folder, phase) for phase in ("a", "b")]
    amp = worst_of(phases)

    # held in A, held in B, chopping at VD = 0, in the notch mode
    folder = run(corner, init, "static", "held in A, held in B, chopping, notch mode", "static.inc",
                 params=["notch = 1"], outputs=["static.dat"])
    check(folder, 0, ["static.dat"], stop=chopavg.log_value(folder, "t_static_us") * 1e-6)
    static = static_values(folder, rf)
    show_outn_against_out(static)

    values = {
        "temp_c": corner.temp, "vdd_v": corner.vdd, "vcm_v": corner.vdd / 2,
        "a0": amp.a0, "gbw_a_hz": phases[0].gbw, "gbw_b_hz": phases[1].gbw, "ratio": rf / rg, "rg_ohm": rg,
        "gb": static.gb, "raw_v": static.out.raw, "static_v": static.out.static, "chopped_v": static.out.chopped,
        "ip_a": static.ip, "im_a": static.im, "notch_chopped_v": static.outn.chopped,
        "notch_ripple_v": static.outn_ripple, "out_ripple_v": static.out_ripple,
        "amp_white_v2hz": amp.white, "amp_flicker": amp.flicker, "amp_alpha": amp.alpha,
        "net_flicker": net_flicker, "net_alpha": net_alpha,
        "vd_v": VD, "transistors_out_v": math.nan,
    }
    # transistors' averaged output at 10 mV
    if chop:
        folder = run(corner, init, "chop", "chopping at a 10 mV bridge input", "model_chop.inc",
                     outputs=["offset.dat"], stop=25e-6)
        values["transistors_out_v"], periods = transistors_out(folder)
        print(f"chop_periods = {periods}")
    return values


def main():
    try:
        corner = corner_from_environment()
        values = extract(corner)
        path = corner.folder / "parameters.txt"
        parameters.write(path, values, f"fatchop model parameters at corner {corner.name} "
                                       f"({corner.vdd} V, {corner.temp} C), from the runs beside this file")
        channel.report(parameters.read(path))
    except (BenchError, chopavg.MeasureError, tester.TesterError, amplifier.AmplifierError, noise.NoiseError,
            notch.NotchError, parameters.ParameterError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
