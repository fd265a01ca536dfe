import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "array"))

import draw_array  # noqa: E402
import measure  # noqa: E402

PITCH_X_UM = draw_array.PITCH_X / 1000.0   # between columns
PITCH_Y_UM = draw_array.PITCH_Y / 1000.0   # between rows

# BUSES
# Index order of the 68 buses, shared with the SystemVerilog model
UNARY_COUNT = 63
BUS_NAMES = [f"S{k}" for k in range(1, UNARY_COUNT + 1)] + ["B0", "B1", "B2", "B3", "BD"]
BUS_WEIGHTS = np.array([16] * UNARY_COUNT + [1, 2, 4, 8, 1])
FIRST_BINARY_BUS = UNARY_COUNT
DUMMY_BUS = UNARY_COUNT + 4
CODE_COUNT = 1024
ELEMENT_COUNT = 1024
HALF_COLUMNS = 16


class LinearityError(Exception):
    pass


# ENDPOINT LINEARITY

def endpoint_inl_dnl(values):
    """INL and DNL in LSB of the endpoint line, for the outputs of codes 0, 1, 2, ..."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise LinearityError("a staircase needs at least three consecutive codes")
    if not np.all(np.isfinite(values)):
        raise LinearityError("the staircase holds a value that is not a number")
    try:
        lsb, inl = measure.endpoint_errors(np.arange(values.size), values)
    except measure.MeasureError as error:
        raise LinearityError(str(error)) from None
    return lsb, inl, np.diff(inl)


def worst_linearity(staircases):
    """Largest |INL| and |DNL| of each row of a seeds x codes array."""
    staircases = np.atleast_2d(np.asarray(staircases, dtype=float))
    inl_worst = np.empty(len(staircases))
    dnl_worst = np.empty(len(staircases))
    for index, values in enumerate(staircases):
        _, inl, dnl = endpoint_inl_dnl(values)
        inl_worst[index] = np.max(np.abs(inl))
        dnl_worst[index] = np.max(np.abs(dnl))
    return inl_worst, dnl_worst


def level_met_by(values, fraction, worse):
    """The best level that the given fraction of the values meets.

    worse = "higher" for figures such as INL, where 99 % means the value that
    99 % of seeds stay at or below; worse = "lower" for figures such as SFDR.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise LinearityError("no values to take a level from")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a value is not a number")
    if not 0.0 < fraction <= 1.0:
        raise LinearityError(f"fraction {fraction} is outside (0, 1]")
    needed = math.ceil(fraction * values.size - 1e-9)
    ordered = np.sort(values)
    if worse == "higher":
        return float(ordered[needed - 1])
    if worse == "lower":
        return float(ordered[values.size - needed])
    raise LinearityError(f"worse must be 'higher' or 'lower', not {worse!r}")


# SPECTRA

def one_sided_amplitude(samples):
    """Amplitude of each rfft bin of a coherent record, rectangular window."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    spectrum = np.fft.rfft(samples)
    amplitude = 2.0 * np.abs(spectrum) / count
    amplitude[0] /= 2.0
    if count % 2 == 0:
        amplitude[-1] /= 2.0       # the Nyquist bin has no mirror image
    return spectrum, amplitude


def spectral_step(samples, periods):
    """Step E of an alternating-code record, from its fundamental 2E/pi.

    The record holds exactly `periods` periods of the square wave and starts
    with the upper code's half period, which sets the sign of E.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise LinearityError("an alternating-code record must be a finite 1-D array")
    if periods < 1 or count % (2 * periods) != 0 or 2 * periods >= count // 2:
        raise LinearityError(f"{count} samples do not hold {periods} whole square-wave periods")
    spectrum, amplitude = one_sided_amplitude(samples)
    half = count // (2 * periods)
    reference = np.fft.rfft(np.tile(np.r_[np.ones(half), -np.ones(half)], periods))
    sign = np.sign(np.real(spectrum[periods] * np.conj(reference[periods])))
    return sign * math.pi / 2.0 * amplitude[periods]


def sfdr_dbc(samples, cycles):
    """Fundamental bin against the largest other bin, DC excluded."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise LinearityError("a tone record must be a finite 1-D array")
    if not 0 < cycles < samples.size // 2:
        raise LinearityError(f"{cycles} cycles do not fit below Nyquist in {samples.size} samples")
    _, amplitude = one_sided_amplitude(samples)
    others = np.delete(amplitude[1:], cycles - 1)
    largest = float(np.max(others))
    if largest <= 0.0:
        raise LinearityError("the record has no spur at all, so SFDR is undefined")
    return 20.0 * math.log10(amplitude[cycles] / largest)


def harmonic_bin(cycles, order, count):
    """Bin of a harmonic after folding about the sample rate and Nyquist."""
    folded = (cycles * order) % count
    return min(folded, count - folded)


def harmonic_dbc(samples, cycles, order):
    """Level of one harmonic of a coherent tone, in dBc (negative below the carrier)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise LinearityError("a tone record must be a finite 1-D array")
    if not 0 < cycles < samples.size // 2:
        raise LinearityError(f"{cycles} cycles do not fit below Nyquist in {samples.size} samples")
    index = harmonic_bin(cycles, order, samples.size)
    if index in (0, cycles):
        raise LinearityError(f"harmonic {order} of {cycles} cycles folds onto bin {index}")
    _, amplitude = one_sided_amplitude(samples)
    if amplitude[index] <= 0.0:
        raise LinearityError(f"harmonic {order} has no amplitude at all")
    return 20.0 * math.log10(amplitude[index] / amplitude[cycles])


