#!/usr/bin/env python3
import argparse
from pathlib import Path

UNARY = 63
BINARY = 4
MIDSCALE_SET = 32          # thermometer bits that reset to 1 for code 512
MODEL_STEP_SOURCE = 32     # the unary source whose switch the model bench steps
WIRE_FF = {"out": 200, "gate": 10, "ck": 300, "ckb": 150}

# Switch pair width in um by weight, at L 0.3 um. The binary widths hold each common node within 3.3 mV of a
# unary one at tt and ss_hot, code 1023; the L 0.15 um widths scaled by two put the B0 node 22 mV high.
SWITCH_WIDTH = {16: 16.0, 8: 8.4, 4: 4.6, 2: 2.6, 1: 1.42}
BUSES = " ".join(f"S{k}" for k in range(1, UNARY + 1)) + " B3 B2 B1 B0 BD"


def lines_of_top():
    data = " ".join(f"D{bit}" for bit in range(10))
    therm = " ".join(f"T{k}" for k in range(1, UNARY + 1))
    lsb = " ".join(f"L{bit}" for bit in range(BINARY))

    out = ["* dac_top, written by scripts/gen_top.py", ""]
    out.append(f".subckt dac_top AVDD AVSS DVDD DVSS IREF CLKP CLKN {data} RST_N OUTP OUTN")

    out += ["", "* BIAS, ARRAY, CLOCK, LOGIC"]
    out.append("XBIAS IREF VBN VCAS VBT AVDD AVSS dac_bias")
    out.append(f"XARRAY {BUSES} VBN VCAS AVSS dac_array")
    out.append("XCLK CLKP CLKN VBT CK CKB AVDD AVSS dac_clkbuf")
    out.append(f"XLOGIC CKB RST_N {data} {therm} {lsb} DVDD DVSS dac_logic")

    out += ["", "* UNARY LATCHES AND SWITCHES"]
    for k in range(1, UNARY + 1):
        set_pin, clear_pin = ("RST_N", "AVDD") if k <= MIDSCALE_SET else ("AVDD", "RST_N")
        out.append(f"XL{k} T{k} CK {set_pin} {clear_pin} GP{k} GN{k} AVDD AVSS dac_latch")
        out.append(f"XSW{k} S{k} OUTP OUTN GP{k} GN{k} AVSS dac_switch w={SWITCH_WIDTH[16]:g}")

    out += ["", "* BINARY LATCHES AND SWITCHES"]
    for bit in range(BINARY):
        out.append(f"XLB{bit} L{bit} CK AVDD RST_N GPB{bit} GNB{bit} AVDD AVSS dac_latch")
        out.append(f"XSWB{bit} B{bit} OUTP OUTN GPB{bit} GNB{bit} AVSS dac_switch w={SWITCH_WIDTH[2 ** bit]:g}")

    out += ["", "* DUMMY ELEMENT"]
    out.append("* BD keeps its bus at a switch's common-node voltage and dumps its current to AVDD")
    out.append(f"XSWD BD AVDD AVDD AVDD AVDD AVSS dac_switch w={SWITCH_WIDTH[1]:g}")

    out += ["", "* OUTPUT LOADS", "XLOAD OUTP OUTN AVDD AVSS dac_load"]

    out += ["", "* WIRE ESTIMATES", "* Plain capacitors stand for routing until the top level is drawn"]
    out.append(f"CWP OUTP AVSS {WIRE_FF['out']}f")
    out.append(f"CWN OUTN AVSS {WIRE_FF['out']}f")
    out.append(f"CWCK CK AVSS {WIRE_FF['ck']}f")
    out.append(f"CWCKB CKB DVSS {WIRE_FF['ckb']}f")
    gates = [f"{side}{k}" for k in range(1, UNARY + 1) for side in ("GP", "GN")]
    gates += [f"{side}B{bit}" for bit in range(BINARY) for side in ("GP", "GN")]
    for gate in gates:
        out.append(f"CW{gate} {gate} AVSS {WIRE_FF['gate']}f")
    out += [".ends dac_top", ""]
    return out


