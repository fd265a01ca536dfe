import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure


def operating_point(log_text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, flags=re.MULTILINE)
    if not found:
        raise measure.MeasureError(f"run.log prints no {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"run.log: unreadable {name} {found[0]!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"run.log: {name} = {value} is no working bias")
    return value


def startup_time(time, traces, targets, arrival, band):
    """Time from arrival until every trace stays within band x its target, or the record's length after
    arrival when the record ends outside."""
    if time[-1] <= arrival:
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before IREF arrives at {arrival:g} s")
    outside = time < arrival
    for trace, target in zip(traces, targets):
        outside |= np.abs(trace - target) > band * target
    if outside[-1]:
        return time[-1] - arrival
    first_inside = np.flatnonzero(outside)[-1] + 1
    return time[first_inside] - arrival


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time for the bias to reach its operating point from zero")
    parser.add_argument("--dir", default=None, help="run folder with startup.dat and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--iref-us", type=float, required=True, help="time at which IREF arrives")
    parser.add_argument("--band", type=float, default=0.01, help="band about the operating point, as a fraction")
    args = parser.parse_args(argv)

    def figures():
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
        log = Path(folder) / "run.log"
        measure.check_run_log(log)
        text = log.read_text(errors="replace")
        targets = [operating_point(text, "vbn_v"), operating_point(text, "vcas_v")]

        waves = measure.read_waveforms(Path(folder) / "startup.dat")
        traces = [measure.column(waves, "vbn"), measure.column(waves, "vcas")]
        arrival = args.iref_us * 1e-6
        elapsed = startup_time(waves["time"], traces, targets, arrival, args.band)
        return {
            "startup_us": elapsed * 1e6,
            "vbn_end_v": float(traces[0][-1]),
            "vcas_end_v": float(traces[1][-1]),
        }

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
