#!/usr/bin/env python3
"""Convert the routed netlist of ratchop_ctrl into a SPICE subcircuit of kit cells with its wiring."""

import os
import re
import subprocess
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"1'h1": "vdd", "1'b1": "vdd", "1'h0": "vss", "1'b0": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "GCLK", "COUT", "SUM"}

# The order of the RTL's ports, which netlist/ratchop.sp instantiates
PORTS = ["clk", "en", "rdy", "ck", "pd", "rst"]

# Taps, fill and decap carry no signal, so they are left out.
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap)_\d+$")

# JUNCTIONS
# The kit's cell netlists carry no junction areas, which leaves the storage
# nodes of the flip-flops and the latch with gate charge alone. Every device
# gets the diffusion of a contacted 0.29 um strip.
DIFFUSION_UM = 0.29

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


# CELLS
# The kit's cell netlists carry no capacitance of the cells' own wiring, so the
# storage nodes of the flip-flops and the latch hold a fraction of a
# femtofarad. Over a time step hundreds of times their own time constant both
# states of a latch then satisfy the integration formula, and ngspice flipped
# the release flip-flop's master latch at a CLK edge with its data, clock and
# clear steady (note on the logic and the time step). Each cell used is
# therefore extracted by Magic from the kit's own layout with every
# capacitance, as a routed block's extraction would give it. This lowered the
# flips at ff_85C_1v98 from 2 in 10 runs to about 1 in 25 and did not remove
# them, so the posts still fail a run with a release on the wrong edge.
MAGIC_SECONDS = 300


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", *parts)


def kit_spice():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def micrometres(value):
    """A kit cell size such as 420000u or 1e+06u, in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise ValueError(f"cannot read size '{value}'")
    return float(match.group(1)) * 1e-6


def with_junctions(line):
    """A kit cell's device line with its drain and source diffusion added."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet_" not in fields[5]:
        return line
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    if "w" not in sizes or "ad" in sizes:
        return line
    width = micrometres(sizes["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def read_cell_text(path, names):
    """Subcircuit text of the named kit cells, so the netlist carries its own cells."""
    text, keep = [], False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                keep = fields[1] in names
            if keep:
                text.append(with_junctions(line.rstrip("\n")))
            if fields and fields[0].lower() == ".ends":
                keep = False
    return text


def extract_cells(names, folder):
    """Netlists of the named kit cells as Magic extracts them from the kit's layouts.

    Returns the text of each cell's subcircuit. Magic runs under a time limit,
    in the folder given and with that folder as its home, and any cell that it
    leaves unwritten or without a subcircuit fails the build.
    """
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    script = []
    for name in sorted(names):
        layout = kit_file("libs.ref", "sky130_fd_sc_hd", "mag", f"{name}.mag")
        if not os.path.isfile(layout):
            raise ValueError(f"no layout of {name}: {layout}")
        target = os.path.join(folder, f"{name}.spice")
        if os.path.exists(target):
            os.remove(target)
        script += [
            f"load {layout}",
            "select top cell",
            f"extract path {folder}",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice scale off",
            f"ext2spice -p {folder} -o {target}",
        ]
    script.append("quit -noprompt")
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", kit_file("libs.tech", "magic", "sky130A.magicrc"),
               "extract.tcl"]
    environment = dict(os.environ, HOME=folder)
    try:
        with open(os.path.join(folder, "magic.log"), "w") as log:
            subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=MAGIC_SECONDS, check=True)
    except subprocess.TimeoutExpired:
        raise ValueError(f"Magic did not finish the cell extraction in {MAGIC_SECONDS} s; see {folder}/magic.log")
    except subprocess.CalledProcessError as error:
        raise ValueError(f"Magic exited with {error.returncode}; see {folder}/magic.log")
    texts = {}
    for name in sorted(names):
        path = os.path.join(folder, f"{name}.spice")
        if not os.path.isfile(path):
            raise ValueError(f"Magic wrote no netlist of {name}; see {folder}/magic.log")
        with open(path) as handle:
            texts[name] = subcircuit(handle.read(), name)
    return texts


