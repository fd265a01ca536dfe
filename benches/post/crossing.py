import argparse
import os
import sys
from pathlib import Path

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

    try:
        cross_time = measure.crossing_time(time, gp, gn, edge, stop)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{label}: {error}") from None

    level = measure.value_at(time, gp, cross_time) / measure.value_at(time, avdd, cross_time)
    return cross_time, level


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
        measure.check_reset(waves, min(rise, fall), supply="avdd")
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
