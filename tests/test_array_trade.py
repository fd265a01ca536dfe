import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import array_trade  # noqa: E402
from array_trade import Outline, TradeError  # noqa: E402

TODAY = Outline(7.0, 20.5)


# TRACK LENGTHS

def test_lengths_with_the_trunks_at_the_left_edge():
    lengths = array_trade.bus_lengths({(1, 1): "S1", (2, 2): "S2"}, TODAY)
    # S1 in column 1 on met2 runs from 9.5 um to its trunk at -1.5 um, S2 in column 2 on met3 to -2.4 um
    assert lengths["S1"] == pytest.approx((11.0, 0.0, 28.3))
    assert lengths["S2"] == pytest.approx((0.0, 18.9, 48.8))


def test_lengths_with_a_trunk_channel_in_the_middle():
    lengths = array_trade.bus_lengths({(1, 1): "S1", (2, 2): "S2"}, Outline(7.0, 20.5, centre_trunks=True))
    # the channel starts at 14 um and holds the trunks from 15.5 um; column 2 lies beyond its 64.2 um
    assert TODAY.channel() == 0.0
    assert Outline(7.0, 20.5, True).channel() == pytest.approx(64.2)
    assert lengths["S1"] == pytest.approx((6.0, 0.0, 28.3))
    assert lengths["S2"] == pytest.approx((0.0, 64.3, 48.8))


def test_lengths_of_the_drawn_array():
    placement = array_trade.read_map(ROOT / "build" / "array" / "dac_array.map")
    lengths = array_trade.bus_lengths(placement, TODAY)
    tracks = sum(sum(lengths[bus][:2]) for bus in array_trade.UNARY) / 63
    # about 2,360 um of track a source, and S63's trunk 56 um further left than S1's on each of 16 tracks
    assert tracks == pytest.approx(2358, abs=5)
    columns = {bus: sum(col for (_, col), port in placement.items() if port == bus) for bus in ("S1", "S63")}
    difference = sum(lengths["S63"][:2]) - sum(lengths["S1"][:2]) - 7.0 * (columns["S63"] - columns["S1"])
    assert difference == pytest.approx(16 * 62 * 0.9)


# CAPACITANCE PER UM

def synthetic_wiring(track_f_per_um=0.3e-15, pair_f=50e-15):
    lengths = {bus: (100.0 + 10 * index, 120.0 + 5 * index, 500.0) for index, bus in enumerate(array_trade.UNARY)}
    pairs = {tuple(sorted((a, b))): pair_f for a, b in zip(array_trade.PORTS, array_trade.PORTS[1:])}
    totals = {bus: track_f_per_um * sum(lengths[bus][:2]) + 2 * pair_f for bus in array_trade.UNARY}
    return totals, pairs, lengths


def test_fit_recovers_track_and_trunk_capacitance():
    totals, pairs, lengths = synthetic_wiring()
    fit = array_trade.fit_capacitance(totals, pairs, lengths)
    assert fit["track_f_per_um"] == pytest.approx(0.3e-15)
    assert fit["trunk_f_per_um"] == pytest.approx(0.2e-15)
    assert fit["track_spread"] == pytest.approx(0.0, abs=1e-9)


def test_fit_without_a_bus_fails():
    totals, pairs, lengths = synthetic_wiring()
    del totals["S40"]
    with pytest.raises(TradeError, match="S40"):
        array_trade.fit_capacitance(totals, pairs, lengths)


def test_bus_scale_follows_the_lengths():
    totals, pairs, lengths = synthetic_wiring()
    fit = array_trade.fit_capacitance(totals, pairs, lengths)
    doubled = {bus: tuple(2 * value for value in values) for bus, values in lengths.items()}
    assert array_trade.bus_scale(fit, lengths, doubled) == pytest.approx(2.0)
    longer_tracks = {bus: (2 * values[0], 2 * values[1], values[2]) for bus, values in lengths.items()}
    scale = array_trade.bus_scale(fit, lengths, longer_tracks)
    assert 1.0 < scale < 2.0
    # halving the tracks' capacitance per um undoes their doubling
    assert array_trade.bus_scale(fit, lengths, longer_tracks, track_factor=0.5) == pytest.approx(1.0)


def test_bus_wiring_of_an_extracted_netlist():
    text = ".subckt dac_array S1 S2 S3 AVSS\nC1 S1 AVSS 1f\nC2 S1 S2 2f\nC3 S2 S1 0.5f\nC4 S3 VBN 3e-15\n.ends\n"
    totals, pairs = array_trade.bus_wiring(text)
    assert totals["S1"] == pytest.approx(3.5e-15) and totals["S3"] == pytest.approx(3e-15)
    assert pairs[("S1", "S2")] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("text", [".subckt dac_array S1\nC1 S1 AVSS 1x\n.ends\n", "C1 S1 AVSS 1f\n"])