def subcircuit(text, name):
    """The lines of the one subcircuit called name in an extracted netlist."""
    lines, inside, found = [], False, 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            found += inside
        if inside:
            lines.append(line.rstrip())
        if fields and fields[0].lower() == ".ends":
            inside = False
    if found != 1 or not lines or lines[-1].split()[0].lower() != ".ends":
        raise ValueError(f"extracted netlist of {name} holds {found} whole subcircuits, expected 1")
    if not any(line[:1].upper() == "X" for line in lines):
        raise ValueError(f"extracted netlist of {name} holds no device")
    return lines


def read_port_order(path):
    """Pin order of every kit cell, from its .subckt line."""
    order = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                order[fields[1]] = fields[2:]
    return order


def net_name(text):
    """SPICE node name for a Verilog net expression."""
    text = text.strip()
    if text in CONSTANT:
        return CONSTANT[text]
    if text.startswith("\\"):
        text = text[1:]
    text = text.strip()
    bit = re.fullmatch(r"(.+?)\s*\[(\d+)\]", text)
    if bit:
        text = f"{bit.group(1)}_{bit.group(2)}"
    if not re.fullmatch(r"[A-Za-z0-9_$.]+", text):
        raise ValueError(f"cannot name net '{text}'")
    return text.replace("$", "_")


def parse_module(source):
    """Ports, aliases and cell instances of the single module in a Yosys netlist."""
    source = re.sub(r"/\*.*?\*/", "", source, flags=re.S)
    source = re.sub(r"//[^\n]*", "", source)

    header = re.search(r"\bmodule\s+(\S+)\s*\(([^)]*)\)\s*;", source)
    if not header:
        raise ValueError("no module found")
    name = header.group(1)
    ports = [net_name(port) for port in header.group(2).split(",") if port.strip()]
    body = source[header.end():source.index("endmodule", header.end())]

    aliases = []
    cells = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        assign = re.fullmatch(r"assign (.+?) = (.+)", statement)
        if assign:
            aliases.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        instance = re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement)
        if not instance:
            raise ValueError(f"cannot read statement '{statement}'")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", instance.group(3)):
            pins[pin] = net_name(net) if net.strip() else None
        cells.append((instance.group(2), instance.group(1), pins))
    return name, ports, aliases, cells


def read_spef(text):
    """Capacitance of each net of a SPEF, every node of a net lumped into one.

    Returns the ground capacitance of each net and the coupling between each
    pair of nets, in farads. A coupling is listed under both of its nets and
    counted once.
    """
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise ValueError("SPEF has no readable *C_UNIT")
    scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*D_NET", 1)[0], re.MULTILINE))

    def name(token):
        head, colon, tail = token.partition(":")
        return names.get(head, head) + colon + tail

    blocks = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*\n(.*?)^\*END\s*$", text, re.MULTILINE | re.DOTALL)
    if not blocks:
        raise ValueError("SPEF has no *D_NET")
    nets, pin_net, caps = {}, {}, []
    for token, total, body in blocks:
        net = name(token)
        if net in nets:
            raise ValueError(f"SPEF lists net {net} twice")
        section, listed = None, 0.0
        for line in body.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].startswith("*") and not fields[0][1:].isdigit() and ":" not in fields[0]:
                section = fields[0]
                if section in ("*P", "*I") and len(fields) >= 2:
                    pin_net[name(fields[1])] = net
                    section = "*CONN"
                continue
            if section == "*CAP":
                if len(fields) not in (3, 4):
                    raise ValueError(f"net {net}: cannot read capacitance '{line.strip()}'")
                value = float(fields[-1]) * scale
                nodes = [name(field) for field in fields[1:-1]]
                caps.append((net, nodes, value))
                listed += value
        nets[net] = float(total) * scale
        if abs(listed - nets[net]) > 1e-3 * nets[net] + 1e-21:
            raise ValueError(f"net {net}: capacitances add up to {listed:.4g} F, total {nets[net]:.4g} F")

    def node_net(node):
        if node in pin_net:
            return pin_net[node]
        base = node.rsplit(":", 1)[0]
        if base in nets:
            return base
        raise ValueError(f"SPEF node {node} is on no net")

    ground = dict.fromkeys(nets, 0.0)
    couplings, seen = {}, {}
    for net, nodes, value in caps:
        if len(nodes) == 1:
            ground[node_net(nodes[0])] += value
            continue
        key = tuple(sorted(nodes))
        if key in seen:
            if abs(seen[key] - value) > 1e-6 * value:
                raise ValueError(f"coupling {key} listed as {seen[key]:.4g} and {value:.4g} F")
            continue
        seen[key] = value
        pair = tuple(sorted(node_net(node) for node in nodes))
        if pair[0] != pair[1]:
            couplings[pair] = couplings.get(pair, 0.0) + value
    return ground, couplings


