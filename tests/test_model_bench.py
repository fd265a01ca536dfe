import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

BUSES = list(model_bench.BUS_ELEMENTS)


# ARRAY ELEMENTS

def element_lines(counts=None, device="sky130_fd_pr__nfet_01v8"):
    counts = counts or model_bench.BUS_ELEMENTS
    lines = []
    index = 0
    for bus, count in counts.items():
        for _ in range(count):
            lines.append(f"X{index} n{index} VBN AVSS AVSS {device} w=5 l=5.2")
            lines.append(f"X{index + 5000} {bus} VCAS n{index} AVSS {device} w=5\n+ l=0.5")
            index += 1
    return lines


def netlist(lines):
    ports = " ".join(BUSES) + " VBN VCAS AVSS"
    body = "\n".join(lines)
    return f"* extracted\n.subckt dac_array {ports}\nC1 S1 AVSS 1f\n{body}\nX9999 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2\n.ends\n"


def test_elements_of_the_generated_array():
    elements = model_bench.array_elements((ROOT / "build" / "array" / "dac_array.spice").read_text())
    assert {bus: len(names) for bus, names in elements.items()} == model_bench.BUS_ELEMENTS
    assert "XMS_R01_C01" in elements["B3"]
    assert "XMS_R01_C02" in elements["S48"]


def test_elements_by_bus_with_continuation_lines():
    elements = model_bench.array_elements(netlist(element_lines()))
    assert elements["S1"] == [f"X{index}" for index in range(16)]
    assert elements["BD"] == ["X1023"]
    assert model_bench.current_vector("X7") == "@m.xarray.x7.msky130_fd_pr__nfet_01v8[id]"


def test_missing_cascode_fails():
    lines = [line for line in element_lines() if not line.startswith("X5000 ")]
    with pytest.raises(BenchError, match="no cascode"):
        model_bench.array_elements(netlist(lines))


def test_cascode_off_the_buses_fails():
    lines = [line.replace("X5003 S1 ", "X5003 net_7 ") for line in element_lines()]
    with pytest.raises(BenchError, match="not a bus"):
        model_bench.array_elements(netlist(lines))


def test_wrong_element_count_fails():
    counts = dict(model_bench.BUS_ELEMENTS, S5=15, S6=17)
    with pytest.raises(BenchError, match="bus S5 has 15"):
        model_bench.array_elements(netlist(element_lines(counts)))


def test_unparsed_device_line_fails():
    lines = element_lines()
    lines[0] = "X0 n0 VBN AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2"
    with pytest.raises(BenchError, match="unparsed"):
        model_bench.array_elements(netlist(lines))


def test_netlist_without_the_array_fails():
    with pytest.raises(BenchError, match="no dac_array"):
        model_bench.array_elements(".subckt dac_bias A B\n.ends\n")


# STAIRCASE LOG

def stair(code):
    return -0.5 + 0.000981 * code


FOLLOW_ZERO = 1 / 13.0
FOLLOW_MID = 1 / 14.0


# Least margins at 0 and 1023: source 0.30 and 0.17 V (S32), cascode 0.12 and 0.09 V (S63), switch 0.25 and 0.15 V (S1)
MARGINS = {("source", 0): {"s32": 0.30}, ("source", 1023): {"s32": 0.17},
           ("cascode", 0): {"s63": 0.12}, ("cascode", 1023): {"s63": 0.09},
           ("switch", 0): {"s1": 0.25}, ("switch", 1023): {"s1": 0.15}}


def margin_lines(code):
    lines = []
    for bus in model_bench.HEADROOM_BUSES:
        for group in model_bench.HEADROOM_GROUPS:
            value = MARGINS[(group, code)].get(bus.lower(), 0.4)
            lines.append(f"margin_{group}_{code}_{bus.lower()} = {value:.4f}")
    return lines


