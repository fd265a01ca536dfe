#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import run_model  # noqa: E402

UNARY = 63
OUTPUT_ELEMENTS = 1023      # every element but BD
STEP_SOURCE = 32            # the source whose latch and switch make the unit step
BUS_ELEMENTS = {f"S{k}": 16 for k in range(1, UNARY + 1)}
BUS_ELEMENTS.update({"B3": 8, "B2": 4, "B1": 2, "B0": 1, "BD": 1})
BINARY_BITS = 4
DEVICE = "sky130_fd_pr__nfet_01v8"
MISMATCH_SEED = 11          # the kit's mismatch draw of the array in the DC deck
BIAS_NODESET = {"vbn": 0.83, "vcas": 1.2}    # V, within 50 mV of VBN and VCAS at tt, ss_cold and ss_hot
STEP_DRIVER = "sky130_fd_sc_hd__clkinv_1"
STEP_EDGES_NS = (15.0, 25.0)    # sampling edges of the step deck's falling and rising steps
SETTLED_BEFORE_NS = 0.5     # settled level taken this long before each sampling edge
STOP_NS = 35.0
TONE_HZ = 10.9375e6         # 7 cycles in 64 samples at 100 MS/s
COMMON_CODE = 512           # mid-scale, where both outputs sit at the tone's mean level
COMMON_BUSES = [bus for bus in BUS_ELEMENTS if bus != "BD"]


class BenchError(Exception):
    pass


# ARRAY ELEMENTS

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def array_lines(netlist_text):
    """Each logical line of the dac_array subcircuit, with its fields."""
    found = False
    for line in logical_lines(netlist_text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "dac_array":
            found = True
        elif keyword == ".ends" and found:
            return
        elif found:
            yield line, fields
    if not found:
        raise BenchError("no dac_array subcircuit in the netlist")


def array_elements(netlist_text):
    """Unit-source device names of dac_array, by the bus that their cascode drains onto."""
    body = [fields for _, fields in array_lines(netlist_text)]
    sources = {}
    cascodes = {}
    for fields in body:
        if not fields[0].upper().startswith("X") or DEVICE not in fields:
            continue
        if fields.index(DEVICE) != 5:
            raise BenchError(f"unparsed device line: {' '.join(fields)}")
        name, drain, gate, source = fields[0], fields[1], fields[2], fields[3]
        if gate == "VBN":
            if drain in sources:
                raise BenchError(f"two unit sources share drain {drain}")
            sources[drain] = name
        elif gate == "VCAS":
            if source in cascodes:
                raise BenchError(f"two cascodes share source {source}")
            cascodes[source] = drain

    elements = {bus: [] for bus in BUS_ELEMENTS}
    for node, name in sources.items():
        bus = cascodes.get(node)
        if bus is None:
            raise BenchError(f"unit source {name} has no cascode")
        if bus not in elements:
            raise BenchError(f"unit source {name} drains through its cascode onto {bus}, not a bus")
        elements[bus].append(name)
    if len(cascodes) != len(sources):
        raise BenchError(f"{len(cascodes)} cascodes for {len(sources)} unit sources")
    for bus, count in BUS_ELEMENTS.items():
        if len(elements[bus]) != count:
            raise BenchError(f"bus {bus} has {len(elements[bus])} elements, expected {count}")
    return elements


def current_vector(device):
    return f"@m.xarray.{device.lower()}.m{DEVICE}[id]"


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text):
    """A SPICE number with its scale factor (1.5f, 2e-15, 0.3pF), or None."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                         text, re.IGNORECASE)
    if match is None:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def bus_capacitance(netlist_text):
    """Extracted capacitance in F of each bus to the array's other nets and to the other buses.

    An AC point moves every common node on one output together, so the
    capacitance between two buses carries no current there. In a tone about
    half of it lies between sources on opposite outputs, so it is counted as
    the bus's own here."""
    to_others = {bus: 0.0 for bus in COMMON_BUSES}
    to_buses = {bus: 0.0 for bus in COMMON_BUSES}
    for line, fields in array_lines(netlist_text):
        if fields[0].lower().startswith("c"):
            if len(fields) < 4:
                raise BenchError(f"unparsed capacitor line: {line}")
            ends = [node for node in fields[1:3] if node in to_others]
            if not ends:
                continue
            value = spice_value(fields[3])
            if value is None:
                raise BenchError(f"unparsed capacitor value: {line}")
            if not 0.0 <= value < 1e-9:
                raise BenchError(f"capacitor of {value} F on a bus: {line}")
            for node in ends:
                (to_buses if len(ends) == 2 else to_others)[node] += value
    return to_others, to_buses


