#!/usr/bin/env python3
"""Split the gate netlist into registers and decoder"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from komet import code  # noqa: E402

GROUND_PINS = {"VGND", "VNB"}
SUPPLY_PINS = {"VPWR", "VPB"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO"}
CLOCK_PINS = {"CLK", "GATE_N", "CLK_N"}
WORDS = [("coarse", 6), ("fine", 10)]
LINES = [("csel", 63), ("fine_full", 31), ("fine_sub", 160)]
RESET_PINS = {"sky130_fd_sc_hd__dfrtp_1": ("RESET_B", 0), "sky130_fd_sc_hd__dfstp_1": ("SET_B", 1)}
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
# The bridge holds each port in one 32-bit word
PORT_BITS = 32
EDGE_S = 0.2e-9
COMMAND = "make build (yosys logic/synth.ys, then logic/split_gates.py)"


def kit_cells(path):
    """Return the pin order and transistor count of each kit cell."""
    cells = {}
    name = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = [words[2:], 0]
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "XxMm" and "fet" in line:
                cells[name][1] += 1
    return cells


def net_key(text):
    """Plain name of a Verilog net, escapes and spaces removed."""
    text = text.strip()
    if re.fullmatch(r"\d+'[bhd]\w+", text):
        raise ValueError(f"constant {text} left in the netlist")
    return text.lstrip("\\").strip()


def spice_name(key):
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"\1", key))


def read_instances(path):
    """Return the cell instances of the flat gate netlist."""
    body = Path(path).read_text()
    if re.search(r"^\s*assign\s", body, re.M):
        raise ValueError("assign statements left in the netlist")
    instances = []
    pattern = re.compile(r"^\s*\\?(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
    for match in pattern.finditer(body):
        pins = {pin: net_key(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3))}
        instances.append((match.group(1), match.group(2).lstrip("\\").strip(), pins))
    return instances


def port_bits(buses):
    return [f"{bus}[{bit}]" for bus, width in buses for bit in range(width)]


def split(instances):
    """Sort the cells into the clocked part and the decoder, and name the register outputs."""
    inputs = {"clk", "rst_n", "update"} | set(port_bits(WORDS))
    clocked = [cell for cell in instances if CLOCK_PINS & set(cell[2])]
    decoder = [cell for cell in instances if not CLOCK_PINS & set(cell[2])]
    gates = [cell for cell in clocked if cell[0] == GATE_CELL]
    if len(gates) != 1:
        raise ValueError(f"expected one {GATE_CELL}, found {len(gates)}")
    gated = gates[0][2]["GCLK"]

    # Name each register output after its word bit
    registers, reset = {}, {}
    for cell, name, pins in clocked:
        if cell == GATE_CELL:
            if pins["CLK"] != "clk" or pins["GATE"] != "update":
                raise ValueError(f"clock gate {name} is not driven by clk and update")
            continue
        if cell not in RESET_PINS:
            raise ValueError(f"register {name} is a {cell}, which has no known reset value")
        pin, value = RESET_PINS[cell]
        source = re.fullmatch(r"(coarse|fine)\[(\d+)\]", pins["D"])
        if not source or pins["CLK"] != gated or pins[pin] != "rst_n":
            raise ValueError(f"register {name} is not loaded from a word bit on the gated clock with rst_n")
        registers[pins["Q"]] = f"{source.group(1)}_q[{source.group(2)}]"
        reset[registers[pins["Q"]]] = value
    expected = set(f"{bus}_q[{bit}]" for bus, width in WORDS for bit in range(width))
    if set(registers.values()) != expected:
        raise ValueError("the registers do not hold exactly the 16 word bits")

    # Keep the decoder to the register outputs and its own nets
    for cell, name, pins in decoder:
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS and (net in inputs or net == gated):
                raise ValueError(f"decoder cell {name} reads {net}, which is not a register output")
    return clocked, decoder, registers, reset, gated


def reset_words(reset):
    return [sum(reset[f"{bus}_q[{bit}]"] << bit for bit in range(width)) for bus, width in WORDS]


def write_registers(clocked, registers, gated, kit, target):
    """Transistor netlist of the clock gate and the registers."""
    cells = kit_cells(kit)
    ports = (["vdd", "vss", "clk", "rst_n", "update"] + [spice_name(bit) for bit in port_bits(WORDS)]
             + [f"{bus}_q{bit}" for bus, width in WORDS for bit in range(width)] + ["gated_clk"])
    names = {net: spice_name(word) for net, word in registers.items()}
    names[gated] = "gated_clk"
    lines = [f"* Generated by {COMMAND}", "* Tuning logic clock gate and registers", "",
             ".subckt xtal_registers " + " ".join(ports[:5])]
    for first in range(5, len(ports), 12):
        lines.append("+ " + " ".join(ports[first:first + 12]))
    transistors = 0
    for cell, name, pins in clocked:
        if cell not in cells:
            raise ValueError(f"{cell} is not a kit cell")
        order, count = cells[cell]
        transistors += count
        nodes = []
        for pin in order:
            if pin in GROUND_PINS:
                nodes.append("vss")
            elif pin in SUPPLY_PINS:
                nodes.append("vdd")
            elif pin in pins:
                nodes.append(names.get(pins[pin], spice_name(pins[pin])))
            else:
                raise ValueError(f"pin {pin} of {name} ({cell}) is not connected")
        lines.append(f"x{spice_name(name).strip('_')} " + " ".join(nodes) + f" {cell}")
    lines.append(".ends xtal_registers")
    Path(target).write_text("\n".join(lines) + "\n")
    return transistors


def verilog_net(key, registers, lines):
    if key in registers:
        return registers[key]
    if key in lines or re.fullmatch(r"\w+", key):
        return key
    return f"\\{key} "


def write_decoder(decoder, registers, reset, target):
    """Verilog of the decoder and the thin wrapper that the bridge sees."""
    lines = set(port_bits(LINES))
    nets = set()
    body = []
    for cell, name, pins in decoder:
        connections = ", ".join(f".{pin}({verilog_net(net, registers, lines)})" for pin, net in pins.items())
        body.append(f"  {cell} {verilog_net(name, {}, set())} ({connections});")
        nets |= {net for net in pins.values() if net not in registers and net not in lines}
    driven = [f"  assign {line} = {registers[line]};" for line in sorted(lines & set(registers))]
    module = [f"// Generated by {COMMAND}", "// Tuning word decoder after the registers", "",
              "module xtal_decoder (coarse_q, fine_q, csel, fine_full, fine_sub);",
              "  input [5:0] coarse_q;", "  input [9:0] fine_q;", "  output [62:0] csel;",
              "  output [30:0] fine_full;", "  output [159:0] fine_sub;"]
    module += [f"  wire {verilog_net(net, {}, set())};" for net in sorted(nets)] + driven + body + ["endmodule", ""]

    # Send each line as its difference from its reset level, since the bridge starts every output at 0
    coarse, fine = reset_words(reset)
    levels = code.lines(coarse, fine)
    flat = [levels[f"csel{j}"] for j in range(63)] + [levels[f"full{k}"] for k in range(31)] \
        + [levels[f"sub{k}"] for k in range(160)]
    mask = "".join(str(bit) for bit in reversed(flat))
    groups = chunks()
    outputs = ", ".join(name for name, _, _ in groups)
    wrapper = ["`timescale 1ns / 1ps", "",
               f"module xtal_decoder_cosim (registers, {outputs});", "  input [15:0] registers;"]
    wrapper += [f"  output [{width - 1}:0] {name};" for name, _, width in groups]
    wrapper += ["  wire [62:0] csel;", "  wire [30:0] fine_full;", "  wire [159:0] fine_sub;",
                "  wire [253:0] lines;", "",
                "  xtal_decoder decoder (.coarse_q(registers[5:0]), .fine_q(registers[15:6]),",
                "                        .csel(csel), .fine_full(fine_full), .fine_sub(fine_sub));",
                f"  assign lines = {{fine_sub, fine_full, csel}} ^ 254'b{mask};"]
    wrapper += [f"  assign {name} = lines[{first + width - 1}:{first}];" for name, first, width in groups]
    wrapper += ["endmodule", ""]
    Path(target).write_text("\n".join(module + wrapper))
    return flat


def chunks():
    """Output ports of the wrapper: name, first line and width, no port over 32 bits."""
    groups, first = [], 0
    for bus, width in LINES:
        for part, start in enumerate(range(0, width, PORT_BITS)):
            size = min(PORT_BITS, width - start)
            groups.append((f"{bus}_part{part}", first + start, size))
        first += width
    return groups


def write_logic(flat, target):
    """Subcircuit of the registers, the bridges and the co-simulated decoder."""
    words = [f"{bus}_q{bit}" for bus, width in WORDS for bit in range(width)]
    lines = [f"{bus}{bit}" for bus, width in LINES for bit in range(width)]
    ports = ["vdd", "vss", "clk", "rst_n", "update"] + [spice_name(bit) for bit in port_bits(WORDS)] + lines

    def wrapped(head, names, tail=""):
        text = [head]
        for first in range(0, len(names), 12):
            text.append("+ " + " ".join(names[first:first + 12]))
        text[-1] += tail
        return text

    # The bridge lists every port's bits from its most significant one
    vector_in = list(reversed(words))
    vector_out = []
    for _, first, width in chunks():
        vector_out += list(reversed(lines[first:first + width]))

    text = [f"* Generated by {COMMAND}", "* Tuning logic with the decoder co-simulated", ""]
    text += wrapped(".subckt xtal_logic", ports)
    text += ["", "* Clock gate and registers as kit transistors"]
    text += wrapped("xregisters vdd vss clk rst_n update", ports[5:21] + words + ["gated_clk"], " xtal_registers")
    text += ["", "* Sense the register outputs at half the supply"]
    text += wrapped("asense [", words, " ]")
    text += wrapped("+ [", [f"d_{word}" for word in words], " ] xtal_logic_sense")
    text += [".model xtal_logic_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2}", ""]
    text += ["* Decoder in Icarus, its model given by the bench"]
    text += wrapped("adecoder [", [f"d_{word}" for word in vector_in], " ]")
    text += wrapped("+ [", [f"d_{line}" for line in vector_out], " ] xtal_decoder")

    # ngspice 45 fails on an XSPICE line of about 400 nodes, so each bridge takes one port's lines
    text += ["", "* Drive the lines with a kit buffer's edges, inverting those that reset sets"]
    for name, first, width in chunks():
        for level, kind, model in ((0, "drive", "xtal_logic_drive"), (1, "invert", "xtal_logic_invert")):
            chosen = [line for line, bit in zip(lines[first:first + width], flat[first:first + width]) if bit == level]
            if chosen:
                text += wrapped(f"a{kind}_{name} [", [f"d_{line}" for line in chosen], " ]")
                text += wrapped("+ [", chosen, f" ] {model}")
    text += [f".model xtal_logic_drive dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE_S} t_fall={EDGE_S}",
             f".model xtal_logic_invert dac_bridge out_low={{vdd}} out_high=0 t_rise={EDGE_S} t_fall={EDGE_S}",
             ".ends xtal_logic"]
    Path(target).write_text("\n".join(text) + "\n")


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: split_gates.py GATES.v REGISTERS.spice LOGIC.spice DECODER.v")
    source, registers_path, logic_path, decoder_path = sys.argv[1:]
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    # Read and split the gate netlist
    print(f"split_gates: reading {source}")
    instances = read_instances(source)
    if not instances:
        sys.exit("split_gates: no cells found")
    try:
        clocked, decoder, registers, reset, gated = split(instances)
        transistors = write_registers(clocked, registers, gated, kit, registers_path)
        flat = write_decoder(decoder, registers, reset, decoder_path)
    except ValueError as error:
        sys.exit(f"split_gates: {error}")
    write_logic(flat, logic_path)
    coarse, fine = reset_words(reset)
    print(f"split_gates: {len(clocked)} clocked cells, {transistors} transistors, written to {registers_path}")
    print(f"split_gates: {len(decoder)} decoder cells, reset word {coarse}, {fine}, written to {decoder_path}")
    print(f"split_gates: bridges and decoder instance written to {logic_path}")


if __name__ == "__main__":
    main()