def bias_and_array_lines(iref_lines=("IREF AVDD IREF 78.2u",)):
    return ["* BIAS AND ARRAY", "XBIAS IREF VBN VCAS VBT AVDD 0 dac_bias", f"XARRAY {BUSES} VBN VCAS 0 dac_array",
            "VAVDD AVDD 0 {vdd}", *iref_lines, "RREF AVDD IREF 1G"]


def lines_of_core():
    out = ["* DC core of the benches, written by scripts/gen_top.py", ""]
    out += bias_and_array_lines(iref_lines=(".param iref=78.2u", "IREF AVDD IREF {iref}"))
    out.append("CTAIL VBT 0 1p")

    out += ["", "* SWITCHES", "* Group a (S1 to S32 and B0) steers to OUTP at mid-scale, group b (S33 to S63, B1 to B3) to OUTN"]
    for k in range(1, UNARY + 1):
        group = "a" if k <= MIDSCALE_SET else "b"
        out.append(f"XSW{k} S{k} outp_sw outn_sw g{group}p g{group}n 0 dac_switch w={SWITCH_WIDTH[16]:g}")
    for bit in range(BINARY):
        group = "a" if bit == 0 else "b"
        bus = "b0_sw" if bit == 0 else f"B{bit}"
        out.append(f"XSWB{bit} {bus} outp_sw outn_sw g{group}p g{group}n 0 dac_switch w={SWITCH_WIDTH[2 ** bit]:g}")
    out.append(f"XSWD BD AVDD AVDD AVDD AVDD 0 dac_switch w={SWITCH_WIDTH[1]:g}")

    out += ["", "* AMMETERS AND LOAD", "* Positive for current sunk through the switch drains and through the single element B0"]
    out.append("VMP OUTP outp_sw 0")
    out.append("VMN OUTN outn_sw 0")
    out.append("VMB0 b0_sw B0 0")
    out.append("XLOAD OUTP OUTN AVDD 0 dac_load")
    return out + [""]


def lines_of_model_core():
    out = ["* Core of the model bench, written by scripts/gen_top.py", ""]
    out += bias_and_array_lines(iref_lines=(".param iref=78.2u", "IREF AVDD IREF {iref}"))
    out.append("CREF AVDD IREF 1p")

    out += ["", "* SWITCHES"]
    for k in range(1, UNARY + 1):
        out.append(f"XSW{k} S{k} outp_sw outn_sw GP{k} GN{k} 0 dac_switch w={SWITCH_WIDTH[16]:g}")
    for bit in range(BINARY):
        out.append(f"XSWB{bit} B{bit} outp_sw outn_sw GPB{bit} GNB{bit} 0 dac_switch w={SWITCH_WIDTH[2 ** bit]:g}")
    out.append(f"XSWD BD AVDD AVDD AVDD AVDD 0 dac_switch w={SWITCH_WIDTH[1]:g}")

    out += ["", "* AMMETERS AND LOAD", "* The loads have their own supply, whose AC source gives the output admittance of the array"]
    out.append("VMP OUTP outp_sw 0")
    out.append("VMN OUTN outn_sw 0")
    out.append("VLOAD LOADVDD 0 {vdd} ac 1")
    out.append("XLOAD OUTP OUTN LOADVDD 0 dac_load")

    out += ["", "* WIRE ESTIMATES OF DAC_TOP"]
    out.append(f"CWP OUTP 0 {WIRE_FF['out']}f")
    out.append(f"CWN OUTN 0 {WIRE_FF['out']}f")
    gates = [f"{side}{k}" for k in range(1, UNARY + 1) for side in ("GP", "GN")]
    gates += [f"{side}B{bit}" for bit in range(BINARY) for side in ("GP", "GN")]
    for gate in gates:
        out.append(f"CW{gate} {gate} 0 {WIRE_FF['gate']}f")
    return out + [""]


