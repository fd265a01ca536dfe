import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
TOP = "dac_logic"

POWER_NETS = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "DVSS", "VNB": "DVSS"}
SUPPLIES = ["DVDD", "DVSS"]


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    pins = {}
    logical_lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and logical_lines:
                logical_lines[-1] += " " + line[1:]
            else:
                logical_lines.append(line)
    for line in logical_lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def port_net_names(ports):
    # Subcircuit names of the module ports, in subcircuit order
    expected = {"CKB": 1, "RST_N": 1, "D": 10, "THERM": 63, "LSB": 4}
    for name, width in expected.items():
        if name not in ports:
            raise NetlistError(f"port {name} missing from {TOP}")
        if len(ports[name]["bits"]) != width:
            raise NetlistError(f"port {name} is {len(ports[name]['bits'])} bits wide, expected {width}")
    extra = set(ports) - set(expected)
    if extra:
        raise NetlistError(f"unexpected ports: {sorted(extra)}")

    order = []
    order.append(("CKB", ports["CKB"]["bits"][0], "input"))
    order.append(("RST_N", ports["RST_N"]["bits"][0], "input"))
    for i, bit in enumerate(ports["D"]["bits"]):
        order.append((f"D{i}", bit, "input"))
    for i, bit in enumerate(ports["THERM"]["bits"]):
        order.append((f"T{i + 1}", bit, "output"))
    for i, bit in enumerate(ports["LSB"]["bits"]):
        order.append((f"L{i}", bit, "output"))
    return order


def safe_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def build_net_names(module, port_order):
    names = {}
    for name, bit, _ in port_order:
        if isinstance(bit, str):
            raise NetlistError(f"port bit {name} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        names[bit] = name

    used = set(names.values()) | set(SUPPLIES)
    for netname, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            candidate = safe_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if candidate in used:
                candidate = f"n{bit}"
            names[bit] = candidate
            used.add(candidate)
    return names


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def net_name(names, bit):
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def convert(netlist_path, kit_path):
    with open(netlist_path) as handle:
        design = json.load(handle)
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"module {TOP} not found in {netlist_path}")
    module = design["modules"][TOP]
    kit_pins = read_kit_pins(kit_path)

    port_order = port_net_names(module["ports"])
    names = build_net_names(module, port_order)

    # INSTANCES
    drivers = {}
    loads = {}
    instance_lines = []
    instances = set()
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            raise NetlistError(f"cell {cell_name}: type {cell_type} has no .subckt in {kit_path}")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(kit_pins[cell_type])
        if unknown:
            raise NetlistError(f"cell {cell_name} ({cell_type}): pins {sorted(unknown)} not in the kit subcircuit")

        nodes = []
        for pin in kit_pins[cell_type]:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is tied to constant {bit!r}")
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"net {net_name(names, bit)} has two drivers: {drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            else:
                loads.setdefault(bit, []).append(cell_name)
            nodes.append(net_name(names, bit))

        instance = "X" + safe_name(cell_name).strip("_")
        if instance in instances:
            raise NetlistError(f"cell {cell_name}: instance name {instance} is not unique")
        instances.add(instance)
        instance_lines.append(" ".join([instance] + nodes + [cell_type]))

    # CONNECTIVITY
    for name, bit, direction in port_order:
        if direction == "input" and bit not in loads:
            raise NetlistError(f"input {name} drives no cell")
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"output {name} has no driver")
    port_bits = {bit for _, bit, direction in port_order if direction == "input"}
    for bit, cells in loads.items():
        if bit not in drivers and bit not in port_bits:
            raise NetlistError(f"net {net_name(names, bit)} has no driver (loads: {', '.join(cells)})")

    header = ".subckt " + " ".join([TOP] + [name for name, _, _ in port_order] + SUPPLIES)
    return [header] + instance_lines + [f".ends {TOP}"], len(instance_lines)


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised logic as a SPICE subcircuit of kit cells.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/logic/dac_logic.json")
    parser.add_argument("--output", type=Path, default=ROOT / "build/logic/dac_logic.spice")
    parser.add_argument("--kit-spice", type=Path, default=KIT_SPICE)
    parser.add_argument("--standalone", type=Path,
                        help="also write a copy that includes the kit cell library, for local simulation")
    args = parser.parse_args()

    try:
        lines, count = convert(args.netlist, args.kit_spice)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"netlist_to_spice: {error}")

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines) + "\n")

    if args.standalone:
        args.standalone.parent.mkdir(parents=True, exist_ok=True)
        standalone = [f".include {args.kit_spice.resolve()}", ""] + lines
        args.standalone.write_text("\n".join(standalone) + "\n")

    print(f"{args.output}: {count} instances")


if __name__ == "__main__":
    main()
