import re
import shutil
import subprocess
from pathlib import Path

import pytest

from luzsum import logic

HERE = Path(__file__).resolve().parent
STANDIN = HERE / "column_model_standin.sv"


# OUTPUT PARSING
def test_count_reads_a_known_answer():
    assert logic.count("seed = 1\nfailures = 3\n", "failures") == 3
    assert logic.count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("output", [
    "",
    "failures: 0\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
    "total failures = 0\n",
])
def test_count_rejects_a_missing_or_garbled_line(output):
    with pytest.raises(logic.LogicRunError):
        logic.count(output, "failures")


def test_bench_that_stopped_early_fails():
    with pytest.raises(logic.LogicRunError, match="stopped early"):
        logic.expect_count("frames_checked = 12\n", "frames_checked", 200)


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(logic.LogicRunError):
        logic.model_sources(tmp_path / "model")


# RUNS
def run(tmp_path, capsys, *extra):
    status = logic.main(["--folder", str(tmp_path / "run"), *extra])
    return status, capsys.readouterr()


def distance(output):
    return float(re.search(r"ideal analog code: ([\d.]+) LSB", output)[1])


def faulty_logic(tmp_path, old, new):
    path = tmp_path / "sar_logic.sv"
    text = logic.LOGIC.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_logic_around_the_standin_passes(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, "--model", str(STANDIN), "--frames", "40")
    assert status == 0
    assert "failures = 0" in printed.out.splitlines()
    assert "unknown_outputs = 0" in printed.out.splitlines()
    assert 0.4 < distance(printed.out) <= 0.5 + 1e-3


def test_parameters_reach_the_model(tmp_path, capsys):
    parameters = tmp_path / "offset.txt"
    parameters.write_text(f"offset_volts {-3 * 0.5 / 64:.6f}\n")
    status, printed = run(tmp_path, capsys, "--model", str(STANDIN), "--frames", "40", "--parameters", str(parameters))
    assert status == 0
    assert 2.5 <= distance(printed.out) <= 3.5 + 1e-3


def test_logic_with_the_other_polarity_fails_the_bench(tmp_path, capsys):
    swapped = faulty_logic(tmp_path, "d  <= dec ? if_above : if_below;", "d  <= dec ? if_below : if_above;")
    status, printed = run(tmp_path, capsys, "--logic", str(swapped), "--model", str(STANDIN), "--frames", "20")
    assert status == 0
    failures = logic.count(printed.out, "failures")
    assert failures > 0
    assert len([line for line in printed.out.splitlines() if line.startswith("FAIL")]) == failures
    assert logic.count(printed.out, "unknown_outputs") == 0


def test_late_track_window_fails_the_bench(tmp_path, capsys):
    late = faulty_logic(tmp_path, "track <= next >= 4'd1", "track <= next >= 4'd2")
    status, printed = run(tmp_path, capsys, "--logic", str(late), "--model", str(STANDIN), "--frames", "20")
    assert status == 0
    assert logic.count(printed.out, "failures") == 20
    assert "track is 0, expected 1" in printed.out


def test_planted_fault_leaves_the_code_unknown(tmp_path, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.LOGIC, copy / "rtl")
    patch = HERE / "faults/code_register_without_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    status, printed = run(tmp_path, capsys, "--logic", str(copy / "rtl/sar_logic.sv"), "--model", str(STANDIN), "--frames", "20")
    assert status == 0
    assert logic.count(printed.out, "failures") == 0
    assert logic.count(printed.out, "unknown_outputs") == 6


def test_model_that_does_not_build_fails_the_run(tmp_path, capsys):
    broken = tmp_path / "column_model.sv"
    broken.write_text(STANDIN.read_text().replace("endmodule", ""))
    status, printed = run(tmp_path, capsys, "--model", str(broken))
    assert status != 0
    assert "iverilog failed" in printed.err
    assert "failures =" not in printed.out


def test_model_that_never_decides_fails_the_bench(tmp_path, capsys):
    silent = tmp_path / "column_model.sv"
    silent.write_text(STANDIN.read_text().replace("if (en)", "if (1'b0)"))
    status, printed = run(tmp_path, capsys, "--model", str(silent), "--frames", "4")
    assert status == 0
    assert logic.count(printed.out, "failures") > 0
    assert "dec is x" in printed.out


def test_missing_model_file_fails_the_run(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, "--model", str(tmp_path / "absent.sv"))
    assert status != 0
    assert "not found" in printed.err