def staircase_log(elements, drop=None, extra=""):
    lines = ["outn_zero = 1.29"]
    for bus, names in elements.items():
        for name in names:
            lines.append(f"element {bus} {name}")
            lines.append(f"{model_bench.current_vector(name)} = 9.8e-06")
    lines += ["load_n = 50.2", "admittance_n = 4.0e-07"]
    lines += margin_lines(0)
    # 8 fF a element and 0.2 pF of wiring a bus, followed by 1 / 13 at code 0
    lines.append(f"steered_cap = {(1023 * 8e-15 + 67 * 0.2e-12) / 13.0:.8e}")
    lines += [f"follow_0_{bus.lower()} = {FOLLOW_ZERO:.8e}" for bus in model_bench.COMMON_BUSES]
    for code in model_bench.swept_codes():
        lines += [f"code {code}", f"stair = {stair(code):.6f}"]
    lines.append("load_p = 49.8")
    lines += margin_lines(1023)
    lines += [f"follow_512_{bus.lower()} = {FOLLOW_MID:.8e}" for bus in model_bench.COMMON_BUSES]
    lines.append("end of staircase")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + extra + "\n"


@pytest.fixture(scope="module")
def elements():
    return model_bench.array_elements(netlist(element_lines()))


def test_staircase_log_known_values(elements):
    result = model_bench.parse_staircase_log(staircase_log(elements), elements)
    assert result["element_currents_ua"]["B2"] == pytest.approx([9.8] * 4)
    assert result["transistor_staircase_v"][0] == pytest.approx(-0.5)
    assert result["transistor_staircase_v"][63] == pytest.approx(stair(1008))
    assert result["transistor_heldout_v"][:3] == pytest.approx([stair(0), stair(15), stair(16)])
    assert result["transistor_heldout_v"][-1] == pytest.approx(stair(1023))
    assert len(result["transistor_heldout_v"]) == 128
    assert result["load_ohm"] == pytest.approx(50.0)
    assert result["load_zero_ohm"] == pytest.approx(50.2)
    assert result["admittance_n_s"] == pytest.approx(4.0e-7)
    assert result["steered_cap_f"] == pytest.approx((1023 * 8e-15 + 67 * 0.2e-12) / 13.0)
    assert result["follow_mid"]["B2"] == pytest.approx(FOLLOW_MID)
    assert result["margins_v"] == pytest.approx({"source_margin_0_v": 0.30, "source_margin_1023_v": 0.17,
                                                 "cascode_margin_0_v": 0.12, "cascode_margin_1023_v": 0.09,
                                                 "switch_margin_0_v": 0.25, "switch_margin_1023_v": 0.15})


def test_least_margin_is_the_lowest_in_either_order(elements):
    text = staircase_log(elements)
    for low, high in (("s1", "s63"), ("s63", "s1")):
        changed = text.replace(f"margin_source_1023_{low} = 0.4000", f"margin_source_1023_{low} = 0.0500")
        changed = changed.replace(f"margin_source_1023_{high} = 0.4000", f"margin_source_1023_{high} = 0.0800")
        result = model_bench.parse_staircase_log(changed, elements)
        assert result["margins_v"]["source_margin_1023_v"] == pytest.approx(0.05)


def test_staircase_log_missing_margin_fails(elements):
    with pytest.raises(BenchError, match="margin_cascode_1023_s33"):
        model_bench.parse_staircase_log(staircase_log(elements, drop="margin_cascode_1023_s33 "), elements)


def gate_levels(index, vdd=1.8):
    """Level of every gate drive of staircase_gates.inc at one value of V(INDEX)."""
    levels = {}
    for line in (ROOT / "benches" / "model" / "staircase_gates.inc").read_text().splitlines():
        if not line.startswith("B"):
            continue
        name, _, _, expression = line.split(" ", 3)
        argument = re.fullmatch(r"V = \{vdd\} \* u\((.*)\)", expression).group(1)
        value = eval(argument.replace("V(INDEX)", "index"), {"floor": math.floor, "index": float(index)})
        levels[name[1:]] = vdd if value > 0 else 0.0
    return levels


