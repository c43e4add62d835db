import pytest

from luzsum import summary

LIMITS = """kind = "models"
[[spec]]
name = "gain"
figure = "buffer.gain"
min = 60.0
unit = "deg"
about = "phase margin"
[[spec]]
name = "error"
figure = "column.error"
max = 1.0
unit = "%"
about = "error"
[[spec]]
name = "later"
figure = "column.x"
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
    (tmp_path / "datasheet.md").write_text(f"{summary.BEGIN}\n{summary.END}\n")
    assert summary.main(["--config", str(tmp_path / "values.csv"), str(tmp_path / "limits.toml"),
                         "--readme", str(tmp_path / "README.md"), "--datasheet", str(tmp_path / "datasheet.md")]) == 1


def test_missing_datasheet_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "README.md").write_text(f"{summary.BEGIN}\n{summary.END}\n")
    assert summary.main(["--config", str(tmp_path / "values.csv"), str(tmp_path / "limits.toml"),
                         "--readme", str(tmp_path / "README.md"), "--datasheet", str(tmp_path / "none.md")]) == 1


def test_bench_without_a_source_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "x"\nfigure = "unknown.x"\nmax = 1.0\n')
    with pytest.raises(KeyError):
        summary.worst_rows(tmp_path / "values.csv", [tmp_path / "limits.toml"])


def test_rows_of_several_files_and_configurations(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text('[[spec]]\nname = "margin"\nfigure = "column.error"\nmax = 0.5\nstretch = true\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nmargin,tt,0.7,%,extracted\n")
    (tmp_path / "core.toml").write_text('[[spec]]\nname = "core"\nfigure = "core.e"\nmax = 1.0\n')
    (tmp_path / "core.csv").write_text("row,where,value,unit,netlist\ncore,ss_cold,0.4,%,extracted\ncore,ff_hot,0.6,%,extracted\n")
    for name in ("README.md", "datasheet.md"):
        (tmp_path / name).write_text(f"top\n{summary.BEGIN}\nold\n{summary.END}\nbottom\n")
    assert summary.main(["--config", str(tmp_path / "values.csv"), f"{tmp_path / 'limits.toml'},{tmp_path / 'own.toml'}",
                         "--config", str(tmp_path / "core.csv"), str(tmp_path / "core.toml"),
                         "--readme", str(tmp_path / "README.md"), "--datasheet", str(tmp_path / "datasheet.md")]) == 0
    for name in ("README.md", "datasheet.md"):
        text = (tmp_path / name).read_text()
        assert f"| margin (stretch) |  | at most 0.5 | 0.7 |  | tt | {summary.SOURCES['column']} |" in text
        assert f"| core |  | at most 1.0 | 0.6 |  | ff_hot | {summary.SOURCES['core']} |" in text
        assert "| later |" in text and "\nold\n" not in text and text.endswith("bottom\n")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,seventy,deg,extracted\n")
    with pytest.raises(ValueError):
        summary.worst_rows(tmp_path / "values.csv", [tmp_path / "limits.toml"])


def test_block_row_takes_its_own_source(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "buffer_alone_phase_margin"\nfigure = "buffer.phase_margin_deg"\nmin = 60.0\n'
                                          '[[spec]]\nname = "buffer_phase_margin"\nfigure = "buffer.phase_margin_deg"\nmin = 60.0\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nbuffer_alone_phase_margin,tt,70,deg,extracted\n"
                                         "buffer_phase_margin,tt,69,deg,extracted\n")
    rows = {row[0]: row for row in summary.worst_rows(tmp_path / "values.csv", [tmp_path / "limits.toml"])}
    assert rows["buffer_alone_phase_margin"][6] == summary.ROW_SOURCES["buffer_alone_phase_margin"]
    assert rows["buffer_phase_margin"][6] == summary.SOURCES["buffer"]
