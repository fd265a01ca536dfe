import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_results import assert_fails, figures, write_dat

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
sys.path.insert(0, str(POST))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import stimulus  # noqa: E402
import tone  # noqa: E402

PERIOD = 10e-9
TAU = 0.1e-9
VCM = 0.9
AMPLITUDE = 0.5
RECORD = stimulus.tone_record_codes()
CODES = stimulus.tone_codes()
PREROLL = stimulus.TONE_PREROLL
FIRST_EDGE = stimulus.edge_ns(0) * 1e-9
STOP = stimulus.stop_ns(CODES) * 1e-9
CLEAN_LOG = "Initial Transient Solution\nNo. of Data Rows : 100\n"


# SYNTHETIC RUNS

def record_phase(order=1, cycles=stimulus.TONE_CYCLES):
    """Phase of each driven word, the pre-roll continuing the record backwards."""
    n = np.arange(len(CODES)) - PREROLL
    return order * (2 * np.pi * cycles * n / len(RECORD) + stimulus.TONE_PHASE)


def code_levels():
    return AMPLITUDE * (np.array(CODES) - 511.5) / 511.5


def sine_levels(harmonics=(), cycles=stimulus.TONE_CYCLES):
    """A pure tone with (order, dBc, phase) harmonics added."""
    levels = AMPLITUDE * np.sin(record_phase(1, cycles))
    for order, level_dbc, phase in harmonics:
        levels += AMPLITUDE * 10 ** (level_dbc / 20) * np.sin(record_phase(order, cycles) + phase)
    return levels


def glitch_areas(levels, scale):
    """Area of each word's glitch, scale x |x'| with x the level over the amplitude."""
    x = levels / AMPLITUDE
    step = np.abs(np.diff(np.r_[x[-1], x]))
    return scale * x * step


def time_grid(shift):
    # Fine points after each edge and coarse ones elsewhere, as an adaptive step would give
    edges = FIRST_EDGE + shift + PERIOD * np.arange(-4, len(CODES) + 2)
    fine = (edges[:, None] + np.arange(-5, 251)[None, :] * 10e-12).ravel()
    coarse = np.arange(0.0, STOP + 15e-9, 0.2e-9) + 7e-12
    grid = np.unique(np.concatenate(([0.0], fine, coarse)))
    return grid[(grid >= 0) & (grid <= STOP + 15e-9)]


def waveform(time, levels, glitches=None, shift=0.0, glitch_width=1e-9, glitch_delay=0.2e-9):
    """Differential output: each level reached exponentially from its clock edge, plus a triangular glitch."""
    local = time - FIRST_EDGE - shift
    word = np.floor(local / PERIOD).astype(int)
    since = local - word * PERIOD
    before = word < 0
    index = np.clip(word, 0, len(levels) - 1)
    previous = np.clip(word - 1, 0, len(levels) - 1)
    vdiff = levels[index] + (levels[previous] - levels[index]) * np.exp(-since / TAU)
    vdiff[before] = levels[0]
    if glitches is not None:
        height = 2 * glitches[index] / glitch_width
        rise = np.clip((since - glitch_delay) / (glitch_width / 2), 0, None)
        shape = np.clip(1 - np.abs(rise - 1), 0, None)
        vdiff += np.where(before, 0.0, height * shape)
    return vdiff


def clock(time, shift=0.0, period=PERIOD):
    phase = 2 * np.pi * (time - FIRST_EDGE - shift) / period
    return 0.4 * np.tanh(20 * np.sin(phase))


def columns(time, vdiff, clock_diff, reset_high_at_zero=False, shift=0.0):
    release = -1.0 if reset_high_at_zero else 22.5e-9 + shift
    return {
        "time": time,
        "v(outp)": VCM - vdiff / 2,
        "v(outn)": VCM + vdiff / 2,
        "v(clkp)": 0.9 + clock_diff / 2,
        "v(clkn)": 0.9 - clock_diff / 2,
        "v(dvdd)": np.full_like(time, 1.8),
        "v(rst_n)": np.where(time > release, 1.8, 0.0),
    }


def make_run(folder, levels, glitches=None, shift=0.0, clock_period=PERIOD, swap=False,
             reset_high_at_zero=False):
    folder.mkdir(parents=True, exist_ok=True)
    time = time_grid(shift)
    vdiff = waveform(time, levels, glitches, shift)
    data = columns(time, vdiff, clock(time, shift, clock_period), reset_high_at_zero, shift)
    if swap:
        data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
    write_dat(folder / "tone.dat", data)
    (folder / "tone.codes").write_text(stimulus.generate()["tone.codes"])
    (folder / "run.log").write_text(CLEAN_LOG)
    return folder


def run_post(folder):
    command = [sys.executable, str(POST / "tone.py"), "--dir", str(folder),
               "--codes", str(folder / "tone.codes")]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def mixed_levels():
    return sine_levels([(2, -60.0, 0.3), (5, -65.0, 1.1)])