def steered_code(levels, vdd=1.8):
    """The code that a set of gate levels steers, or None when a GP and GN pair disagree."""
    code = 0
    for k in range(1, model_bench.UNARY + 1):
        if levels[f"GP{k}"] + levels[f"GN{k}"] != vdd:
            return None
        code += 16 * (levels[f"GP{k}"] == vdd)
    for bit in range(model_bench.BINARY_BITS):
        if levels[f"GPB{bit}"] + levels[f"GNB{bit}"] != vdd:
            return None
        code += (1 << bit) * (levels[f"GPB{bit}"] == vdd)
    return code


def test_gate_drives_steer_each_swept_code():
    codes = model_bench.swept_codes()
    assert codes[:5] == [0, 15, 16, 31, 32] and codes[-2:] == [1008, 1023] and len(codes) == 128
    assert [steered_code(gate_levels(index)) for index in range(len(codes))] == codes


def test_staircase_deck_reads_the_sweep_in_its_order(elements):
    checked = model_bench.headroom_devices(netlist(element_lines()), elements)
    deck = model_bench.staircase_deck(Path("header.spice"), Path("cells.spice"), elements, 1.8, checked).splitlines()
    codes = model_bench.swept_codes()
    assert "dc vindex 0 127 1" in deck
    reads = [line for line in deck if line.startswith(("echo code", "let stair ="))]
    expected = []
    for index, code in enumerate(codes):
        expected += [f"echo code {code}", f"let stair = stairs[{index}]"]
    assert reads == expected
    assert "let load_p = (v(loadvdd)[127] - v(outp)[127]) / i(vmp)[127]" in deck
    assert "alter vindex dc = 64" in deck and codes[64] == model_bench.COMMON_CODE
    # the mid-scale AC point comes after the sweep has moved V(INDEX)
    assert deck.index("alter vindex dc = 64") < deck.index("let follow_512_s1 = real(v(s1) / v(outp))")
    saved = next(line for line in deck if line.startswith("save "))
    assert "v(b0)" in saved.split() and "i(vmp)" in saved.split()
    # margins at code 0 after the operating point, at 1023 after the sweep, on the conducting switch
    assert deck.index("print margin_switch_0_s1") < deck.index("dc vindex 0 127 1") < deck.index("print margin_switch_1023_s1")
    assert "let margin_switch_1023_s63 = @m.xsw63.xmp.msky130_fd_pr__nfet_01v8[vds] - " \
           "@m.xsw63.xmp.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    assert any(line.startswith("let margin_switch_0_s33 = @m.xsw33.xmn.") for line in deck)


def test_headroom_devices_pair_each_source_with_its_cascode(elements):
    checked = model_bench.headroom_devices(netlist(element_lines()), elements)
    # element_lines gives bus S1 sources X0..X15 with cascodes X5000..X5015, S32 starts at X496
    assert checked[0] == ("S1", "X0", "X5000")
    assert checked[1] == ("S32", "X496", "X5496")
    assert [bus for bus, _, _ in checked] == list(model_bench.HEADROOM_BUSES)


def test_staircase_log_missing_common_node_fails(elements):
    with pytest.raises(BenchError, match="follow_512_b1"):
        model_bench.parse_staircase_log(staircase_log(elements, drop="follow_512_b1 "), elements)


def test_staircase_log_missing_code_fails(elements):
    with pytest.raises(BenchError, match="code 512"):
        model_bench.parse_staircase_log(staircase_log(elements, drop="code 512"), elements)


def test_staircase_log_without_end_fails(elements):
    with pytest.raises(BenchError, match="end"):
        model_bench.parse_staircase_log(staircase_log(elements, drop="end of staircase"), elements)


def test_staircase_log_garbled_value_fails(elements):
    text = staircase_log(elements).replace("stair = -0.500000", "stair = -0.5.0", 1)
    with pytest.raises(BenchError, match="stair"):
        model_bench.parse_staircase_log(text, elements)


