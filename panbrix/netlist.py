"""Gate-level Verilog from Yosys to a SPICE subcircuit of sky130_fd_sc_hd cells."""

import re
import sys
from pathlib import Path

POWER = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

# every pin of the macro's logic sees about this much routing
WIRE_FF_PER_PIN = 1.5

OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_4"
INPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
CLOCK_PINS = {"CLK", "CLK_N"}

# Diffusion length beside the gate, as in the macro's own cells (ad = 0.29 w, pd = 2 (w + 0.29)).
# The kit's cell file gives w and l in metres under .option scale=1u, so 420000u means 0.42 um.
DIFFUSION_UM = 0.29
MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.IGNORECASE)
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def read_pin_orders(spice_text):
    orders = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text, re.MULTILINE | re.IGNORECASE):
        orders[match.group(1)] = match.group(2).split()
    return orders


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_subcircuits(spice_text):
    """Text of every .subckt in a SPICE file, by name."""
    found = {}
    pattern = r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*$"
    for match in re.finditer(pattern, spice_text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1)] = match.group(0)
    return found


def with_junctions(subcircuit):
    """The subcircuit with drain and source areas and perimeters on every MOS that lacks them."""
    lines = []
    for line in subcircuit.splitlines():
        words = line.split()
        models = [word for word in words if MOS_MODEL.fullmatch(word)]
        if words and words[0][0] in "XxMm" and models:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in sizes:
                raise NetlistError(f"a device without w: {line.strip()}")
            if any(key in sizes for key in ("ad", "as", "pd", "ps")):
                raise NetlistError(f"a device with junctions already: {line.strip()}")
            width = spice_number(sizes["w"])
            if not 0.1 <= width <= 100:
                raise NetlistError(f"w={sizes['w']} is not a width in scaled micrometres")
            area = DIFFUSION_UM * width
            perimeter = 2 * (width + DIFFUSION_UM)
            line = f"{line.rstrip()} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_copies(netlist, kit_text):
    """A copy of each kit cell that the netlist uses, with junction areas added."""
    kit = read_subcircuits(kit_text)
    used = sorted({line.split()[-1] for line in netlist.splitlines() if line.startswith("X")})
    missing = [name for name in used if name not in kit]
    if missing:
        raise NetlistError(f"cells not in the kit's SPICE: {missing}")
    return "".join(with_junctions(kit[name]) for name in used)


def net_name(text):
    text = text.strip().lstrip("\\")
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", text)
    if bit:
        return f"{bit.group(1)}_{bit.group(2)}"
    if not re.fullmatch(r"[\w$.]+", text):
        raise NetlistError(f"net expression not supported: {text!r}")
    return text.replace("$", "_").replace(".", "_")


def parse_module(verilog):
    header = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", verilog)
    if not header:
        raise NetlistError("no module header")
    name = header.group(1)
    body = verilog[header.end():verilog.index("endmodule", header.end())]
    directions = {}
    for direction, names in re.findall(r"^\s*(input|output)\s+(?:\[[^\]]+\]\s*)?([^;]+);", body, re.MULTILINE):
        for port in names.split(","):
            directions[port.strip()] = direction
    ports = [port.strip() for port in header.group(2).split(",")]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {missing}")

    cells = []
    for cell, instance, pins in re.findall(r"^\s*(\w+)\s+([\w\\$.\[\]]+)\s*\(((?:\s*\.\w+\([^)]*\)\s*,?)+)\s*\);", body, re.MULTILINE):
        if cell in ("input", "output", "wire", "module", "assign"):
            continue
        connections = dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))
        cells.append((cell, instance, connections))

    assigns = re.findall(r"^\s*assign\s+([^=]+)=\s*([^;]+);", body, re.MULTILINE)
    return name, ports, directions, cells, assigns


def to_spice(verilog, pin_orders, port_map):
    name, ports, directions, cells, assigns = parse_module(verilog)
    if not cells:
        raise NetlistError("no cells in the netlist")
    for port in ports:
        if port not in port_map:
            raise NetlistError(f"port {port} has no macro pin name")

    # Inputs that clock a flop are buffered, because the clock pin may arrive with a slow edge
    # and a flop clocked by it directly lets D race through while both of its latches are half
    # open. Every output is buffered to drive the analog blocks.
    clocks = {net_name(net) for _, _, connections in cells
              for pin, net in connections.items() if pin in CLOCK_PINS and net.strip()}
    inner = {port: f"{port}_int" for port in ports if directions[port] == "output"}
    buffered = {port: f"{port}_buf" for port in ports if directions[port] == "input" and port in clocks}
    alias = {}
    for target, source in assigns:
        target, source = net_name(target), net_name(source)
        if target not in inner:
            raise NetlistError(f"assign to a non-output net: {target}")
        alias[inner[target]] = source

    def input_net(net):
        if net in buffered:
            return buffered[net]
        if directions.get(net) == "input":
            return port_map[net]
        return net

    def spice_net(net):
        net = net_name(net)
        net = inner.get(net, net)
        net = alias.get(net, net)
        return input_net(net)

    lines = [f".subckt {name} VDD VSS " + " ".join(port_map[port] for port in ports)]
    pins_on = {}
    for cell, instance, connections in cells:
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for pin in pin_orders[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections:
                net = spice_net(connections[pin]) if connections[pin].strip() else f"{net_name(instance)}_{pin}_open"
                nodes.append(net)
                pins_on[net] = pins_on.get(net, 0) + 1
            else:
                nodes.append(f"{net_name(instance)}_{pin}_open")
        lines.append(f"X{net_name(instance).lstrip('_')} " + " ".join(nodes) + f" {cell}")

    def add_buffer(kind, cell, source, sink):
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        pins = pin_orders[cell]
        nodes = [POWER.get(pin, {"A": source, "X": sink}.get(pin)) for pin in pins]
        if None in nodes:
            raise NetlistError(f"{cell} has unexpected pins {pins}")
        lines.append(f"X{kind}_{sink.lower()} " + " ".join(nodes) + f" {cell}")
        for net in (source, sink):
            pins_on[net] = pins_on.get(net, 0) + 1

    for port, net in buffered.items():
        add_buffer("in", INPUT_BUFFER, port_map[port], net)
    for port, net in inner.items():
        source = alias.get(net, net)
        add_buffer("out", OUTPUT_BUFFER, input_net(source), port_map[port])

    lines.append("* estimated wire loads")
    for index, (net, count) in enumerate(sorted(pins_on.items())):
        lines.append(f"Cwire{index} {net} VSS {WIRE_FF_PER_PIN * (count + 1):.1f}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: netlist.py GATES.v KIT_CELLS.spice PORTS OUT.spice", file=sys.stderr)
        return 2
    verilog = Path(argv[1]).read_text()
    kit_text = Path(argv[2]).read_text()
    port_map = dict(pair.split("=") for pair in argv[3].split(","))
    text = to_spice(verilog, read_pin_orders(kit_text), port_map)

    # Copies of the kit cells follow under their own names. A cell defined in this file is
    # simulated in place of the kit's, by signoff and by ngspice alike.
    copies = kit_copies(text, kit_text)
    header = f"* Generated by panbrix/netlist.py from {argv[1]} and {argv[2]}; do not edit\n"
    Path(argv[4]).write_text(header + text + "\n* kit cells with junction areas\n" + copies)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
