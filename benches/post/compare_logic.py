import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import tone

# A lever is kept only where every judged figure moves by less than a tenth of its limit
SETTLED_ALLOWED_LSB = 0.02
VBN_ALLOWED_UV = 2.0
VCAS_ALLOWED_MV = 0.2
TONE_LIMIT_DBC = -60.0
TONE_ALLOWED_FRACTION = 0.1    # of the limit's amplitude, 0.1 % of the fundamental
FULL_SCALE = 1023

# A cut tone record holds too few periods for a spectrum, so each period's mean is compared instead. A change
# d_n of the period means moves any bin of a 64-period record by at most 2 max|d_n| of amplitude. The margin
# is the 60 dBc limit's amplitude less the largest spur measured on transistors, 65.3 dBc at ss_hot
TONE_WORST_DBC = -65.3


class Run:
    def __init__(self, waves, words):
        self.waves = waves
        self.words = words


def load(folder, dat, words):
    folder = Path(folder)
    measure.check_run_log(folder / "run.log")
    waves = measure.read_waveforms(folder / dat)
    if waves["time"][-1] < words[-1]["sample"]:
        raise measure.MeasureError(f"{folder}: waveform ends before the last sample")
    measure.check_reset(waves, words[0]["edge"])
    return Run(waves, words)


# FIGURES

def settled_change_lsb(reference, candidate):
    """Largest change of a settled sample, in LSB of the reference's endpoint line."""
    codes = [word["code"] for word in reference.words]
    before = measure.settled_values(reference.waves, reference.words)
    after = measure.settled_values(candidate.waves, candidate.words)
    lsb, _ = measure.endpoint_errors(codes, before)
    change = (after - before) / lsb
    worst = int(np.argmax(np.abs(change)))
    return float(change[worst]), int(codes[worst])


def bias_at_samples(run, name):
    time = run.waves["time"]
    wave = measure.column(run.waves, name)
    return np.array([measure.value_at(time, wave, word["sample"]) for word in run.words])


def bias_changes(reference, candidate):
    kick_before = measure.bias_kick(reference.waves, reference.words)
    kick_after = measure.bias_kick(candidate.waves, candidate.words)
    vbn = bias_at_samples(candidate, "xdut.vbn") - bias_at_samples(reference, "xdut.vbn")
    vcas = bias_at_samples(candidate, "xdut.vcas") - bias_at_samples(reference, "xdut.vcas")
    return {
        "vbn_kick_change_uv": kick_after["vbn_kick_uv"] - kick_before["vbn_kick_uv"],
        "vcas_kick_change_mv": kick_after["vcas_kick_mv"] - kick_before["vcas_kick_mv"],
        "vbn_sample_change_uv": float(vbn[np.argmax(np.abs(vbn))]) * 1e6,
        "vcas_sample_change_mv": float(vcas[np.argmax(np.abs(vcas))]) * 1e3,
    }


def tone_spurs(run):
    codes = np.array([word["code"] for word in run.words])
    fundamental = tone.fundamental_bin(codes)
    bounds = tone.clock_bounds(run.waves, run.words)
    areas = measure.period_integrals(run.waves["time"], measure.vdiff(run.waves), bounds)
    return tone.spur_figures(areas, fundamental)


def amplitude(dbc):
    return 10.0 ** (dbc / 20.0)


def tone_changes(reference, candidate):
    before = tone_spurs(reference)
    after = tone_spurs(candidate)
    limit = amplitude(TONE_LIMIT_DBC)
    figures = {}
    for name in ("sfdr", "hd2", "hd3", "hd5"):
        figures[f"{name}_change_db"] = after[f"{name}_dbc"] - before[f"{name}_dbc"]
    # SFDR is positive in dBc, so its worst spur sits at -SFDR
    figures["sfdr_change_of_limit"] = abs(amplitude(-after["sfdr_dbc"]) - amplitude(-before["sfdr_dbc"])) / limit
    figures["hd3_change_of_limit"] = abs(amplitude(after["hd3_dbc"]) - amplitude(before["hd3_dbc"])) / limit
    return figures


def period_means(run):
    bounds = tone.clock_bounds(run.waves, run.words)
    areas = measure.period_integrals(run.waves["time"], measure.vdiff(run.waves), bounds)
    return areas / np.diff(bounds)


def tone_margin():
    return amplitude(TONE_LIMIT_DBC) - amplitude(TONE_WORST_DBC)