# TRIAL UNIT
# Reference copies of dac_bias that equal the unit element, and their cascodes
BIAS_UNIT_SOURCES = ("XMR", "XMK")
BIAS_UNIT_CASCODES = ("XCR", "XCK")
PARAMETER = re.compile(r"^(w|l|ad|as|pd|ps)=(\S+)$", re.IGNORECASE)


def resized_device(fields, width, length=None):
    """A device line with a new width, and length when given. Junction areas
    and perimeters scale with the width, which is close enough for a trial."""
    old_width = None
    for field in fields:
        match = PARAMETER.match(field)
        if match and match.group(1).lower() == "w":
            old_width = spice_value(match.group(2))
    if not old_width:
        raise BenchError(f"no width on the device line: {' '.join(fields)}")
    ratio = width / old_width
    out = []
    for field in fields:
        match = PARAMETER.match(field)
        if not match:
            out.append(field)
            continue
        name, value = match.group(1).lower(), spice_value(match.group(2))
        if value is None:
            raise BenchError(f"unparsed parameter {field} on: {' '.join(fields)}")
        if name == "w":
            value = width
        elif name == "l":
            value = value if length is None else length
        else:
            value *= ratio
        out.append(f"{match.group(1)}={value:.6g}")
    return " ".join(out)


def trial_netlist(netlist_text, width, length, cascode_width=None):
    """The netlist with every unit source at W x L and every unit cascode at W
    (or its own width), in dac_array and in dac_bias's reference copies alike."""
    out = []
    subckt = None
    sources = cascodes = 0
    for line in netlist_text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            subckt = fields[1]
        elif keyword == ".ends":
            subckt = None
        elif fields and DEVICE in fields and fields[0].upper().startswith("X"):
            if fields.index(DEVICE) != 5:
                raise BenchError(f"unparsed device line: {line}")
            name, gate = fields[0].upper(), fields[2]
            if subckt == "dac_array" and gate == "VBN" or subckt == "dac_bias" and name.startswith(BIAS_UNIT_SOURCES):
                line = resized_device(fields, width, length)
                sources += 1
            elif subckt == "dac_array" and gate == "VCAS" or subckt == "dac_bias" and name.startswith(BIAS_UNIT_CASCODES):
                line = resized_device(fields, width if cascode_width is None else cascode_width)
                cascodes += 1
        if line.lstrip().startswith("+") and out and out[-1].split() and DEVICE in out[-1].split():
            raise BenchError("a continued device line cannot be resized")
        out.append(line)
    expected = 1024 + 10
    if sources != expected or cascodes != expected:
        raise BenchError(f"resized {sources} unit sources and {cascodes} cascodes, expected {expected} of each")
    return "\n".join(out) + "\n"


SWITCH_LENGTH = 0.3          # um, dac_switch as drawn
BRACED = re.compile(r"\{([^}]*)\}")


