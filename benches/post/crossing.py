import argparse
import os
import sys
from pathlib import Path

import numpy as np

import measure

WINDOW_AFTER = 5e-9
RAIL_BAND = 0.1


def at_rails(time, high, low, avdd, t, label):
    supply = measure.value_at(time, avdd, t)
    top = measure.value_at(time, high, t)
    bottom = measure.value_at(time, low, t)
    if top < (1 - RAIL_BAND) * supply or bottom > RAIL_BAND * supply:
        raise measure.MeasureError(f"{label}: gates at {top:.3f} V and {bottom:.3f} V "
                                   f"at {t * 1e9:g} ns, not at opposite rails")


def crossing(waves, edge, rising):
    """Time and level, as a fraction of AVDD, at which GP and GN cross after a sampling edge."""
    label = f"{'rising' if rising else 'falling'} edge at {edge * 1e9:g} ns"
    time = waves["time"]
    gp = measure.column(waves, "gp")
    gn = measure.column(waves, "gn")
    avdd = measure.column(waves, "avdd")
    stop = edge + WINDOW_AFTER

    # gates on opposite rails at both ends
    before, after = (gn, gp) if rising else (gp, gn)
    at_rails(time, before, after, avdd, edge, label)
    at_rails(time, after, before, avdd, stop, label)

    t, difference = measure.window(time, gp - gn, edge, stop)
    sign = np.sign(difference)
    nonzero = np.flatnonzero(sign)
    changes = nonzero[:-1][sign[nonzero[:-1]] != sign[nonzero[1:]]]
    if len(changes) != 1:
        raise measure.MeasureError(f"{label}: {len(changes)} crossings, expected one")
    first = changes[0]
    second = nonzero[np.searchsorted(nonzero, first) + 1]
    fraction = difference[first] / (difference[first] - difference[second])
    cross_time = t[first] + fraction * (t[second] - t[first])

    level = measure.value_at(time, gp, cross_time) / measure.value_at(time, avdd, cross_time)
    return cross_time, level


def check_reset(waves, first_edge):
    # Gmin stepping can leave an unreset latch in either state, so RST_N must hold it through the operating point
    time = waves["time"]
    reset = measure.column(waves, "rst_n")
    threshold = 0.5 * measure.column(waves, "avdd")[0]
    if reset[0] > threshold:
        raise measure.MeasureError("RST_N is high at the operating point")
    if measure.value_at(time, reset, first_edge) < threshold:
        raise measure.MeasureError("RST_N is still low at the first judged edge")


def common_node_min(waves, edges):
    time = waves["time"]
    com = measure.column(waves, "com")
    return float(min(measure.window(time, com, edge, edge + WINDOW_AFTER)[1].min() for edge in edges))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Level at which the switch gates cross")
    parser.add_argument("--dir", default=None, help="run folder with crossing.dat and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--rise-ns", type=float, required=True, help="sampling edge that raises GP")
    parser.add_argument("--fall-ns", type=float, required=True, help="sampling edge that lowers GP")
    args = parser.parse_args(argv)

    def figures():
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
        measure.check_run_log(Path(folder) / "run.log")
        waves = measure.read_waveforms(Path(folder) / "crossing.dat")

        rise, fall = args.rise_ns * 1e-9, args.fall_ns * 1e-9
        check_reset(waves, min(rise, fall))
        rise_time, rise_level = crossing(waves, rise, rising=True)
        fall_time, fall_level = crossing(waves, fall, rising=False)
        return {
            "rise_fraction": rise_level,
            "fall_fraction": fall_level,
            "rise_delay_ns": (rise_time - rise) * 1e9,
            "fall_delay_ns": (fall_time - fall) * 1e9,
            "common_node_min_v": common_node_min(waves, (rise, fall)),
        }

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