def resolve(aliases, ports):
    """Map every aliased net onto one name, keeping port and supply names."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    keep = set(ports) | {"vdd", "vss"}
    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in keep and right in keep:
            raise ValueError(f"ports or supplies {left} and {right} are shorted")
        if left in keep:
            parent[right] = left
        else:
            parent[left] = right
    return find


def convert(verilog_path, spef_path, spice_path, cell_folder=None):
    with open(verilog_path) as handle:
        name, ports, aliases, cells = parse_module(handle.read())
    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"ports {ports}, expected {PORTS}")
    with open(spef_path) as handle:
        ground, couplings = read_spef(handle.read())
    order = read_port_order(kit_spice())
    find = resolve(aliases, ports)

    cells = [cell for cell in cells if not PHYSICAL_ONLY.match(cell[1])]
    used = sorted({cell for _, cell, _ in cells})
    extracted = {}
    if cell_folder:
        extracted = extract_cells(used, cell_folder)
        for cell, text in extracted.items():
            fields = text[0].split()
            if sorted(fields[2:]) != sorted(order.get(cell, [])):
                raise ValueError(f"extracted {cell} has pins {fields[2:]}, the kit's netlist {order.get(cell)}")
            order[cell] = fields[2:]

    lines = [
        f"* Generated by scripts/ctrl_spice.py from the routed netlist of {name} and its",
        "* extracted wiring capacitance, do not edit",
        f".subckt {name} {' '.join(PORTS)} vdd vss",
    ]
    wired, unused = set(), set()
    for instance, cell, pins in cells:
        if not cell.startswith("sky130_fd_sc_hd__"):
            raise ValueError(f"{instance} is not a kit cell: {cell}")
        if cell not in order:
            raise ValueError(f"{cell} is not in {kit_spice()}")
        nodes = []
        for pin in order[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin):
                nodes.append(find(pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"x{net_name(instance).strip('_')}_{pin.lower()}_open")
                unused.add(nodes[-1])
            else:
                raise ValueError(f"{instance}: input {pin} of {cell} is open")
        unknown = set(pins) - set(order[cell])
        if unknown:
            raise ValueError(f"{instance}: pins {sorted(unknown)} not on {cell}")
        lines.append(f"x{net_name(instance).strip('_')} {' '.join(nodes)} {cell}")
        wired.update(node for node in nodes if node not in ("vdd", "vss") and node not in unused)

    # WIRING
    nodes = {net_name(net): net for net in ground}
    unknown = sorted(set(nodes) - wired - set(ports))
    if unknown:
        raise ValueError(f"SPEF nets {unknown} are not in the netlist")
    for node in sorted(nodes):
        if ground[nodes[node]] > 0:
            lines.append(f"cg_{node} {node} vss {ground[nodes[node]]:.4e}")
    for (first, second), value in sorted(couplings.items()):
        if value > 0:
            lines.append(f"cc_{net_name(first)}_{net_name(second)} {net_name(first)} {net_name(second)} {value:.4e}")
    lines.append(".ends")
    lines.append("")
    if extracted:
        lines.append("* Kit cells used above, extracted by Magic from the kit's layouts at build time")
        for cell in used:
            lines.extend(extracted[cell])
    else:
        lines.append(f"* Kit cells used above, copied from {kit_spice()} at build time")
        lines.extend(read_cell_text(kit_spice(), set(used)))

    with open(spice_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: ctrl_spice.py ROUTED.v ROUTED.spef OUT.sp [CELL_FOLDER]")
    try:
        convert(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"ctrl_spice.py: {error}")


if __name__ == "__main__":
    main()
