"""Gate-level Verilog from Yosys to a SPICE subcircuit of sky130_fd_sc_hd cells, and to XSPICE primitives."""

import re
import sys
from pathlib import Path

from panbrix import liberty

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


def resolve(verilog, port_map):
    """The module's name and ports, its cells with the macro's nets on their pins, and the buffers to add.

    Each cell is (cell, instance, {pin: net}), with None for a pin left open; each buffer is
    (kind, cell, source net, sink net).
    """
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

    resolved = [(cell, instance, {pin: spice_net(net) if net.strip() else None for pin, net in connections.items()})
                for cell, instance, connections in cells]
    buffers = [("in", INPUT_BUFFER, port_map[port], net) for port, net in buffered.items()]
    buffers += [("out", OUTPUT_BUFFER, input_net(alias.get(net, net)), port_map[port]) for port, net in inner.items()]
    inputs = [port_map[port] for port in ports if directions[port] == "input"]
    return name, [port_map[port] for port in ports], inputs, resolved, buffers


def to_spice(verilog, pin_orders, port_map):
    name, pins, _, cells, buffers = resolve(verilog, port_map)
    lines = [f".subckt {name} VDD VSS " + " ".join(pins)]
    pins_on = {}
    for cell, instance, connections in cells:
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for pin in pin_orders[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif connections.get(pin):
                net = connections[pin]
                nodes.append(net)
                pins_on[net] = pins_on.get(net, 0) + 1
            else:
                nodes.append(f"{net_name(instance)}_{pin}_open")
                if pin in connections:
                    pins_on[nodes[-1]] = pins_on.get(nodes[-1], 0) + 1
        lines.append(f"X{net_name(instance).lstrip('_')} " + " ".join(nodes) + f" {cell}")

    for kind, cell, source, sink in buffers:
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        pins = pin_orders[cell]
        nodes = [POWER.get(pin, {"A": source, "X": sink}.get(pin)) for pin in pins]
        if None in nodes:
            raise NetlistError(f"{cell} has unexpected pins {pins}")
        lines.append(f"X{kind}_{sink.lower()} " + " ".join(nodes) + f" {cell}")
        for net in (source, sink):
            pins_on[net] = pins_on.get(net, 0) + 1

    lines.append("* estimated wire loads")
    for index, (net, count) in enumerate(sorted(pins_on.items())):
        lines.append(f"Cwire{index} {net} VSS {WIRE_FF_PER_PIN * (count + 1):.1f}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# The XSPICE view: the same cells as event-driven primitives with their Liberty delays
XSPICE_SUFFIX = "_xspice"
# 20-80% edge of every input pin, the density bench's 0.5 ns clock ramp. Only the clock's matters:
# the other inputs feed flop data and reset pins, whose slew moves no delay that the view uses.
INPUT_TRANSITION = 0.3e-9
# XSPICE's default delay is 1 ns; a bridge that only converts gets this instead.
BRIDGE_DELAY = 1e-12
MIN_DELAY = 1e-12
# Capacitance on each macro pin that the logic drives, all told: the analog blocks' switch gates,
# the wires and, on BS, the benches' 50 fF pad input. Found by matching Liberty's buf_4 rise
# transition to the 20-80% rising edges of the transistor view at tt (106, 167 and 161 ps on
# CMP_CLK, CHOP and BS); INT_RST rises only in reset, so its load is taken from its falling edge,
# which is as fast as BS's.
OUTPUT_LOAD_FF = {"CMP_CLK": 35, "CHOP": 58, "INT_RST": 55, "BS": 53}


def function_primitive(function):
    """The XSPICE gate and its input pins for a Liberty output function."""
    text = function.replace(" ", "")
    while text.startswith("(") and text.endswith(")") and text.count("(") == 1:
        text = text[1:-1]
    if text in ("1", "0"):
        return ("d_pullup" if text == "1" else "d_pulldown"), []
    if re.fullmatch(r"\w+", text):
        return "d_buffer", [text]
    if re.fullmatch(r"!\(?\w+\)?", text):
        return "d_inverter", [text.strip("!()")]
    for operator, gate in (("&", "d_and"), ("|", "d_or")):
        if re.fullmatch(rf"\w+(\{operator}\w+)+", text):
            return gate, text.split(operator)
        if re.fullmatch(rf"!\(\w+(\{operator}\w+)+\)", text):
            return "d_n" + gate[2:], text[2:-1].split(operator)
    raise NetlistError(f"no XSPICE primitive for the function {function!r}")


def cell_primitive(library, cell):
    """(primitive, {role: pin}) of a kit cell, from its Liberty function or flop group."""
    group = library.cell(cell)
    pins = {pin.args[0]: pin for pin in group.children("pin")}
    outputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "output"]
    flops = group.children("ff")
    if flops:
        flop = flops[0].attributes
        states = flops[0].args
        if len(flops) != 1 or len(outputs) != 1 or pins[outputs[0]].attributes.get("function") != states[0]:
            raise NetlistError(f"{cell}: only a flop with one output Q is supported")
        if "preset" in flop or set(flop) - {"clear", "clocked_on", "next_state"}:
            raise NetlistError(f"{cell}: only a flop with a clear is supported, not {sorted(flop)}")
        clock = re.fullmatch(r"(!?)(\w+)", flop.get("clocked_on", ""))
        clear = re.fullmatch(r"(!?)(\w+)", flop.get("clear", "")) if "clear" in flop else None
        data = flop.get("next_state", "")
        if not clock or not re.fullmatch(r"\w+", data) or ("clear" in flop and not clear):
            raise NetlistError(f"{cell}: flop pins not understood: {flop}")
        roles = {"D": data, "CLK": clock.group(2), "Q": outputs[0]}
        inverted = {"CLK": bool(clock.group(1))}
        if clear:
            roles["RESET"] = clear.group(2)
            inverted["RESET"] = bool(clear.group(1))
        return "d_dff", roles, inverted
    if len(outputs) != 1 and not all(pins[name].attributes.get("function") in ("1", "0") for name in outputs):
        raise NetlistError(f"{cell}: only one output a cell is supported")
    if len(outputs) == 1:
        gate, inputs = function_primitive(pins[outputs[0]].attributes.get("function", ""))
        missing = [pin for pin in inputs if pin not in pins]
        if missing:
            raise NetlistError(f"{cell}: the function names pins that it lacks: {missing}")
        return gate, {"inputs": inputs, "Y": outputs[0]}, {}
    return "tie", {name: name for name in outputs}, {}


def edge_delays(library, cell, output, related, transition, load):
    """cell_rise, cell_fall and the larger output transition of the arc from a related pin."""
    arcs = [timing for timing in library.arcs(cell, output) if timing.attributes.get("related_pin") == related
            and timing.attributes.get("timing_type", "combinational") in ("combinational", "rising_edge", "falling_edge")]
    if len(arcs) != 1:
        raise NetlistError(f"{cell}: {len(arcs)} delay arcs from {related} to {output}")
    rise, fall, rise_slew, fall_slew = (library.table(arcs[0], name).lookup(transition, load)
                                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    return rise, fall, rise_slew, fall_slew


def clear_delay(library, cell, output, related, transition, load):
    arcs = [timing for timing in library.arcs(cell, output) if timing.attributes.get("related_pin") == related
            and timing.attributes.get("timing_type") == "clear"]
    if len(arcs) != 1:
        raise NetlistError(f"{cell}: {len(arcs)} clear arcs from {related} to {output}")
    return library.table(arcs[0], "cell_fall").lookup(transition, load)


def flop_delays(clock_rise, clock_fall, clear_fall):
    """XSPICE's d_dff delays: clock to Q is clk_delay plus rise_delay or fall_delay, and reset to Q is
    reset_delay plus fall_delay. fall_delay is taken in the middle of the range that keeps all four positive."""
    low, high = max(0.0, clock_fall - clock_rise), min(clock_fall, clear_fall)
    if high <= low:
        raise NetlistError("the flop's delays leave no positive XSPICE split")
    fall = (low + high) / 2
    return {"clk_delay": clock_fall - fall, "rise_delay": clock_rise - clock_fall + fall,
            "fall_delay": fall, "reset_delay": clear_fall - fall}


def seconds(value):
    return f"{value * 1e12:.1f}p"


def to_xspice(verilog, library, port_map, output_loads=None):
    """pbx_ctrl as XSPICE digital primitives between analog bridges, with the ports of the transistor view."""
    try:
        return _to_xspice(verilog, library, port_map, output_loads)
    except liberty.LibertyError as error:
        raise NetlistError(f"Liberty: {error}") from None


def _to_xspice(verilog, library, port_map, output_loads):
    output_loads = OUTPUT_LOAD_FF if output_loads is None else output_loads
    name, pins, inputs, cells, buffers = resolve(verilog, port_map)
    outputs = [pin for pin in pins if pin not in inputs]
    missing = [pin for pin in outputs if pin not in output_loads]
    if missing:
        raise NetlistError(f"no load given for the outputs {missing}")

    kinds = {cell: cell_primitive(library, cell) for cell in sorted({cell for cell, _, _ in cells} | {cell for _, cell, _, _ in buffers})}
    for kind, cell, _, _ in buffers:
        gate, roles, _ = kinds[cell]
        if gate != "d_buffer" or roles["inputs"] != ["A"] or roles["Y"] != "X":
            raise NetlistError(f"the {kind}put buffer {cell} is not a buffer from A to X")

    # every gate as (instance, cell, primitive, roles, inverted, {pin: net}, output pin)
    gates = []
    for cell, instance, connections in cells:
        gate, roles, inverted = kinds[cell]
        label = net_name(instance).strip("_")
        if gate == "tie":
            for pin in roles:
                if connections.get(pin):
                    gates.append((f"{label}_{pin.lower()}", cell, "d_pullup" if library.pin(cell, pin).attributes["function"] == "1" else "d_pulldown",
                                  {"Y": pin, "inputs": []}, {}, connections, pin))
            continue
        needed = roles["inputs"] if "inputs" in roles else [roles[role] for role in ("D", "CLK", "RESET") if role in roles]
        unconnected = [pin for pin in needed if not connections.get(pin)]
        if unconnected:
            raise NetlistError(f"{instance} ({cell}) has unconnected inputs {unconnected}")
        output = roles["Y"] if "Y" in roles else roles["Q"]
        gates.append((label, cell, gate, roles, inverted, connections, output))
    for kind, cell, source, sink in buffers:
        gates.append((f"{kind}_{sink.lower()}", cell, "d_buffer", kinds[cell][1], {}, {"A": source, "X": sink}, "X"))

    # loads: the receiving pins' Liberty capacitance and the transistor view's wire estimate
    receivers, pins_on = {}, {}
    for _, cell, gate, roles, _, connections, output in gates:
        for pin, net in connections.items():
            if net:
                pins_on[net] = pins_on.get(net, 0) + 1
                if pin != output:
                    receivers[net] = receivers.get(net, 0.0) + library.capacitance_of(cell, pin)
    loads = {net: WIRE_FF_PER_PIN * 1e-15 * (count + 1) + receivers.get(net, 0.0) for net, count in pins_on.items()}
    for pin in outputs:
        loads[pin] = output_loads[pin] * 1e-15

    # output transitions, net by net, from the input pins' edges onward
    slews = {net: INPUT_TRANSITION for net in pins_on}
    timing = {}
    for _ in range(len(gates) + 1):
        changed = False
        for label, cell, gate, roles, _, connections, output in gates:
            net = connections[output]
            if gate in ("d_pullup", "d_pulldown"):
                continue
            if gate == "d_dff":
                clock = roles["CLK"]
                rise, fall, rise_slew, fall_slew = edge_delays(library, cell, output, clock, slews[connections[clock]], loads[net])
                figures = {"rise": rise, "fall": fall, "rise_slew": rise_slew, "fall_slew": fall_slew}
                if "RESET" in roles:
                    figures["clear"] = clear_delay(library, cell, output, roles["RESET"], slews[connections[roles["RESET"]]], loads[net])
            else:
                arcs = [edge_delays(library, cell, output, pin, slews[connections[pin]], loads[net]) for pin in roles["inputs"]]
                # one delay a primitive: the slowest input's, edge by edge
                figures = dict(zip(("rise", "fall", "rise_slew", "fall_slew"), (max(values) for values in zip(*arcs))))
            slew = max(figures["rise_slew"], figures["fall_slew"])
            changed |= abs(slews[net] - slew) > 1e-15
            slews[net] = slew
            timing[label] = figures
        if not changed:
            break
    else:
        raise NetlistError("the output transitions do not settle")

    digital = {net: f"{net}_d" for net in inputs}
    lines = [f".subckt {name}{XSPICE_SUFFIX} VDD VSS " + " ".join(pins),
             "* Inputs switch at half the corner's supply, with no delay of their own, so each",
             "* cell's Liberty delay runs from the 50% point of its input as in the table.",
             "A_in [" + " ".join(f"%vd({pin} VSS)" for pin in inputs) + "] [" + " ".join(digital[pin] for pin in inputs) + "] in_bridge",
             f".model in_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={seconds(BRIDGE_DELAY)} fall_delay={seconds(BRIDGE_DELAY)})"]
    models = []

    def node(net, invert=False):
        return ("~" if invert else "") + digital.get(net, net)

    bridges = []
    for label, cell, gate, roles, inverted, connections, output in gates:
        short = cell.replace("sky130_fd_sc_hd__", "")
        figures = timing.get(label)
        out = connections[output]
        if out in outputs:
            # The output buffer ends in a dac_bridge, an ideal source that ramps from rail to rail
            # in the time that Liberty's 20-80% transition takes over 60% of the swing. It stands
            # for the buffer's drive: the edge is the one that the buffer gives into the pin's
            # load, but nothing that the analog side does to the pin (charge from the switches'
            # gates) moves it. Half of the ramp comes off the buffer's delay, so the pin crosses
            # 50% at the Liberty delay.
            span = library.slew_high - library.slew_low
            ramp_rise, ramp_fall = figures["rise_slew"] / span, figures["fall_slew"] / span
            delays = {"rise_delay": figures["rise"] - ramp_rise / 2, "fall_delay": figures["fall"] - ramp_fall / 2}
            bridges.append((out, ramp_rise, ramp_fall))
            out = f"{out}_d"
        elif gate == "d_dff":
            delays = flop_delays(figures["rise"], figures["fall"], figures.get("clear", figures["fall"]))
        elif figures:
            delays = {"rise_delay": figures["rise"], "fall_delay": figures["fall"]}
        else:
            delays = {}
        delays = {key: max(value, MIN_DELAY) for key, value in delays.items()}
        model = f"m{label}_{short}"
        words = " ".join(f"{key}={seconds(value)}" for key, value in delays.items())
        if gate == "d_dff":
            reset = node(connections[roles["RESET"]], inverted["RESET"]) if "RESET" in roles else "null"
            lines.append(f"A_{label} {node(connections[roles['D']])} {node(connections[roles['CLK']], inverted['CLK'])} null {reset} {out} null {model}")
            models.append(f".model {model} d_dff({words} set_delay={seconds(MIN_DELAY)} ic=0)")
        elif gate in ("d_pullup", "d_pulldown"):
            lines.append(f"A_{label} {out} {model}")
            models.append(f".model {model} {gate}")
        elif gate in ("d_buffer", "d_inverter"):
            lines.append(f"A_{label} {node(connections[roles['inputs'][0]])} {out} {model}")
            models.append(f".model {model} {gate}({words})")
        else:
            lines.append(f"A_{label} [" + " ".join(node(connections[pin]) for pin in roles["inputs"]) + f"] {out} {model}")
            models.append(f".model {model} {gate}({words})")
    for pin, ramp_rise, ramp_fall in bridges:
        lines.append(f"A_pin_{pin.lower()} [{pin}_d] [%vd({pin} VSS)] pin_{pin.lower()}")
        models.append(f".model pin_{pin.lower()} dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
                      f"t_rise={seconds(ramp_rise)} t_fall={seconds(ramp_fall)})")
    lines += models
    lines.append("* the logic's load on the analog side: its input pins' Liberty capacitance and the wire estimate")
    for index, pin in enumerate(inputs):
        lines.append(f"Cpin{index} {pin} VSS {loads[pin] * 1e15:.2f}f")
    lines.append(f".ends {name}{XSPICE_SUFFIX}")
    return "\n".join(lines) + "\n"


def with_view(top_text, top, cell, view):
    """The top cell's subcircuit under the name TOP_view, with its one instance of cell replaced by view."""
    match = re.search(rf"^\.subckt\s+{re.escape(top)}\s[^\n]*\n.*?^\.ends\b[^\n]*$", top_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NetlistError(f"no subcircuit {top}")
    lines = match.group(0).splitlines()
    hits = [index for index, line in enumerate(lines) if line[:1] in ("X", "x") and line.split()[-1] == cell]
    if len(hits) != 1:
        raise NetlistError(f"{top} instantiates {cell} {len(hits)} times, once expected")
    suffix = view[len(cell):]
    lines[hits[0]] = lines[hits[0]].rsplit(None, 1)[0] + f" {view}"
    words = lines[0].split()
    lines[0] = " ".join([words[0], words[1] + suffix] + words[2:])
    lines[-1] = f".ends {top}{suffix}"
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 7 and argv[1] == "--xspice":
        _, _, gates, liberty_file, ports, top_file, out = argv
        port_map = dict(pair.split("=") for pair in ports.split(","))
        verilog = Path(gates).read_text()
        try:
            library = liberty.read(Path(liberty_file).read_text())
            view = to_xspice(verilog, library, port_map)
        except liberty.LibertyError as error:
            raise NetlistError(f"{liberty_file}: {error}") from None
        name = parse_module(verilog)[0]
        top_text = Path(top_file).read_text()
        top = read_subcircuits(top_text)
        if len(top) != 1:
            raise NetlistError(f"{top_file} holds {len(top)} subcircuits, one expected")
        header = (f"* Generated by panbrix/netlist.py from {gates}, {liberty_file} and {top_file}; do not edit\n"
                  f"* {name} as XSPICE primitives, and {next(iter(top))} with it in place of {name}'s transistors\n")
        Path(out).write_text(header + view + "\n" + with_view(top_text, next(iter(top)), name, name + XSPICE_SUFFIX))
        return 0
    if len(argv) != 5:
        print("usage: netlist.py GATES.v KIT_CELLS.spice PORTS OUT.spice\n"
              "       netlist.py --xspice GATES.v LIBERTY.lib PORTS TOP.spice OUT.spice", file=sys.stderr)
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
