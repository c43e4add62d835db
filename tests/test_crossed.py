import pytest

from luzsum import crossed

CONFIG = """
kind = "models"
[[corner]]
name = "hot"
[[corner]]
name = "cold"
[[spec]]
name = "ron"
figure = "switches.ron"
max = 20
unit = "kOhm"
about = "switch resistance"
[[spec]]
name = "margin"
figure = "buffer.margin"
min = 60
about = "phase margin"
"""


def write(tmp_path, values):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in values))
    record = tmp_path / "record.md"
    record.write_text(f"Notes.\n\n{crossed.BEGIN}\nold\n{crossed.END}\n\nMore notes.\n")
    return ["--config", str(config), "--values", str(table), "--record", str(record)], record


def test_worst_of_each_corner_in_both_orders(tmp_path):
    for values in ([("margin", "hot temp=-20", 72.0), ("margin", "hot temp=100", 61.0)],
                   [("margin", "hot temp=100", 61.0), ("margin", "hot temp=-20", 72.0)]):
        rows, corners = crossed.limits(write(tmp_path, values)[0][1])
        found = crossed.values(tmp_path / "values.csv")
        text, _ = crossed.table(rows, corners, found)
        assert "| phase margin | at least 60 | 61 |" in text


def test_misses_and_gaps_are_listed(tmp_path, capsys):
    arguments, record = write(tmp_path, [("ron", "hot", 19.5), ("ron", "cold", 24.1), ("margin", "hot", 59.0)])
    assert crossed.main(arguments) == 0
    text = record.read_text()
    assert text.startswith("Notes.") and text.rstrip().endswith("More notes.") and "\nold\n" not in text
    assert "| switch resistance | at most 20 kOhm | 19.5 | **24.1** missed |" in text
    printed = capsys.readouterr().out
    assert "ron at cold: missed with 24.1" in printed
    assert "margin at hot: missed with 59" in printed
    assert "margin at cold: not measured" in printed
    assert "crossed_misses = 3" in printed


def test_garbled_values_fail(tmp_path):
    arguments, _ = write(tmp_path, [("ron", "hot", "twelve")])
    assert crossed.main(arguments) == 1


def test_missing_values_fail(tmp_path):
    arguments, _ = write(tmp_path, [])
    (tmp_path / "values.csv").unlink()
    assert crossed.main(arguments) == 1


def test_record_without_markers_fails(tmp_path):
    arguments, record = write(tmp_path, [("ron", "hot", 1.0)])
    record.write_text("no markers\n")
    assert crossed.main(arguments) == 1
