import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import linearity  # noqa: E402
from linearity import LinearityError  # noqa: E402
import run_model  # noqa: E402

CODES = np.arange(1024)
LSB_V = 0.98e-3


# SYNTHETIC SIGNALS

def square_wave(step, periods=4, points=16, offset=-0.2):
    """Alternating-code record, upper code first, `points` samples per clock."""
    half = np.r_[np.full(points, step / 2.0), np.full(points, -step / 2.0)]
    return offset + np.tile(half, periods)


def tone(cycles, spur_bin=None, spur_dbc=None, count=1024, amplitude=0.5, offset=0.3):
    n = np.arange(count)
    signal = offset + amplitude * np.sin(2 * math.pi * cycles * n / count + 0.3)
    if spur_bin is not None:
        spur = amplitude * 10 ** (-spur_dbc / 20)
        signal = signal + spur * np.cos(2 * math.pi * spur_bin * n / count + 1.1)
    return signal


def bowed_staircase(error_lsb, gain=1.0, offset=0.0):
    return offset + gain * LSB_V * (CODES + error_lsb)


# SPECTRAL STEP

def test_spectral_step_recovers_e():
    step = 0.97e-3
    assert linearity.spectral_step(square_wave(step), 4) == pytest.approx(step, rel=0.01)


def test_spectral_step_sign_follows_the_edge():
    step = 0.97e-3
    lower_first = square_wave(-step)
    assert linearity.spectral_step(lower_first, 4) == pytest.approx(-step, rel=0.01)


def test_spectral_step_with_hann_window_is_off_by_two():
    step = 1.03e-3
    record = square_wave(step)
    windowed = (record - record.mean()) * np.hanning(record.size + 1)[:-1]
    ratio = linearity.spectral_step(windowed, 4) / step
    assert ratio == pytest.approx(0.5, abs=0.02)
    assert abs(ratio - 1.0) > 0.01


def test_spectral_step_with_two_sided_bin_is_off_by_two(monkeypatch):
    step = 1.03e-3
    right = linearity.spectral_step(square_wave(step), 4)

    def two_sided(samples):
        spectrum = np.fft.rfft(samples)
        return spectrum, np.abs(spectrum) / samples.size

    monkeypatch.setattr(linearity, "one_sided_amplitude", two_sided)
    wrong = linearity.spectral_step(square_wave(step), 4)
    assert wrong / right == pytest.approx(0.5, abs=0.01)
    assert abs(wrong / step - 1.0) > 0.01


def test_spectral_step_refuses_a_record_of_broken_periods():
    with pytest.raises(LinearityError):
        linearity.spectral_step(square_wave(1e-3)[:-3], 4)
    with pytest.raises(LinearityError):
        linearity.spectral_step(np.r_[square_wave(1e-3)[:-1], np.nan], 4)


# ENDPOINT INL AND DNL

def test_inl_recovers_a_known_error_in_both_orders():
    error = 0.3 * np.sin(math.pi * CODES / 1023) + 0.1 * (CODES >= 300)
    error = error - error[0] - (error[-1] - error[0]) * CODES / 1023
    for applied in (error, error[::-1]):
        _, inl, dnl = linearity.endpoint_inl_dnl(bowed_staircase(applied, gain=1.02, offset=0.1))
        assert np.allclose(inl, applied, atol=1e-9)
        assert np.allclose(dnl, np.diff(applied), atol=1e-9)


def test_gain_and_offset_give_no_inl():
    lsb, inl, dnl = linearity.endpoint_inl_dnl(bowed_staircase(np.zeros(1024), gain=1.01, offset=-0.5))
    assert lsb == pytest.approx(1.01 * LSB_V, rel=1e-12)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_falling_staircase_fails():
    with pytest.raises(LinearityError):
        linearity.endpoint_inl_dnl(bowed_staircase(np.zeros(1024))[::-1])


def test_worst_linearity_finds_the_worst_code_at_either_end():
    early = np.zeros(1024)
    early[10] = 0.4
    late = np.zeros(1024)
    late[1000] = -0.25
    inl, dnl = linearity.worst_linearity([bowed_staircase(early), bowed_staircase(late)])
    assert inl == pytest.approx([0.4, 0.25], abs=1e-9)
    assert dnl == pytest.approx([0.4, 0.25], abs=1e-9)


def test_staircase_with_a_missing_value_fails():
    values = bowed_staircase(np.zeros(1024))
    values[500] = np.nan
    with pytest.raises(LinearityError):
        linearity.endpoint_inl_dnl(values)


# PERCENTILES

def test_level_met_by_counts_seeds_in_any_order():
    values = np.arange(1, 501) / 1000.0
    for ordered in (values, values[::-1], np.random.default_rng(3).permutation(values)):
        # 495 of 500 seeds at or below 0.495, and 495 at or above 0.006
        assert linearity.level_met_by(ordered, 0.99, "higher") == pytest.approx(0.495)
        assert linearity.level_met_by(ordered, 0.99, "lower") == pytest.approx(0.006)


def test_level_met_by_refuses_bad_input():
    with pytest.raises(LinearityError):
        linearity.level_met_by([], 0.99, "higher")
    with pytest.raises(LinearityError):
        linearity.level_met_by([1.0, np.nan], 0.99, "higher")
    with pytest.raises(LinearityError):
        linearity.level_met_by([1.0, 2.0], 0.99, "worst")


# SFDR

@pytest.mark.parametrize("spur_bin", [31, 411])
def test_sfdr_reads_the_spur_below_and_above_the_tone(spur_bin):
    record = tone(103, spur_bin, 65.0) + 1e-7 * np.random.default_rng(5).standard_normal(1024)
    assert linearity.sfdr_dbc(record, 103) == pytest.approx(65.0, abs=0.05)


