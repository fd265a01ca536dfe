import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import tables  # noqa: E402

VDD = 1.8


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def device_columns(scale=1.0):
    """Every device at 50 uA, gm 0.5 mS, gds 5 uS, Vdsat 0.2 V, Vth 0.5 V."""
    vgs = np.linspace(0.0, 1.8, 4)
    columns = {"v-sweep": vgs}
    for kind, prefix in tables.DEVICE_PREFIXES.items():
        for index in range(len(tables.LENGTHS_UM)):
            values = {"id": 50e-6 * scale, "gm": 5e-4, "gds": 5e-6, "vdsat": 0.2, "vth": 0.5}
            for parameter, value in values.items():
                columns[tables.probe(prefix, index, kind, parameter)] = np.full(len(vgs), value)
    return columns


def ramp(time, start, duration, rising):
    fraction = np.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


# DATA FILES

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write_wrdata(path, {"time": np.array([0.0, 1.0, 2.0]), "v(out1)": np.array([0.0, 0.9, 1.8])})
    data = tables.read_wrdata(path)
    assert data["v(out1)"][1] == pytest.approx(0.9)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("body", [
    "time v(a)\n0 0\n1 x\n",
    "time v(a)\n0 0\n1\n",
    "time v(a)\n0 0\n1 nan\n",
    "time v(a)\n0 0\n",
    "time time\n0 0\n1 1\n",
])
def test_garbled_wrdata_fails(tmp_path, body):
    path = tmp_path / "bad.dat"
    path.write_text(body)
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path)


# DEVICE TABLES

@pytest.mark.parametrize("kind", list(tables.DEVICE_PREFIXES))
def test_device_figures(tmp_path, kind):
    path = tmp_path / "devices.dat"
    write_wrdata(path, device_columns())
    rows = tables.device_rows(tables.read_wrdata(path), kind)
    assert len(rows) == 4 * len(tables.LENGTHS_UM)
    assert [row["l_um"] for row in rows[::4]] == list(tables.LENGTHS_UM)
    row = rows[1]
    assert row["vgs_v"] == pytest.approx(0.6)
    assert row["id_ua_per_um"] == pytest.approx(10.0)
    assert row["gm_id_per_v"] == pytest.approx(10.0)
    assert row["gds_id_per_v"] == pytest.approx(0.1)
    assert row["vdsat_v"] == pytest.approx(0.2)
    assert row["vth_v"] == pytest.approx(0.5)


def test_negative_drain_current_fails():
    with pytest.raises(tables.TableError, match="wrong sign"):
        tables.device_rows(device_columns(scale=-1.0), "nfet_01v8")


def test_falling_gate_sweep_fails():
    columns = device_columns()
    columns["v-sweep"] = columns["v-sweep"][::-1].copy()
    with pytest.raises(tables.TableError, match="does not rise"):
        tables.device_rows(columns, "pfet_01v8")


def test_missing_probe_fails():
    columns = device_columns()
    del columns[tables.probe("xp", 4, "pfet_01v8", "gds")]
    with pytest.raises(tables.TableError, match="missing column"):
        tables.device_rows(columns, "pfet_01v8")


def test_unknown_device_fails():
    with pytest.raises(tables.TableError, match="unknown device"):
        tables.device_rows(device_columns(), "nfet_g5v0d10v5")


# INVERTER TABLE

def test_crossing_of_a_ramp():
    time = np.linspace(0.0, 10.0, 11)
    values = np.linspace(0.0, 1.0, 11)
    assert tables.crossing(time, values, 0.25, True) == pytest.approx(2.5)
    with pytest.raises(tables.TableError, match="no falling crossing"):
        tables.crossing(time, values, 0.25, False)


def test_crossing_after_start():
    time = np.linspace(0.0, 4.0, 401)
    values = np.where(time < 2.0, time, 4.0 - time)
    assert tables.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert tables.crossing(time, values, 0.5, False, start=1.0) == pytest.approx(3.5)


@pytest.mark.parametrize("fall_delay, rise_delay", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_inverter_delays(fall_delay, rise_delay):
    time = np.arange(0.0, 3e-9, 0.5e-12)
    vin = ramp(time, 1e-9, 20e-12, True) - VDD + ramp(time, 2e-9, 20e-12, False)
    # output edges of 100 ps rising and 50 ps falling, centred on the delays
    vout = np.where(time < 1.5e-9,
                    ramp(time, 1e-9 + 10e-12 + fall_delay - 25e-12, 50e-12, False),
                    ramp(time, 2e-9 + 10e-12 + rise_delay - 50e-12, 100e-12, True))
    row = tables.inverter_row(time, vin, vout, 4)
    assert row["fanout"] == 4
    assert row["fall_delay_ps"] == pytest.approx(fall_delay * 1e12, abs=0.1)
    assert row["rise_delay_ps"] == pytest.approx(rise_delay * 1e12, abs=0.1)
    assert row["fall_transition_ps"] == pytest.approx(30.0, abs=0.1)
    assert row["rise_transition_ps"] == pytest.approx(60.0, abs=0.1)


def test_output_that_never_switches_fails():
    time = np.arange(0.0, 3e-9, 1e-12)
    vin = ramp(time, 1e-9, 20e-12, True)
    with pytest.raises(tables.TableError, match="no falling crossing"):
        tables.inverter_row(time, vin, np.full(len(time), VDD), 1)


# DECKS AND RUNS

def test_decks_hold_every_length_and_fanout(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    devices = tables.device_deck(library)
    assert f".lib {library} tt" in devices
    for length in tables.LENGTHS_UM:
        assert f"sky130_fd_pr__nfet_01v8 w=5.0 l={length} " in devices
        assert f"sky130_fd_pr__pfet_01v8 w=5.0 l={length} " in devices
    inverter = tables.inverter_deck(library)
    assert inverter.count("out4 vdd 0 inverter") == 1
    assert inverter.count("XLOAD4L") == 4
    assert inverter.count("XLOAD1L") == 1


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.TableError, match="PDK_ROOT"):
        tables.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match="missing model library"):
        tables.model_library()


def test_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\n.control\nop\nwrdata broken.dat v(nowhere)\n.endc\n.end\n")
    with pytest.raises(tables.TableError):
        tables.run_ngspice(deck, tmp_path)
