#!/usr/bin/env python3
"""fc_ctrl's Icarus benches on the RTL and on the gates of its SPICE subcircuit."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "fc_ctrl.sv"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [KIT / "sg13g2_udp.v", KIT / "sg13g2_stdcell.v"]
BENCHES = {
    "fc_ctrl_tb": ([ROOT / "tb" / "fc_ctrl_ref.sv", ROOT / "tb" / "fc_ls_model.sv", ROOT / "tb" / "fc_ctrl_tb.sv"],
                   ["failures"]),
    "fc_ctrl_reset_tb": ([ROOT / "tb" / "fc_ctrl_reset_tb.sv"], ["reset_unknowns", "reset_mismatches"]),
}
FIGURE = re.compile(r"^(\w+) = (\d+)$")

sys.path.insert(0, str(ROOT / "scripts"))
from ctrl_netlist import INPUTS, OUTPUTS, PORTS, SPICE_KIT, SUPPLIES, kit_subckts  # noqa: E402


class BenchError(Exception):
    pass


def run(command, what):
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return done.stdout


def gates_verilog(spice, kit_spice=SPICE_KIT):
    """fc_ctrl's subcircuit in a SPICE file as a Verilog netlist of the kit's cells."""
    cells = kit_subckts(kit_spice)
    lines, inside, found = [], False, False
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == "fc_ctrl":
            if words[2:] != PORTS:
                raise BenchError(f"{spice}: fc_ctrl's ports are {' '.join(words[2:])}")
            inside = found = True
        elif key == ".ends" and inside:
            inside = False
        elif inside:
            if key[0] != "x":
                raise BenchError(f"{spice}: fc_ctrl holds a line that is no cell instance: {line}")
            instance, nodes, cell = words[0], words[1:-1], words[-1]
            if cell not in cells:
                raise BenchError(f"{spice}: {instance} is {cell}, not a kit cell")
            pins = cells[cell]["ports"]
            if len(nodes) != len(pins):
                raise BenchError(f"{spice}: {instance} has {len(nodes)} nodes, {cell} has {len(pins)} ports")
            connections = [f".{pin}({net})" for pin, net in zip(pins, nodes) if pin not in SUPPLIES]
            for pin, net in zip(pins, nodes):
                if pin in SUPPLIES and net != SUPPLIES[pin]:
                    raise BenchError(f"{spice}: {instance}'s {pin} is on {net}, not {SUPPLIES[pin]}")
            lines.append(f"    {cell} {instance} ({', '.join(connections)});")
    if not found or inside:
        raise BenchError(f"{spice}: no whole subcircuit fc_ctrl")
    nets = sorted({net for line in lines for net in re.findall(r"\((\w+)\)", line)} - set(PORTS))
    text = [f"// fc_ctrl's gates, read from {spice}", "`timescale 1ns / 1ps",
            f"module fc_ctrl ({', '.join(INPUTS + OUTPUTS)});",
            f"    input {', '.join(INPUTS)};", f"    output {', '.join(OUTPUTS)};"]
    text += [f"    wire {net};" for net in nets] + lines + ["endmodule", ""]
    return "\n".join(text)


def bench(name, design, out):
    """Compile and run one bench; its figures, each printed exactly once at its end."""
    sources, names = BENCHES[name]
    out.mkdir(parents=True, exist_ok=True)
    compiled = out / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *map(str, design + sources)], f"iverilog of {name}")
    text = run(["vvp", "-n", str(compiled)], name)
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            if found.group(1) in figures:
                raise BenchError(f"{name} printed {found.group(1)} twice")
            figures[found.group(1)] = int(found.group(2))
        else:
            print(f"{name}: {line}", file=sys.stderr)
    missing = [figure for figure in names if figure not in figures]
    if missing:
        raise BenchError(f"{name} did not reach its end: no {' '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--spice", default=os.environ.get("SIGNOFF_NETLIST", ROOT / "analog" / "fc_ctrl.spice"),
                        help="a SPICE file that holds fc_ctrl's subcircuit")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failures = unknowns = 0
    try:
        gates = out / "fc_ctrl_gates.v"
        gates.write_text(gates_verilog(args.spice))
        for view, design in (("rtl", RTL), ("gates", [gates, *CELL_MODELS])):
            function = bench("fc_ctrl_tb", design, out / view)
            reset = bench("fc_ctrl_reset_tb", design, out / view)
            print(f"{view}: {function['failures']} bench failures, {reset['reset_mismatches']} reset mismatches, "
                  f"{reset['reset_unknowns']} reset unknowns", file=sys.stderr)
            failures += function["failures"] + reset["reset_mismatches"]
            unknowns += reset["reset_unknowns"]
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
