"""Gate-level SPICE netlist from a routed Verilog netlist"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

KIT_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_LAYOUTS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
MAGIC_RC = os.path.join("sky130A", "libs.tech", "magic", "sky130A.magicrc")
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ("vdd", "vss")

# Cell outputs that a netlist may leave open (a tie cell's unused side, a clock-tree load)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bB][01xXzZ])
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?)
  | (?P<symbol>[(),;.=\[\]:#])
""", re.VERBOSE | re.DOTALL)


class GateLevelError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list

    @property
    def devices(self):
        # Elements other than the extracted capacitors
        return [line for line in self.lines if line[:1].isalpha() and line[:1].lower() != "c"]

    @property
    def transistors(self):
        return [line for line in self.devices if "fet" in model_name(line)]


def model_name(line):
    # The model is the last word before the parameters
    return [word for word in line.split() if "=" not in word][-1]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise GateLevelError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            value = value[1:]
        yield kind, value


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise GateLevelError("the netlist ends early")
        kind, value = self.items[self.index]
        self.index += 1
        if expected is not None and value != expected:
            raise GateLevelError(f"expected {expected!r}, found {value!r}")
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            raise GateLevelError(f"expected a name, found {value!r}")
        return value

    def net(self):
        kind, value = self.take()
        if kind in ("name", "escaped", "constant"):
            return value
        raise GateLevelError(f"expected a net, found {value!r}")


def parse_verilog(text):
    reader = Reader(text)
    reader.take("module")
    module = Module(reader.identifier(), [])

    # Port list
    reader.take("(")
    while True:
        module.ports.append(reader.identifier())
        _, value = reader.take()
        if value == ")":
            break
        if value != ",":
            raise GateLevelError(f"port list of {module.name}: found {value!r}")
    reader.take(";")

    # Declarations, assignments and instances
    while True:
        kind, value = reader.take()
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            if reader.peek()[1] == "[":
                raise GateLevelError(f"bus declarations are not supported ({value} with a range)")
            while True:
                reader.identifier()
                _, separator = reader.take()
                if separator == ";":
                    break
                if separator != ",":
                    raise GateLevelError(f"declaration: found {separator!r}")
        elif value == "assign":
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            module.aliases.append((left, right))
        elif kind in ("name", "escaped"):
            module.instances.append(parse_instance(reader, value))
        else:
            raise GateLevelError(f"module {module.name}: unexpected {value!r}")
    if reader.peek()[0] is not None:
        raise GateLevelError("text after endmodule")
    return module


def parse_instance(reader, cell):
    name = reader.identifier()
    pins = {}
    reader.take("(")
    if reader.peek()[1] == ")":
        reader.take(")")
        reader.take(";")
        return Instance(cell, name, pins)
    while True:
        reader.take(".")
        pin = reader.identifier()
        reader.take("(")
        if reader.peek()[1] == ")":
            net = None
        else:
            net = reader.net()
        reader.take(")")
        if pin in pins:
            raise GateLevelError(f"{name}: pin {pin} is connected twice")
        pins[pin] = net
        _, value = reader.take()
        if value == ")":
            break
        if value != ",":
            raise GateLevelError(f"{name}: found {value!r} between pins")
    reader.take(";")
    return Instance(cell, name, pins)


def read_cell_library(text):
    cells = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise GateLevelError(f"{current.name}: .subckt inside a subcircuit")
            if len(words) < 2:
                raise GateLevelError("a .subckt line without a name")
            current = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise GateLevelError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise GateLevelError(f"{current.name}: no .ends")
    return cells


def rtl_ports(text, module_name):
    # Take the port order from the RTL module header
    match = re.search(rf"\bmodule\s+{re.escape(module_name)}\s*\((.*?)\)\s*;", text, re.DOTALL)
    if not match:
        raise GateLevelError(f"module {module_name} is not in the RTL")
    header = re.sub(r"//[^\n]*", "", match.group(1))
    ports = []
    for declaration in header.split(","):
        words = declaration.split()
        if not words:
            raise GateLevelError(f"module {module_name}: an empty port declaration")
        name = words[-1]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or "[" in declaration:
            raise GateLevelError(f"module {module_name}: cannot read port {declaration.strip()!r}")
        ports.append(name)
    return ports


class NodeNames:
    # SPICE nodes are case-insensitive, so names are kept unique in lower case
    def __init__(self, reserved):
        self.names = {}
        self.used = {name.lower() for name in reserved}

    def node(self, net):
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net)
            candidate = base
            suffix = 1
            while candidate.lower() in self.used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            self.used.add(candidate.lower())
            self.names[net] = candidate
        return self.names[net]


def resolve_aliases(module):
    # Join the nets of each assign, keeping a port's name where one is involved
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if right_root in module.ports and left_root not in module.ports:
            parent[left_root] = right_root
        elif left_root in module.ports and right_root in module.ports:
            raise GateLevelError(f"ports {left_root} and {right_root} are joined by an assign")
        else:
            parent[right_root] = left_root
    return find