def test_garbled_wiring_fails(text):
    with pytest.raises(TradeError):
        array_trade.bus_wiring(text)


# VERDICT

def figures(inl, sfdr, ccom=1.0):
    return {corner: {"inl_p99_lsb": i, "sfdr_10m_dbc": s, "ccom_pf": ccom}
            for corner, i, s in zip(array_trade.CORNERS, inl, sfdr)}


def test_worst_in_either_order():
    assert array_trade.worst([0.2, 0.4], True) == 0.4
    assert array_trade.worst([0.4, 0.2], True) == 0.4
    assert array_trade.worst([61.0, 65.0], False) == 61.0
    assert array_trade.worst([65.0, 61.0], False) == 61.0
    with pytest.raises(TradeError):
        array_trade.worst([], True)


def test_verdict_needs_every_corner():
    good = [0.28, 0.29, 0.27, 0.26, 0.28]
    assert array_trade.verdict(figures(good, [66, 66, 64, 67, 63.5], ccom=1.2)) == (True, [])
    chosen, reasons = array_trade.verdict(figures([0.28, 0.31, 0.27, 0.26, 0.28], [66] * 5))
    assert not chosen and reasons == ["INL 0.310 LSB"]
    chosen, reasons = array_trade.verdict(figures(good, [66, 66, 66, 66, 59.5]))
    assert not chosen and reasons[0] == "SFDR 59.5 dBc"


def test_verdict_holds_a_larger_common_node_to_the_margin():
    good = [0.28] * 5
    # the same 62 dBc passes at today's C_com and fails above it
    assert array_trade.verdict(figures(good, [62] * 5, ccom=1.05))[0]
    chosen, reasons = array_trade.verdict(figures(good, [62] * 5, ccom=1.10))
    assert not chosen and reasons == ["C_com 1.100 pF with SFDR 62.0 dBc"]


# RESULTS

def test_figures_of_a_run(tmp_path):
    folder = tmp_path / "spec" / "model_trial" / "tt"
    folder.mkdir(parents=True)
    lines = [f"{name} = {0.1 * index:g}" for index, name in enumerate(array_trade.FIGURES, start=1)]
    (folder / "command.log").write_text("\n".join(["noise line"] + lines) + "\n")
    result = array_trade.corner_figures(tmp_path, "tt")
    assert result["inl_p99_lsb"] == pytest.approx(0.2)
    with pytest.raises(TradeError, match="no model run at ss_hot"):
        array_trade.corner_figures(tmp_path, "ss_hot")
    (folder / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TradeError, match="switch_margin_1023_v"):
        array_trade.corner_figures(tmp_path, "tt")


def test_garbled_map_fails(tmp_path):
    path = tmp_path / "map.csv"
    path.write_text("row,col,port\n1,1,S1\n")
    with pytest.raises(TradeError):
        array_trade.read_map(path)
    with pytest.raises(TradeError):
        array_trade.read_map(tmp_path / "missing.csv")


def test_trial_arguments():
    trial = {"unit": "8.37,8.70,5", "switch_length": 0.5, "bus_scale": 1.23456, "pitch": "13.5,25.37,64.2"}
    assert array_trade.trial_arguments(trial) == ("--trial-unit 8.37,8.70,5 --switch-length 0.5 --bus-scale 1.2346 "
                                                  "--pitch 13.5,25.37,64.2")
    assert array_trade.trial_arguments({"bus_scale": 1.0, "pitch": "7,20.5"}) == "--bus-scale 1.0000 --pitch 7,20.5"


def test_trade_needs_todays_array_first(tmp_path, capsys):
    trials = tmp_path / "trials.json"
    trials.write_text('{"wider": {"unit": "8,8", "pitch_x": 10, "pitch_y": 23}}')
    arguments = ["all", "--trials", str(trials), "--map", "unused.map", "--out", str(tmp_path / "out")]
    assert array_trade.main(arguments) == 1
    trials.write_text('{"today": {"unit": "8,8", "pitch_x": 10, "pitch_y": 23}}')
    assert array_trade.main(arguments) == 1
    assert "needs a trial today" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text", ['{"Wide": {"pitch_x": 10, "pitch_y": 23}}', '{"wide": {"pitch_x": 10}}', "{"])
def test_garbled_trials_fail(tmp_path, text):
    path = tmp_path / "trials.json"
    path.write_text(text)
    with pytest.raises(TradeError):
        array_trade.read_trials(path)
