#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

PORTS = ["clk", "rst_n", "tcode[0]", "tcode[1]", "tcode[2]", "tcode[3]", "tcode[4]", "strobe"]
SUPPLY = {"VPWR": "VDDT", "VPB": "VDDT", "VGND": "VSS", "VNB": "VSS"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK", "Z"}  # output pins of the hd cells

# the same diffusion length as the project's own netlists use beside a gate
DIFFUSION_UM = 0.29

INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*$", re.S)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:].strip()
    return token


def statements(text):
    # Escaped identifiers end at white space, so a ';' inside one would end the statement early.
    # The flow writes none, and a netlist with one is refused below as an unparsed statement.
    return [part.strip() for part in text.split(";") if part.strip()]


def read_verilog(path, top):
    text = strip_comments(Path(path).read_text())
    match = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"{path}: no module {top}")
    body = match.group(1)
    header_end = body.index(";")
    instances = []
    aliases = []
    for statement in statements(body[header_end + 1:]):
        word = statement.split()[0]
        if word in ("input", "output", "inout", "wire", "reg"):
            continue
        assigned = ASSIGN.match(statement)
        if assigned:
            aliases.append((net_name(assigned.group(1)), net_name(assigned.group(2))))
            continue
        found = INSTANCE.match(statement)
        if not found or found.group(1) in KEYWORDS:
            raise NetlistError(f"{path}: cannot read statement '{statement[:60]}'")
        cell, name, pins = found.groups()
        connections = {pin: net_name(net) for pin, net in PIN.findall(pins)}
        if pins.strip() and not connections:
            raise NetlistError(f"{path}: instance {name} has pins that cannot be read")
        instances.append((cell, net_name(name), connections))
    if not instances:
        raise NetlistError(f"{path}: module {top} has no instances")
    return instances, aliases


def read_cells(paths):
    cells = {}
    for path in paths:
        current = None
        for raw in Path(path).read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and current is not None and current["body"]:
                current["body"][-1] += " " + line[1:].strip()
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"name": words[1], "ports": words[2:], "body": []}
            elif words[0].lower() == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                cells[current["name"]] = current
                current = None
            elif current is not None:
                current["body"].append(line)
    return cells


def size_um(value):
    # SPICE suffixes on a number that is already in um (the kit writes 420000u for W 0.42)
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([munp]?)", value)
    if not match:
        raise NetlistError(f"cannot read size '{value}'")
    return float(match.group(1)) * scale[match.group(2)]


def with_junctions(line):
    words = line.split()
    if not words[0].upper().startswith("X") or "sky130_fd_pr__" not in line:
        return line
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if "ad" in parameters or "w" not in parameters:
        return line
    width = size_um(parameters["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


CONSTANT = re.compile(r"^\d*'[bBhHdD][0-9a-fA-FxXzZ_]+$")


class SpiceNames:
    """SPICE names of Verilog nets and instances. Two Verilog names that clean to one SPICE name would
    short two nets without a word, so they are refused."""

    def __init__(self, ports):
        self.ports = ports
        self.owner = {}

    def clean(self, prefix, name):
        spice = prefix + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if self.owner.setdefault(spice, name) != name:
            raise NetlistError(f"'{name}' and '{self.owner[spice]}' both become {spice}")
        return spice

    def net(self, name):
        return self.ports[name] if name in self.ports else self.clean("n_", name)

    def instance(self, name):
        return self.clean("x", name)


def resolve(aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        if CONSTANT.match(left) or CONSTANT.match(right):
            raise NetlistError(f"assign of {left} to {right} ties a net to a constant")
        root_left, root_right = find(left), find(right)
        if root_left in PORTS and root_right in PORTS:
            raise NetlistError(f"assign joins the ports {root_left} and {root_right}")
        if root_left != root_right:
            # keep a port's name as the root
            if root_right in PORTS:
                parent[root_left] = root_right
            else:
                parent[root_right] = root_left
    return find


def write_spice(instances, aliases, cells, out, kit_paths):
    ports = {port: re.sub(r"\W", "", port) for port in PORTS}
    names = SpiceNames(ports)
    find = resolve(aliases)
    used = {}
    lines = []
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of instance {name} is not in the kit's SPICE")
        definition = cells[cell]
        used[cell] = definition
        if not definition["body"]:
            continue
        nodes = []
        for pin in definition["ports"]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                if connections[pin] in ("1'b0", "1'b1", ""):
                    raise NetlistError(f"instance {name} pin {pin} is tied to a constant or left open")
                nodes.append(names.net(find(connections[pin])))
            elif pin in OUTPUTS:
                # the clock tree's load cells leave their outputs open
                nodes.append(names.net(f"open_{name}_{pin}"))
            else:
                raise NetlistError(f"instance {name} ({cell}) leaves input {pin} unconnected")
        lines.append(f"{names.instance(name)} {' '.join(nodes)} {cell}")
    reached = {node for line in lines for node in line.split()[1:-1]}
    for port, node in ports.items():
        if node not in reached:
            raise NetlistError(f"port {port} reaches no cell")

    with open(out, "w") as handle:
        handle.write(f"* Written by scripts/routed_spice.py from the routed netlist and the kit's cell SPICE:\n")
        for path in kit_paths:
            handle.write(f"* {path}\n")
        handle.write("* Junction areas are added to the cells' devices, which the kit's SPICE leaves without them.\n\n")
        handle.write(f".subckt denlog_seq_routed {' '.join(ports.values())} VDDT VSS\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends denlog_seq_routed\n")
        for cell in sorted(used):
            definition = used[cell]
            handle.write(f"\n.subckt {cell} {' '.join(definition['ports'])}\n")
            for line in definition["body"]:
                handle.write(with_junctions(line) + "\n")
            handle.write(f".ends {cell}\n")
    return len(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="routed sequencer netlist to transistor-level SPICE")
    parser.add_argument("verilog")
    parser.add_argument("out")
    parser.add_argument("--top", default="denlog_seq")
    args = parser.parse_args(argv)

    spice_dir = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    kit_paths = sorted(spice_dir.glob("*.spice"))
    if not kit_paths:
        raise NetlistError(f"no cell SPICE under {spice_dir}")
    cells = read_cells(kit_paths)
    instances, aliases = read_verilog(args.verilog, args.top)
    count = write_spice(instances, aliases, cells, args.out, kit_paths)
    print(f"{args.out}: {count} cells with devices, {len(instances)} instances")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NetlistError, OSError) as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        sys.exit(1)
