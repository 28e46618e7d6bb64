#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

TOP = "serializer"
SUPPLY = {"VDD": "vdd", "VSS": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def read_cdl(path):
    """Cell name -> (pins, device lines) from the kit's schematic netlist."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            name, pins, body = words[1], words[2:], []
        elif words[0].upper() == ".ENDS":
            cells[name] = (pins, body)
            name = None
        elif name is None:
            raise SystemExit(f"write_spice: line outside a cell in {path}: {line}")
        elif words[0][0].upper() == "M":
            body.append(line)
        else:
            raise SystemExit(f"write_spice: unexpected line in {name}: {line}")
    return cells


def kit_notice(path):
    """The copyright and licence lines that head the kit's netlist."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("*"):
            break
        lines.append(line.rstrip())
    return lines


# Junction estimate, per source or drain: half of the 27 nm by 34 nm diffusion between two gates
# for each fin, and the diffusion's two 34 nm ends for each finger of up to four fins (shared by
# the two gates beside it). The kit's netlist has no geometry and its cards have no junction
# section, so without these the junctions are left out.
JUNCTION_AREA_FIN = 0.459e-15
JUNCTION_END_FINGER = 34e-9
FINS_A_FINGER = 4


def device_line(line):
    # The OSDI model takes nfin alone, and device names must start with N.
    words = [w for w in line.split() if not w.lower().startswith("w=")]
    words[0] = "N" + words[0]
    fins = [int(w.split("=")[1]) for w in words if w.lower().startswith("nfin=")]
    if len(fins) != 1:
        raise SystemExit(f"write_spice: no single nfin on device line: {line}")
    area = fins[0] * JUNCTION_AREA_FIN
    perimeter = -(-fins[0] // FINS_A_FINGER) * JUNCTION_END_FINGER
    words += [f"asej={area:.4g}", f"adej={area:.4g}", f"psej={perimeter:.4g}", f"pdej={perimeter:.4g}"]
    return " ".join(words)


def top_ports(module):
    """Flat SPICE port names in order, each with its bit."""
    names = {"words": "w"}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        base = names.get(port, port)
        if len(bits) == 1:
            ports.append((base, bits[0], info["direction"]))
        else:
            ports += [(f"{base}{i}", bit, info["direction"]) for i, bit in enumerate(bits)]
    return ports


# D PATH WIRE LOADS
# Instance pins whose nets make up the d path, and the budget entry that loads each.
D_PATH = (("u_d_clock_", "Y", "d_clock_wire_ff"), ("u_d_register_", "CLK", "d_clock_wire_ff"),
          ("u_d_register_", "Q", "d_data_wire_ff"), ("u_d_port_", "Y", "d_data_wire_ff"))


def read_wire_loads(path):
    """Each d path wire load (fF) named in D_PATH, from its set line in the budget file."""
    names = {name for _, _, name in D_PATH}
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set" and words[1] in names:
            try:
                value = float(words[2])
            except ValueError:
                raise SystemExit(f"write_spice: {words[1]} in {path} is not a number ({words[2]})")
            if words[1] in found or not 0 < value < 100:
                raise SystemExit(f"write_spice: {words[1]} in {path} is set twice or out of range")
            found[words[1]] = value
    missing = names - set(found)
    if missing:
        raise SystemExit(f"write_spice: {', '.join(sorted(missing))} missing from {path}")
    return found


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: write_spice.py SERIALIZER.json CELLS.cdl BUDGET.tcl OUT.sp")
    json_path, cdl_path, budget_path, out_path = sys.argv[1:]
    module = json.loads(Path(json_path).read_text())["modules"][TOP]
    cdl = read_cdl(cdl_path)
    loads = read_wire_loads(budget_path)

    # NET NAMES
    net = {}
    ports = top_ports(module)
    for name, bit, _ in ports:
        if isinstance(bit, str):
            raise SystemExit(f"write_spice: port {name} is tied to a constant")
        if bit in net:
            raise SystemExit(f"write_spice: ports {net[bit]} and {name} are one net")
        net[bit] = name
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net:
                net[bit] = spice_name(name if len(bits) == 1 else f"{name}[{i}]")

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANT:
                raise SystemExit(f"write_spice: undefined constant '{bit}' in the netlist")
            return CONSTANT[bit]
        return net.setdefault(bit, f"n{bit}")

    # INSTANCES
    instances = []
    drivers = {}            # net bit -> (cell type, input bit or None)
    d_path = {}             # net name -> budget entry of its wire load
    used = {}
    for index, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in cdl:
            raise SystemExit(f"write_spice: cell {kind} ({name}) has no schematic in {cdl_path}")
        pins, body = cdl[kind]
        used[kind] = used.get(kind, 0) + 1

        # The Liberty and the schematic spell some pins differently (RESETN against RESETn).
        spelling = {pin.upper(): pin for pin in pins}
        connections = {spelling.get(pin.upper(), pin): bits for pin, bits in cell["connections"].items()}
        directions = {spelling.get(pin.upper(), pin): way for pin, way in cell.get("port_directions", {}).items()}
        unknown = set(connections) - set(pins)
        if unknown:
            raise SystemExit(f"write_spice: {kind} has no pin {sorted(unknown)} in the schematic")
        inputs = [bits[0] for pin, bits in connections.items() if directions.get(pin) == "input" and len(bits) == 1]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise SystemExit(f"write_spice: {kind} pin {pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
                if directions.get(pin) == "output":
                    drivers[bits[0]] = (kind, inputs[0] if len(inputs) == 1 else None)
                for prefix, path_pin, entry in D_PATH:
                    if name.startswith(prefix) and pin == path_pin:
                        d_path[node(bits[0])] = entry
            elif directions.get(pin) == "output":
                nodes.append(f"open{index}_{pin}")
            else:
                raise SystemExit(f"write_spice: input {pin} of {kind} ({name}) is not connected")
        instances.append(f"X{index} {' '.join(nodes)} {kind}")

    # PORT DRIVERS
    # The lane times its retimers from the clock pin to d, so each output must be a port buffer
    # straight behind a flop.
    for name, bit, direction in ports:
        if direction != "output":
            continue
        kind, source = drivers.get(bit, ("nothing", None))
        flop = drivers.get(source, ("nothing", None))[0]
        if not kind.startswith("BUF") or not re.match(r"DFF[HL]Qx", flop):
            raise SystemExit(f"write_spice: output {name} is driven by {kind} behind {flop}, not a port buffer behind a flop")
    if sorted(set(d_path.values())) != sorted({entry for _, _, entry in D_PATH}):
        raise SystemExit("write_spice: the netlist has no d path cells (u_d_register_*, u_d_port_*)")

    # NETLIST
    nets = sorted({n for line in instances for n in line.split()[1:-1]} - {"vdd", "vss"},
                  key=lambda n: (not any(n == p[0] for p in ports), n))
    devices = sum(len(cdl[kind][1]) * count for kind, count in used.items())
    internal = sum(len({w for line in cdl[kind][1] for w in line.split()[1:5]} - set(cdl[kind][0])) * count
                   for kind, count in used.items())
    nodes = len(nets) + 2 + internal

    rtl = "rtl/serializer.sv"
    text = [f"* Generated by synth/write_spice.py from {rtl} through synth/synth.tcl, with the d path's",
            "* wire loads from rtl/serializer_budget.tcl; do not edit.",
            "* Regenerate with: make -C synth netlist",
            f"* {sum(used.values())} cells, {devices} devices, {nodes} nodes",
            "*",
            "* Cell schematics are copied from the ASAP7 standard cell netlist under this notice:"]
    text += kit_notice(cdl_path)
    parameters = {"d_clock_wire_ff": "cwire_d_clock", "d_data_wire_ff": "cwire_d_data"}
    defaults = " ".join(f"{parameters[entry]}={value:g}f" for entry, value in sorted(loads.items()))
    text += ["", f".subckt {TOP} {' '.join(p[0] for p in ports)} vdd vss cwire=0.15f {defaults}"]
    text += instances
    text += ["", "* WIRE LOAD", "* the d path's nets carry the routed block's budgeted wire loads"]
    text += [f"Cw_{n} {n} vss {{{parameters[d_path[n]] if n in d_path else 'cwire'}*cscale}}" for n in nets]
    text += [f".ends {TOP}", "", "* KIT CELLS"]
    for kind in sorted(used):
        pins, body = cdl[kind]
        text += [f".subckt {kind} {' '.join(pins)}"] + [device_line(line) for line in body] + [".ends", ""]
    Path(out_path).write_text("\n".join(text))

    print(f"cells = {sum(used.values())}")
    print(f"devices = {devices}")
    print(f"nodes = {nodes}")
    print(f"top_nets = {len(nets)}")
    print(f"d_path_nets = {len(d_path)}")
    for kind in sorted(used):
        print(f"  {used[kind]:3d} {kind}")


if __name__ == "__main__":
    main()
