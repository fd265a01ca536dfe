import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ABOUT = "current sunk through OUTP with every source steered to it, read through an ammeter (transistors)"


def write_run(folder, values, status="met on the schematic"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"fullscale_outp,{corner},{value},mA,schematic" for corner, value in values.items()]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "table.md").write_text(
        HEADER + f"| {ABOUT} | at least 9.8, at most 10.2 | 9.9 | mA | x | 9.9 | 10 | {status} |\n")
    return folder


def table(folder, corners):
    return crossings_table.table_lines("benches/crossings.toml", folder, corners)


@pytest.mark.parametrize("first, second", [(9.91, 10.05), (10.05, 9.91)])
def test_values_land_in_their_corner_columns(tmp_path, first, second):
    folder = write_run(tmp_path, {"ss_cold_rlow": first, "ff_hot_1v62": second}, status="missed")
    lines = table(folder, ["ss_cold_rlow", "ff_hot_1v62"])
    assert lines[0].startswith("| row | limit | ss_cold_rlow | ff_hot_1v62 |")
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert cells[0] == "fullscale_outp"
    assert cells[2:4] == [f"{first:.4g}", f"{second:.4g}"]
    assert cells[-1] == "missed"


def test_corner_not_run_is_said(tmp_path):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99})
    lines = table(folder, ["ss_cold_rlow", "ff_hot_1v62"])
    assert "not run" in lines[2]


def test_unknown_corner_fails(tmp_path):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99})
    with pytest.raises(crossings_table.TableError):
        table(folder, ["hot_and_wet"])


def test_missing_values_fail(tmp_path):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99})
    (folder / "values.csv").unlink()
    with pytest.raises(crossings_table.TableError):
        table(folder, ["ss_cold_rlow"])


def test_garbled_inputs_fail(tmp_path):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99})
    (folder / "values.csv").write_text("row,where,value,unit\nfullscale_outp,ss_cold_rlow,ten,mA\n")
    with pytest.raises(crossings_table.TableError):
        table(folder, ["ss_cold_rlow"])
    folder = write_run(tmp_path / "second", {"ss_cold_rlow": 9.99})
    with (folder / "table.md").open("a") as handle:
        handle.write("| a | b |\n")
    with pytest.raises(crossings_table.TableError):
        table(folder, ["ss_cold_rlow"])


def test_command_fails_without_a_run(tmp_path):
    assert crossings_table.main(["--spec", str(tmp_path / "none"), "--corners", "ss_cold_rlow"]) == 1


def write_log(folder, bench, corner, text):
    log = folder / bench / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


@pytest.mark.parametrize("first, second", [(1.152, 1.243), (1.243, 1.152)])
def test_printed_figures_land_in_their_corner_columns(tmp_path, first, second):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99, "ff_hot_1v62": 9.98})
    write_log(folder, "bias", "ss_cold_rlow", f"vbn_v = 8.3e-01\nvcas_v = {first:.10e}\n")
    write_log(folder, "bias", "ff_hot_1v62", f"vcas_v = {second:.10e}\nvbn_v = 8.1e-01\n")
    lines = crossings_table.table_lines("benches/crossings.toml", folder, ["ss_cold_rlow", "ff_hot_1v62"],
                                        ["bias.vcas_v"])
    cells = [cell.strip() for cell in lines[-1].strip("|").split("|")]
    assert cells[0] == "bias.vcas_v"
    assert cells[2:4] == [f"{first:.4g}", f"{second:.4g}"]
    assert cells[-1] == "information"


def test_printed_figure_of_a_bench_not_run_is_said(tmp_path):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99})
    write_log(folder, "bias", "ss_cold_rlow", "vcas_v = 1.2\n")
    lines = crossings_table.table_lines("benches/crossings.toml", folder, ["ss_cold_rlow", "ff_hot_1v62"],
                                        ["bias.vcas_v"])
    assert "not run" in lines[-1]
    with pytest.raises(crossings_table.TableError):
        crossings_table.table_lines("benches/crossings.toml", folder, ["ss_cold_rlow"], ["startup.vcas_end_v"])


def test_printed_figure_missing_or_garbled_fails(tmp_path):
    folder = write_run(tmp_path, {"ss_cold_rlow": 9.99})
    write_log(folder, "bias", "ss_cold_rlow", "vbn_v = 0.8\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table_lines("benches/crossings.toml", folder, ["ss_cold_rlow"], ["bias.vcas_v"])
    write_log(folder, "bias", "ss_cold_rlow", "vcas_v = high\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table_lines("benches/crossings.toml", folder, ["ss_cold_rlow"], ["bias.vcas_v"])
    with pytest.raises(crossings_table.TableError):
        crossings_table.table_lines("benches/crossings.toml", folder, ["ss_cold_rlow"], ["vcas_v"])
