#!/usr/bin/env python3
"""Yosys JSON netlist to a transistor-level SPICE subcircuit."""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ["vddd", "vss"]
DEVICE_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return the pin list and device lines of every subcircuit in the kit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error}")

    # Join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    pins = {}
    bodies = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: malformed line: {line}")
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            bodies[current].append(words)
    if not pins:
        raise NetlistError(f"{path}: no subcircuits found")
    return pins, bodies


def count_devices(cell, bodies, cache):
    """Count transistors in a kit cell, descending into nested cells."""
    if cell in cache:
        return cache[cell]
    total = 0
    for words in bodies.get(cell, []):
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.startswith(DEVICE_PREFIX):
            total += 1
        elif model in bodies:
            total += count_devices(model, bodies, cache)
    cache[cell] = total
    return total


def port_bits(name, port):
    """Return a port's bits, most significant first."""
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    if port.get("upto"):
        return list(bits)
    return list(reversed(bits))


def bit_names(name, port):
    """Name every bit of a port, for example acw[5] down to acw[0]."""
    width = len(port["bits"])
    if width == 1 and "offset" not in port:
        return [name]
    offset = port.get("offset", 0)
    indices = range(offset, offset + width)
    if not port.get("upto"):
        indices = reversed(indices)
    return [f"{name}[{index}]" for index in indices]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name.lstrip("\\"))


def convert(design, kit_pins, top):
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in the JSON netlist")
    module = modules[top]
    ports = module.get("ports")
    cells = module.get("cells")
    if not isinstance(ports, dict) or not isinstance(cells, dict):
        raise NetlistError(f"module {top} has no ports or cells")

    # Name the port bits
    net_names = {}
    driven = set()
    port_order = []
    for name, port in ports.items():
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name} must be input or output")
        for bit, bit_name in zip(port_bits(name, port), bit_names(name, port)):
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {bit_name} is tied to a constant")
            if bit in net_names:
                raise NetlistError(f"port bits {net_names[bit]} and {bit_name} share a net")
            net_names[bit] = bit_name
            port_order.append(bit_name)
            if port["direction"] == "input":
                driven.add(bit)

    # Name the internal nets
    for name, net in module.get("netnames", {}).items():
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net_names:
                suffix = f"_{index}" if len(bits) > 1 else ""
                net_names[bit] = spice_name(name) + suffix

    # Build one instance line per cell
    lines = []
    used = {}
    loads = []
    for name, cell in cells.items():
        kind = cell.get("type")
        if kind not in kit_pins:
            raise NetlistError(f"cell {name}: type {kind} is not in the kit netlist")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(kit_pins[kind])
        if unknown:
            raise NetlistError(f"cell {name}: pins {sorted(unknown)} are not on {kind}")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {name} ({kind}): pin {pin} is unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"cell {name} ({kind}): pin {pin} is tied to {bits}")
            bit = bits[0]
            if bit not in net_names:
                net_names[bit] = f"net{bit}"
            nodes.append(net_names[bit])
            direction = directions.get(pin)
            if direction == "output":
                driven.add(bit)
            elif direction == "input":
                loads.append((name, kind, pin, bit))
            else:
                raise NetlistError(f"cell {name} ({kind}): pin {pin} has no direction")
        used[kind] = used.get(kind, 0) + 1
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {kind}")

    # Reject undriven inputs and outputs
    for name, kind, pin, bit in loads:
        if bit not in driven:
            raise NetlistError(f"cell {name} ({kind}): pin {pin} sits on undriven net {net_names[bit]}")
    for name, port in ports.items():
        if port["direction"] == "output":
            for bit, bit_name in zip(port_bits(name, port), bit_names(name, port)):
                if bit not in driven:
                    raise NetlistError(f"output {bit_name} is not driven")

    return port_order, lines, used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="foudra_decoder")
    args = parser.parse_args()

    try:
        print(f"yosys_to_spice: reading {args.kit_spice}")
        kit_pins, kit_bodies = read_kit(args.kit_spice)

        print(f"yosys_to_spice: reading {args.json_netlist}")
        try:
            with open(args.json_netlist) as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {args.json_netlist}: {error}")
        if not isinstance(design, dict):
            raise NetlistError(f"{args.json_netlist} is not a Yosys JSON netlist")

        port_order, lines, used = convert(design, kit_pins, args.top)
    except NetlistError as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"yosys_to_spice: error: malformed netlist {args.json_netlist} ({error!r})", file=sys.stderr)
        return 1

    # Report the cells used
    cache = {}
    transistors = 0
    for kind in sorted(used):
        devices = count_devices(kind, kit_bodies, cache)
        transistors += used[kind] * devices
        print(f"yosys_to_spice: {used[kind]:4d} x {kind} ({devices} transistors)")
    print(f"yosys_to_spice: {sum(used.values())} cells, {transistors} transistors")

    # Write the subcircuit
    header = [f".subckt {args.top}"] + port_order + SUPPLY_PORTS
    text = [f"* Generated by scripts/yosys_to_spice.py from {args.json_netlist}, do not edit", ""]
    text.append(" ".join(header))
    text.extend(lines)
    text.append(f".ends {args.top}")
    try:
        with open(args.output, "w") as handle:
            handle.write("\n".join(text) + "\n")
    except OSError as error:
        print(f"yosys_to_spice: error: cannot write {args.output}: {error}", file=sys.stderr)
        return 1
    print(f"yosys_to_spice: wrote {args.output}")

    return 0


if __name__ == "__main__":
    sys.exit(main())