def test_staircase_log_repeated_figure_fails(elements):
    with pytest.raises(BenchError, match="printed 2 times"):
        model_bench.parse_staircase_log(staircase_log(elements, extra="\nload_p = 49.8"), elements)


def test_staircase_log_load_off_range_fails(elements):
    text = staircase_log(elements).replace("load_n = 50.2", "load_n = 5.02")
    with pytest.raises(BenchError, match="OUTN"):
        model_bench.parse_staircase_log(text, elements)


# COMMON NODES

def wiring(value_f, bus_value_f=0.0):
    return ({bus: value_f for bus in model_bench.COMMON_BUSES},
            {bus: bus_value_f for bus in model_bench.COMMON_BUSES})


def test_common_nodes_known_values(elements):
    dc = model_bench.parse_staircase_log(staircase_log(elements), elements)
    to_others, to_buses = wiring(0.2e-12)
    to_buses["S40"] = 0.9e-12
    nodes, element = model_bench.common_nodes(dc, to_others, to_buses)
    assert element == pytest.approx(8e-15, rel=1e-6)
    assert nodes["S1"]["ccom_pf"] == pytest.approx(0.2 + 16 * 0.008, rel=1e-6)
    assert nodes["B1"]["ccom_pf"] == pytest.approx(0.2 + 2 * 0.008, rel=1e-6)
    assert nodes["S40"]["ccom_pf"] == pytest.approx(0.2 + 16 * 0.008 + 0.9, rel=1e-6)
    assert nodes["S40"]["ccom_own_pf"] == pytest.approx(0.2 + 16 * 0.008, rel=1e-6)
    # 1 + A comes from mid-scale, not from code 0
    assert nodes["S63"]["switch_gain"] == pytest.approx(14.0, rel=1e-6)


def test_wiring_beyond_the_measured_charge_fails(elements):
    dc = model_bench.parse_staircase_log(staircase_log(elements), elements)
    with pytest.raises(BenchError, match="no more than the bus wiring"):
        model_bench.common_nodes(dc, *wiring(0.4e-12))


def test_common_node_that_does_not_follow_fails(elements):
    dc = model_bench.parse_staircase_log(staircase_log(elements), elements)
    dc["follow_mid"]["S50"] = 1.3
    with pytest.raises(BenchError, match="S50 follows"):
        model_bench.common_nodes(dc, *wiring(0.2e-12))


def test_bus_capacitance_of_the_extracted_capacitors():
    lines = element_lines() + ["C1 S1 S2 0.25e-15", "C2 S2 B3 1e-15", "C3 S1 AVSS 5e-15", "Cx S2 n7 2e-15",
                               "C4 B0 BD 3e-15"]
    to_others, to_buses = model_bench.bus_capacitance(netlist(lines))
    assert to_buses["S1"] == pytest.approx(0.25e-15)
    assert to_buses["S2"] == pytest.approx(1.25e-15)
    assert to_buses["B3"] == pytest.approx(1e-15)
    assert to_others["S1"] == pytest.approx(6e-15)    # C1 of the netlist's header too
    assert to_others["S2"] == pytest.approx(2e-15)
    assert to_others["B0"] == pytest.approx(3e-15)    # BD is held at AVDD
    assert to_buses["S3"] == 0.0 and to_others["S3"] == 0.0


def test_garbled_bus_capacitor_fails():
    with pytest.raises(BenchError, match="unparsed capacitor value"):
        model_bench.bus_capacitance(netlist(element_lines() + ["C1 S1 S2 0.25/f"]))


def test_spice_values_with_scale_factors():
    assert model_bench.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert model_bench.spice_value("0.3pF") == pytest.approx(0.3e-12)
    assert model_bench.spice_value("2e-15") == pytest.approx(2e-15)
    assert model_bench.spice_value("1Meg") == pytest.approx(1e6)
    assert model_bench.spice_value("1m") == pytest.approx(1e-3)
    assert model_bench.spice_value("f1") is None