def longer_switch(netlist_text, length):
    """The netlist with dac_switch at another length and the same W/L. Each
    width expression of the pair and of the gate pad, and the pad's 17 um,
    scale with the length, so the latch still sees equal gate loads."""
    ratio = length / SWITCH_LENGTH

    def scaled(match):
        body = re.sub(r"\b17\b", f"(17*{ratio:.6g})", match.group(1))
        return "{" + re.sub(r"\bw\b", f"(w*{ratio:.6g})", body) + "}"

    out = []
    inside = False
    devices = 0
    for line in netlist_text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1] == "dac_switch"
        elif keyword == ".ends":
            inside = False
        elif inside and fields and DEVICE in fields:
            if f"l={SWITCH_LENGTH:g}" not in fields:
                raise BenchError(f"a switch device is not at L {SWITCH_LENGTH:g} um: {line}")
            fields = [f"l={length:g}" if field == f"l={SWITCH_LENGTH:g}" else BRACED.sub(scaled, field)
                      for field in fields]
            line = " ".join(fields)
            devices += 1
        out.append(line)
    if devices != 4:
        raise BenchError(f"resized {devices} devices of dac_switch, expected its pair and two gate pads")
    return "\n".join(out) + "\n"


# HEADROOM
# One element of each of these buses, and the conducting switch of each, as the bias bench checks them
HEADROOM_BUSES = ("S1", "S32", "S33", "S63")
HEADROOM_GROUPS = ("source", "cascode", "switch")


def headroom_devices(netlist_text, elements):
    """Unit source and cascode of the first element of each checked bus in dac_array."""
    cascodes = {}
    sources = {}
    for _, fields in array_lines(netlist_text):
        if DEVICE in fields and fields[2] == "VCAS":
            cascodes[fields[3]] = fields[0]
        elif DEVICE in fields and fields[2] == "VBN":
            sources[fields[0]] = fields[1]
    checked = []
    for bus in HEADROOM_BUSES:
        source = elements[bus][0]
        cascode = cascodes.get(sources.get(source))
        if cascode is None:
            raise BenchError(f"no cascode found for {source} of {bus}")
        checked.append((bus, source, cascode))
    return checked


def margin_vector(device):
    return (f"@m.{device}.m{DEVICE}[vds] - @m.{device}.m{DEVICE}[vdsat]")


def headroom_lines(checked, code):
    """Vds - Vdsat of the checked sources, cascodes and conducting switches at code 0 or 1023."""
    side = "xmp" if code == 1023 else "xmn"
    out = []
    for bus, source, cascode in checked:
        devices = {"source": f"xarray.{source.lower()}", "cascode": f"xarray.{cascode.lower()}",
                   "switch": f"xsw{bus[1:]}.{side}"}
        for group, device in devices.items():
            name = f"margin_{group}_{code}_{bus.lower()}"
            out += [f"let {name} = {margin_vector(device)}", f"print {name}"]
    return out


def least_margins(named):
    """Least margin of each group at both codes, from the printed margins."""
    return {f"{group}_margin_{code}_v": min(named(f"margin_{group}_{code}_{bus.lower()}") for bus in HEADROOM_BUSES)
            for group in HEADROOM_GROUPS for code in (0, 1023)}


# DECKS

def spiceinit():
    # Without ng_nomodcheck and the HSPICE compatibility the kit's models take minutes to expand
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa", ""])


def common_node_lines(code):
    """AC point at the tone frequency. The loads' supply moves both outputs
    alike, so every common node follows the output it feeds and all of them
    move together."""
    omega = 2.0 * math.pi * TONE_HZ
    out = [f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}"]
    if code == 0:
        out.append(f"let steered_cap = imag(i(vmn) / v(outn) - i(vmp) / v(outp)) / {omega:.10e}")
        out.append("print steered_cap")
    for bus in COMMON_BUSES:
        side = "outp" if steered_to_outp(bus, code) else "outn"
        out.append(f"let follow_{code}_{bus.lower()} = real(v({bus.lower()}) / v({side}))")
        out.append(f"print follow_{code}_{bus.lower()}")
    return out


def staircase_codes():
    """Codes in the deck's order: 16k - 1 and 16k for k = 1..63, then 1023."""
    return [code for k in range(1, UNARY + 1) for code in (16 * k - 1, 16 * k)] + [1023]


