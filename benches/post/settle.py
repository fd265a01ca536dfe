import argparse
import sys

import numpy as np

import measure

COMMON_WINDOW = 10e-9
GATE_WINDOW_BEFORE = 1e-9
GATE_WINDOW_AFTER = 5e-9


def find_words(words):
    codes = [word["code"] for word in words]
    for code in (0, 1023):
        if code not in codes:
            raise measure.MeasureError(f"no word with code {code}")
    for index in range(1, len(words) - 1):
        if codes[index - 1:index + 2] == [511, 512, 512]:
            return (words[codes.index(0)], words[codes.index(1023)],
                    words[index], words[index + 1])
    raise measure.MeasureError("no 511, 512, 512 word sequence")


def major_carry(waves, words):
    """The words of the 511 to 512 step, the differential output and its LSB from codes 0 and 1023."""
    zero, full, step, final = find_words(words)
    time = waves["time"]
    differential = measure.vdiff(waves)
    lsb = (measure.value_at(time, differential, full["sample"])
           - measure.value_at(time, differential, zero["sample"])) / 1023
    if not lsb > 0:
        raise measure.MeasureError(f"output does not rise with the code (lsb = {lsb:g} V)")
    return step, final, differential, lsb


def settle_time(time, differential, step, final_word, lsb):
    final = measure.value_at(time, differential, final_word["sample"])
    t, v = measure.window(time, differential, step["edge"], final_word["sample"])
    outside = np.abs(v - final) > 0.5 * lsb
    if not outside.any():
        raise measure.MeasureError("output never leaves the 0.5 LSB band: the step was missed")
    last = int(np.flatnonzero(outside)[-1])

    # Interpolate the exit through the band edge on the side the output came from.
    edge = final + np.sign(v[last] - final) * 0.5 * lsb
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    exit_time = t[last] + fraction * (t[last + 1] - t[last])
    return exit_time - step["edge"]


def glitch_peak(time, differential, step, final_word, lsb):
    """Largest distance of the output from its final level between the step's edge and the final sample."""
    final = measure.value_at(time, differential, final_word["sample"])
    _, v = measure.window(time, differential, step["edge"], final_word["sample"])
    return float(np.abs(v - final).max() / lsb)


def glitch_impulse(time, differential, step, final_word):
    """Area of the 511 to 512 transition in V s: the distance from the final level, and its signed integral.

    Both are integrated from the step's clock edge to its own settled sample, before the next edge. The
    distance includes the one LSB that the output owes until it moves, about 1 LSB x (latch delay + output
    time constant); the signed area is negative for a step that only arrives late."""
    final = measure.value_at(time, differential, final_word["sample"])
    t, v = measure.window(time, differential, step["edge"], step["sample"])
    return float(np.trapezoid(np.abs(v - final), t)), float(np.trapezoid(v - final, t))


def common_node_min(waves, names, step):
    time = waves["time"]
    lowest = []
    for name in names:
        _, v = measure.window(time, measure.column(waves, name), step["edge"], step["edge"] + COMMON_WINDOW)
        lowest.append(v.min())
    return float(min(lowest))


def gate_crossings(waves, pairs, step):
    """Crossing time of each gate pair near the step, and whether its GP rose (the switch turned to OUTP)."""
    time = waves["time"]
    start = step["edge"] - GATE_WINDOW_BEFORE
    stop = step["edge"] + GATE_WINDOW_AFTER
    crossings = []
    for positive, negative in pairs:
        gp = measure.column(waves, positive)
        try:
            cross = measure.crossing_time(time, gp, measure.column(waves, negative), start, stop)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"gates {positive}:{negative}: {error}") from None
        rose = measure.value_at(time, gp, stop) > measure.value_at(time, gp, start)
        crossings.append((cross, rose))
    return crossings


def gate_cross_spread(crossings):
    times = [cross for cross, _ in crossings]
    return (max(times) - min(times)) * 1e12


def gate_on_minus_off(crossings):
    """Mean crossing of the switches turned on minus that of the switches turned off, in ps."""
    on = [cross for cross, rose in crossings if rose]
    off = [cross for cross, rose in crossings if not rose]
    if not on or not off:
        raise measure.MeasureError("the gate pairs do not hold both a switch turning on and one turning off")
    return (np.mean(on) - np.mean(off)) * 1e12


def name_list(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty name in '{text}'")
    return names


def pair_list(text):
    pairs = []
    for item in name_list(text):
        parts = [part.strip() for part in item.split(":")]
        if len(parts) != 2 or not all(parts):
            raise argparse.ArgumentTypeError(f"gate pair '{item}' is not P:N")
        pairs.append(tuple(parts))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the 511 to 512 major carry")
    measure.add_common_arguments(parser, "settle")
    parser.add_argument("--common", type=name_list, required=True, help="common nodes, comma separated")
    parser.add_argument("--gates", type=pair_list, required=True, help="switch gate pairs P:N, comma separated")
    args = parser.parse_args(argv)

    def figures():
        words, _, waves = measure.load_run(args, "settle")
        step, final, differential, lsb = major_carry(waves, words)
        time = waves["time"]

        impulse, net = glitch_impulse(time, differential, step, final)
        crossings = gate_crossings(waves, args.gates, step)
        result = {
            "lsb_mv": lsb * 1e3,
            "settle_ns": settle_time(time, differential, step, final, lsb) * 1e9,
            "glitch_peak_lsb": glitch_peak(time, differential, step, final, lsb),
            "glitch_impulse_pvs": impulse * 1e12,
            "glitch_net_pvs": net * 1e12,
            "common_node_min_v": common_node_min(waves, args.common, step),
            "gate_cross_spread_ps": gate_cross_spread(crossings),
            "gate_on_minus_off_ps": gate_on_minus_off(crossings),
        }
        result.update(measure.bias_kick(waves, words))
        return result

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
