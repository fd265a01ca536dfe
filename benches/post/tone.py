import argparse
import math
import sys

import numpy as np

import measure

HARMONICS = (2, 3, 5)
PERIOD_TOLERANCE = 0.01
EMPTY_BIN_DBC = -300.0
SOURCES = {"": "period integrals", "_settled": "settled samples", "_ideal": "ideal codes"}


# CLOCK WINDOWS

def nominal_period(words):
    numbers = np.array([word["word"] for word in words])
    edges = np.array([word["edge"] for word in words])
    if len(words) < 2 or np.any(np.diff(numbers) != 1):
        raise measure.MeasureError("the record's words are not consecutive")
    steps = np.diff(edges)
    period = float(np.median(steps))
    if not period > 0 or np.any(np.abs(steps - period) > PERIOD_TOLERANCE * period):
        raise measure.MeasureError("the code file's edges are not evenly spaced")
    return period


def clock_bounds(waves, words):
    """Rising clock crossings that open each record period, and the one that closes the last."""
    period = nominal_period(words)
    crossings = measure.rising_crossings(waves["time"], measure.column(waves, "clkp"),
                                         measure.column(waves, "clkn"))
    starts = []
    for word in words:
        near = crossings[(crossings >= word["edge"] - period / 2) & (crossings < word["edge"] + period / 2)]
        if len(near) != 1:
            raise measure.MeasureError(f"{len(near)} rising clock crossings within half a period of "
                                       f"the edge at {word['edge'] * 1e9:g} ns, expected one")
        starts.append(near[0])
    later = crossings[crossings > starts[-1] + period / 2]
    if not len(later):
        raise measure.MeasureError("no rising clock crossing closes the last period")
    bounds = np.append(starts, later[0])

    lengths = np.diff(bounds)
    worst = float(np.max(np.abs(lengths - period)))
    if worst > PERIOD_TOLERANCE * period:
        raise measure.MeasureError(f"a clock period differs from the code file's {period * 1e9:g} ns "
                                   f"by {worst * 1e9:g} ns")
    return bounds


# SPECTRUM

def fundamental_bin(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or codes.size % 2:
        raise measure.MeasureError(f"a record of {codes.size} words is too short or odd")
    amplitude = np.abs(np.fft.rfft(codes))[:codes.size // 2]
    amplitude[0] = 0.0
    order = np.argsort(amplitude)
    if not amplitude[order[-1]] > amplitude[order[-2]]:
        raise measure.MeasureError("the codes hold no single tone")
    return int(order[-1])


def harmonic_bin(order, fundamental, count):
    folded = order * fundamental % count
    folded = min(folded, count - folded)
    if folded in (0, fundamental):
        raise measure.MeasureError(f"harmonic {order} folds onto bin {folded}")
    return folded


def dbc(level, reference):
    # An exactly empty bin reads EMPTY_BIN_DBC, not -inf, which no figure reader takes
    if level <= 0.0:
        return EMPTY_BIN_DBC
    return max(20.0 * math.log10(level / reference), EMPTY_BIN_DBC)


def spur_figures(record, fundamental, suffix=""):
    """SFDR and the folded harmonics of a coherent record, relative to its fundamental."""
    record = np.asarray(record, dtype=float)
    count = record.size
    amplitude = np.abs(np.fft.rfft(record))
    amplitude[0] = 0.0
    largest = int(np.argmax(amplitude))
    if largest != fundamental:
        raise measure.MeasureError(f"the largest tone of the {SOURCES[suffix]} is in bin {largest}, "
                                   f"the codes put it in bin {fundamental}")
    reference = amplitude[fundamental]
    spurs = amplitude.copy()
    spurs[fundamental] = 0.0
    worst = int(np.argmax(spurs))
    if not spurs[worst] > 0.0:
        raise measure.MeasureError("the record has no spur at all, so SFDR is undefined")

    figures = {f"sfdr{suffix}_dbc": -dbc(spurs[worst], reference)}
    for order in HARMONICS:
        figures[f"hd{order}{suffix}_dbc"] = dbc(amplitude[harmonic_bin(order, fundamental, count)],
                                                reference)
    figures[f"worst_spur_bin{suffix}"] = worst
    return figures


def check_polarity(record, codes, fundamental, suffix=""):
    measured = np.fft.rfft(np.asarray(record, dtype=float))[fundamental]
    ideal = np.fft.rfft(np.asarray(codes, dtype=float))[fundamental]
    if not np.real(measured * np.conj(ideal)) > 0.0:
        raise measure.MeasureError(f"the fundamental of the {SOURCES[suffix]} is reversed against the codes, "
                                   "so OUTP and OUTN are swapped")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherent tone from each clock period's integral")
    measure.add_common_arguments(parser, "tone")
    parser.add_argument("--periods-only", action="store_true",
                        help="a record cut too short for a spectrum: print its period count and mean only")
    args = parser.parse_args(argv)

    def figures():
        words, _, waves = measure.load_run(args, "tone")
        if args.periods_only:
            bounds = clock_bounds(waves, words)
            areas = measure.period_integrals(waves["time"], measure.vdiff(waves), bounds)
            return {"periods": len(areas), "period_mean_mv": float(np.mean(areas / np.diff(bounds))) * 1e3}
        codes = np.array([word["code"] for word in words])
        fundamental = fundamental_bin(codes)
        bounds = clock_bounds(waves, words)
        areas = measure.period_integrals(waves["time"], measure.vdiff(waves), bounds)
        settled = measure.settled_values(waves, words)

        result = spur_figures(areas, fundamental)
        check_polarity(areas, codes, fundamental)
        mean_period = (bounds[-1] - bounds[0]) / len(areas)
        amplitude = 2.0 * np.abs(np.fft.rfft(areas))[fundamental] / len(areas)
        result["fundamental_mv"] = amplitude / mean_period * 1e3
        result.update(spur_figures(settled, fundamental, "_settled"))
        check_polarity(settled, codes, fundamental, "_settled")
        result.update(spur_figures(codes, fundamental, "_ideal"))
        return result

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
