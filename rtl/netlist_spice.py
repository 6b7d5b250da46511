#!/usr/bin/env python3
"""Write the transistor-level SPICE netlist of the synthesised sequencer.

Reads the Yosys JSON netlist and the kit's cell library, and writes the sequencer
subcircuit plus a file with the transistor subcircuits of the kit cells it uses.
"""

import argparse
import json
import os
import re
import sys

PORTS = ["clk", "sleep", "rst_n", "ready", "iso", "clamp", "hold_n", "periph_rst",
         "pclk", "hdr_small_n", "hdr_large_n"]
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit_cells(path):
    """Return {cell: (ports, body lines)} with continuation lines joined."""
    lines = []
    with open(path) as kit:
        for line in kit:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0].lower() == ".ends" and name:
            cells[name] = (ports, body)
            name = None
        elif name and not line.startswith("*"):
            body.append(line)
    return cells


def micron(value):
    """Kit widths are written as 640000u, which the combined models read as 0.64 um."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if match:
        return float(match.group(1)) * 1e-6
    return float(value)


def add_junctions(line):
    """Give a kit transistor drain and source areas, which the kit netlist leaves out.

    Without them the junctions have no capacitance or leakage at all. We use one
    finger's diffusion, 0.29 um deep, as for our own devices.
    """
    words = line.split()
    model = next((word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word), None)
    if model is None:
        return line
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if any(key in params for key in ("ad", "as", "pd", "ps")):
        return line
    width = micron(params["w"])
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def net_names(module):
    """Map Yosys bit numbers to SPICE net names, preferring ports, then public names."""
    names = {}
    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            sys.exit(f"port {port} is {len(bits)} bits wide")
        names[bits[0]] = port

    public = sorted((name, info) for name, info in module["netnames"].items() if not info["hide_name"])
    for name, info in public:
        for index, bit in enumerate(info["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            label = name if len(info["bits"]) == 1 else f"{name}[{index}]"
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\")).strip("_")
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("out", help="sequencer subcircuit to write")
    parser.add_argument("--cells", required=True, help="kit cell subcircuits to write")
    parser.add_argument("--kit", help="the kit's cell netlist (default: under PDK_ROOT)")
    parser.add_argument("--bench-cells", nargs="*", default=[],
                        help="more kit cells for the benches around the macro")
    args = parser.parse_args()
    if args.kit is None:
        if not os.environ.get("PDK_ROOT"):
            parser.error("PDK_ROOT is not set and no --kit was given")
        args.kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    with open(args.json) as netlist:
        module = json.load(netlist)["modules"]["sequencer"]
    if sorted(module["ports"]) != sorted(PORTS):
        sys.exit(f"sequencer ports {sorted(module['ports'])} differ from {sorted(PORTS)}")

    kit = read_kit_cells(args.kit)
    names = net_names(module)
    used = {}
    instances = []
    dangling = 0

    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{name}: {kind} is not a kit cell")
        ports, body = kit[kind]

        # Fill and tap cells hold no devices, so they are left out
        if not body:
            continue

        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            bits = cell["connections"].get(port, [])
            if not bits:
                # An unused output, such as the spare side of a tie cell
                dangling += 1
                nodes.append(f"open_{dangling}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"{name}.{port} is tied to constant {bit}, so hilomap must run before this")
            nodes.append(names.setdefault(bit, f"n{bit}"))

        used[kind] = (ports, body)
        if name.startswith("$"):
            instance = f"xu{len(instances)}"
        else:
            instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    for kind in args.bench_cells:
        if kind not in kit:
            sys.exit(f"bench cell {kind} is not a kit cell")
        used[kind] = kit[kind]

    tool = os.path.relpath(__file__)
    with open(args.out, "w") as out:
        out.write(f"* Generated by {tool} from {args.json} (Yosys), do not edit\n")
        out.write(f"* Needs the kit cell subcircuits in {os.path.basename(args.cells)}\n\n")
        out.write(f".subckt sequencer {' '.join(PORTS)} vdd vss\n")
        out.write("\n".join(instances) + "\n")
        out.write(".ends sequencer\n")

    with open(args.cells, "w") as out:
        out.write(f"* Generated by {tool}: the kit cells of the sequencer and the benches, copied from the kit\n")
        out.write("* Drain and source junctions were added (ad, as, pd, ps of one finger)\n")
        for kind, (ports, body) in sorted(used.items()):
            out.write(f"\n.subckt {kind} {' '.join(ports)}\n")
            for line in body:
                out.write(add_junctions(line) + "\n")
            out.write(f".ends {kind}\n")


if __name__ == "__main__":
    main()
