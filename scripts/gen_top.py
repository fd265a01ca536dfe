#!/usr/bin/env python3
import argparse
from pathlib import Path

UNARY = 63
BINARY = 4
MIDSCALE_SET = 32          # thermometer bits that reset to 1 for code 512
WIRE_FF = {"out": 200, "gate": 10, "ck": 300, "ckb": 150}


def lines_of_top():
    data = " ".join(f"D{bit}" for bit in range(10))
    therm = " ".join(f"T{k}" for k in range(1, UNARY + 1))
    lsb = " ".join(f"L{bit}" for bit in range(BINARY))
    buses = " ".join(f"S{k}" for k in range(1, UNARY + 1)) + " B3 B2 B1 B0 BD"

    out = ["* dac_top, written by scripts/gen_top.py", ""]
    out.append(f".subckt dac_top AVDD AVSS DVDD DVSS IREF CLKP CLKN {data} RST_N OUTP OUTN")

    out += ["", "* BIAS, ARRAY, CLOCK, LOGIC"]
    out.append("XBIAS IREF VBN VCAS VBT AVDD AVSS dac_bias")
    out.append(f"XARRAY {buses} VBN VCAS AVSS dac_array")
    out.append("XCLK CLKP CLKN VBT CK CKB AVDD AVSS dac_clkbuf")
    out.append(f"XLOGIC CKB RST_N {data} {therm} {lsb} DVDD DVSS dac_logic")

    out += ["", "* UNARY LATCHES AND SWITCHES"]
    for k in range(1, UNARY + 1):
        set_pin, clear_pin = ("RST_N", "AVDD") if k <= MIDSCALE_SET else ("AVDD", "RST_N")
        out.append(f"XL{k} T{k} CK {set_pin} {clear_pin} GP{k} GN{k} AVDD AVSS dac_latch")
        out.append(f"XSW{k} S{k} OUTP OUTN GP{k} GN{k} AVSS dac_switch weight=16")

    out += ["", "* BINARY LATCHES AND SWITCHES"]
    for bit in range(BINARY):
        out.append(f"XLB{bit} L{bit} CK AVDD RST_N GPB{bit} GNB{bit} AVDD AVSS dac_latch")
        out.append(f"XSWB{bit} B{bit} OUTP OUTN GPB{bit} GNB{bit} AVSS dac_switch weight={2 ** bit}")

    out += ["", "* DUMMY ELEMENT"]
    out.append("* BD keeps its bus at a switch's common-node voltage and dumps its current to AVDD")
    out.append("XSWD BD AVDD AVDD AVDD AVDD AVSS dac_switch weight=1")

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="src/dac_top.spice")
    args = parser.parse_args()
    Path(args.out).write_text("\n".join(lines_of_top()))


if __name__ == "__main__":
    main()