# ELEMENT GEOMETRY

def element_centres(rows, columns, pitch=None):
    """Element centres in um about their mean, from the drawn pitch or from a
    trial's (x pitch, y pitch, width of a channel between columns 16 and 17)."""
    pitch_x, pitch_y, channel = (PITCH_X_UM, PITCH_Y_UM, 0.0) if pitch is None else pitch
    columns = np.asarray(columns, dtype=float)
    x = (columns - 1.0) * pitch_x + np.where(columns > HALF_COLUMNS, channel, 0.0)
    y = (np.asarray(rows, dtype=float) - 1.0) * pitch_y
    return x - x.mean(), y - y.mean()


def normalised(term):
    centred = term - term.mean()
    return centred / np.max(np.abs(centred))


def gradient_shape(x, y, angle, linear=1.0, quadratic=1.0):
    """Linear term along `angle` plus radial quadratic term, each scaled so its
    largest deviation from its mean over the elements is 1, then weighted."""
    shape = np.zeros_like(x)
    if linear:
        shape = shape + linear * normalised(x * math.cos(angle) + y * math.sin(angle))
    if quadratic:
        shape = shape + quadratic * normalised(x * x + y * y)
    return shape - shape.mean()


# SWITCHING ORDERS
# Each returns the bus index of every element, in the element order of x and y.

def buses_from_order(order):
    """Source k takes elements 16(k-1) to 16k-1 of the order. Source 64, the
    last 16, is split in that order into B0, B1 (2), B2 (4), B3 (8), then BD."""
    order = np.asarray(order)
    if sorted(order.tolist()) != list(range(ELEMENT_COUNT)):
        raise LinearityError("a switching order must list every element once")
    buses = np.empty(ELEMENT_COUNT, dtype=int)
    for source in range(UNARY_COUNT):
        buses[order[16 * source:16 * source + 16]] = source
    start = 16 * UNARY_COUNT
    for bus, weight in zip(range(FIRST_BINARY_BUS, DUMMY_BUS + 1), BUS_WEIGHTS[FIRST_BINARY_BUS:]):
        buses[order[start:start + weight]] = bus
        start += weight
    return buses


def sequential_buses(x, y, angle):
    """Sequential switching along the gradient axis at `angle`."""
    return buses_from_order(np.argsort(x * math.cos(angle) + y * math.sin(angle), kind="stable"))


def row_major_buses(rows, columns):
    return buses_from_order(np.lexsort((np.asarray(columns), np.asarray(rows))))


def random_walk_buses(rows, columns, seed):
    """Sources as contiguous 4 x 4 tiles, switched in a seeded random order."""
    rows = np.asarray(rows) - 1
    columns = np.asarray(columns) - 1
    tiles_per_row = int(columns.max()) // 4 + 1
    tile = (rows // 4) * tiles_per_row + columns // 4
    tile_order = np.random.default_rng(seed).permutation(int(tile.max()) + 1)
    rank = np.empty_like(tile_order)
    rank[tile_order] = np.arange(tile_order.size)
    return buses_from_order(np.lexsort((columns, rows, rank[tile])))


# SETTLED STAIRCASE

def code_switches():
    """Which buses each code 0..1023 steers to OUTP, as a codes x buses 0/1 matrix."""
    codes = np.arange(CODE_COUNT)
    switches = np.zeros((CODE_COUNT, len(BUS_NAMES)))
    sources_on = codes >> 4
    switches[:, :UNARY_COUNT] = np.arange(UNARY_COUNT)[None, :] < sources_on[:, None]
    for bit in range(4):
        switches[:, FIRST_BINARY_BUS + bit] = (codes >> bit) & 1
    return switches


def bus_sums(element_errors, buses):
    """Sum of each bus's element errors, for a seeds x elements array."""
    element_errors = np.atleast_2d(element_errors)
    one_hot = np.zeros((ELEMENT_COUNT, len(BUS_NAMES)))
    one_hot[np.arange(ELEMENT_COUNT), buses] = 1.0
    return element_errors @ one_hot


def outp_current_staircase(element_errors, buses):
    """Current through OUTP at every code, in I_LSB, ideal element output resistance.
    V(OUTN) - V(OUTP) is a linear function of it, so its endpoint INL is the same."""
    bus_currents = BUS_WEIGHTS[None, :] + bus_sums(element_errors, buses)
    return bus_currents @ code_switches().T


def sequential_scale(shape, sequential, target_lsb):
    """Factor on a gradient shape that gives sequential switching exactly
    target_lsb of endpoint INL. The endpoint gain moves with the scale s as
    1 + s c, so INL(s) = s m / (1 + s c) with m the INL per unit shape."""
    staircase = outp_current_staircase(shape, sequential)[0]
    codes = np.arange(CODE_COUNT)
    deviation = staircase - codes                       # G_k
    drift = (deviation[-1] - deviation[0]) / (CODE_COUNT - 1)
    per_unit = np.max(np.abs(deviation - deviation[0] - drift * codes))
    if per_unit <= 0.0:
        raise LinearityError("the gradient gives sequential switching no INL to scale")
    scale = target_lsb / (per_unit - target_lsb * drift)
    if scale <= 0.0 or 1.0 + scale * drift <= 0.0:
        raise LinearityError("no positive scale reaches the target INL")
    return scale
