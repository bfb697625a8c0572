#!/usr/bin/env python3
"""Write a synthesised logic block (phase decoder or control register) as a subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

# Inputs, outputs and buffered outputs of each block, in subcircuit pin order.
# In the decoder the quad gates, QAF switches and the enable fan-out are the heavy
# loads; the rest drive a few small switch gates and take the logic cell's output
# as it is. The register only drives the decoder next to it.
DESIGNS = {
    "phase_decoder": (
        [("PHASE", 4), ("TRIM", 4), ("QTRIM", 4), ("EN", 0)],
        [("ST", 5), ("SI", 0), ("SIB", 0), ("SQ", 0), ("SQB", 0), ("TM", 4),
         ("TDIR", 0), ("QT", 4), ("ENA", 0), ("ENB", 0)],
        {"SI", "SIB", "SQ", "SQB", "QT0", "QT1", "QT2", "QT3", "ENA"},
    ),
    "ctrl_regs": (
        [("CLK", 0), ("RST_N", 0), ("LOAD", 0), ("TLOAD", 0), ("PHASE_IN", 4), ("TRIM_IN", 4),
         ("QTRIM_IN", 4), ("EN_IN", 0)],
        [("PHASE", 4), ("TRIM", 4), ("QTRIM", 4), ("EN", 0)],
        set(),
    ),
}
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
OUTPUT_BUFFER = CELL_PREFIX + "buf_2"
TIE = CELL_PREFIX + "conb_1"


def fail(message):
    sys.exit(f"cells_spice: {message}")


def expand(ports):
    pins = []
    for name, width in ports:
        pins += [f"{name}{bit}" for bit in range(width)] if width else [name]
    return pins


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    if not orders:
        fail(f"no subcircuits found in {path}")
    return orders


def port_pin(name):
    # Yosys names split port bits "PHASE[2]"; the subcircuit uses PHASE2.
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return f"{match.group(1)}{match.group(2)}" if match else name


def main():
    kit_default = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", default=kit_default)
    parser.add_argument("--top", default="phase_decoder")
    parser.add_argument("--cell-prefix", default="",
                        help="put before every kit cell's name, for the extracted copies of layout/kit_cells_pex.tcl")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        design = json.load(handle)
    if args.top not in design.get("modules", {}):
        fail(f"module {args.top} not in {args.netlist}")
    module = design["modules"][args.top]
    orders = kit_pin_orders(args.kit_spice)

    if args.top not in DESIGNS:
        fail(f"no port list for {args.top}")
    ports_in, ports_out, buffered = DESIGNS[args.top]
    pins_in = expand(ports_in)
    pins_out = expand(ports_out)

    # Net names for every bit
    net_of_bit = {}
    drivers_of_output = {}
    for name, port in module["ports"].items():
        pin = port_pin(name)
        if len(port["bits"]) != 1:
            fail(f"port {name} is not split into bits")
        bit = port["bits"][0]
        if port["direction"] == "input":
            if pin not in pins_in:
                fail(f"unexpected input port {name}")
            net_of_bit[bit] = pin
        elif port["direction"] == "output":
            if pin not in pins_out:
                fail(f"unexpected output port {name}")
            drivers_of_output[pin] = bit
        else:
            fail(f"port {name} has direction {port['direction']}")
    missing = [pin for pin in pins_out if pin not in drivers_of_output]
    missing += [pin for pin in pins_in if pin not in net_of_bit.values()]
    if missing:
        fail(f"ports missing from the netlist: {' '.join(missing)}")

    lines = []
    constants = {}

    # Outputs fed straight from a logic cell name that cell's net; an output that
    # repeats an input, a constant or another output keeps a buffer.
    direct = {}
    for pin in pins_out:
        bit = drivers_of_output[pin]
        if pin in buffered or bit in ("0", "1", "x", "z") or bit in net_of_bit or bit in direct.values():
            continue
        direct[pin] = bit
        net_of_bit[bit] = pin

    def net(bit):
        if bit in ("0", "1"):
            if bit not in constants:
                constants[bit] = f"tie_{'high' if bit == '1' else 'low'}"
            return constants[bit]
        if bit in ("x", "z"):
            fail(f"undefined constant {bit} in the netlist")
        return net_of_bit.setdefault(bit, f"n{bit}")

    # Logic cells
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in orders:
            fail(f"cell {name} of type {kind} is not a kit standard cell")
        connections = cell["connections"]
        nodes = []
        for pin in orders[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    fail(f"pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            elif kind == TIE:
                nodes.append(f"tie_unused{index}_{pin.lower()}")
            else:
                fail(f"pin {pin} of {name} ({kind}) is not connected")
        extra = set(connections) - set(orders[kind])
        if extra:
            fail(f"{name} ({kind}) has pins the kit cell lacks: {' '.join(sorted(extra))}")
        lines.append(f"Xcell{index} {' '.join(nodes)} {args.cell_prefix}{kind}")

    # Output drivers
    buffer_pins = orders[OUTPUT_BUFFER]
    for pin in pins_out:
        if pin in direct:
            continue
        source = net(drivers_of_output[pin])
        ends = {"A": source, "X": pin}
        nodes = [POWER.get(p) or ends[p] for p in buffer_pins]
        lines.append(f"Xout_{pin} {' '.join(nodes)} {args.cell_prefix}{OUTPUT_BUFFER}")

    # Constants
    tie_pins = orders[TIE]
    for bit, node in sorted(constants.items()):
        ends = {"HI": node if bit == "1" else f"{node}_spare",
                "LO": node if bit == "0" else f"{node}_spare"}
        nodes = [POWER.get(p) or ends[p] for p in tie_pins]
        lines.append(f"Xtie_{node} {' '.join(nodes)} {args.cell_prefix}{TIE}")

    header = " ".join(pins_in + pins_out + ["VDD", "VSS"])
    with open(args.output, "w") as handle:
        kind = "extracted sky130_fd_sc_hd cells" if args.cell_prefix else "sky130_fd_sc_hd cells"
        handle.write(f"* {args.top} as {kind}, from {os.path.basename(args.netlist)}\n")
        handle.write(f".subckt {args.top} {header}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.top}\n")


if __name__ == "__main__":
    main()
