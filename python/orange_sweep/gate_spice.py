import argparse
import re
import sys
from pathlib import Path

# Every std cell's bulk and supply pins go to the IP's own rails.
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "KAPWR": "VDD", "VPWRIN": "VDD", "LOWLVPWR": "VDD",
               "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NETS = {"VPWR": "VDD", "VDD": "VDD", "VGND": "VSS", "VSS": "VSS"}
RAILS = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}

TOKEN = re.compile(r"\\\S+|\d*'[sS]?[bBdDhHoO][0-9a-fA-FxXzZ_]+|[A-Za-z_][A-Za-z0-9_$]*|\d+|[()\[\]{},;.:=#]")


class NetlistError(ValueError):
    pass


# CELL LIBRARY

def read_cell_pins(text: str) -> dict:
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError("the cell library holds no .subckt")
    return cells


def read_pin_directions(text: str) -> dict:
    """Direction of every signal pin of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    pattern = re.compile(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)|\bpin\s*\(\s*"?([^")\s]+)"?\s*\)'
                         r'|\bdirection\s*:\s*"?(\w+)"?')
    for match in pattern.finditer(text):
        if match.group(1):
            cell, pin = match.group(1), None
            directions[cell] = {}
        elif match.group(2):
            if cell is None:
                raise NetlistError(f"pin {match.group(2)} outside any cell in the Liberty file")
            pin = match.group(2)
        elif pin is not None:
            directions[cell][pin] = match.group(3)
            pin = None
    if not directions:
        raise NetlistError("the Liberty file holds no cell")
    return directions


# VERILOG READING

def _tokens(text: str) -> list:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        skipped = text[position:match.start()]
        if skipped.strip():
            raise NetlistError(f"cannot read {skipped.strip()[:40]!r} in the netlist")
        tokens.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"cannot read {text[position:].strip()[:40]!r} at the end of the netlist")
    return tokens


def _statements(tokens: list) -> list:
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        elif token == "endmodule" and not current:
            statements.append([token])
        else:
            current.append(token)
    if current:
        raise NetlistError(f"statement without a semicolon: {' '.join(current[:8])}")
    return statements


def _name(token: str) -> str:
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        raise NetlistError(f"{token!r} is not a name")
    return token


def _constant_bits(token: str) -> list:
    match = re.fullmatch(r"(\d*)'[sS]?([bBdDhHoO])([0-9a-fA-FxXzZ_]+)", token)
    width, base, digits = match.groups()
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"constant {token} has an unknown or floating bit")
    value = int(digits, {"b": 2, "d": 10, "h": 16, "o": 8}[base.lower()])
    width = int(width) if width else max(value.bit_length(), 1)
    return [CONSTANTS[str((value >> bit) & 1)] for bit in reversed(range(width))]


class Module:
    def __init__(self, name: str, ports: list):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []
        self.ended = False

    def bits(self, name: str) -> list:
        if name not in self.ranges:
            raise NetlistError(f"{name} is used but never declared")
        bounds = self.ranges[name]
        if bounds is None:
            return [name]
        msb, lsb = bounds
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def _expression(tokens: list, module: Module) -> list:
    """Bits of one net expression, most significant first."""
    if not tokens:
        return []
    if tokens[0] == "{":
        if tokens[-1] != "}":
            raise NetlistError(f"unclosed concatenation {' '.join(tokens)}")
        bits, part, depth = [], [], 0
        for token in tokens[1:-1]:
            depth += {"{": 1, "}": -1}.get(token, 0)
            if token == "," and depth == 0:
                bits += _expression(part, module)
                part = []
            else:
                part.append(token)
        return bits + _expression(part, module)
    if "'" in tokens[0]:
        if len(tokens) != 1:
            raise NetlistError(f"cannot read {' '.join(tokens)}")
        return _constant_bits(tokens[0])
    name = _name(tokens[0])
    rest = tokens[1:]
    if not rest:
        return module.bits(name)
    if rest[0] == "[" and rest[-1] == "]":
        inside = rest[1:-1]
        if len(inside) == 1 and inside[0].isdigit():
            bit = f"{name}[{inside[0]}]"
            if bit not in module.bits(name):
                raise NetlistError(f"{bit} is outside the declared range")
            return [bit]
        if len(inside) == 3 and inside[1] == ":" and inside[0].isdigit() and inside[2].isdigit():
            msb, lsb = int(inside[0]), int(inside[2])
            step = -1 if msb >= lsb else 1
            bits = [f"{name}[{index}]" for index in range(msb, lsb + step, step)]
            if not set(bits) <= set(module.bits(name)):
                raise NetlistError(f"{name}[{msb}:{lsb}] is outside the declared range")
            return bits
    raise NetlistError(f"cannot read the net {' '.join(tokens)}")


def _declare(statement: list, module: Module) -> None:
    kind, rest = statement[0], statement[1:]
    if rest and rest[0] in ("wire", "reg", "logic"):
        rest = rest[1:]
    bounds = None
    if rest and rest[0] == "[":
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
            raise NetlistError(f"cannot read the range in {' '.join(statement)}")
        bounds = (int(rest[1]), int(rest[3]))
        rest = rest[5:]
    names = [_name(token) for token in rest if token != ","]
    if not names:
        raise NetlistError(f"declaration of nothing: {' '.join(statement)}")
    for name in names:
        if name in module.ranges and module.ranges[name] != bounds:
            raise NetlistError(f"{name} is declared twice with different ranges")
        module.ranges[name] = bounds
        if kind in ("input", "output", "inout"):
            module.directions[name] = kind


def _instance(statement: list, module: Module) -> None:
    cell, name, rest = statement[0], _name(statement[1]), statement[2:]
    if not rest or rest[0] != "(" or rest[-1] != ")":
        raise NetlistError(f"cannot read the instance {name} of {cell}")
    rest = rest[1:-1]
    connections = {}
    index = 0
    while index < len(rest):
        if rest[index] == ",":
            index += 1
            continue
        if rest[index] != "." or index + 2 >= len(rest) or rest[index + 2] != "(":
            raise NetlistError(f"instance {name} of {cell} has a connection by position")
        pin = rest[index + 1]
        depth, end = 0, index + 2
        while True:
            depth += {"(": 1, ")": -1}.get(rest[end], 0)
            if depth == 0:
                break
            end += 1
            if end >= len(rest):
                raise NetlistError(f"unclosed pin {pin} on instance {name}")
        if pin in connections:
            raise NetlistError(f"pin {pin} of instance {name} is connected twice")
        connections[pin] = _expression(rest[index + 3:end], module)
        index = end + 1
    module.instances.append((cell, name, connections))


def read_verilog(text: str) -> Module:
    """A flat structural netlist with one module, as the flow writes it."""
    module = None
    for statement in _statements(_tokens(text)):
        head = statement[0]
        if head == "module":
            if module is not None:
                raise NetlistError("the netlist holds more than one module")
            if len(statement) < 2:
                raise NetlistError("module without a name")
            ports = [_name(token) for token in statement[2:] if token not in ("(", ")", ",")]
            module = Module(_name(statement[1]), ports)
        elif module is None:
            raise NetlistError(f"{head} before any module")
        elif head == "endmodule":
            if len(statement) != 1:
                raise NetlistError("text after endmodule")
            module.ended = True
        elif head in ("input", "output", "inout", "wire"):
            _declare(statement, module)
        elif head == "assign":
            if "=" not in statement:
                raise NetlistError(f"assign without '=': {' '.join(statement)}")
            equals = statement.index("=")
            left = _expression(statement[1:equals], module)
            right = _expression(statement[equals + 1:], module)
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)}: {' '.join(statement)}")
            module.assigns += list(zip(left, right))
        elif len(statement) >= 2 and "#" not in statement:
            _instance(statement, module)
        else:
            raise NetlistError(f"cannot read {' '.join(statement[:8])}")
    if module is None:
        raise NetlistError("no module in the netlist")
    if not module.ended:
        raise NetlistError(f"module {module.name} has no endmodule")
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
    return module


# SPICE WRITING

def port_pins_of(module: Module, port: str) -> list:
    return [bit.replace("[", "").replace("]", "") for bit in module.bits(port)]


def port_pins(module: Module) -> list:
    """Bus bits as separate pins, most significant first (reg_addr[3] is reg_addr3)."""
    pins = [pin for port in module.ports for pin in port_pins_of(module, port)]
    if len(set(pins)) != len(pins):
        raise NetlistError("two ports split into pins of the same name")
    return pins


def rtl_port_pins(text: str, name: str) -> list:
    """Pins of an ANSI module header in declaration order, buses split most significant first."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.search(rf"\bmodule\s+{re.escape(name)}\b", text)
    if not match:
        raise NetlistError(f"no module {name} in the RTL")
    position = match.end()
    header = None
    while header is None:
        opening = re.compile(r"\s*(#\s*)?\(").match(text, position)
        if not opening:
            raise NetlistError(f"module {name} has no port list")
        depth, end = 0, opening.end() - 1
        while True:
            if end >= len(text):
                raise NetlistError(f"unclosed list in the header of {name}")
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            if depth == 0:
                break
            end += 1
        if not opening.group(1):
            header = text[opening.end():end]
        position = end + 1

    pins = []
    for declaration in header.split(","):
        found = re.fullmatch(r"\s*(?:input|output|inout)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*",
                             declaration)
        if not found:
            raise NetlistError(f"cannot read the port {declaration.strip()[:40]!r} of {name}")
        msb, lsb, port = found.groups()
        if msb is None:
            pins.append(port)
        else:
            step = -1 if int(msb) >= int(lsb) else 1
            pins += [f"{port}{bit}" for bit in range(int(msb), int(lsb) + step, step)]
    return pins


