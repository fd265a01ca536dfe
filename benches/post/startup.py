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


def supply_current(time, current, settle_window):
    """Peak and settled current drawn from the supply, given the source's own current (negative when it
    delivers). The settled value is the mean over the record's last settle_window seconds."""
    if time[-1] - time[0] <= settle_window:
        raise measure.MeasureError(f"the record is shorter than the settling window of {settle_window:g} s")
    drawn = -current
    settled = float(np.mean(drawn[time >= time[-1] - settle_window]))
    if not settled > 0:
        raise measure.MeasureError(f"the settled supply current is {settled:g} A, not drawn from the supply")
    return float(np.max(drawn)), settled


def lowest_after(time, trace, start):
    if time[-1] <= start:
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before the supply is up at {start:g} s")
    return float(np.min(trace[time >= start]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time for the bias to reach its operating point from zero")
    parser.add_argument("--dir", default=None, help="run folder with startup.dat and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--iref-us", type=float, required=True, help="time at which IREF arrives")
    parser.add_argument("--ramp-us", type=float, required=True, help="time at which AVDD reaches its value")
    parser.add_argument("--band", type=float, default=0.01, help="band about the operating point, as a fraction")
    parser.add_argument("--settle-us", type=float, default=10.0, help="end of the record averaged for the settled current")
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
        peak, settled = supply_current(waves["time"], measure.column(waves, "i(vavdd)"), args.settle_us * 1e-6)
        outp = measure.column(waves, "outp")
        return {
            "startup_us": elapsed * 1e6,
            "vbn_end_v": float(traces[0][-1]),
            "vcas_end_v": float(traces[1][-1]),
            "avdd_peak_ma": peak * 1e3,
            "avdd_settled_ma": settled * 1e3,
            "avdd_peak_ratio": peak / settled,
            "vbn_peak_v": float(np.max(traces[0])),
            "outp_low_v": lowest_after(waves["time"], outp, args.ramp_us * 1e-6),
        }

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
