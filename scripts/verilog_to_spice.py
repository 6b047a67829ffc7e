#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells."""

import argparse
import pathlib
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

MODULE = re.compile(r"module\s+(\w+)\s*\(([^)]*)\)\s*;")
DECLARATION = re.compile(r"(input|output|wire)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?([^;]+);")
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+?)\s*;")
INSTANCE = re.compile(r"(\w+)\s+(\\\S+\s|\w+)\s*\((.*)\)\s*;", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(r"\\?([A-Za-z_][\w$]*)(?:\s*\[\s*(\d+)\s*\])?\s*$")


class NetlistError(Exception):
    """A netlist that cannot be converted."""


def read_cell_ports(path):
    """Port lists of every .subckt in a SPICE library, by cell name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    ports = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def read_outputs(path):
    """Output pins of every cell in a Liberty file, by cell name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such Liberty file")
    outputs, cell, pin = {}, None, None
    token = re.compile(r'\bcell\s*\(\s*"?(\w+)"?\s*\)|\bpin\s*\(\s*"?(\w+)"?\s*\)|\bdirection\s*:\s*"?(\w+)')
    for found in token.finditer(path.read_text()):
        if found.group(1):
            cell, pin = found.group(1), None
            outputs.setdefault(cell, set())
        elif found.group(2):
            pin = found.group(2)
        elif cell and pin and found.group(3) == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path}: no cells found")
    return outputs


def net_name(text):
    """A SPICE node name for one Verilog net, bit selects flattened to NAME_BIT."""
    found = NET.match(text.strip())
    if not found or "'" in text:
        raise NetlistError(f"unsupported net expression {text.strip()!r}")
    name, bit = found.groups()
    return name if bit is None else f"{name}_{bit}"


def statements(text):
    """Verilog statements with comments removed, split at semicolons and module keywords."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("endmodule", ";endmodule;")
    for piece in text.split(";"):
        piece = " ".join(piece.split())
        if piece:
            yield piece + ";"


class Nets:
    """Union of nets joined by assign, each group named after a port where it has one."""

    def __init__(self, ports):
        self.ports = set(ports)
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.ports and right in self.ports:
            raise NetlistError(f"ports {left} and {right} are joined by an assign")
        if right in self.ports:
            left, right = right, left
        self.parent[right] = left


def convert(verilog_text, cell_ports, outputs=None, order=None, source="netlist"):
    """SPICE text of the one module in a gate-level Verilog netlist, its ports in the given order.

    An output pin left open (a clock tree's dummy load) gets a node of its own when the
    cells' output pins are given; any other open pin is an error.
    """
    module, ports, instances, assigns, ended = None, [], [], [], False
    for statement in statements(verilog_text):
        if ended:
            raise NetlistError(f"{source}: text after endmodule: {statement[:60]!r}")
        if statement == "endmodule;":
            ended = True
            continue
        header = MODULE.fullmatch(statement)
        if header:
            if module:
                raise NetlistError(f"{source}: more than one module")
            module = header.group(1)
            ports = [port.strip() for port in header.group(2).split(",") if port.strip()]
            continue
        if module is None:
            raise NetlistError(f"{source}: statement before the module header: {statement[:60]!r}")
        declared = DECLARATION.fullmatch(statement)
        if declared:
            if declared.group(2) and declared.group(1) != "wire":
                raise NetlistError(f"{source}: bus port {declared.group(3)} is not supported")
            continue
        assign = ASSIGN.fullmatch(statement)
        if assign:
            assigns.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        instance = INSTANCE.fullmatch(statement)
        if instance:
            cell, name, body = instance.group(1), instance.group(2).strip().lstrip("\\"), instance.group(3)
            pins = dict(PIN.findall(body))
            if PIN.sub("", body).replace(",", "").strip():
                raise NetlistError(f"{source}: unreadable connections of {name}: {body[:60]!r}")
            instances.append((cell, name, pins))
            continue
        raise NetlistError(f"{source}: unparsed statement {statement[:60]!r}")

    if module is None or not ended:
        raise NetlistError(f"{source}: no complete module")
    if not instances:
        raise NetlistError(f"{source}: module {module} has no cells")

    if order:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"{source}: ports {' '.join(ports)} are not the ports {' '.join(order)} asked for")
        ports = list(order)

    nets = Nets(ports)
    for left, right in assigns:
        nets.join(left, right)

    lines = [f".subckt {module} {' '.join(ports)} vdd vss"]
    used = set()
    for cell, name, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"{source}: {cell} ({name}) is not in the cell library")
        unknown = set(pins) - set(cell_ports[cell])
        if unknown:
            raise NetlistError(f"{source}: {name} has pins {', '.join(sorted(unknown))} that {cell} lacks")
        instance = "x" + re.sub(r"\W", "_", name)
        nodes = []
        for port in cell_ports[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif pins.get(port):
                nodes.append(nets.find(net_name(pins[port])))
            elif outputs and port in outputs.get(cell, ()):
                nodes.append(f"open_{instance}_{port}")
            else:
                raise NetlistError(f"{source}: pin {port} of {name} ({cell}) is not connected")
        if instance in used:
            raise NetlistError(f"{source}: two instances named {instance}")
        used.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell} $ mapped by synthesis")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist written by Yosys write_verilog -noattr")
    parser.add_argument("cells", help="SPICE library of the kit's standard cells")
    parser.add_argument("--liberty", help="Liberty file whose output pins may be left open")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit, which the flow may change")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    arguments = parser.parse_args()

    try:
        source = pathlib.Path(arguments.verilog)
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        outputs = read_outputs(arguments.liberty) if arguments.liberty else None
        spice = convert(source.read_text(), read_cell_ports(arguments.cells), outputs, arguments.ports,
                        source=str(source))
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    title = f"* {source.stem} as kit cells, from {source.name}\n"
    pathlib.Path(arguments.out).write_text(title + spice)
    print(f"verilog_to_spice: {spice.count(chr(10)) - 2} cells written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
