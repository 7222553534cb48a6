#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit of the kit's standard cells."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=]|\S")


def read_cell_ports(spice_text):
    """Port order of every .subckt in a SPICE library."""
    ports = {}
    lines = spice_text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                words += lines[index][1:].split()
                index += 1
            if len(words) < 2:
                raise NetlistError(f"empty .subckt line: {line!r}")
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
            continue
        index += 1
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens_of(text):
    tokens = TOKEN.findall(strip_comments(text))
    for token in tokens:
        if len(token) == 1 and not (token.isalnum() or token == "_") and token not in "()[]{},;.:=":
            raise NetlistError(f"unexpected character {token!r}")
    return tokens


def statements(tokens):
    current = []
    for token in tokens:
        if token == "endmodule":
            if current:
                raise NetlistError(f"statement not closed before endmodule: {' '.join(current)}")
            yield ["endmodule"]
            continue
        current.append(token)
        if token == ";":
            yield current[:-1]
            current = []
    if current:
        raise NetlistError(f"statement not closed: {' '.join(current)}")


def identifier(token):
    if token.startswith("\\"):
        return token[1:]
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        return token
    raise NetlistError(f"not a net name: {token!r}")


def net_expression(words):
    """One net: a name, or a name with a bit select."""
    if len(words) == 1:
        if re.fullmatch(r"\d+'[bB][01xXzZ]", words[0]):
            raise NetlistError(f"constant {words[0]} on a cell pin: map it to tie cells")
        return identifier(words[0])
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{identifier(words[0])}[{words[2]}]"
    raise NetlistError(f"not a single net: {' '.join(words)}")


def spice_name(net):
    name = net.replace("[", "_").replace("]", "")
    if not re.fullmatch(r"[A-Za-z0-9_$.]+", name):
        raise NetlistError(f"net name {net!r} cannot be written to SPICE")
    return name


def split_bit(net):
    match = re.fullmatch(r"(.+)\[(\d+)\]", net)
    if match:
        return match.group(1), int(match.group(2))
    return net, None


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.aliases = {}


def parse_verilog(text):
    module = Module()
    ended = False
    for words in statements(tokens_of(text)):
        if not words:
            continue
        head = words[0]
        if ended:
            raise NetlistError("text after endmodule")
        if head == "endmodule":
            ended = True
        elif head == "module":
            if module.name is not None:
                raise NetlistError("more than one module")
            if len(words) < 4 or words[2] != "(" or words[-1] != ")":
                raise NetlistError(f"garbled module header: {' '.join(words)}")
            module.name = identifier(words[1])
            module.ports = [identifier(w) for w in words[3:-1] if w != ","]
        elif head in ("input", "output", "inout", "wire"):
            rest = words[1:]
            width = None
            if rest and rest[0] == "[":
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise NetlistError(f"garbled range: {' '.join(words)}")
                width = (int(rest[1]), int(rest[3]))
                rest = rest[5:]
            names = [identifier(w) for w in rest if w != ","]
            if not names:
                raise NetlistError(f"declaration without a name: {' '.join(words)}")
            for name in names:
                if head != "wire":
                    module.directions[name] = head
                if width:
                    module.ranges[name] = width
        elif head == "assign":
            if len(words) < 4 or "=" not in words:
                raise NetlistError(f"garbled assign: {' '.join(words)}")
            split = words.index("=")
            module.aliases[net_expression(words[1:split])] = net_expression(words[split + 1:])
        else:
            module.instances.append(parse_instance(words))
    if module.name is None:
        raise NetlistError("no module found")
    if not ended:
        raise NetlistError("no endmodule")
    return module


def parse_instance(words):
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise NetlistError(f"garbled statement: {' '.join(words)}")
    cell, name = identifier(words[0]), identifier(words[1])
    body = words[3:-1]
    pins = {}
    index = 0
    while index < len(body):
        if body[index] != "." or index + 2 >= len(body) or body[index + 2] != "(":
            raise NetlistError(f"instance {name}: pins must be connected by name")
        pin = identifier(body[index + 1])
        depth, end = 0, index + 2
        while True:
            if end >= len(body):
                raise NetlistError(f"instance {name}: unbalanced parentheses")
            if body[end] == "(":
                depth += 1
            elif body[end] == ")":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        inner = body[index + 3:end]
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        pins[pin] = net_expression(inner) if inner else None
        index = end + 1
        if index < len(body):
            if body[index] != ",":
                raise NetlistError(f"instance {name}: garbled pin list")
            index += 1
    return cell, name, pins


def port_list(module):
    """Ports in header order, buses most significant bit first."""
    groups = {}
    for port in module.ports:
        base, bit = split_bit(port)
        groups.setdefault(base, []).append((bit, port))
    ordered = []
    for bits in groups.values():
        ordered += [port for _, port in sorted(bits, key=lambda item: -1 if item[0] is None else item[0], reverse=True)]
    return ordered


def write_subckt(module, cell_ports, subckt, power, ground, supply_pins=("VDD", "VSS")):
    def resolve(net):
        seen = set()
        while net in module.aliases:
            if net in seen:
                raise NetlistError(f"assign loop at {net}")
            seen.add(net)
            net = module.aliases[net]
        return net

    for alias in module.aliases:
        if alias in module.ports and resolve(alias) in module.ports:
            raise NetlistError(f"ports {alias} and {resolve(alias)} are shorted by an assign")

    lines = []
    counts = {}
    floating = 0
    for cell, name, pins in module.instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} (instance {name}) is not in the kit's library")
        order = cell_ports[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nets = []
        for pin in order:
            if pin == supply_pins[0]:
                nets.append(power)
            elif pin == supply_pins[1]:
                nets.append(ground)
            elif pins.get(pin) is None:
                floating += 1
                nets.append(f"nc_{floating}")
            else:
                nets.append(spice_name(resolve(pins[pin])))
        lines.append(f"X{spice_name(name)} {' '.join(nets)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    # An output port driven only through an assign gets no cell pin of its own name.
    for alias in module.aliases:
        if alias in module.ports:
            raise NetlistError(f"port {alias} is an alias of {resolve(alias)}: rewrite without assigns")

    ports = [spice_name(p) for p in port_list(module)] + [power, ground]
    text = [f".subckt {subckt} {' '.join(ports)}"] + lines + [f".ends {subckt}", ""]
    return "\n".join(text), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="gate-level Verilog written by Yosys")
    parser.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--name", required=True, help="name of the subcircuit to write")
    parser.add_argument("--power", default="vddl")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        module = parse_verilog(args.verilog.read_text())
        cell_ports = read_cell_ports(args.cells.read_text())
        text, counts = write_subckt(module, cell_ports, args.name, args.power, args.ground)
    except (NetlistError, OSError) as error:
        print(f"stdcell_netlist: {error}", file=sys.stderr)
        return 1

    header = f"* {args.name}, standard cells of {module.name} from {args.verilog.name}\n"
    args.output.write_text(header + text)
    flops = sum(n for cell, n in counts.items() if "df" in cell)
    print(f"{args.name}: {sum(counts.values())} cells, {flops} flip-flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
