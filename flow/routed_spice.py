#!/usr/bin/env python3
"""SPICE netlist of the routed logic: the flow's final cells with the wire capacitance of every net.

Usage: routed_spice.py FINAL.v FINAL.spef KIT.spice INTERFACE.spice TOP OUT.spice

The cells come from the flow's final Verilog, buffers and all, in the kit's
pin order, and the subcircuit takes its port order from TOP's .subckt line
in INTERFACE.spice, the logic's d_cosim view, so that one can stand for the
other in a deck. Each net gets its grounded wire capacitance from OpenRCX's SPEF as
one capacitor to VSS, and each pair of nets their coupling capacitance as one
capacitor between them. Wire resistance is left out, as in fine_core's
extracted netlist, and the pin capacitance comes from the cells' transistors
(the SPEF holds none).
"""
import re
import sys
from collections import defaultdict

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def plain(name):
    """One spelling for a name from Verilog or SPEF: no escapes, no trailing blank."""
    return name.strip().lstrip("\\").replace("\\", "")


def port_label(name):
    """Port name in the channel's netlists: capitals, a bus bit as F<index> (fine[2] is F2)."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    label = f"{match[1]}{match[2]}" if match else name
    return label.upper().replace("FINE", "F")


def kit_port_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    return orders


def read_verilog(path, top):
    """Ports in declaration order (bus bits MSB first) and instances as (name, cell, {pin: net})."""
    text = open(path).read()
    body = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not body:
        raise SystemExit(f"no module {top} in {path}")
    statements = body[2].split(";")
    ports, instances = [], []
    for statement in statements:
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)", statement)
        if declaration:
            name = plain(declaration[4])
            if declaration[2] is None:
                ports.append(name)
            else:
                high, low = int(declaration[2]), int(declaration[3])
                step = -1 if high >= low else 1
                ports += [f"{name}[{bit}]" for bit in range(high, low + step, step)]
            continue
        if statement.startswith("assign "):
            raise SystemExit(f"assign left in the routed netlist: {statement}")
        if statement.startswith("wire "):
            continue
        instance = re.fullmatch(r"(\S+)\s+(\\\S+ |\S+)\s*\((.*)\)", statement)
        if not instance:
            raise SystemExit(f"unread statement in {path}: {statement[:80]}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\(\s*(\\\S+ |[^()\s]*)\s*\)", instance[3]):
            if not net:
                continue
            if re.fullmatch(r"\d+'[bh][0-9a-fA-F]+", net):
                raise SystemExit(f"constant {net} on {plain(instance[2])}.{pin}; map it to a tie cell")
            pins[pin] = plain(net)
        instances.append((plain(instance[2]), instance[1], pins))
    return ports, instances


def read_spef(path):
    """Grounded capacitance per net and coupling capacitance per pair of nets, in farads."""
    lines = open(path).read().splitlines()
    names, scale = {}, None
    section, net = None, None
    pin_net = {}
    ground = defaultdict(float)
    couplings = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            scale = float(fields[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[fields[2].upper()]
        elif fields[0] in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = fields[0]
        elif fields[0] == "*D_NET":
            net = plain(names.get(fields[1], fields[1]))
            section = "*D_NET"
        elif fields[0] == "*END":
            section, net = None, None
        elif section == "*NAME_MAP":
            names[fields[0]] = fields[1]
        elif section == "*CONN":
            pin_net[node_key(fields[1], names)] = net
        elif section == "*CAP":
            if scale is None:
                raise SystemExit(f"no *C_UNIT before the capacitance in {path}")
            if len(fields) == 3:
                ground[net] += float(fields[2]) * scale
            elif len(fields) == 4:
                # Both nets' sections list a coupling capacitor, in either order.
                pair = tuple(sorted(fields[1:3]))
                value = float(fields[3]) * scale
                if couplings.setdefault(pair, value) != value:
                    raise SystemExit(f"{path}: coupling {pair} listed as {couplings[pair]} and {value}")
            else:
                raise SystemExit(f"unread capacitance line in {path}: {line}")
    coupling = defaultdict(float)
    for pair, value in couplings.items():
        ends = [node_net(node, names, pin_net) for node in pair]
        if None in ends:
            raise SystemExit(f"{path}: coupling node of {pair} belongs to no net")
        # A capacitor between two nodes of one net does nothing without the
        # wire's resistance.
        if ends[0] != ends[1]:
            coupling[tuple(sorted(ends))] += value
    return ground, coupling


def node_key(node, names):
    """inst:pin or port, with the name map applied."""
    head, _, pin = node.partition(":")
    head = plain(names.get(head, head))
    return f"{head}:{pin}" if pin else head


def node_net(node, names, pin_net):
    """The net a SPEF node lies on: a pin or port listed in some net's *CONN, or an inner node *N:k of net N."""
    key = node_key(node, names)
    if key in pin_net:
        return pin_net[key]
    head, _, index = node.partition(":")
    if head.startswith("*") and index.isdigit():
        return plain(names.get(head, head))
    return None


def main(verilog_path, spef_path, kit_spice, interface_spice, top, out_path):
    orders = kit_port_orders(kit_spice)
    ports, instances = read_verilog(verilog_path, top)
    ground, coupling = read_spef(spef_path)

    labels = {port: port_label(port) for port in ports}
    interface = kit_port_orders(interface_spice).get(top)
    if interface is None:
        raise SystemExit(f"no .subckt {top} in {interface_spice}")
    if sorted(interface) != sorted(list(labels.values()) + ["VDD", "VSS"]):
        raise SystemExit(f"ports {sorted(labels.values())} do not match {interface_spice}: {interface}")
    nets = set(labels)
    for _, _, pins in instances:
        nets |= set(pins.values())
    # SPICE node names are case-blind
    used = {label.upper() for label in labels.values()} | {"VDD", "VSS"}
    for net in sorted(nets - set(labels)):
        label = "w_" + re.sub(r"\W", "_", net)
        if label.upper() in used:
            raise SystemExit(f"net {net} and another share the SPICE name {label}")
        labels[net] = label
        used.add(label.upper())
    unknown = (set(ground) | {name for pair in coupling for name in pair}) - nets
    if unknown:
        raise SystemExit(f"SPEF nets not in the routed netlist: {sorted(unknown)[:5]}")

    lines = [f"* {top}: generated by flow/routed_spice.py from the routed netlist and OpenRCX's SPEF",
             f"* {len(instances)} cells, {sum(ground.values()) * 1e15:.1f} fF of grounded and "
             f"{sum(coupling.values()) * 1e15:.1f} fF of coupling wire capacitance",
             f".subckt {top} {' '.join(interface)}"]
    for index, (name, cell, pins) in enumerate(instances):
        if cell not in orders:
            raise SystemExit(f"{name}: {cell} is not a kit cell with a SPICE model")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(labels[pins[pin]])
            else:
                raise SystemExit(f"{name}: pin {pin} of {cell} is not connected")
        lines.append(f"X{index} {' '.join(nodes)} {cell}")
    lines.append("* WIRE CAPACITANCE")
    for index, net in enumerate(sorted(ground)):
        if ground[net] > 0:
            lines.append(f"Cg{index} {labels[net]} VSS {ground[net]:.4e}")
    for index, pair in enumerate(sorted(coupling)):
        if coupling[pair] > 0:
            lines.append(f"Cc{index} {labels[pair[0]]} {labels[pair[1]]} {coupling[pair]:.4e}")
    lines.append(f".ends {top}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    main(*sys.argv[1:7])
