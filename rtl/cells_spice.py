#!/usr/bin/env python3
# ============================================================================
# cells_spice.py  Kit-cell SPICE view of the encoder
# ============================================================================

import argparse
import re
import sys

from gate_netlist import Netlist, NetlistError

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_kit_subckts(path):
    subckts = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if current is not None and line.startswith("+"):
                current.extend(line[1:].split())
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = subckts.setdefault(fields[1], [])
                current.extend(f for f in fields[2:] if "=" not in f)
    return subckts


def spice_name(bit):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if not re.fullmatch(r"\w+", bit):
        raise NetlistError(f"net {bit!r} has no plain SPICE name")
    return bit


def plain(name):
    return re.sub(r"\W", "_", name).strip("_")


def internal_name(bit):
    return "n" + plain(bit)


def main():
    parser = argparse.ArgumentParser(description="Write the encoder as kit-cell subcircuit instances.")
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output", help="SPICE file to write")
    arguments = parser.parse_args()

    try:
        netlist = Netlist(arguments.netlist)
        kit = read_kit_subckts(arguments.kit_spice)

        # Port and net names
        port_bits = netlist.port_bits("input") + netlist.port_bits("output")
        names = {bit: spice_name(bit) for bit in port_bits}
        if len(set(names.values())) != len(names):
            raise NetlistError("port names collide after flattening")
        taken = set(names.values()) | {"vdd", "vss"}

        def net(bit):
            bit = netlist.canonical(bit)
            if bit not in names:
                name = internal_name(bit)
                if name in taken:
                    raise NetlistError(f"net name {name} collides")
                names[bit] = name
                taken.add(name)
            return names[bit]

        # Cell instances in kit pin order
        lines = []
        labels = set()
        driven = set()
        for cell_type, instance, pins in netlist.cells:
            if cell_type not in kit:
                raise NetlistError(f"cell {cell_type} ({instance}) has no subckt in the kit SPICE")
            order = kit[cell_type]
            extra = set(pins) - set(order)
            if extra:
                raise NetlistError(f"{instance} ({cell_type}) pins {sorted(extra)} are not in the kit subckt")
            nodes = []
            for pin in order:
                if pin in SUPPLY_PINS:
                    if pin in pins:
                        raise NetlistError(f"{instance} connects supply pin {pin} in the netlist")
                    nodes.append(SUPPLY_PINS[pin])
                elif pin not in pins:
                    raise NetlistError(f"{instance} ({cell_type}) leaves kit pin {pin} unlisted")
                elif pins[pin] is None:
                    nodes.append(internal_name(f"{instance}_{pin}_open"))
                else:
                    nodes.append(net(pins[pin]))
            label = "X" + plain(instance)
            if label in labels:
                raise NetlistError(f"instance name {label} collides")
            labels.add(label)
            lines.append(f"{label} {' '.join(nodes)} {cell_type}")
            driven.update(netlist.canonical(bit) for bit in pins.values() if bit is not None)

        for bit in netlist.port_bits("output"):
            if netlist.canonical(bit) not in driven:
                raise NetlistError(f"output {bit} reaches no cell")
    except (NetlistError, OSError) as error:
        sys.stderr.write(f"cells_spice.py: error: {error}\n")
        return 1

    header = [spice_name(bit) for bit in port_bits] + ["vdd", "vss"]
    with open(arguments.output, "w") as handle:
        handle.write(f"* {netlist.module} as sky130_fd_sc_hd cell instances\n")
        handle.write(f"* Written by rtl/cells_spice.py from {arguments.netlist}\n\n")
        handle.write(f".subckt {netlist.module}\n")
        for start in range(0, len(header), 12):
            handle.write("+ " + " ".join(header[start:start + 12]) + "\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {netlist.module}\n")
    print(f"cells_spice.py: {len(lines)} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
