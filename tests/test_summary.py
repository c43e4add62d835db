import pytest

from luzsum import summary

LIMITS = """kind = "models"
[[spec]]
name = "gain"
figure = "b.gain"
min = 60.0
unit = "deg"
about = "phase margin"
[[spec]]
name = "error"
figure = "b.error"
max = 1.0
unit = "%"
about = "error"
[[spec]]
name = "later"
figure = "c.x"
max = 1.0
"""


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_value_is_taken_in_either_order(tmp_path, order):
    values = [("gain", "tt", "70", "deg"), ("gain", "ss_cold", "62", "deg"), ("error", "tt", "0.3", "%"), ("error", "ff_hot", "0.8", "%")]
    lines = ["row,where,value,unit,netlist"]
    for pair in (values[0:2], values[2:4]):
        for index in order:
            lines.append(",".join(pair[index]) + ",configured")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    rows = {row[0]: row for row in summary.worst_rows(tmp_path / "values.csv", tmp_path / "limits.toml")}
    assert rows["gain"][3] == "62" and rows["gain"][5] == "ss_cold"
    assert rows["error"][3] == "0.8" and rows["error"][5] == "ff_hot"
    assert rows["later"][3] == "not measured"


def test_readme_without_markers_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "README.md").write_text("no markers\n")
    assert summary.main(["--config", str(tmp_path / "values.csv"), str(tmp_path / "limits.toml"),
                         "--readme", str(tmp_path / "README.md")]) == 1


def test_rows_of_several_files_and_configurations(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text('[[spec]]\nname = "margin"\nfigure = "b.error"\nmax = 0.5\nstretch = true\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nmargin,tt,0.7,%,extracted\n")
    (tmp_path / "core.toml").write_text('[[spec]]\nname = "core"\nfigure = "c.e"\nmax = 1.0\n')
    (tmp_path / "core.csv").write_text("row,where,value,unit,netlist\ncore,ss_cold,0.4,%,extracted\ncore,ff_hot,0.6,%,extracted\n")
    (tmp_path / "README.md").write_text(f"top\n{summary.BEGIN}\nold\n{summary.END}\nbottom\n")
    assert summary.main(["--config", str(tmp_path / "values.csv"), f"{tmp_path / 'limits.toml'},{tmp_path / 'own.toml'}",
                         "--config", str(tmp_path / "core.csv"), str(tmp_path / "core.toml"),
                         "--readme", str(tmp_path / "README.md")]) == 0
    text = (tmp_path / "README.md").read_text()
    assert "| margin (stretch) |  | at most 0.5 | 0.7 |  | tt | extracted |" in text
    assert "| core |  | at most 1.0 | 0.6 |  | ff_hot | extracted |" in text
    assert "| later |" in text and "\nold\n" not in text and text.endswith("bottom\n")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,seventy,deg,extracted\n")
    with pytest.raises(ValueError):
        summary.worst_rows(tmp_path / "values.csv", [tmp_path / "limits.toml"])