def test_output_resistance_from_admittance():
    assert model_bench.element_output_resistance(1023 / 2.0e9) == pytest.approx(2.0e9)
    with pytest.raises(BenchError):
        model_bench.element_output_resistance(-1e-7)


# UNIT STEP

def step_waves(delay_ns, tau_ns, first_sign=-1.0):
    time = np.arange(0.0, 35.0, 0.005) * 1e-9
    ck = np.where((time * 1e9 % 10.0) >= 5.3, 1.8, 0.0)
    step = 0.0313
    level = np.full_like(time, 0.0)
    for edge, sign in ((15.3, first_sign), (25.3, -first_sign)):
        start = (edge + delay_ns) * 1e-9
        rising = np.where(time > start, 1.0 - np.exp(-(time - start) / (tau_ns * 1e-9)), 0.0)
        level = level + sign * step * rising
    outp = 1.55 - level / 2
    outn = 1.55 + level / 2
    return {"time": time, "ck": ck, "outp": outp, "outn": outn}


def test_step_recovers_delay_and_time_constant():
    result = model_bench.step_parameters(step_waves(0.30, 0.20))
    assert result["delay_ns"] == pytest.approx(0.30, abs=0.01)
    assert result["tau_ns"] == pytest.approx(0.20, rel=0.02)


def test_step_tells_time_constants_apart():
    slow = model_bench.step_parameters(step_waves(0.30, 0.40))
    assert slow["tau_ns"] == pytest.approx(0.40, rel=0.02)
    assert slow["delay_ns"] == pytest.approx(0.30, abs=0.01)


def test_step_the_wrong_way_fails():
    with pytest.raises(BenchError, match="wrong way"):
        model_bench.step_parameters(step_waves(0.30, 0.20, first_sign=1.0))


def test_missing_step_fails():
    waves = step_waves(0.30, 0.20)
    waves["outn"] = waves["outp"].copy()
    with pytest.raises(BenchError, match="no step"):
        model_bench.step_parameters(waves)


def test_step_without_clock_column_fails():
    waves = step_waves(0.30, 0.20)
    del waves["ck"]
    with pytest.raises(measure.MeasureError):
        model_bench.step_parameters(waves)


# ENVIRONMENT