def swept_codes():
    """Code at each value of V(INDEX) in the staircase sweep, from index 0."""
    return [0] + staircase_codes()


def reference_line():
    """IREF of the corner. The core sets the nominal 78.2 uA after the header, so a corner's own value is set again."""
    value = os.environ.get("SIGNOFF_IREF")
    if value is None:
        return []
    if spice_value(value) is None or not 10e-6 < spice_value(value) < 200e-6:
        raise BenchError(f"SIGNOFF_IREF of {value!r} is not a reference current")
    return [f".param iref={value}"]


def staircase_deck(header, netlist, elements, vdd, checked):
    out = ["miygradientdac model bench, DC staircase with the kit's mismatch", f".include {header}"]
    out.append("* the kit's mismatch is switched on here, whatever the corner's header says")
    out.append(".param MC_MM_SWITCH=1")
    out.append(f".option seed={MISMATCH_SEED}")
    out.append(f".include {netlist}")
    out.append(f".include {ROOT / 'benches/model/core.inc'}")
    out += reference_line()
    out.append(f".include {ROOT / 'benches/model/staircase_gates.inc'}")
    out.append("* KLU reorders the 15,000 equations of the extracted array in milliseconds where Sparse takes seconds")
    out.append(".option klu")
    out.append("* Every solution starts from outputs near mid-swing and from VBN and VCAS near their levels at every")
    out.append("* corner. Without the outputs each needs gmin stepping, and without the bias each does at ss_cold")
    out.append(f".nodeset v(outp)={vdd - 0.25:.3f} v(outn)={vdd - 0.25:.3f} v(vbn)={BIAS_NODESET['vbn']:g} "
               f"v(vcas)={BIAS_NODESET['vcas']:g}")
    out += [".control", "set num_threads=1"]
    # Lookups of the element currents and of the figures below scan every vector of the plot, 15,000 without this
    saved = ["v(outn)", "v(outp)", "v(loadvdd)", "i(vmn)", "i(vmp)"] + [f"v({bus.lower()})" for bus in COMMON_BUSES]
    out.append("save " + " ".join(saved))

    out += ["", "* ELEMENT DRAWS AT CODE 0", "op", "let outn_zero = v(outn)", "print outn_zero"]
    for bus, names in elements.items():
        for name in names:
            out.append(f"echo element {bus} {name}")
            out.append(f"print {current_vector(name)}")
    out += ["let load_n = (v(loadvdd) - v(outn)) / i(vmn)", "print load_n"]
    out += headroom_lines(checked, 0)

    out += ["", "* OUTPUT ADMITTANCE OF 1023 ELEMENTS ON OUTN"]
    out += ["ac lin 1 1 1", "let admittance_n = real(i(vmn)) / real(v(outn))", "print admittance_n"]
    out += ["", "* COMMON NODES AT CODE 0"] + common_node_lines(0)

    # Every analysis sets up the circuit and its 2,000 mismatched devices again, about 0.25 s, so the codes are
    # one DC sweep. ngspice solves each code of it from the nodesets again, as a separate operating point
    codes = swept_codes()
    last = len(codes) - 1
    out += ["", "* STAIRCASE AND HELD-OUT CODES", f"dc vindex 0 {last} 1", "let stairs = v(outn) - v(outp)"]
    for index, code in enumerate(codes):
        out += [f"echo code {code}", f"let stair = stairs[{index}]", "print stair"]
    out += [f"let load_p = (v(loadvdd)[{last}] - v(outp)[{last}]) / i(vmp)[{last}]", "print load_p"]
    out.append("* The devices hold the sweep's last point, code 1023")
    out += headroom_lines(checked, 1023)

    out += ["", "* COMMON NODES AT MID-SCALE", f"alter vindex dc = {codes.index(COMMON_CODE)}"]
    out += common_node_lines(COMMON_CODE)
    out += ["echo end of staircase", "rusage all", ".endc", ".end", ""]
    return "\n".join(out)


