#!/usr/bin/env python3
# ============================================================================
# cosim_spice.py  d_cosim SPICE view of the encoder
# ============================================================================

import argparse
import re
import sys

from gate_netlist import Netlist, NetlistError

CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
PIN = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
CAPACITANCE = re.compile(r'^\s*(?:rise_|fall_)?capacitance\s*:\s*([0-9.eE+-]+)\s*;')
CONTROL = ("cke", "rst_n")


def read_pin_capacitance(path, wanted):
    """Largest of capacitance, rise_capacitance and fall_capacitance of every pin, in pF."""
    table = {}
    depth = 0
    cell = pin = None
    cell_depth = pin_depth = None
    with open(path) as handle:
        for line in handle:
            match = CELL.match(line)
            if match:
                cell, cell_depth = match.group(1), depth
            elif cell in wanted:
                match = PIN.match(line)
                if match:
                    pin, pin_depth = match.group(1), depth
                elif pin is not None and depth == pin_depth + 1:
                    match = CAPACITANCE.match(line)
                    if match:
                        key = (cell, pin)
                        table[key] = max(table.get(key, 0.0), float(match.group(1)))
            depth += line.count("{") - line.count("}")
            if pin is not None and depth <= pin_depth:
                pin = None
            if cell is not None and depth <= cell_depth:
                cell = None
    return table


def spice_name(bit):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return f"{match.group(1)}{match.group(2)}" if match else bit


def write_wrapper(netlist, inputs, outputs, path):
    position_in = {bit: i for i, bit in enumerate(inputs)}
    position_out = {bit: i for i, bit in enumerate(outputs)}
    connections = []
    for name, direction, msb, lsb in netlist.ports:
        bits = netlist.bits_of(name)
        vector, position = ("pins_in", position_in) if direction == "input" else ("pins_out", position_out)
        parts = [f"{vector}[{position[bit]}]" for bit in bits]
        expression = parts[0] if msb is None else "{" + ", ".join(parts) + "}"
        connections.append(f"    .{name}({expression})")
    with open(path, "w") as handle:
        handle.write("`timescale 1ns / 1ps\n\n")
        handle.write("module encoder_cosim (\n")
        handle.write(f"  input  wire [0:{len(inputs) - 1}] pins_in,\n")
        handle.write(f"  output wire [0:{len(outputs) - 1}] pins_out\n);\n\n")
        handle.write(f"  {netlist.module} core (\n" + ",\n".join(connections) + "\n  );\n\n")
        handle.write("endmodule\n")


def main():
    parser = argparse.ArgumentParser(description="Write the encoder as a d_cosim subcircuit.")
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("liberty", help="Liberty file for the pin capacitances")
    parser.add_argument("vvp", help="absolute path of the compiled Icarus model")
    parser.add_argument("wrapper", help="Verilog wrapper to write")
    parser.add_argument("output", help="SPICE file to write")
    arguments = parser.parse_args()

    try:
        netlist = Netlist(arguments.netlist)
        inputs = netlist.port_bits("input")
        outputs = netlist.port_bits("output")
        capacitance = read_pin_capacitance(arguments.liberty, {cell for cell, _, _ in netlist.cells})

        # Input pin loads
        loads = {netlist.canonical(bit): 0.0 for bit in inputs}
        for cell_type, instance, pins in netlist.cells:
            for pin, bit in pins.items():
                if bit is None or netlist.canonical(bit) not in loads:
                    continue
                if (cell_type, pin) not in capacitance:
                    raise NetlistError(f"no Liberty capacitance for {cell_type} pin {pin} ({instance})")
                loads[netlist.canonical(bit)] += capacitance[(cell_type, pin)]
        for bit in inputs:
            if loads[netlist.canonical(bit)] == 0.0:
                raise NetlistError(f"input {bit} drives no cell")
        for name in CONTROL:
            if name not in inputs:
                raise NetlistError(f"the netlist has no input {name}")
    except (NetlistError, OSError) as error:
        sys.stderr.write(f"cosim_spice.py: error: {error}\n")
        return 1

    write_wrapper(netlist, inputs, outputs, arguments.wrapper)

    names_in = [spice_name(bit) for bit in inputs]
    names_out = [spice_name(bit) for bit in outputs]
    control = [name for name in names_in if name in CONTROL]
    data = [name for name in names_in if name not in control]
    digital_in = ["d_" + name for name in names_in]
    digital_out = ["d_" + name for name in names_out]

    lines = [
        f"* {netlist.module} through d_cosim and Icarus Verilog",
        f"* Written by rtl/cosim_spice.py from {arguments.netlist}",
        "* Icarus runs the gate-level netlist on the kit's functional cell models (UNIT_DELAY #0.01).",
        "",
        f".subckt {netlist.module}",
    ]
    header = names_in + names_out + ["vdd", "vss"]
    lines += ["+ " + " ".join(header[i:i + 12]) for i in range(0, len(header), 12)]

    lines += ["", "* Bridges and model"]
    lines.append(f"acontrol [{' '.join(control)}] [{' '.join('d_' + name for name in control)}] encoder_control_bridge")
    lines.append(f"ainputs [{' '.join(data)}] [{' '.join('d_' + name for name in data)}] encoder_input_bridge")
    lines.append(f"acore [{' '.join(digital_in)}] [{' '.join(digital_out)}] encoder_core")
    lines.append(f"aoutputs [{' '.join(digital_out)}] [{' '.join(names_out)}] encoder_output_bridge")

    lines += ["", "* Liberty pin capacitance"]
    for bit, name in zip(inputs, names_in):
        lines.append(f"c{name:<6} {name:<6} vss {loads[netlist.canonical(bit)] * 1e3:.4f}f")

    lines += [
        "",
        "* cke and rst_n cross a single threshold, because an edge through X would corrupt the",
        "* flip-flop primitives of the kit. The t inputs keep a band, so a late t is captured as X.",
        ".model encoder_control_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}",
        "+ rise_delay=10p fall_delay=10p",
        ".model encoder_input_bridge adc_bridge in_low={0.4*vdd} in_high={0.55*vdd}",
        "+ rise_delay=10p fall_delay=10p",
        f'.model encoder_core d_cosim simulation="ivlng" sim_args=["{arguments.vvp}"] delay=10p',
        ".model encoder_output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}",
        "+ t_rise=50p t_fall=50p",
        f".ends {netlist.module}",
    ]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"cosim_spice.py: {len(inputs)} inputs, {len(outputs)} outputs written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
