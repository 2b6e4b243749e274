import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_values_keep_least_and_greatest_of_each_corner_in_either_order(tmp_path):
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["gain_ratio"]["tt"][:2] == (31.956, 32.092)
    assert values["transfer_error"]["slow"][:2] == (0.157, 0.157)
    swapped = tmp_path / "values.csv"
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    swapped.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert datasheet.read_values(swapped)["gain_ratio"]["tt"][:2] == (31.956, 32.092)


def test_results_hold_every_row_at_its_corners():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    block = datasheet.results(table, datasheet.read_values(CASES / "datasheet_values.csv"), "run X")
    assert "| transfer error | at most 1 % of FS | 0.157 % of FS | slow |" in block
    assert "| gain_ratio |  | 31.96 to 32.09 |  |  | extracted |" in block
    assert "| transfer_error | % of FS | 0.05 | 0.157 | 0.09 | schematic |" in block
    text = datasheet.replace(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n", block)
    assert text.startswith("before\n") and text.endswith("after\n") and "old" not in text


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ntransfer_error,tt,lots,%,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(bad)
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(table)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace("no markers here", "block")


def test_two_spec_folders_give_one_table(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder in (first, second):
        folder.mkdir()
        (folder / "table.md").write_text((CASES / "datasheet_table.md").read_text())
    (first / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
    (second / "values.csv").write_text("row,where,value,unit,netlist\ncolumn_wakeup,tt,12.6,us,schematic\n")
    table, values = datasheet.gather([first, second])
    assert len(table) == 2 * len(datasheet.read_table(CASES / "datasheet_table.md"))
    assert values["column_wakeup"]["tt"][:2] == (12.6, 12.6) and "gain_ratio" in values
    (second / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gather([first, second])