def _node_names(module: Module) -> dict:
    """Joins the bits that assigns tie together and gives every group one SPICE node name."""
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    port_bits = {bit: pin for port in module.ports for bit, pin in zip(module.bits(port), port_pins_of(module, port))}
    for left, right in module.assigns:
        first, second = find(left), find(right)
        if first == second:
            continue
        fixed = [root for root in (first, second) if root in RAILS or root in port_bits]
        if len(fixed) == 2:
            raise NetlistError(f"an assign joins {first} and {second}, which need a buffer between them")
        if fixed and fixed[0] == second:
            first, second = second, first
        parent[second] = first

    names = {}
    used = set(RAILS) | set(port_bits.values())
    for bit in list(parent) + [bit for _, _, connections in module.instances for bits in connections.values()
                               for bit in bits]:
        root = find(bit)
        if root in names:
            names[bit] = names[root]
            continue
        if root in RAILS:
            name = root
        elif root in port_bits:
            name = port_bits[root]
        else:
            base = re.sub(r"[^A-Za-z0-9_]", "_", root)
            if not re.match(r"[A-Za-z_]", base):
                base = "n" + base
            name, suffix = base, 1
            while name in used:
                suffix += 1
                name = f"{base}_{suffix}"
            used.add(name)
        names[root] = name
        names[bit] = name
    return names