def period_changes(reference, candidate):
    """Change of each clock period's mean output, and the spur change it can cause at most."""
    codes = np.array([word["code"] for word in reference.words], dtype=float)
    if np.ptp(codes) < FULL_SCALE / 2:
        raise measure.MeasureError("the cut record spans less than half of full scale")
    before = period_means(reference)
    after = period_means(candidate)
    lsb = np.polyfit(codes, before, 1)[0]
    if not lsb > 0:
        raise measure.MeasureError(f"output does not rise with the code (lsb = {lsb:g} V)")

    change = after - before
    worst = int(np.argmax(np.abs(change)))
    bound = 2.0 * abs(change[worst]) / (lsb * FULL_SCALE / 2)
    figures = {
        "periods": len(change),
        "period_change_lsb": float(change[worst] / lsb),
        "period_change_word": int(reference.words[worst]["word"]),
        "period_change_rms_lsb": float(np.sqrt(np.mean(change ** 2)) / lsb),
        "spur_bound_of_fundamental": bound,
        "spur_bound_of_margin": bound / tone_margin(),
    }
    figures.update(linear_part(reference, codes, change / lsb))
    return figures


def linear_part(reference, codes, change):
    """Fit of the period changes (LSB) to an offset, a gain and a delay, and the bound left by the rest.

    A later output takes step x delay / period from each period's area, and no linear change makes a spur.
    The first period has no listed step before it, so the fit starts at the second."""
    steps = np.diff(codes)
    basis = np.column_stack([np.ones_like(steps), codes[1:], steps])
    coefficients, *_ = np.linalg.lstsq(basis, change[1:], rcond=None)
    rest = change[1:] - basis @ coefficients
    worst = int(np.argmax(np.abs(rest)))
    bound = 2.0 * abs(rest[worst]) / (FULL_SCALE / 2)
    bounds = tone.clock_bounds(reference.waves, reference.words)
    return {
        "period_delay_ps": float(-coefficients[2] * np.mean(np.diff(bounds)) * 1e12),
        "period_rest_lsb": float(rest[worst]),
        "period_rest_word": int(reference.words[worst + 1]["word"]),
        "rest_spur_bound_of_margin": bound / tone_margin(),
    }


def compare(reference, candidate, bench):
    settled, code = settled_change_lsb(reference, candidate)
    figures = {"settled_change_lsb": settled, "settled_change_code": code}
    figures.update(bias_changes(reference, candidate))
    if bench == "tone":
        figures.update(tone_changes(reference, candidate))
    if bench == "periods":
        figures.update(period_changes(reference, candidate))
    return figures


# The figures each bench judges, with the change allowed. The others are printed only
JUDGED = {
    "staircase": {
        "settled_change_lsb": SETTLED_ALLOWED_LSB,
        "vbn_kick_change_uv": VBN_ALLOWED_UV,
        "vcas_kick_change_mv": VCAS_ALLOWED_MV,
    },
    "tone": {
        "sfdr_change_of_limit": TONE_ALLOWED_FRACTION,
        "hd3_change_of_limit": TONE_ALLOWED_FRACTION,
    },
    "periods": {
        "spur_bound_of_margin": 0.1,
    },
}


def exceeded(figures, bench):
    """Every judged figure that moved by a tenth of its limit or more, or is missing."""
    failures = []
    for name, bound in JUDGED[bench].items():
        if name not in figures:
            failures.append(f"{name} was not measured")
        elif not abs(figures[name]) < bound:
            failures.append(f"{name} = {figures[name]:.6g}, allowed {bound:g}")
    return failures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Change of the judged figures between two runs of one deck")
    parser.add_argument("--bench", choices=["staircase", "tone", "periods"], required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--reference", required=True, help="run folder of the reference")
    parser.add_argument("--candidate", required=True, help="run folder of the candidate")
    parser.add_argument("--dat", help="waveform file name in both folders (default BENCH.dat)")
    args = parser.parse_args(argv)

    try:
        words, _ = measure.read_codes(args.codes)
        dat = args.dat or ("tone.dat" if args.bench == "periods" else f"{args.bench}.dat")
        reference = load(args.reference, dat, words)
        candidate = load(args.candidate, dat, words)
        figures = compare(reference, candidate, args.bench)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(measure.format_figure(name, value))
    failures = exceeded(figures, args.bench)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