def kit_cell(name):
    """One standard cell's subcircuit from the kit's SPICE library, which a command bench must bring itself."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not path.is_file():
        raise BenchError(f"missing kit cell library {path}")
    lines = path.read_text().splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            for end in range(start, len(lines)):
                if lines[end].split()[:1] == [".ends"]:
                    return "\n".join(lines[start:end + 1]) + "\n"
    raise BenchError(f"no subcircuit {name} in {path}")


def step_deck(header, netlist, driver):
    out = ["miygradientdac model bench, unit step of one switch cell", f".include {header}"]
    out.append(f".include {netlist}")
    out.append(f".include {driver}")
    out.append(f".include {ROOT / 'benches/model/core.inc'}")
    out += reference_line()
    out.append(f".include {ROOT / 'benches/model/step_gates.inc'}")
    out.append(".option klu")
    out.append(f".include {ROOT / 'benches/model/step.inc'}")
    out += [".control", "set num_threads=1", "save v(ck) v(outp) v(outn)", f"tran 100p {STOP_NS}n"]
    out += ["set wr_singlescale", "set wr_vecnames", "wrdata step.dat v(ck) v(outp) v(outn)"]
    out += ["echo end of step", "rusage all", ".endc", ".end", ""]
    return "\n".join(out)


# RESULTS

NUMBER = r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)"


def printed_value(line, name):
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*{NUMBER}\s*", line, re.IGNORECASE)
    if match is None:
        raise BenchError(f"expected '{name} = number', read: {line.strip()!r}")
    return float(match.group(1))


def parse_staircase_log(text, elements):
    lines = [line for line in text.splitlines() if line.strip()]
    if not any(line.strip() == "end of staircase" for line in lines):
        raise BenchError("the staircase deck did not reach its end")

    def after(marker, name):
        found = [index for index, line in enumerate(lines[:-1]) if line.strip() == marker]
        if len(found) != 1:
            raise BenchError(f"'{marker}' appears {len(found)} times in the staircase log")
        return printed_value(lines[found[0] + 1], name)

    def named(name):
        found = [line for line in lines if re.match(rf"\s*{re.escape(name)}\s*=", line, re.IGNORECASE)]
        if len(found) != 1:
            raise BenchError(f"'{name}' printed {len(found)} times in the staircase log")
        return printed_value(found[0], name)

    currents = {}
    for bus, names in elements.items():
        currents[bus] = [after(f"element {bus} {name}", current_vector(name)) * 1e6 for name in names]
    loads = {"OUTP": named("load_p"), "OUTN": named("load_n")}
    for side, value in loads.items():
        if not 30.0 < value < 80.0:
            raise BenchError(f"load resistance of {side} reads {value:.2f} ohm")
    codes = [0] + staircase_codes()
    solved = {code: after(f"code {code}", "stair") for code in codes}
    return {
        "element_currents_ua": currents,
        "transistor_staircase_v": [solved[16 * k] for k in range(UNARY + 1)],
        "transistor_heldout_v": [solved[code] for code in codes],
        "outn_zero_v": named("outn_zero"),
        "admittance_n_s": named("admittance_n"),
        "load_ohm": 0.5 * (loads["OUTP"] + loads["OUTN"]),
        "load_zero_ohm": loads["OUTN"],
        "steered_cap_f": named("steered_cap"),
        "follow_zero": {bus: named(f"follow_0_{bus.lower()}") for bus in COMMON_BUSES},
        "follow_mid": {bus: named(f"follow_{COMMON_CODE}_{bus.lower()}") for bus in COMMON_BUSES},
        "margins_v": least_margins(named),
    }


def steered_to_outp(bus, code):
    if bus.startswith("S"):
        return int(bus[1:]) <= code >> 4
    return (code >> int(bus[1:])) & 1 == 1


def common_nodes(dc, to_others, to_buses, bus_scale=1.0):
    """C_com and 1 + A of each source.

    At code 0 every source feeds OUTN, whose drains then draw the sum of
    C_com / (1 + A) more than the idle drains on OUTP. Of each C_com the bus
    wiring comes from extraction, and the rest (cascode drains and the switch
    pair) is shared out by weight, one equal part per element. 1 + A is taken
    at mid-scale, where the outputs sit at the tone's mean level. bus_scale
    stands the extracted bus wiring in for a trial outline's, after the
    element's part has been taken from the simulated one."""
    weights = {bus: BUS_ELEMENTS[bus] for bus in COMMON_BUSES}
    for name, follows in (("code 0", dc["follow_zero"]), (f"code {COMMON_CODE}", dc["follow_mid"])):
        for bus, follow in follows.items():
            if not 0.0 < follow < 1.0:
                raise BenchError(f"common node of {bus} follows its output by {follow:.4g} at {name}, "
                                 "not between 0 and 1")
    wiring = sum(to_others[bus] * dc["follow_zero"][bus] for bus in COMMON_BUSES)
    shares = sum(weights[bus] * dc["follow_zero"][bus] for bus in COMMON_BUSES)
    element = (dc["steered_cap_f"] - wiring) / shares
    if not element > 0.0:
        raise BenchError(f"the steered drains draw {dc['steered_cap_f']:.4g} F, no more than the bus wiring "
                         f"alone ({wiring:.4g} F)")
    nodes = {}
    for bus in COMMON_BUSES:
        own = to_others[bus] * bus_scale + weights[bus] * element
        nodes[bus] = {
            "ccom_pf": (own + to_buses[bus] * bus_scale) * 1e12,
            "ccom_own_pf": own * 1e12,
            "coupling_pf": to_buses[bus] * bus_scale * 1e12,
            "switch_gain": 1.0 / dc["follow_mid"][bus],
        }
    return nodes, element