def gate_drive_lines(on_outp, skip=()):
    """Driver levels of every unary source (on_outp: the sources steered to OUTP), the binary bits on OUTN."""
    out = []
    for k in range(1, UNARY + 1):
        if k in skip:
            continue
        high, low = ("{vdd}", "0") if k in on_outp else ("0", "{vdd}")
        out.append(f"VGP{k} GP{k} 0 {high}")
        out.append(f"VGN{k} GN{k} 0 {low}")
    for bit in range(BINARY):
        out.append(f"VGPB{bit} GPB{bit} 0 0")
        out.append(f"VGNB{bit} GNB{bit} 0 {{vdd}}")
    return out


def lines_of_staircase_gates():
    out = ["* Gate drives of the model bench's staircase, written by scripts/gen_top.py", ""]
    out += ["* The deck sweeps V(INDEX) through its codes: 0 for code 0, 2k - 1 and 2k for codes 16k - 1 and 16k",
            "* (k = 1..63), then 127 for code 1023. Source k is on OUTP from index 2k, the binary bits at odd indices"]
    out.append("VINDEX INDEX 0 0")
    for k in range(1, UNARY + 1):
        out.append(f"BGP{k} GP{k} 0 V = {{vdd}} * u(V(INDEX) - {2 * k - 0.5:g})")
        out.append(f"BGN{k} GN{k} 0 V = {{vdd}} * u({2 * k - 0.5:g} - V(INDEX))")
    odd = "(V(INDEX) - 2 * floor(V(INDEX) / 2))"
    for bit in range(BINARY):
        out.append(f"BGPB{bit} GPB{bit} 0 V = {{vdd}} * u({odd} - 0.5)")
        out.append(f"BGNB{bit} GNB{bit} 0 V = {{vdd}} * u(0.5 - {odd})")
    return out + [""]


def lines_of_step_gates():
    out = ["* Gate drives of the model bench's unit step, written by scripts/gen_top.py", ""]
    out += [f"* Mid-scale driver levels. Source {MODEL_STEP_SOURCE} has its own latch in the deck"]
    midscale = range(1, MIDSCALE_SET + 1)
    return out + gate_drive_lines(on_outp=midscale, skip=(MODEL_STEP_SOURCE,)) + [""]


def lines_of_noise_gates():
    out = ["* Gate drives of the noise bench, written by scripts/gen_top.py", ""]
    out += [f"* Sources 1 to {MIDSCALE_SET} stay on OUTP (code 512). The rest and the binary bits follow full, which is",
            "* 1 for code 1023", ".param full=0"]
    for k in range(1, UNARY + 1):
        high, low = ("{vdd}", "0") if k <= MIDSCALE_SET else ("{vdd*full}", "{vdd*(1-full)}")
        out.append(f"VGP{k} GP{k} 0 {high}")
        out.append(f"VGN{k} GN{k} 0 {low}")
    for bit in range(BINARY):
        out.append(f"VGPB{bit} GPB{bit} 0 {{vdd*full}}")
        out.append(f"VGNB{bit} GNB{bit} 0 {{vdd*(1-full)}}")
    return out + [""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="src/dac_top.spice")
    parser.add_argument("--core", default="benches/core.inc")
    parser.add_argument("--model-dir", default="benches/model")
    parser.add_argument("--noise-gates", default="benches/noise_gates.inc")
    args = parser.parse_args()
    Path(args.out).write_text("\n".join(lines_of_top()))
    Path(args.core).write_text("\n".join(lines_of_core()))
    model = Path(args.model_dir)
    (model / "core.inc").write_text("\n".join(lines_of_model_core()))
    (model / "staircase_gates.inc").write_text("\n".join(lines_of_staircase_gates()))
    (model / "step_gates.inc").write_text("\n".join(lines_of_step_gates()))
    Path(args.noise_gates).write_text("\n".join(lines_of_noise_gates()))


if __name__ == "__main__":
    main()
