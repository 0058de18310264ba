# ======================================================================
# cells_to_spice.py    gate-level netlist to a transistor-level subcircuit
# ======================================================================
"""Write the synthesised controller as a SPICE subcircuit of the kit's cells.

The kit's cell netlists are extracted from layout and give w and l as
"650000u", which under the kit's scale of 1e-6 is 0.65 um. They are copied
with plain numbers in microns, as the rest of the modulator is written,
and each transistor gets the junction areas of a 0.29 um diffusion that
the extracted cells leave out. Each net of the controller gets an
estimated wire load. An output port that Yosys assigns from another port
(READY from LAEN in the controller) is driven by a kit buffer of its own.
"""

import argparse
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
DIFFUSION_UM = 0.29
WIRE_FF = 1.0
WIRE_FF_PER_SINK = 0.5
# The kit's smallest buffer drives an output port that aliases another
ALIAS_BUFFER = CELL_PREFIX + "buf_1"
SUPPLY_PINS = {"VPWR": "VDD18", "VPB": "VDD18", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def spice_name(net):
    name = net.strip().lstrip("\\").strip()
    name = name.replace("[", "_").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_verilog(text, top):
    """Ports, instances and aliases of one flat module written by Yosys."""
    body = re.search(r"\bmodule\s+%s\s*\((.*?)\);(.*?)\bendmodule" % re.escape(top), text, re.S)
    if not body:
        raise NetlistError("module %s not found" % top)
    ports = [p.strip() for p in body.group(1).split(",") if p.strip()]
    directions = {}
    for kind, names in re.findall(r"\b(input|output)\s+(?:wire\s+)?([^;]+);", body.group(2)):
        for name in names.split(","):
            directions[name.strip()] = kind
    missing = [p for p in ports if p not in directions]
    if missing:
        raise NetlistError("ports without direction: %s" % ", ".join(missing))

    statements = [s.strip() for s in body.group(2).split(";") if s.strip()]
    instances = []
    aliases = []
    for statement in statements:
        if statement.startswith(("input", "output", "wire", "reg")):
            continue
        if statement.startswith("assign"):
            match = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
            if not match or "'" in match.group(2):
                raise NetlistError("unsupported assign: %s" % statement)
            aliases.append((match.group(1), match.group(2)))
            continue
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, re.S)
        if not match or not match.group(1).startswith(CELL_PREFIX):
            raise NetlistError("unsupported statement: %s" % statement[:60])
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)))
        for pin, net in pins.items():
            if not net or "'" in net:
                raise NetlistError("pin %s of %s is open or constant" % (pin, match.group(2)))
        instances.append((match.group(1), match.group(2), pins))
    if not instances:
        raise NetlistError("no cell instances in %s" % top)
    return ports, directions, instances, aliases


def parse_cells(text):
    """Pin order and device lines of every cell in the kit's netlist."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M):
        cells[match.group(1)] = (match.group(2).split(), match.group(3).splitlines())
    return cells


def scale_device(line):
    """A kit device line with w and l in microns and estimated junctions.

    Values are plain numbers in microns and square microns, which the
    kit's scale of 1e-6 takes to metres."""
    fields = line.split()
    values = {}
    out = []
    for field in fields:
        match = re.fullmatch(r"(w|l)=([0-9.e+-]+)u", field)
        if match:
            microns = float(match.group(2)) * 1e-6
            values[match.group(1)] = microns
            out.append("%s=%.4g" % (match.group(1), microns))
        else:
            out.append(field)
    if fields and fields[0][0] in "Xx" and "w" in values:
        width = values["w"]
        area = width * DIFFUSION_UM
        perimeter = 2 * (width + DIFFUSION_UM)
        out.append("ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (area, area, perimeter, perimeter))
    return " ".join(out)


def write_spice(ports, directions, instances, aliases, cells, top):
    # Nets joined by assign statements are one net
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a != b:
            parent[b] = a

    # One port names each joined net: an input, else a port that a cell
    # pin is written on, else the first in port order. Every other port
    # on the net is an output and gets a kit buffer of its own from it,
    # so that no port of the subcircuit is left without a driver.
    on_pins = {net for _, _, pins in instances for net in pins.values()}
    members = {}
    for net in list(ports) + [n for pair in aliases for n in pair]:
        members.setdefault(find(net), [])
        if net in directions and net not in members[find(net)]:
            members[find(net)].append(net)
    name = {}
    buffered = []
    for root, joined in members.items():
        if not joined:
            continue
        inputs = [p for p in joined if directions[p] == "input"]
        if len(inputs) > 1:
            raise NetlistError("input ports joined to each other: %s" % ", ".join(inputs))
        rank = sorted(joined, key=lambda p: (p not in inputs, p not in on_pins, ports.index(p)))
        name[root] = rank[0]
        buffered.extend((rank[0], port) for port in rank[1:])

    def node(net):
        return spice_name(name.get(find(net), find(net)))

    used = sorted({cell for cell, _, _ in instances} | ({ALIAS_BUFFER} if buffered else set()))
    unknown = [cell for cell in used if cell not in cells]
    if unknown:
        raise NetlistError("cells not in the kit's netlist: %s" % ", ".join(unknown))

    lines = ["* Generated by syn/cells_to_spice.py from the Yosys netlist; do not edit", ""]
    sinks = {}

    def place(cell, instance, nodes_by_pin):
        nodes = []
        for pin in cells[cell][0]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in nodes_by_pin:
                net = nodes_by_pin[pin]
                nodes.append(net)
                sinks[net] = sinks.get(net, 0) + 1
            else:
                raise NetlistError("pin %s of %s is not connected" % (pin, instance))
        lines.append("x%s %s %s" % (instance, " ".join(nodes), cell))

    for cell, instance, pins in instances:
        place(cell, spice_name(instance), {pin: node(net) for pin, net in pins.items()})

    # A buffer for each output port that Yosys assigned from another port
    taken = {spice_name(instance) for _, instance, _ in instances}
    for source, port in buffered:
        instance = "port_%s" % spice_name(port)
        if instance in taken:
            raise NetlistError("buffer name %s is taken" % instance)
        place(ALIAS_BUFFER, instance, {"A": spice_name(source), "X": spice_name(port)})

    # Estimated wire loads
    lines.append("")
    for index, net in enumerate(sorted(sinks)):
        lines.append("cw%d %s VSS %.2gf" % (index, net, WIRE_FF + WIRE_FF_PER_SINK * (sinks[net] - 1)))

    port_nodes = [spice_name(p) for p in ports]
    out = [".subckt %s %s VDD18 VSS" % (top + "_cells", " ".join(port_nodes))] + lines + [".ends", ""]
    for cell in used:
        order, body = cells[cell]
        out.append(".subckt %s %s" % (cell, " ".join(order)))
        out.extend(scale_device(line) for line in body if line.strip())
        out.append(".ends")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--top", default="etm_ctrl")
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            netlist = parse_verilog(handle.read(), args.top)
        with open(args.cells) as handle:
            cells = parse_cells(handle.read())
        text = write_spice(*netlist, cells, args.top)
    except (OSError, NetlistError) as error:
        print("cells_to_spice: %s" % error, file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