def element_output_resistance(admittance):
    """One element's output resistance through its switch, from the AC admittance of OUTN at code 0."""
    if not admittance > 0:
        raise BenchError(f"output admittance of OUTN is {admittance}, not positive")
    return OUTPUT_ELEMENTS / admittance


def unit_step(time, ck, differential, edge_ns, next_edge_ns):
    """Delay from the CK edge and time constant of one step, fitted as a delayed single exponential."""
    avdd_half = 0.5 * (ck.max() + ck.min())
    start = (edge_ns - 2.0) * 1e-9
    stop = (edge_ns + 2.0) * 1e-9
    t_ck = measure.crossing_time(time, ck - avdd_half, np.zeros_like(ck), start, stop)

    initial = measure.value_at(time, differential, (edge_ns - SETTLED_BEFORE_NS) * 1e-9)
    final = measure.value_at(time, differential, (next_edge_ns - SETTLED_BEFORE_NS) * 1e-9)
    step = final - initial
    if abs(step) < 1e-4:
        raise BenchError(f"no step at the {edge_ns} ns edge")
    remaining = (differential - final) / (initial - final)

    def first_below(fraction):
        t, r = measure.window(time, remaining, t_ck, (next_edge_ns - SETTLED_BEFORE_NS) * 1e-9)
        index = np.nonzero(r <= fraction)[0]
        if index.size == 0 or index[0] == 0:
            raise BenchError(f"the step at {edge_ns} ns never falls to {fraction} of its size")
        i = index[0]
        return t[i - 1] + (fraction - r[i - 1]) * (t[i] - t[i - 1]) / (r[i] - r[i - 1])

    t_half = first_below(0.5)
    t_tenth = first_below(0.1)
    tau = (t_tenth - t_half) / math.log(5.0)
    delay = t_half - t_ck - tau * math.log(2.0)
    return {"delay_ns": delay * 1e9, "tau_ns": tau * 1e9, "step_v": step}