def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pattern = ROOT / "tests" / "cases" / "element_pattern_ramp.csv"
    assert model_bench.main(["--work", str(tmp_path), "--element-pattern", str(pattern)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


def test_supply_outside_the_range_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "18")
    with pytest.raises(BenchError):
        model_bench.supply_voltage()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8 V")
    with pytest.raises(BenchError):
        model_bench.supply_voltage()
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert math.isclose(model_bench.supply_voltage(), 1.62)


# TRADE-STUDY TRIALS

def bias_lines():
    device = "sky130_fd_pr__nfet_01v8"
    lines = [".subckt dac_bias IREF VBN VCAS VBT AVDD AVSS"]
    for index in range(1, 9):
        lines.append(f"XMR{index} nr{index} VBN AVSS AVSS {device} w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58")
        lines.append(f"XCR{index} IREF VCAS nr{index} AVSS {device} w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58")
    for index in (1, 2):
        lines.append(f"XMK{index} nk{index} VBN AVSS AVSS {device} w=5 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58")
        lines.append(f"XCK{index} pd AVDD nk{index} AVSS {device} w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58")
    lines.append(f"XDN1 AVSS VBN AVSS AVSS {device} w=20 l=20 ad=5.8 as=5.8 pd=41.58 ps=41.58")
    lines.append(f"XVC VCAS VCAS AVSS AVSS {device} w=0.8 l=1.5 ad=0.232 as=0.232 pd=2.18 ps=2.18")
    return "\n".join(lines + [".ends dac_bias"]) + "\n"


def flat_element_lines():
    device = "sky130_fd_pr__nfet_01v8"
    lines = []
    for index, bus in enumerate(bus for bus, count in model_bench.BUS_ELEMENTS.items() for _ in range(count)):
        lines.append(f"X{index} n{index} VBN AVSS AVSS {device} ad=1.25 pd=5.5 as=4.5 ps=11.8 w=5 l=5.2")
        lines.append(f"X{index + 5000} {bus} VCAS n{index} AVSS {device} ad=4.5 pd=11.8 as=1.25 ps=5.5 w=5 l=0.5")
    return lines


SWITCH = """.subckt dac_switch COM OUTP OUTN GP GN AVSS w=16
XMP OUTP GP COM AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.3 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XMN OUTN GN COM AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.3 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XPP AVSS GP AVSS AVSS sky130_fd_pr__nfet_01v8 w={17-w} l=0.3 ad={0.29*(17-w)} as={0.29*(17-w)} pd={2*(17-w)+0.58} ps={2*(17-w)+0.58}
XPN AVSS GN AVSS AVSS sky130_fd_pr__nfet_01v8 w={17-w} l=0.3 ad={0.29*(17-w)} as={0.29*(17-w)} pd={2*(17-w)+0.58} ps={2*(17-w)+0.58}
.ends dac_switch
"""


def trial_text():
    return netlist(flat_element_lines()) + bias_lines() + SWITCH


def device_fields(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_trial_unit_resizes_array_and_reference_copies():
    text = model_bench.trial_netlist(trial_text(), 10.0, 10.4)
    assert text == model_bench.trial_netlist(trial_text(), 10.0, 10.4, None)
    source = device_fields(text, "X7")
    assert (float(source["w"]), float(source["l"])) == (10.0, 10.4)
    assert float(source["as"]) == pytest.approx(9.0) and float(source["pd"]) == pytest.approx(11.0)
    cascode = device_fields(text, "X5007")
    assert (float(cascode["w"]), float(cascode["l"])) == (10.0, 0.5)
    assert device_fields(text, "XMR8")["l"] == "10.4" and device_fields(text, "XMK2")["w"] == "10"
    assert device_fields(text, "XCK1")["l"] == "0.5" and device_fields(text, "XCR3")["w"] == "10"
    # the decoupling and the VCAS diode are not copies of the unit
    assert device_fields(text, "XDN1")["w"] == "20" and device_fields(text, "XVC")["w"] == "0.8"
    assert model_bench.array_elements(text) == model_bench.array_elements(trial_text())


def test_trial_unit_with_a_copy_missing_fails():
    text = trial_text().replace("XMK2 ", "XMQ2 ")
    with pytest.raises(BenchError, match="expected 1034"):
        model_bench.trial_netlist(text, 10.0, 10.4)


def test_trial_unit_on_a_continued_device_line_fails():
    text = trial_text().replace("XMR1 nr1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2 ad=1.45",
                                "XMR1 nr1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=5.2\n+ ad=1.45")
    with pytest.raises(BenchError, match="continued"):
        model_bench.trial_netlist(text, 10.0, 10.4)


def test_trial_unit_with_its_own_cascode_width():
    assert model_bench.trial_unit("8.37,8.7") == (8.37, 8.7, None)
    assert model_bench.trial_unit("8.37,8.7,5") == (8.37, 8.7, 5.0)
    text = model_bench.trial_netlist(trial_text(), 8.37, 8.7, 5.0)
    assert device_fields(text, "X5007")["w"] == "5" and device_fields(text, "XCR2")["w"] == "5"
    assert device_fields(text, "X7")["w"] == "8.37" and device_fields(text, "XMK1")["w"] == "8.37"


@pytest.mark.parametrize("text", ["10", "10,x", "0.2,5", "10,200", "10,10,0.1", "10,10,5,5"])
def test_garbled_or_unbuildable_trial_unit_fails(text):
    with pytest.raises(BenchError):
        model_bench.trial_unit(text)


def test_longer_switch_keeps_w_over_l_and_the_pad():
    text = model_bench.longer_switch(trial_text(), 0.5)
    pair = device_fields(text, "XMP")
    assert pair["l"] == "0.5" and pair["w"] == "{(w*1.66667)}"
    pad = device_fields(text, "XPN")
    assert pad["w"] == "{(17*1.66667)-(w*1.66667)}"
    # the array and the bias are left as they are
    assert device_fields(text, "X7")["l"] == "5.2" and device_fields(text, "XMR1")["l"] == "5.2"
    w = 16.0
    assert eval(pair["w"].strip("{}")) / 0.5 == pytest.approx(16.0 / 0.3, rel=1e-5)
    assert eval(pad["w"].strip("{}")) + eval(pair["w"].strip("{}")) == pytest.approx(17.0 * 0.5 / 0.3, rel=1e-5)


def test_longer_switch_of_another_length_fails():
    with pytest.raises(BenchError, match="not at L 0.3"):
        model_bench.longer_switch(trial_text().replace("l=0.3", "l=0.15"), 0.5)
    with pytest.raises(BenchError, match="expected its pair"):
        model_bench.longer_switch(netlist(flat_element_lines()), 0.5)


@pytest.mark.parametrize("text", ["x", "0.1", "3"])
def test_garbled_switch_length_fails(text):
    with pytest.raises(BenchError):
        model_bench.switch_length(text)


def test_reference_current_of_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert model_bench.reference_line() == []
    monkeypatch.setenv("SIGNOFF_IREF", "8.602e-05")
    assert model_bench.reference_line() == [".param iref=8.602e-05"]
    for value in ("86 uA", "8.602e-3"):
        monkeypatch.setenv("SIGNOFF_IREF", value)
        with pytest.raises(BenchError):
            model_bench.reference_line()


def test_reference_current_follows_the_core(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF", "8.602e-05")
    elements = model_bench.array_elements(netlist(element_lines()))
    checked = model_bench.headroom_devices(netlist(element_lines()), elements)
    deck = model_bench.staircase_deck(Path("header.spice"), Path("cells.spice"), elements, 1.62, checked).splitlines()
    core = next(index for index, line in enumerate(deck) if line.endswith("core.inc"))
    assert deck[core + 1] == ".param iref=8.602e-05"
    core_text = (ROOT / "benches" / "model" / "core.inc").read_text()
    assert "IREF AVDD IREF {iref}" in core_text


def test_bus_scale_scales_the_wiring_only(elements):
    dc = model_bench.parse_staircase_log(staircase_log(elements), elements)
    to_others, to_buses = wiring(0.2e-12, 0.05e-12)
    nodes, element = model_bench.common_nodes(dc, to_others, to_buses, bus_scale=2.0)
    # the element's part is taken at the extracted wiring, then the wiring is doubled
    assert element == pytest.approx(8e-15, rel=1e-6)
    assert nodes["S1"]["ccom_pf"] == pytest.approx(2 * 0.25 + 16 * 0.008, rel=1e-6)
    assert nodes["S1"]["coupling_pf"] == pytest.approx(0.1, rel=1e-6)


def test_trial_options_checked_before_any_simulation(tmp_path, capsys):
    pattern = ROOT / "tests" / "cases" / "element_pattern_ramp.csv"
    for option in (["--trial-unit", "5"], ["--bus-scale", "0"], ["--pitch", "7,-1"], ["--switch-length", "9"]):
        assert model_bench.main(["--work", str(tmp_path), "--element-pattern", str(pattern)] + option) == 1
        assert capsys.readouterr().err.startswith("model bench:")


def test_array_lines_keep_only_the_array():
    text = "\n".join([
        ".subckt other A B", "C1 A B 1f", ".ends",
        ".subckt dac_array S1 VBN", "C2 S1 0 2f", "+ m=1", ".ends",
        "C3 S1 0 3f",
    ])
    lines = [line for line, _ in model_bench.array_lines(text)]
    assert lines == ["C2 S1 0 2f m=1"]


def test_array_lines_refuse_a_netlist_without_the_array():
    with pytest.raises(model_bench.BenchError):
        list(model_bench.array_lines(".subckt other A B\nC1 A B 1f\n.ends\n"))