def convert(module, cells, ports, source, library_source="the kit's SPICE"):
    if sorted(module.ports) != sorted(ports):
        raise GateLevelError(f"the netlist's ports {module.ports} are not the RTL's {ports}")
    if any(port.lower() in SUPPLY_PORTS for port in ports):
        raise GateLevelError("a logic port is named like a supply")
    find = resolve_aliases(module)
    nodes = NodeNames(SUPPLY_PORTS)
    for port in ports:
        nodes.names[port] = port
        nodes.used.add(port.lower())
    instance_names = NodeNames([])

    lines = []
    used_cells = []
    left_out = {}
    transistors = 0
    reached = set()
    for instance in module.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise GateLevelError(f"{instance.name}: cell {instance.cell} is not in the cell library")
        unknown = set(instance.pins) - set(cell.ports)
        if unknown:
            raise GateLevelError(f"{instance.name}: {instance.cell} has no pin {sorted(unknown)[0]}")
        if not cell.devices:
            if instance.pins:
                raise GateLevelError(f"{instance.name}: {instance.cell} has no devices but has connections")
            left_out[instance.cell] = left_out.get(instance.cell, 0) + 1
            continue
        terminals = []
        for pin in cell.ports:
            if pin in SUPPLY_PINS:
                if instance.pins.get(pin) is not None:
                    raise GateLevelError(f"{instance.name}: supply pin {pin} is connected in the netlist; "
                                         "write it without supply pins")
                terminals.append(SUPPLY_PINS[pin])
                continue
            net = instance.pins.get(pin)
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise GateLevelError(f"{instance.name}: input {pin} of {instance.cell} is open")
                terminals.append(nodes.node(f"open_{instance.name}_{pin}"))
                continue
            if "'" in net:
                if net[-1] not in "01":
                    raise GateLevelError(f"{instance.name}: pin {pin} is tied to {net}")
                terminals.append("vdd" if net[-1] == "1" else "vss")
                continue
            net = find(net)
            reached.add(net)
            terminals.append(nodes.node(net))
        lines.append(" ".join(["X" + instance_names.node(instance.name)] + terminals + [instance.cell]))
        if instance.cell not in used_cells:
            used_cells.append(instance.cell)
        transistors += len(cells[instance.cell].transistors)

    missing = [port for port in ports if port not in reached]
    if missing:
        raise GateLevelError(f"port {missing[0]} reaches no cell")

    left_text = ", ".join(f"{count} {name}" for name, count in sorted(left_out.items())) or "none"
    header = [
        f"* Generated by baolift.gatelevel from {source}",
        f"* {len(lines)} cells with {transistors} transistors",
        f"* Cells without devices are left out: {left_text}",
        "",
        f".subckt {module.name} {' '.join(ports)} {' '.join(SUPPLY_PORTS)}",
    ]
    library = ["", f"* sky130_fd_sc_hd cells used above, from {library_source}"]
    for name in sorted(used_cells):
        cell = cells[name]
        library.append(f".subckt {name} {' '.join(cell.ports)}")
        library.extend(cell.lines)
        library.append(".ends")
    text = "\n".join(header + lines + [f".ends {module.name}"] + library) + "\n"
    summary = {"cells": len(lines), "transistors": transistors, "left_out": left_out}
    return text, summary


def used_cells(module):
    return sorted({instance.cell for instance in module.instances})


def extract_cells(names, folder, pdk_root):
    """Extract each named cell from the kit's layout with Magic, devices and capacitance

    The kit's SPICE of the cells has no junction areas and no wiring, so the middle node
    of a stack has no capacitance and a gate edge kicks it far past the rails."""
    os.makedirs(folder, exist_ok=True)
    script = [f"addpath {os.path.join(pdk_root, KIT_LAYOUTS)}", "extract do local"]
    for name in names:
        if not re.fullmatch(r"sky130_fd_sc_hd__[a-z0-9_]+", name):
            raise GateLevelError(f"cell {name} is not a sky130_fd_sc_hd cell")
        script += [f"load {name} -silent", "select top cell", "extract all", "ext2spice lvs",
                   "ext2spice cthresh 0", f"ext2spice -o {name}.spice"]
    script.append("quit -noprompt")
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(pdk_root, MAGIC_RC),
               "extract.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "extract.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GateLevelError(f"magic exited with {result.returncode}, see {folder}/extract.log")
    texts = []
    for name in names:
        path = os.path.join(folder, name + ".spice")
        if not os.path.isfile(path):
            raise GateLevelError(f"magic wrote no netlist for {name}, see {folder}/extract.log")
        texts.append(open(path).read())
    cells = read_cell_library("\n".join(texts))
    missing = [name for name in names if name not in cells]
    if missing:
        raise GateLevelError(f"the extraction of {missing[0]} holds no such subcircuit")
    return cells


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m baolift.gatelevel RTL NETLIST.v OUT.spice", file=sys.stderr)
        return 2
    rtl_path, verilog_path, out_path = arguments
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = os.path.join(os.path.dirname(os.path.abspath(out_path)), "cells")
    try:
        module = parse_verilog(open(verilog_path).read())
        ports = rtl_ports(open(rtl_path).read(), module.name)
        print(f"gatelevel: extracting {len(used_cells(module))} kit cells with Magic in {folder}")
        cells = extract_cells(used_cells(module), folder, pdk_root)
        text, summary = convert(module, cells, ports, verilog_path,
                                "Magic's extraction of the kit's layout, with junction areas "
                                "and wiring capacitance")
    except (OSError, GateLevelError) as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    with open(out_path, "w") as handle:
        handle.write(text)
    print(f"gatelevel: {out_path} holds {summary['cells']} cells with {summary['transistors']} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