def step_parameters(waves):
    """Delay and time constant of the unit step, as the mean of its falling and rising edge."""
    time = waves["time"]
    differential = measure.column(waves, "outn") - measure.column(waves, "outp")
    ck = measure.column(waves, "ck")
    steps = [unit_step(time, ck, differential, STEP_EDGES_NS[0], STEP_EDGES_NS[1]),
             unit_step(time, ck, differential, STEP_EDGES_NS[1], STOP_NS)]
    if not (steps[0]["step_v"] < 0 < steps[1]["step_v"]):
        raise BenchError("the unit steps moved the wrong way: source 32 leaving OUTP must lower V(OUTN) - V(OUTP)")
    return {"delay_ns": float(np.mean([step["delay_ns"] for step in steps])),
            "tau_ns": float(np.mean([step["tau_ns"] for step in steps]))}


# RUNS

def run_ngspice(deck_path, log_path):
    (deck_path.parent / ".spiceinit").write_text(spiceinit())
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_path.name}; see {log_path}")
    if re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {deck_path.name}; see {log_path}")
    measure.check_run_log(log_path)
    return result.stdout


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    path = Path(value)
    if not path.is_file():
        raise BenchError(f"{name} names a missing file {path}")
    return path


def supply_voltage():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V is outside the part's range")
    return vdd


def transistor_parameters(work, header, netlist, vdd, unit=None, bus_scale=1.0, switch_length=None):
    netlist_text = netlist.read_text()
    elements = array_elements(netlist_text)
    checked = headroom_devices(netlist_text, elements)
    to_others, to_buses = bus_capacitance(netlist_text)
    if unit is not None or switch_length is not None:
        trial_text = netlist_text if unit is None else trial_netlist(netlist_text, *unit)
        if switch_length is not None:
            trial_text = longer_switch(trial_text, switch_length)
        netlist = work / "trial_netlist.spice"
        netlist.write_text(trial_text)

    staircase_path = work / "model_staircase.sp"
    staircase_path.write_text(staircase_deck(header, netlist, elements, vdd, checked))
    dc = parse_staircase_log(run_ngspice(staircase_path, work / "model_staircase.log"), elements)

    step_path = work / "model_step.sp"
    driver = work / "step_driver.spice"
    driver.write_text(kit_cell(STEP_DRIVER))
    step_path.write_text(step_deck(header, netlist, driver))
    run_ngspice(step_path, work / "model_step.log")
    steps = step_parameters(measure.read_waveforms(work / "step.dat"))

    nodes, element = common_nodes(dc, to_others, to_buses, bus_scale)
    draws = np.array([value for values in dc["element_currents_ua"].values() for value in values])
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "avdd_v": vdd,
        "load_ohm": dc["load_ohm"],
        "load_zero_ohm": dc["load_zero_ohm"],
        "unit_current_ua": float(draws.mean()),
        "unit_sigma_ratio": float(draws.std(ddof=1) / draws.mean()),
        "element_currents_ua": dc["element_currents_ua"],
        "element_rout_ohm": element_output_resistance(dc["admittance_n_s"]),
        "rout_reference_v": dc["outn_zero_v"],
        "step_delay_ns": steps["delay_ns"],
        "step_tau_ns": steps["tau_ns"],
        "transistor_staircase_v": dc["transistor_staircase_v"],
        "transistor_heldout_v": dc["transistor_heldout_v"],
        "common_node": nodes,
        "element_cap_ff": element * 1e15,
        "margins_v": dc["margins_v"],
    }


def trial_unit(text):
    """W and L of the unit source, and the cascode's own width when given, in um."""
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise BenchError(f"trial unit {text!r} is not W,L[,CASCODE_W] in um") from None
    if len(values) not in (2, 3):
        raise BenchError(f"trial unit {text!r} is not W,L[,CASCODE_W] in um")
    widths = [values[0]] + values[2:]
    if not (all(0.42 <= width <= 100.0 for width in widths) and 0.15 <= values[1] <= 100.0):
        raise BenchError(f"trial unit {text!r} is outside the kit's nfet_01v8 range")
    return tuple(values) if len(values) == 3 else (values[0], values[1], None)