def test_sfdr_takes_the_largest_of_two_spurs_in_both_orders():
    for low, high in ((70.0, 62.0), (62.0, 70.0)):
        record = tone(103, 31, low) + tone(103, 411, high, offset=0.0) - tone(103, offset=0.0)
        assert linearity.sfdr_dbc(record, 103) == pytest.approx(62.0, abs=0.05)


def test_sfdr_counts_a_spur_at_nyquist_once():
    n = np.arange(1024)
    record = tone(11) + 0.5 * 10 ** (-66.0 / 20) * np.cos(math.pi * n)
    assert linearity.sfdr_dbc(record, 11) == pytest.approx(66.0, abs=0.05)


def test_sfdr_ignores_dc():
    assert linearity.sfdr_dbc(tone(11, 200, 71.0, offset=1.5), 11) == pytest.approx(71.0, abs=0.05)


def test_sfdr_refuses_a_tone_outside_the_record():
    with pytest.raises(LinearityError):
        linearity.sfdr_dbc(tone(11), 600)
    with pytest.raises(LinearityError):
        linearity.sfdr_dbc(np.r_[tone(11)[:-1], np.inf], 11)


# GRADIENTS AND ORDERS

def grid():
    rows, columns = np.divmod(np.arange(1024), 32)
    return rows + 1, columns + 1


def test_gradient_terms_share_their_largest_deviation():
    rows, columns = grid()
    x, y = linearity.element_centres(rows, columns)
    linear = linearity.gradient_shape(x, y, 0.7, 1.0, 0.0)
    quadratic = linearity.gradient_shape(x, y, 0.7, 0.0, 1.0)
    for term in (linear, quadratic):
        assert abs(term.mean()) < 1e-12
        assert np.max(np.abs(term)) == pytest.approx(1.0)
    # columns 7 um apart, rows 20.5 um apart
    assert x[1] - x[0] == pytest.approx(7.0)
    assert y[32] - y[0] == pytest.approx(20.5)


def test_trial_pitch_and_trunk_channel_move_the_centres():
    rows, columns = grid()
    x, y = linearity.element_centres(rows, columns, (13.7, 22.6, 64.2))
    assert x[1] - x[0] == pytest.approx(13.7)
    assert y[32] - y[0] == pytest.approx(22.6)
    # the channel lies between columns 16 and 17 only
    assert x[16] - x[15] == pytest.approx(13.7 + 64.2)
    assert x[31] - x[16] == pytest.approx(15 * 13.7)
    assert abs(x.mean()) < 1e-9 and abs(y.mean()) < 1e-9


@pytest.mark.parametrize("text, pitch", [("7,20.5", (7.0, 20.5, 0.0)), ("13.7,22.6,64.2", (13.7, 22.6, 64.2))])
def test_pitch_from_its_text(text, pitch):
    assert run_model.read_pitch(text) == pytest.approx(pitch)


@pytest.mark.parametrize("text", ["7", "7,x", "7,20.5,1,2", "0,20.5", "7,20.5,-1", "7,nan"])
def test_garbled_pitch_fails(text):
    with pytest.raises(run_model.ModelError):
        run_model.read_pitch(text)


def test_sequential_order_follows_the_gradient_axis():
    rows, columns = grid()
    x, y = linearity.element_centres(rows, columns)
    along_columns = linearity.sequential_buses(x, y, 0.0)
    # along x, source 1 takes the 16 leftmost elements: half of column 1
    assert set(columns[along_columns == 0]) == {1}
    assert set(columns[along_columns == 1]) == {1}
    assert set(columns[along_columns == 2]) == {2}
    reversed_axis = linearity.sequential_buses(x, y, math.pi)
    assert set(columns[reversed_axis == 0]) == {32}


def test_source_64_split_in_sequential_order():
    buses = linearity.buses_from_order(np.arange(1024))
    assert list(buses[1008:1024]) == [63, 64, 64, 65, 65, 65, 65] + [66] * 8 + [67]
    assert np.array_equal(np.bincount(buses), linearity.BUS_WEIGHTS)
    with pytest.raises(LinearityError):
        linearity.buses_from_order(np.r_[np.arange(1023), 0])


def test_row_major_and_random_walk_orders():
    rows, columns = grid()
    row_major = linearity.row_major_buses(rows, columns)
    assert set(rows[row_major == 0]) == {1} and set(columns[row_major == 0]) == set(range(1, 17))
    walk = linearity.random_walk_buses(rows, columns, 7)
    for bus in range(63):
        tile_rows, tile_columns = rows[walk == bus], columns[walk == bus]
        assert np.ptp(tile_rows) == 3 and np.ptp(tile_columns) == 3
    assert np.array_equal(walk, linearity.random_walk_buses(rows, columns, 7))


def test_sequential_scale_gives_the_target_inl():
    rows, columns = grid()
    x, y = linearity.element_centres(rows, columns)
    for angle in (0.3, 2.0, 4.0):
        shape = linearity.gradient_shape(x, y, angle)
        sequential = linearity.sequential_buses(x, y, angle)
        scale = linearity.sequential_scale(shape, sequential, 4.0)
        staircase = linearity.outp_current_staircase(scale * shape, sequential)[0]
        inl, _ = linearity.worst_linearity(staircase)
        assert inl[0] == pytest.approx(4.0, rel=1e-9)


def test_staircase_of_ideal_elements_is_the_code():
    buses = linearity.buses_from_order(np.arange(1024))
    staircase = linearity.outp_current_staircase(np.zeros(1024), buses)[0]
    assert np.allclose(staircase, CODES)