def mixed_glitches(levels):
    return glitch_areas(levels, 1.0e-10)


# KNOWN SPECTRA

def test_known_hd3_from_integrals(tmp_path):
    levels = sine_levels([(3, -55.0, 0.4)])
    result = figures(run_post(make_run(tmp_path, levels)))
    assert result["hd3_dbc"] == pytest.approx(-55.0, abs=0.5)
    assert result["sfdr_dbc"] == pytest.approx(55.0, abs=0.5)
    assert result["worst_spur_bin"] == 21
    assert result["hd2_dbc"] < -90 and result["hd5_dbc"] < -90
    assert result["fundamental_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=0.01)


def test_known_harmonics_each_in_its_folded_bin(tmp_path):
    levels = sine_levels([(2, -62.0, 0.0), (5, -58.0, 0.7)])
    result = figures(run_post(make_run(tmp_path, levels)))
    assert result["hd2_dbc"] == pytest.approx(-62.0, abs=0.5)
    assert result["hd5_dbc"] == pytest.approx(-58.0, abs=0.5)
    assert result["hd3_dbc"] < -90
    assert result["worst_spur_bin"] == 29
    assert result["sfdr_dbc"] == pytest.approx(58.0, abs=0.5)


def test_ideal_codes_figures(tmp_path):
    result = figures(run_post(make_run(tmp_path, code_levels())))
    assert result["sfdr_ideal_dbc"] == pytest.approx(72.76, abs=0.01)
    assert result["sfdr_settled_dbc"] == pytest.approx(result["sfdr_ideal_dbc"], abs=0.01)
    assert result["sfdr_dbc"] == pytest.approx(result["sfdr_ideal_dbc"], abs=0.1)


def expected_areas(levels, glitches):
    """Each record period's area: level, settling tail and glitch."""
    areas = levels * PERIOD + np.diff(np.r_[levels[0], levels]) * -TAU + glitches
    return areas[PREROLL:]


def test_glitch_area_seen_by_integrals_only(tmp_path):
    levels = code_levels()
    glitches = glitch_areas(levels, 1.5e-10)
    result = figures(run_post(make_run(tmp_path, levels, glitches)))
    expected = tone.spur_figures(expected_areas(levels, glitches), 7)
    assert expected["hd3_dbc"] == pytest.approx(-46.3, abs=0.5)
    assert result["hd3_dbc"] == pytest.approx(expected["hd3_dbc"], abs=0.05)
    assert result["hd5_dbc"] == pytest.approx(expected["hd5_dbc"], abs=0.2)
    assert result["sfdr_dbc"] < 50
    assert result["hd3_dbc"] > result["hd3_settled_dbc"] + 20
    assert result["sfdr_settled_dbc"] == pytest.approx(result["sfdr_ideal_dbc"], abs=0.01)
    assert result["hd3_settled_dbc"] == pytest.approx(result["hd3_ideal_dbc"], abs=0.01)


@pytest.mark.parametrize("fraction", [0.37, 0.71])
def test_record_started_at_a_fraction_of_a_period(tmp_path, fraction):
    levels = mixed_levels()
    glitches = mixed_glitches(levels)
    aligned = figures(run_post(make_run(tmp_path / "aligned", levels, glitches)))
    shifted = figures(run_post(make_run(tmp_path / "shifted", levels, glitches, shift=fraction * PERIOD)))
    for name in ("sfdr_dbc", "hd2_dbc", "hd3_dbc", "hd5_dbc"):
        assert shifted[name] == pytest.approx(aligned[name], abs=0.1), name
    assert aligned["hd3_dbc"] > -60 and aligned["hd2_dbc"] > -70 and aligned["hd5_dbc"] > -75


# WINDOWS AND BINS

def synthetic_waves(levels, glitches):
    time = time_grid(0.0)
    data = columns(time, waveform(time, levels, glitches), clock(time))
    return {measure.column_key(name): values for name, values in data.items()}


def test_double_length_windows_change_the_answer():
    levels = mixed_levels()
    waves = synthetic_waves(levels, mixed_glitches(levels))
    words, _ = measure.read_codes(ROOT / "benches" / "stim" / "tone.codes")
    bounds = tone.clock_bounds(waves, words)
    vdiff = measure.vdiff(waves)
    right = tone.spur_figures(measure.period_integrals(waves["time"], vdiff, bounds), 7)

    # The same tone over 32 windows of two periods sits in bin 7 of 32
    wide = tone.spur_figures(measure.period_integrals(waves["time"], vdiff, bounds[::2]), 7)
    assert abs(wide["hd3_dbc"] - right["hd3_dbc"]) > 3


def test_wrong_bin_is_refused():
    levels = mixed_levels()
    waves = synthetic_waves(levels, mixed_glitches(levels))
    words, _ = measure.read_codes(ROOT / "benches" / "stim" / "tone.codes")
    areas = measure.period_integrals(waves["time"], measure.vdiff(waves), tone.clock_bounds(waves, words))
    assert tone.spur_figures(areas, 7)["sfdr_dbc"] > 40
    with pytest.raises(measure.MeasureError, match="bin 7"):
        tone.spur_figures(areas, 14)


def test_harmonic_bins_fold():
    assert [tone.harmonic_bin(order, 7, 64) for order in (2, 3, 5)] == [14, 21, 29]
    assert tone.harmonic_bin(3, 13, 128) == 39
    for order in (3, 4):
        with pytest.raises(measure.MeasureError):
            tone.harmonic_bin(order, 16, 64)


def test_worst_spur_in_both_orders():
    n = np.arange(64)
    base = np.sin(2 * np.pi * 7 * n / 64)
    low = base + 10 ** (-60 / 20) * np.sin(2 * np.pi * 21 * n / 64) + 10 ** (-66 / 20) * np.sin(2 * np.pi * 29 * n / 64)
    high = base + 10 ** (-66 / 20) * np.sin(2 * np.pi * 21 * n / 64) + 10 ** (-60 / 20) * np.sin(2 * np.pi * 29 * n / 64)
    first = tone.spur_figures(low, 7)
    second = tone.spur_figures(high, 7)
    assert first["worst_spur_bin"] == 21 and second["worst_spur_bin"] == 29
    assert first["sfdr_dbc"] == pytest.approx(60.0, abs=1e-6)
    assert second["sfdr_dbc"] == pytest.approx(60.0, abs=1e-6)


def test_clock_at_twice_the_period_is_refused(tmp_path):
    result = run_post(make_run(tmp_path, mixed_levels(), clock_period=2 * PERIOD))
    assert_fails(result)
    assert "clock" in result.stderr


def test_clock_at_half_the_period_is_refused(tmp_path):
    result = run_post(make_run(tmp_path, mixed_levels(), clock_period=PERIOD / 2))
    assert_fails(result)
    assert "clock" in result.stderr


# REFUSED RUNS

def test_outputs_swapped_are_refused(tmp_path):
    result = run_post(make_run(tmp_path, mixed_levels(), swap=True))
    assert_fails(result)
    assert "swapped" in result.stderr


def test_fundamental_away_from_the_codes_is_refused(tmp_path):
    result = run_post(make_run(tmp_path, sine_levels(cycles=9)))
    assert_fails(result)
    assert "bin 9" in result.stderr and "bin 7" in result.stderr


def test_reset_high_at_the_operating_point_is_refused(tmp_path):
    result = run_post(make_run(tmp_path, code_levels(), reset_high_at_zero=True))
    assert_fails(result)
    assert "RST_N is high at the operating point" in result.stderr


def garble_dat(folder):
    lines = (folder / "tone.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "tone.dat").write_text("\n".join(lines) + "\n")


def drop_clock(folder):
    text = (folder / "tone.dat").read_text().replace("v(clkp)", "v(clkq)", 1)
    (folder / "tone.dat").write_text(text)


def truncate_dat(folder):
    lines = (folder / "tone.dat").read_text().splitlines()
    (folder / "tone.dat").write_text("\n".join(lines[: len(lines) * 9 // 10]) + "\n")


def garble_codes(folder):
    text = (folder / "tone.codes").read_text().replace("\n20,", "\n20x,", 1)
    (folder / "tone.codes").write_text(text)


def gap_in_codes(folder):
    lines = (folder / "tone.codes").read_text().splitlines()
    del lines[20]
    (folder / "tone.codes").write_text("\n".join(lines) + "\n")


def remove(name):
    return lambda folder: (folder / name).unlink()


@pytest.mark.parametrize("damage", [
    remove("tone.dat"), remove("tone.codes"), remove("run.log"), garble_dat, drop_clock, truncate_dat,
    garble_codes, gap_in_codes,
], ids=["no_dat", "no_codes", "no_log", "garbled_dat", "no_clock", "short_dat", "garbled_codes",
        "missing_word"])
def test_damaged_inputs_are_refused(tmp_path, damage):
    folder = make_run(tmp_path, code_levels())
    damage(folder)
    assert_fails(run_post(folder))


def test_failed_operating_point_in_log_is_refused(tmp_path):
    folder = make_run(tmp_path, code_levels())
    (folder / "run.log").write_text("Warning: transient op started\n")
    assert_fails(run_post(folder))


def test_periods_only_prints_the_count_and_mean(tmp_path):
    folder = make_run(tmp_path, code_levels())
    command = [sys.executable, str(POST / "tone.py"), "--dir", str(folder),
               "--codes", str(folder / "tone.codes"), "--periods-only"]
    result = figures(subprocess.run(command, capture_output=True, text=True, cwd=ROOT))
    assert result["periods"] == len(RECORD)
    expected = np.mean(code_levels()[PREROLL:]) * 1e3
    assert result["period_mean_mv"] == pytest.approx(expected, abs=0.05)