def switch_length(text):
    try:
        length = float(text)
    except ValueError:
        raise BenchError(f"switch length {text!r} is not a number in um") from None
    if not 0.15 <= length <= 2.0:
        raise BenchError(f"switch length {text!r} is outside 0.15 to 2 um")
    return length


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block simulations of the model bench, then the model.")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--params-only", action="store_true", help="stop after writing params.json")
    parser.add_argument("--tone-codes", help="code file of the tone bench's record (default: its formula)")
    parser.add_argument("--element-pattern", required=True,
                        help="current of every element from the extracted layout (CSV row,col,source_mv,current_ratio)")
    parser.add_argument("--trial-unit", metavar="W,L[,CASCODE_W]",
                        help="trade study: every unit source at W x L um and its cascode at W (or CASCODE_W), in "
                             "the array and in the bias's reference copies")
    parser.add_argument("--bus-scale", type=float, default=1.0,
                        help="trade study: the extracted bus wiring scaled to a trial outline's (default 1)")
    parser.add_argument("--pitch", metavar="X,Y[,CHANNEL]",
                        help="trade study: element pitch of a trial outline for the seeded gradient, in um")
    parser.add_argument("--switch-length", metavar="L",
                        help="trade study: every switch pair and gate pad at L um with the drawn W/L")
    args = parser.parse_args(argv)

    try:
        unit = None if args.trial_unit is None else trial_unit(args.trial_unit)
        length = None if args.switch_length is None else switch_length(args.switch_length)
        if not 0.0 < args.bus_scale < 10.0:
            raise BenchError(f"bus scale {args.bus_scale} is outside 0 to 10")
        if args.pitch is not None:
            run_model.read_pitch(args.pitch)
    except (BenchError, run_model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # The model reads the pattern only after the block simulations, so a bad file is caught here first
    pattern = Path(args.element_pattern).resolve()
    try:
        run_model.read_element_pattern(pattern, *run_model.read_map(run_model.DEFAULT_MAP)[:2])
    except run_model.ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    work = Path(args.work).resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        vdd = supply_voltage()
        params = transistor_parameters(work, environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"), vdd,
                                       unit, args.bus_scale, length)
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    params_path = work / "params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"unit_current_ua = {params['unit_current_ua']:.5g}")
    print(f"element_rout_gohm = {params['element_rout_ohm'] * 1e-9:.4g}")
    print(f"step_delay_ns = {params['step_delay_ns']:.4g}")
    print(f"step_tau_ns = {params['step_tau_ns']:.4g}")
    print(f"load_ohm = {params['load_ohm']:.5g}")
    unary = [params["common_node"][f"S{k}"] for k in range(1, UNARY + 1)]
    print(f"ccom_pf = {np.mean([node['ccom_pf'] for node in unary]):.4g}")
    print(f"ccom_own_pf = {np.mean([node['ccom_own_pf'] for node in unary]):.4g}")
    print(f"element_cap_ff = {params['element_cap_ff']:.4g}")
    print(f"switch_gain = {np.mean([node['switch_gain'] for node in unary]):.4g}")
    for name, value in params["margins_v"].items():
        print(f"{name} = {value:.4g}")
    if args.params_only:
        return 0

    command = [sys.executable, str(ROOT / "model" / "run_model.py"),
               "--params", str(params_path), "--work", str(work / "model"), "--element-pattern", str(pattern)]
    if args.tone_codes:
        command += ["--tone-codes", str(Path(args.tone_codes).resolve())]
    if args.pitch:
        command += ["--pitch", args.pitch]
    with open(work / "model.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        print(f"model bench: the model run failed (exit {result.returncode}); see {work / 'model.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