def write_spice(module: Module, cells: dict, directions: dict, source: str = "", order: list = None) -> str:
    names = _node_names(module)
    pins = port_pins(module)
    if order is not None:
        missing, extra = sorted(set(order) - set(pins)), sorted(set(pins) - set(order))
        if missing or extra or len(order) != len(pins):
            raise NetlistError(f"the netlist's pins differ from the RTL's: {missing} missing, {extra} extra")
        pins = list(order)
    if set(pins) & set(RAILS):
        raise NetlistError("a logic port is named VDD or VSS")
    lines = [f"* {module.name}: gate-level netlist generated from {source or 'the routed netlist'}",
             "* by python/orange_sweep/gate_spice.py; never edit it by hand",
             f".subckt {module.name}"]
    line = "+"
    for pin in pins + list(RAILS):
        if len(line) + len(pin) > 100:
            lines.append(line)
            line = "+"
        line += " " + pin
    lines.append(line)

    driven = {name for name in pins if module.directions.get(_port_of(module, name)) == "input"}
    used = set()
    for cell, instance, connections in module.instances:
        if cell not in cells:
            raise NetlistError(f"instance {instance} is a {cell}, which the cell library does not hold")
        nodes = []
        for pin in cells[cell]:
            bits = connections.get(pin)
            if pin in SUPPLY_PINS:
                if bits and (len(bits) != 1 or SUPPLY_NETS.get(bits[0]) != SUPPLY_PINS[pin]):
                    raise NetlistError(f"supply pin {pin} of {instance} goes to {bits}")
                nodes.append(SUPPLY_PINS[pin])
            elif not bits:
                if directions.get(cell, {}).get(pin) != "output":
                    raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
                nodes.append(f"open_{re.sub(r'[^A-Za-z0-9_]', '_', instance)}_{pin}")
            elif len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} takes {len(bits)} bits")
            else:
                nodes.append(names[bits[0]])
        extra = set(connections) - set(cells[cell])
        if extra:
            raise NetlistError(f"instance {instance} connects {sorted(extra)}, which {cell} does not have")
        used.update(nodes)
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"x{label} " + " ".join(nodes) + f" {cell}")

    missing = [pin for pin in pins if pin not in used and pin not in driven]
    if missing:
        raise NetlistError(f"output pins {missing} are driven by no cell")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def _port_of(module: Module, pin: str) -> str:
    for port in module.ports:
        if pin in port_pins_of(module, port):
            return port
    raise NetlistError(f"{pin} is not a port")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="SPICE subcircuit of a routed gate-level netlist")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("library", type=Path, help="SPICE library of the std cells")
    parser.add_argument("liberty", type=Path, help="Liberty file of the same cells, for pin directions")
    parser.add_argument("output", type=Path)
    parser.add_argument("--rtl", type=Path, help="RTL of the same module, whose header fixes the pin order")
    args = parser.parse_args(argv)
    try:
        module = read_verilog(args.verilog.read_text())
        order = rtl_port_pins(args.rtl.read_text(), module.name) if args.rtl else None
        text = write_spice(module, read_cell_pins(args.library.read_text()),
                           read_pin_directions(args.liberty.read_text()), args.verilog.name, order)
    except (OSError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {len(module.instances)} cells, {len(port_pins(module))} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
